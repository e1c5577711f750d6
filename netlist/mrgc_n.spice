* Modified regulated cascode, NMOS

.subckt mrgc_n d s vref vbias vcas vdd vss

* cascode
xm0 d u s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 114 uA, gm/ID 13, L 0.5 keeps the follower load small

* booster, PMOS pair against vref
* The pair is standard-threshold. Its VSG, 0.35 V above an lvt pair's, keeps xm2 out of triode
* at ff_hot, where t sits only 0.27 V below u. It is small, since its gate loads the fold node.
xmbt c vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 12 uA, four PMOS line units
xm2 t s c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA, gm/ID 12
xm2r m vref c vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA
xmld m m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA, L 3 for r_x
xmlo t m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA
* Tie the pair wells to vdd, not to c. Body effect lifts c and keeps the pair in saturation at ff_hot.

* loop compensation
* The booster loops cross at 18 to 23 MHz, below the hold loop's 26 MHz at tt, not above twice it as
* first planned. The larger capacitors took 16 % off the hold noise at ff_hot, and the settling step
* shows no slow doublet.
xcc t vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, 66 deg at ff_hot (extracted)

* follower and its cascoded source
xm3 s t u u sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12.5 uA, well on u so G is near 1
xmic u vcas y vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.45 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 12.5 uA, wide for a low VSG, since it and xmib share what u leaves of VDD
xmib y vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 12.5 uA, four PMOS line units

.ends mrgc_n
