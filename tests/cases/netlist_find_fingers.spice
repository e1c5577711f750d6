* Flat NMOS cascode as an extractor writes it, one element per finger

.subckt core out fold vref vbias vdd vss
X0 fold vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 vss vbias fold vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 out n7 fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X3 n9 fold n4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X4 n5 vref n4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X5 n5 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X6 n9 n5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X7 fold n9 n7 n7 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
X8 n7 n9 fold n7 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
X9 n7 vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X10 n4 vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends core
