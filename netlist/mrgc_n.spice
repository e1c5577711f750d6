* Modified regulated cascode, NMOS

.subckt mrgc_n d s vref vbias vcas vdd vss

* cascode
xm0 d u s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 35 uA, gm/ID 16, L 0.5 keeps the follower load small

* booster, PMOS pair against vref
xmbt c vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ 20 uA, four PMOS line units; the booster recovers from a full slew within the hold
xm2 t s c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, L 2 for the booster gain
xm2r m vref c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
xmld m m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA, L 3 for r_x
xmlo t m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 uA
* Tie the pair wells to vdd, not to c. Body effect lifts c and keeps the pair in saturation at ff_hot.

* loop compensation
xcc t vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* follower and its cascoded source
xm3 s t u u sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 uA, gm/ID 10, well on u so G is near 1
xmic u vcas y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, lvt PMOS like the booster pair, so r_y tracks gm2 r_x
xmib y vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, gm/ID 11

.ends mrgc_n
