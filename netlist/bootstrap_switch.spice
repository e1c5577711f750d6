* Bootstrapped NMOS switch

.subckt bootstrap_switch in out clk clk_n vdd vss

* main switch, isolated p-well on deep n-well to vdd
* 60 um gives 23.6 ohm at ss 1.62 V 125 C with the boost at 0.88 VDD, against 35 ohm allowed.
xsw out gate in well sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.57 as=10.44 pd=75.48 ps=81.16

* switched p-well
* The well follows the source only while the switch conducts and sits at vss while it is open.
* A fixed tie to either terminal would forward-bias the other junction under a held differential.
xwell_on well gate in well sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_off well clk_n vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* boot capacitor, capm plate on the boost node
* 0.8 pF against about 0.1 pF on the gate node
xboot boost bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bottom plate
* The clock-gated device lifts the bottom plate at turn-on, while the boost charges the gate.
* Without it the floating plate is pulled below vss. The reset is weak on purpose, so the gate
* falls ahead of the boost node at turn-off and never forward-biases the lvt PMOS drain.
xbottom_reset bottom clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbottom_start in clk bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom_input in gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate drive
xgate_on gate control boost boost sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_off gate control bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate precharge and discharge through a cascode
* The cascode gate sits at vdd, so the gate node (up to vin + 0.9 VDD) never lands on one device.
* The discharge device is kept weak, so the wide cascode follows with little overdrive and its
* VDS stays below VDD at 1.62 V. The precharge takes the first gate charge from vdd.
xgate_precharge vdd clk discharge vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_cascode gate vdd discharge vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgate_discharge discharge clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control node
* The hold device only follows the bottom plate, so it is weak and the pull-up wins at turn-off.
* The pull-up is one PMOS at L = 0.35 um. At L = 0.15 um it leaks about 80 nA into the held input
* at 125 C, and two in series leave a floating middle node that the rising clk lifts 0.24 V above
* vdd. At 0.35 um it leaks 14 pA per um of width at ff 1.98 V 125 C, about 42 pA here.
xcontrol_up control clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcontrol_start control clk bottom vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcontrol_hold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedthrough compensation
* The rising clk lifts control above vdd through the pull-up's overlap and channel charge, and
* the falling clk_n pulls it back through this capacitor. With clk and clk_n switching together,
* as in the switch testbench, 1.8 um holds control within 1.4 mV of vdd at tt, and 1.2 um left it
* 10 to 19 mV above. The clock driver's complement lags its phase, so the pull-back comes late and
* control still rises above vdd as clk rises (attempts page Switch terminal and junction margins).
xcap_feedthrough control clk_n sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* boost recharge
* An NMOS charger with a pumped gate replaces the usual PMOS, whose n-well on the boost node would
* be forward-biased while the boost sits below VDD at the start of the off phase. The divider holds
* the pump swing near 0.7 VDD, so the charger VGS stays below VDD before the boost is refilled.
xcharge vdd pump_b boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_a vdd pump_b pump_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_b vdd pump_a pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap_pump_a pump_a clk sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcap_pump_b pump_b clk_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xcap_pump_divider pump_b vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* wire loads (estimated)
* MIM bottom plates are met3 over substrate, the p-well sits on deep n-well, and the boost node
* carries the n-well of the lvt PMOS.
cwire_bottom bottom vss 9f
cwire_pump_a clk vss 1f
cwire_pump_b clk_n vss 1f
cwire_gate gate vss 5f
cwire_boost boost vss 5f
cwire_well well vdd 30f
cwire_in in vss 3f
cwire_out out vss 3f
.ends bootstrap_switch
