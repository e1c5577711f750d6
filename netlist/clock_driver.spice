* Clock driver

.subckt clock_driver phi1 phi2 phi1e phi1e_n phi1d phi1d_n phi1s phi1s_n phi2s phi2s_n vdd vss

* phi1 input
xphi1_in_n phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1_in_p phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top-plate phase, first to fall
xphi1e_n phi1e phi1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi1e_p phi1e phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi1e_b_n phi1e_n phi1e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1e_b_p phi1e_n phi1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay for the input switches
* A long-channel inverter charging a MIM capacitor sets the phi1d lag behind phi1e.
xdelay_n delayed phi1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay_p delayed phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdelay_cap delayed vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 0.57 ns at ff, cold, 1.98 V and 1.5 ns at ss, hot, 1.62 V
xsharpen_n delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharpen_p delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input-switch phase, two bootstrap switches
xphi1d_n phi1d delayed_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi1d_p phi1d delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi1d_b_n phi1d_n phi1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi1d_b_p phi1d_n phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output short and CMFB phase
xphi1s_n phi1s phi1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xphi1s_p phi1s phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xphi1s_b_n phi1s_n phi1s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xphi1s_b_p phi1s_n phi1s vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* phi2 input
xphi2_in_n phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xphi2_in_p phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* flip and CMFB phase, two bootstrap switches
xphi2s_n phi2s phi2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2s_p phi2s phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphi2s_b_n phi2s_n phi2s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphi2s_b_p phi2s_n phi2s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads (estimated)
* Each phase runs about 100 um to its switches. The delay capacitor's met3 plate sits on vss.
cwire_phi1e phi1e vss 8f
cwire_phi1e_n phi1e_n vss 8f
cwire_phi1d phi1d vss 10f
cwire_phi1d_n phi1d_n vss 10f
cwire_phi1s phi1s vss 10f
cwire_phi1s_n phi1s_n vss 10f
cwire_phi2s phi2s vss 10f
cwire_phi2s_n phi2s_n vss 10f
.ends clock_driver
