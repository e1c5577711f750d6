* Modified regulated cascode, PMOS

.subckt mrgc_p d s vref vbias vdd vss

* cascode
xm0 d u s vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.75 nf=6 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 30 uA, gm/ID 12, L 0.75, lvt keeps t below VDD-0.15

* booster, NMOS pair against vref
xmbt c vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, two NMOS line units
xm2 t s c vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 21, short L holds the gain and rho down
xm2r m vref c vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 21
xmld m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 10, small so the mirror pole stays high
xmlo t m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 10

* loop compensation
xcc t vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* follower and its sink
xm3 s t u u sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, gm/ID 20, isolated p-well on u
xmib u vbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 10 uA, gm/ID 11, L 3 sets r_y for rho 1.1 or more when cold

.ends mrgc_p
