* Sampling and output load capacitors

.subckt sample_caps top_p bottom_p top_n bottom_n outp outn vss

* Cs+ and Cs-, four 375 fF units each
* 13.55 um units give 1.50 pF per side with the kit's edge allowance. The capm plate of each unit
* faces the OTA input, and the met3 plate the bottom-plate switches.
xunit_p1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_p2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_p3 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_p4 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_n1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_n2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_n3 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55
xunit_n4 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

* output loads, 5 pF each
* The hold noise is filtered by the load on each output, so this capacitor sets the OTA's noise
* bandwidth together with its transconductance (26 MHz of hold-loop unity gain at tt, extracted). Its met3
* plate is on vss, where the kit's model has no parasitic to add.
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads (estimated)
* The kit model has no bottom-plate parasitic. Met3 under four units (765 um2 at 12.4 aF/um2, 221 um
* of edge at 41 aF/um) gives 19 fF, plus 5 fF of met3 and met2 routing. The top plates route in met4.
cwire_bottom_p bottom_p vss 24f
cwire_bottom_n bottom_n vss 24f
cwire_top_p top_p vss 3f
cwire_top_n top_n vss 3f
.ends sample_caps
