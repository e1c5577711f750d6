* Modified regulated cascode, PMOS

.subckt mrgc_p d s vref vbias vcas vdd vss

* cascode
xm0 d u s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 35 uA, gm/ID 9, L 0.75 keeps the gate load of the follower small

* booster, NMOS pair against vref
xmbt c vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, two NMOS line units
xm2 t s c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, gm/ID 20, L 1 for the booster gain
xm2r m vref c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xmld m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, gm/ID 12
xmlo t m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA

* loop compensation
xcc t vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* follower and its cascoded sink
xm3 s t u u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ 10 uA, gm/ID 22, isolated p-well on u
xmic u vcas y vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, standard NMOS like the booster pair, so r_y tracks gm2 r_x
xmib y vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, the NMOS line

.ends mrgc_p
