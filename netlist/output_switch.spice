* Bootstrapped output switch

.subckt output_switch in out clk clk_n vdd vss

* main switch on the substrate
* The body sits at vss, so every junction stays reverse biased whichever way current flows.
* A switched well tied to one terminal forward-biases the other by the I*R drop when the output
* short carries current. 8 um offsets the body effect and gives 236 ohm at ss 1.62 V 125 C.
xsw out gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boot capacitor, capm plate on the boost node
* 0.16 pF against about 20 fF on the gate node
xboot boost bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* bottom plate
* The reset is long, because the bottom plate here carries a fifth of the input switch's boot
* capacitor. A short one drops the boost node faster than the gate at turn-off.
xbottom_reset bottom clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbottom_start in clk bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom_input in gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate drive
xgate_on gate control boost boost sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_off gate control bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate precharge and discharge through a cascode
xgate_precharge vdd clk discharge vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_cascode gate vdd discharge vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_discharge discharge clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* control node
* One long pull-up, as in the input switch
xcontrol_up control clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcontrol_start control clk bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcontrol_hold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedthrough compensation, scaled to the smaller pull-up
xcap_feedthrough control clk_n sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15

* boost recharge, as in the input switch
xcharge vdd pump_b boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_a vdd pump_b pump_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_b vdd pump_a pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap_pump_a pump_a clk sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcap_pump_b pump_b clk_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcap_pump_divider pump_b vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* wire loads (estimated)
cwire_bottom bottom vss 9f
cwire_pump_a clk vss 1f
cwire_pump_b clk_n vss 1f
cwire_gate gate vss 5f
cwire_boost boost vss 5f
cwire_in in vss 3f
cwire_out out vss 3f
.ends output_switch
