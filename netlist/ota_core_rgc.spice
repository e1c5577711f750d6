* Folded-cascode OTA with plain regulated cascodes

.subckt ota_core_rgc inp inn outp outn cmfb vcmi vocm vcbias vdd vss

xbias vbp vcbias vref_n vref_p vcas_n vcas_p vcmi vocm vdd vss bias_gen

* input pair and tail
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=22 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ 110 uA, as in ota_core
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=18 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 55 uA
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=216 l=0.5 nf=18 ad=62.64 as=62.64 pd=432.58 ps=432.58 $ 55 uA

* sinks, short by the follower current that no longer returns to the fold node
xm1ap foldp vcbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 45 uA
xm1bp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 45 uA
xm1an foldn vcbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 45 uA
xm1bn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 45 uA

* sources, short by the follower current
xm2p srcp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 nf=14 ad=32.48 as=32.48 pd=225.16 ps=225.16 $ 35 uA
xm2n srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 nf=14 ad=32.48 as=32.48 pd=225.16 ps=225.16 $ 35 uA

* regulated cascodes, followers drain to the rails so r_y drops out
xm0_cnp outp cnp_u foldp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.7 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xmbt_cnp cnp_c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xm2_cnp cnp_t foldp cnp_c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xm2r_cnp cnp_m vref_n cnp_c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xmld_cnp cnp_m cnp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in mrgc_n
xmlo_cnp cnp_t cnp_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in mrgc_n
xcc_cnp cnp_t vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xm3_cnp vss cnp_t cnp_u cnp_u sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in mrgc_n
xmib_cnp cnp_u vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n

xm0_cnn outn cnn_u foldn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.7 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xmbt_cnn cnn_c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xm2_cnn cnn_t foldn cnn_c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xm2r_cnn cnn_m vref_n cnn_c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n
xmld_cnn cnn_m cnn_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in mrgc_n
xmlo_cnn cnn_t cnn_m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in mrgc_n
xcc_cnn cnn_t vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xm3_cnn vss cnn_t cnn_u cnn_u sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in mrgc_n
xmib_cnn cnn_u vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_n

xm0_cpp outp cpp_u srcp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as in mrgc_p
xmbt_cpp cpp_c vcbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xm2_cpp cpp_t srcp cpp_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xm2r_cpp cpp_m vref_p cpp_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xmld_cpp cpp_m cpp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_p
xmlo_cpp cpp_t cpp_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_p
xcc_cpp cpp_t vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm3_cpp vdd cpp_t cpp_u cpp_u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ as in mrgc_p
xmib_cpp cpp_u vcbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p

xm0_cpn outn cpn_u srcn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as in mrgc_p
xmbt_cpn cpn_c vcbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xm2_cpn cpn_t srcn cpn_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xm2r_cpn cpn_m vref_p cpn_c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p
xmld_cpn cpn_m cpn_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_p
xmlo_cpn cpn_t cpn_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in mrgc_p
xcc_cpn cpn_t vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm3_cpn vdd cpn_t cpn_u cpn_u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ as in mrgc_p
xmib_cpn cpn_u vcbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in mrgc_p

* wire loads (estimated)
xwtail tail vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwfp foldp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwfn foldn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwsp srcp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwsn srcn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwop outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwon outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwcm cmfb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwt_cnp cnp_t vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwu_cnp cnp_u vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwc_cnp cnp_c vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwt_cnn cnn_t vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwu_cnn cnn_u vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwc_cnn cnn_c vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwt_cpp cpp_t vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwu_cpp cpp_u vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwc_cpp cpp_c vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwt_cpn cpn_t vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwu_cpn cpn_u vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwc_cpn cpn_c vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends ota_core_rgc
