* Folded-cascode OTA with modified regulated cascodes

.subckt ota_core inp inn outp outn cmfb vcmi vocm vcbias vdd vss

xbias vbp vbs vcbias vbn vref_n vref_p vcas_n vcas_p vcmi vocm vdd vss bias_gen

* input pair and tail
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=60 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 203 uA at tt, 137 uA at ss_cold, 307 uA at ff_hot
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 102 uA, gm/ID 13.5, narrow for a small fold-node and gate load
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 102 uA

* sinks over poly degeneration, half on the CMFB control
* Each resistor drops about 60 mV (gm R near 1), so a sink puts half the noise current of an
* undegenerated nfet_01v8 on the fold node. The transistor keeps 0.18 to 0.21 V of VDS over
* 0.06 to 0.14 V of VDSAT, 61 mV above it at ss_hot.
xm1ap foldp vcbias sap vss sky130_fd_pr__nfet_01v8 w=96 l=0.75 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 114 uA, gm/ID 17
xr1ap sap vss vss sky130_fd_pr__res_high_po w=2.85 l=3 $ 485 ohm
xm1bp foldp cmfb sbp vss sky130_fd_pr__nfet_01v8 w=96 l=0.75 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 114 uA, same as xm1ap so cmfb settles near vcbias
xr1bp sbp vss vss sky130_fd_pr__res_high_po w=2.85 l=3
xm1an foldn vcbias san vss sky130_fd_pr__nfet_01v8 w=96 l=0.75 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 114 uA
xr1an san vss vss sky130_fd_pr__res_high_po w=2.85 l=3
xm1bn foldn cmfb sbn vss sky130_fd_pr__nfet_01v8 w=96 l=0.75 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 114 uA
xr1bn sbn vss vss sky130_fd_pr__res_high_po w=2.85 l=3

* sources
xm2p srcp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=64 ad=222.72 as=222.72 pd=1536.58 ps=1536.58 $ 131 uA from the L 2 line vbs, wide for 0.1 V above VDSAT at ff_hot
xm2n srcn vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=64 ad=222.72 as=222.72 pd=1536.58 ps=1536.58 $ 131 uA

* noise excess
* X = 1 + (sinks 3.0 + sources 1.4 + mrgc_p follower and sink 1.0 + mrgc_n follower and source 0.2) / pair 1.0
* in mS of gamma gm at tt, 6.7, with the kit's channel-noise factors (make noise-factors): 2.0 for the sinks,
* whose resistors (gm R 0.95) bring each to 1.5 mS with their own noise, 0.85 for the sources and 0.72 for the
* pair. The same sum reads 5.9 at ff_hot.

* cascodes
* The output branches carry 114 uA against 102 uA in each half of the pair, so a full slew
* leaves the NMOS cascode conducting and its booster in regulation.
xcnp outp foldp vref_n vbp vcas_p vdd vss mrgc_n
xcnn outn foldn vref_n vbp vcas_p vdd vss mrgc_n
xcpp outp srcp vref_p vbn vcas_n vdd vss mrgc_p
xcpn outn srcn vref_p vbn vcas_n vdd vss mrgc_p

.ends ota_core
