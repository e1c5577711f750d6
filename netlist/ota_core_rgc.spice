* Folded-cascode OTA with plain regulated cascodes
.subckt ota_core_rgc inp inn outp outn cmfb vcmi vocm vcbias vdd vss
* The comparison cell for the MRGC. Every device is sized as in ota_core, mrgc_n and mrgc_p,
* but each follower drains to its rail, so its current no longer returns to the cascode
* source. The sinks are narrowed by the mrgc_n follower current (12.5 uA) and the sources
* by the mrgc_p one (17 uA), so the output branches carry the same current as in ota_core.
xbias vbp vbs vcbias vbn vref_n vref_p vcas_n vcas_p vcmi vocm vdd vss bias_gen

* input pair and tail
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=60 ad=139.2 as=139.2 pd=960.58 ps=960.58
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=16 ad=62.64 as=62.64 pd=432.58 ps=432.58

* sinks, 12.5 uA short of ota_core's, over resistors scaled to the same drop
xm1ap foldp vcbias sap vss sky130_fd_pr__nfet_01v8 w=90.8 l=0.75 nf=16 ad=26.332 as=26.332 pd=182.18 ps=182.18 $ 108 uA
xr1ap sap vss vss sky130_fd_pr__res_high_po w=2.85 l=3.25
xm1bp foldp cmfb sbp vss sky130_fd_pr__nfet_01v8 w=90.8 l=0.75 nf=16 ad=26.332 as=26.332 pd=182.18 ps=182.18 $ 108 uA
xr1bp sbp vss vss sky130_fd_pr__res_high_po w=2.85 l=3.25
xm1an foldn vcbias san vss sky130_fd_pr__nfet_01v8 w=90.8 l=0.75 nf=16 ad=26.332 as=26.332 pd=182.18 ps=182.18 $ 108 uA
xr1an san vss vss sky130_fd_pr__res_high_po w=2.85 l=3.25
xm1bn foldn cmfb sbn vss sky130_fd_pr__nfet_01v8 w=90.8 l=0.75 nf=16 ad=26.332 as=26.332 pd=182.18 ps=182.18 $ 108 uA
xr1bn sbn vss vss sky130_fd_pr__res_high_po w=2.85 l=3.25

* sources, 17 uA short of ota_core's
xm2p srcp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=669 l=2 nf=64 ad=194.01 as=194.01 pd=1338.58 ps=1338.58 $ 114 uA by ratio
xm2n srcn vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=669 l=2 nf=64 ad=194.01 as=194.01 pd=1338.58 ps=1338.58 $ 114 uA by ratio

* NMOS regulated cascodes
xm0_cnp outp cnp_u foldp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbt_cnp cnp_c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2_cnp cnp_t foldp cnp_c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_cnp cnp_m vref_n cnp_c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmld_cnp cnp_m cnp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlo_cnp cnp_t cnp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcc_cnp cnp_t vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm3_cnp vss cnp_t cnp_u cnp_u sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmic_cnp cnp_u vcas_p cnp_y vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.45 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmib_cnp cnp_y vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm0_cnn outn cnn_u foldn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbt_cnn cnn_c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2_cnn cnn_t foldn cnn_c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_cnn cnn_m vref_n cnn_c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmld_cnn cnn_m cnn_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlo_cnn cnn_t cnn_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcc_cnn cnn_t vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm3_cnn vss cnn_t cnn_u cnn_u sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmic_cnn cnn_u vcas_p cnn_y vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.45 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmib_cnn cnn_y vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PMOS regulated cascodes
xm0_cpp outp cpp_u srcp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.75 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmbt_cpp cpp_c vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_cpp cpp_t srcp cpp_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_cpp cpp_m vref_p cpp_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmld_cpp cpp_m cpp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmlo_cpp cpp_t cpp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcc_cpp cpp_t vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm3_cpp vdd cpp_t cpp_u cpp_u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmic_cpp cpp_u vcas_n cpp_y vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmib_cpp cpp_y vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm0_cpn outn cpn_u srcn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.75 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmbt_cpn cpn_c vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2_cpn cpn_t srcn cpn_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_cpn cpn_m vref_p cpn_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmld_cpn cpn_m cpn_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmlo_cpn cpn_t cpn_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcc_cpn cpn_t vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm3_cpn vdd cpn_t cpn_u cpn_u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmic_cpn cpn_u vcas_n cpn_y vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmib_cpn cpn_y vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads (estimated)
xwtail tail vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwfp foldp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwfn foldn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwsp srcp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwsn srcn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwon outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends ota_core_rgc
