* Switched-capacitor CMFB
.subckt cmfb outp outn cmfb vocm vcbias phi1s phi1s_n phi2s phi2s_n vdd vss

* sense capacitors, 10x10 um at 2 fF/um2 (about 200 fF each)
* The degenerated CMFB sinks and the 5 pF output loads slowed the common-mode loop, so the sense
* capacitors are twice the first design's, against the sinks' gate capacitance on cmfb.
xsense_p outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsense_n outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh capacitors, equal to the sense capacitors
* Equal capacitors close half of the common-mode error every period, where half the sense
* capacitance closed a third, so the CMFB settles from power-up within the startup bench's 2.19 us.
xrefresh_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrefresh_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Refresh while phi2s is high so that the hold phase sees only the sense
* capacitors; the charge is shared back while phi1s is high, when the
* outputs are shorted and their common mode alone matters.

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

* wire loads (estimated)
* met3 bottom plates of the four capacitors, about 3 fF each, modelled by small MIM units to vss
xwire_cmfb cmfb vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_bottom_p bottom_p vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_bottom_n bottom_n vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwire_top_p top_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_top_n top_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cmfb
