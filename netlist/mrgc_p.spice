* Modified regulated cascode, PMOS

.subckt mrgc_p d s vref vbias vcas vdd vss

* cascode
xm0 d u s vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.75 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 114 uA, gm/ID 8, L 0.75 keeps the gate load of the follower small

* booster, NMOS pair against vref
xmbt c vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7 uA, one NMOS line unit
xm2 t s c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.6 uA, gm/ID 20
xm2r m vref c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.6 uA
xmld m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 3.6 uA, L 2 for r_x
xmlo t m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 3.6 uA

* loop compensation
xcc t vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, 61 deg at ff_hot (extracted)

* follower and its cascoded sink
xm3 s t u u sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 17 uA, gm/ID 21, isolated p-well on u
* A short cascode has a low gain, which brings r_y and rho down to about 1.5 at ss_cold.
xmic u vcas y vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 17 uA
xmib y vbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 17 uA, 2.5 NMOS line units; more current lowers r_y

.ends mrgc_p
