* Flat NMOS fold node whose sink stands on a poly resistor, written for the design-condition tests

.subckt core out fold inp vref vbias vcas vdd vss
m0 fold vbias sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=0.75
x0 sdeg vss vss sky130_fd_pr__res_high_po w=2.85 l=3
m1 fold inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
m1b tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
m2 out n7 fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
m3 n9 fold n4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1
m4 n5 vref n4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1
m5 n5 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
m6 n9 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
m7 fold n9 n7 n7 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
m8 n7 vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
m9 n4 vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends core
