* Folded-cascode OTA with modified regulated cascodes

.subckt ota_core inp inn outp outn cmfb vcmi vocm vcbias vdd vss

xbias vbp vbs vcbias vref_n vref_p vcas_n vcas_p vcmi vocm vdd vss bias_gen

* input pair and tail
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=22 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ 110 uA, gm/ID 9, L 1
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 55 uA, gm/ID 15, L 0.5 for the fold-node resistance
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 55 uA, gm/ID 15

* sinks, half on the CMFB control
xm1ap foldp vcbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 47 uA at 0.25 V of VDS, gm/ID 12, L 2 for r_o1
xm1bp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 47 uA, same as xm1ap so cmfb settles near vcbias
xm1an foldn vcbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 47 uA
xm1bn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 47 uA

* sources
xm2p srcp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=12 ad=41.76 as=41.76 pd=289.16 ps=289.16 $ 34 uA at 0.25 V of VDS from the L 2 line vbs, L 2 for r_o1 of the PMOS side
xm2n srcn vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=12 ad=41.76 as=41.76 pd=289.16 ps=289.16 $ 34 uA

* cascodes
xcnp outp foldp vref_n vbp vcas_p vdd vss mrgc_n
xcnn outn foldn vref_n vbp vcas_p vdd vss mrgc_n
xcpp outp srcp vref_p vcbias vcas_n vdd vss mrgc_p
xcpn outn srcn vref_p vcbias vcas_n vdd vss mrgc_p

.ends ota_core
