* Bias generator for the OTA

.subckt bias_gen vbp vbs vcbias vbn vref_n vref_p vcas_n vcas_p vcmi vocm vdd vss

* beta multiplier core
* The resistor sets 26 uA at tt (18 uA at ss_cold, 38 uA at ff_hot), so that every OTA branch runs at a
* lower current density than its width was chosen for and keeps VDS above VDSAT at ff_hot.
* The lines that set the tail, source and sink currents run at 26 to 34 uA on devices four times the
* area of their first design at the same current density, so their voltages are unchanged and their
* threshold mismatch halves. The output common mode is the CMFB's answer to a current error between
* these lines: the gate-offset sensitivity at tt put 13 mV of its spread on them at 7 uA (xmpa alone 8 mV).
xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 26 uA, gm/ID 12, L 1 as the tail, sets the PMOS line (3.3 uA per 8 um)
xmpb core vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 26 uA mirror of xmpa
xmn1 core core vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 26 uA, gm/ID 18, lvt keeps the diode stack under VDD-0.2 V
xmn2 vbp core deg vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 26 uA, four times xmn1
xrdeg deg vss vss sky130_fd_pr__res_high_po w=2.85 l=21.7 $ a quarter of the 0.69 x 21 um first design, four times its area

* start-up, off once the core runs
xmsup kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsun kick core vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds kick low, in triode on the pull-up's 1 uA once the core runs
xmsuk vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp down until the core conducts

* NMOS lines: vbn for the MRGC and cascode-line sinks, and vcbias, a replica of the degenerated OTA sinks
* Feed the NMOS line from a diode of its own at a fifth of xmpa's current density, because a vbp
* mirror over xmnc left only 0.13 V of VDD at ss_cold. The diode's current comes from a copy of xmn2
* and its resistor, whose drain sits 0.1 to 0.15 V above vbp, so it carries xmpa's current within 1.5 %.
xmncb vbc core degc vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 26 uA, copy of xmn2
xrcb degc vss vss sky130_fd_pr__res_high_po w=2.85 l=21.7 $ equal to xrdeg
xmpcb vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=60 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 26 uA, wide for a low VSG under xmpc and xmnc at ss_cold
* At equal width xmpc carried 9 % more than the vbp mirror at tt, because it sits about 0.6 V above
* its diode's VSD there, so xmpd is 9 % narrower than a quarter of xmpcb. xmpc sets the sink current, and its width centres
* the static output common mode over the corners.
xmpc vcbias vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=426 l=1 nf=60 ad=123.54 as=123.54 pd=852.58 ps=852.58 $ 28 uA, width trimmed for the output common mode
* The replica has the sinks' L, about 1/4 of one sink's width and 4 times its resistor. The sinks
* sit at 0.2 V of VDS against 0.67 V here.
xmnc vcbias vcbias scb vss sky130_fd_pr__nfet_01v8 w=23.52 l=0.75 nf=4 ad=6.8208 as=6.8208 pd=47.62 ps=47.62 $ 28 uA, gm/ID 17
xrnc scb vss vss sky130_fd_pr__res_high_po w=2.85 l=16.42 $ 2.0 kohm
xmpd vbn vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=109.8 l=1 nf=15 ad=31.842 as=31.842 pd=220.18 ps=220.18 $ 7 uA, a quarter of xmpc's current
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=4 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 7 uA, gm/ID 14

* sink drain reference vref_n
* An lvt follower on the replica's gate leaves vref_n at the replica's source plus its overdrive and the
* step between the standard and lvt thresholds. The fold nodes then follow the sinks' VDSAT and source
* drop rather than the supply, 0.21 V at ss_cold to 0.29 V at hot and 1.98 V.
xmfn vdd vcbias vref_n vss sky130_fd_pr__nfet_01v8_lvt w=13 l=2 nf=2 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ its width sets vref_n to 0.24 V at tt
xmfs vref_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7 uA
* source line vbs
* The OTA sources are L = 2 um for r_o1, and an L = 2 um device carries 20 to 30 % less than
* its width ratio to the L = 1 um vbp line, so the sources get a diode of their own length.
* Its current comes from the lvt core line, so this stack leaves 0.31 V of VDD at ss_cold.
xmnsb vbs core vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 34 uA, mirror of xmn1
xmpsb vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=16 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 34 uA, 131 uA in each source
* cascode gate lines, a diode and about 0.3 V of res_high_po above each rail (46 kohm at 7 uA)
xmpcn vcas_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 7 uA
xrcn vcas_n cnd vss sky130_fd_pr__res_high_po w=0.69 l=97
xmncd cnd cnd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 uA
xmncp vcas_p vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7 uA
xrcp cpd vcas_p vss sky130_fd_pr__res_high_po w=0.69 l=97 $ 49 kohm, leaves the mrgc_n follower source its VSD, which sets r_y and rho at ss_cold
xmpcd cpd cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.45 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 7 uA, xmic's length and current density, so vcas_p follows its VSG

* input common mode from a tail and pair replica
xmpt tailr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmpr vcmi vcmi tailr tailr sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.5 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ 1.8 uA, one pair device's current density
xmnr vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.8 uA

* tail replica node divider
* Hold the replica tail node near 0.55 VDD. A plain diode stack puts vcmi above 1.3 V at ff_hot.
xrt1 vdd tr1 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt2 tr1 tr2 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt3 tr2 tr3 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt4 tr3 tr4 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt5 tr4 tailr vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt6 tailr tr6 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt7 tr6 tr7 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt8 tr7 tr8 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt9 tr8 tr9 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt10 tr9 tr10 vss sky130_fd_pr__res_high_po w=0.69 l=28
xrt11 tr10 vss vss sky130_fd_pr__res_high_po w=0.69 l=28

* reference ladder, vocm at VDD/2 and vref_p at 0.853 VDD
* vref_p stays on the ladder, because a follower like xmfn, lvt PMOS over a standard PMOS replica,
* put it 0.44 to 0.65 V below VDD.
xrl1 vss lad1 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl2 lad1 lad2 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl3 lad2 lad3 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl4 lad3 lad4 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl5 lad4 lad5 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl6 lad5 lad6 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl7 lad6 lad7 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl8 lad7 lad8 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl9 lad8 lad9 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl10 lad9 lad10 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl11 lad10 lad11 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl12 lad11 lad12 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl13 lad12 lad13 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl14 lad13 lad14 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl15 lad14 lad15 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl16 lad15 lad16 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl17 lad16 vocm vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl18 vocm lad18 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl19 lad18 lad19 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl20 lad19 lad20 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl21 lad20 lad21 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl22 lad21 lad22 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl23 lad22 lad23 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl24 lad23 lad24 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl25 lad24 lad25 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl26 lad25 lad26 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl27 lad26 lad27 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl28 lad27 lad28 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl29 lad28 vref_p vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl30 vref_p lad30 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl31 lad30 lad31 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl32 lad31 lad32 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl33 lad32 lad33 vss sky130_fd_pr__res_high_po w=0.69 l=84
xrl34 lad33 vdd vss sky130_fd_pr__res_high_po w=0.69 l=84

* decoupling
xcvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvocm vocm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcb vcbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcvrn vref_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvrp vdd vref_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias_gen
