* Modified regulated cascode, NMOS

.subckt mrgc_n d s vref vbias vdd vss

* cascode
xm0 d u s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 29 uA, gm/ID 16, L 0.5 keeps the follower load small
* lvt keeps t low enough for the booster pair when hot and fast

* booster, PMOS pair against vref
xmbt c vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, two PMOS line units
xm2 t s c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, gm/ID 12, L 1
xm2r m vref c vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, gm/ID 12
xmld m m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA, gm/ID 16, L 1.5 for r_x
xmlo t m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA, gm/ID 16
* Tie the pair wells to vdd, not to c. Body effect lifts c and keeps the pair in saturation at ff_hot.

* loop compensation
xcc t vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* follower and its source
xm3 s t u u sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 uA, gm/ID 10, well on u so G is near 1
xmib u vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, gm/ID 11, L 1, its ro is r_y

.ends mrgc_n
