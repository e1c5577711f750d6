* Switched-capacitor CMFB
.subckt cmfb outp outn cmfb vocm vcbias phi1s phi1s_n phi2s phi2s_n vdd vss

* sense capacitors, 7x7 um at 2 fF/um2 (about 100 fF each)
xsense_p outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsense_n outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors, equal to the sense capacitors
* Equal capacitors close half of the common-mode error every period, where 50 fF
* closed a third, so the CMFB settles from power-up within the startup bench's 2.19 us.
xrefresh_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrefresh_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The refresh pair is charged while phi2s is high and shared back while phi1s
* is high, when the outputs are shorted and their common mode alone matters.

* refresh to vocm and vcbias (lvt gates, since 0.8 V nodes at 1.62 V leave a plain pair in weak inversion)
xrvp_n top_p phi2s vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvp_p top_p phi2s_n vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbp_n bottom_p phi2s vcbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp_p bottom_p phi2s_n vcbias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvn_n top_n phi2s vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvn_p top_n phi2s_n vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn_n bottom_n phi2s vcbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn_p bottom_n phi2s_n vcbias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* share onto the sense capacitors
xsop_n top_p phi1s outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsop_p top_p phi1s_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscp_n bottom_p phi1s cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscp_p bottom_p phi1s_n cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xson_n top_n phi1s outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xson_p top_n phi1s_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscn_n bottom_n phi1s cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscn_p bottom_n phi1s_n cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold-phase capacitors, 10x10 um (about 200 fF each)
* A second pair, refreshed while phi1s is high and placed across the sense capacitors while phi2s
* is high, so the hold phase sees 300 fF from each output to cmfb instead of 100 fF. With the sense
* capacitors alone the hold-phase loop crossed at 9 MHz at ss_cold, and the falling output, which
* slews on the sinks, pulled the common mode about 70 mV low 15 ns into a full-scale hold.
xhold_p hold_top_p hold_bottom_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold_n hold_top_n hold_bottom_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh the hold pair while the outputs are shorted
xhrvp_n hold_top_p phi1s vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrvp_p hold_top_p phi1s_n vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhrbp_n hold_bottom_p phi1s vcbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrbp_p hold_bottom_p phi1s_n vcbias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhrvn_n hold_top_n phi1s vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrvn_p hold_top_n phi1s_n vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhrbn_n hold_bottom_n phi1s vcbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrbn_p hold_bottom_n phi1s_n vcbias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* place the hold pair across the sense capacitors
xhsop_n hold_top_p phi2s outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsop_p hold_top_p phi2s_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhscp_n hold_bottom_p phi2s cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhscp_p hold_bottom_p phi2s_n cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhson_n hold_top_n phi2s outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhson_p hold_top_n phi2s_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhscn_n hold_bottom_n phi2s cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhscn_p hold_bottom_n phi2s_n cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick compensation
* The flip switch and the ADC load's track switch, both bootstrapped from the output side, draw
* their boot charge (about 57 fC each) from the outputs as phi2 rises, which left the common mode
* about 115 mV low at the start of the hold. 5.6 um squares (63 fF) on phi2s return 113 fC.
xkick_p outp phi2s sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xkick_n outn phi2s sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* wire loads (estimated)
* met3 bottom plates of the four capacitors, about 3 fF each, modelled by small MIM units to vss
xwire_cmfb cmfb vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_bottom_p bottom_p vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_bottom_n bottom_n vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_top_p top_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_top_n top_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_hold_bottom_p hold_bottom_p vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_hold_bottom_n hold_bottom_n vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_hold_top_p hold_top_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_hold_top_n hold_top_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cmfb
