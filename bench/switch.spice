Bootstrap switch testbench
.include netlist/bootstrap_switch.spice
.include netlist/output_switch.spice

* supply
vsupply vdd 0 {vdd}

* clocks through 50 ohm, 0.2 ns edges, 5 ns non-overlap
vphi1 phi1_source 0 pulse(0 {vdd} 0 0.2n 0.2n 94.6n 200n)
vphi1_n phi1_n_source 0 pulse({vdd} 0 0 0.2n 0.2n 94.6n 200n)
vphi2 phi2_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 94.6n 200n)
vphi2_n phi2_n_source 0 pulse({vdd} 0 100n 0.2n 0.2n 94.6n 200n)
rphi1 phi1_source phi1 50
rphi1_n phi1_n_source phi1_n 50
rphi2 phi2_source phi2 50
rphi2_n phi2_n_source phi2_n 50

* on-resistance switch
* Each period from the third on holds one input level, common mode vdd/2, and out sits 10 mV above in.
.param level_step=0.1
vron_in ron_in 0 pwl(0 {vdd/2-3*level_step} 550n {vdd/2-3*level_step} 551n {vdd/2-2*level_step} 750n {vdd/2-2*level_step}
+ 751n {vdd/2-level_step} 950n {vdd/2-level_step} 951n {vdd/2} 1150n {vdd/2} 1151n {vdd/2+level_step}
+ 1350n {vdd/2+level_step} 1351n {vdd/2+2*level_step} 1550n {vdd/2+2*level_step} 1551n {vdd/2+3*level_step})
vron_out ron_out 0 pwl(0 {vdd/2-3*level_step+0.01} 550n {vdd/2-3*level_step+0.01} 551n {vdd/2-2*level_step+0.01}
+ 750n {vdd/2-2*level_step+0.01} 751n {vdd/2-level_step+0.01} 950n {vdd/2-level_step+0.01} 951n {vdd/2+0.01}
+ 1150n {vdd/2+0.01} 1151n {vdd/2+level_step+0.01} 1350n {vdd/2+level_step+0.01} 1351n {vdd/2+2*level_step+0.01}
+ 1550n {vdd/2+2*level_step+0.01} 1551n {vdd/2+3*level_step+0.01})
xron ron_in ron_out phi1 phi1_n vdd 0 bootstrap_switch

* on-resistance of the output switch cell, at the same levels
* The flip, short and ADC-load switches are this cell.
bout_ron_in out_ron_in 0 v = v(ron_in)
bout_ron_out out_ron_out 0 v = v(ron_out)
xron_out out_ron_in out_ron_out phi1 phi1_n vdd 0 output_switch

* input switch
* A near-Nyquist sine through 50 ohm onto 1.5 pF. While open, the bottom plate is driven
* by the flip switch to the opposite full scale, so each sample starts with a large step.
vsine sine_source 0 sin({vdd/2} 0.3 2.421875e6)
rsine sine_source track_in 50
xinput track_in plate phi1 phi1_n vdd 0 bootstrap_switch
xsample top plate sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
vtop top 0 0.4

* flip switch
vhold hold_source 0 pulse({vdd/2+0.3} {vdd/2-0.3} 0 1n 1n 199n 400n)
rhold hold_source hold_in 50
xflip hold_in plate phi2 phi2_n vdd 0 output_switch

* output short
* The two sides swap polarity every period, so both current directions are seen.
vshort_p short_p_source 0 pulse({vdd/2+0.3} {vdd/2-0.3} 0 1n 1n 199n 400n)
vshort_n short_n_source 0 pulse({vdd/2-0.3} {vdd/2+0.3} 0 1n 1n 199n 400n)
rshort_p short_p_source short_p 4k
rshort_n short_n_source short_n 4k
cshort_p short_p 0 1p
cshort_n short_n 0 1p
xshort short_p short_n phi1 phi1_n vdd 0 output_switch

* open switches for the leakage conductance, both terminals at vdd/2
vleak_clk leak_clk 0 0
vleak_in leak_in 0 {vdd/2}
vleak_input_out leak_input_out 0 {vdd/2}
vleak_output_out leak_output_out 0 {vdd/2}
xleak_input leak_in leak_input_out leak_clk vdd vdd 0 bootstrap_switch
xleak_output leak_in leak_output_out leak_clk vdd vdd 0 output_switch

.control
set num_threads=1

* leakage conductance of the open cells from two operating points, 10 mV apart
* The conductance to ground is what loads an OTA output, across is what leaks from the other terminal.
echo "reading the off-state leakage of both cells"
* Each op is a new plot, so the levels are carried in variables.
op
set input_base = "$&i(vleak_input_out)"
set output_base = "$&i(vleak_output_out)"
let level = v(vdd)/2
set middle = "$&level"
let level = v(vdd)/2 + 0.01
set raised = "$&level"
alter vleak_input_out dc = $raised
alter vleak_output_out dc = $raised
op
let input_leak_ns = abs(i(vleak_input_out) - $input_base)/0.01*1e9
let output_leak_ns = abs(i(vleak_output_out) - $output_base)/0.01*1e9
set input_leak = "$&input_leak_ns"
set output_leak = "$&output_leak_ns"
alter vleak_input_out dc = $middle
alter vleak_output_out dc = $middle
alter vleak_in dc = $raised
op
let input_across_ns = abs(i(vleak_input_out) - $input_base)/0.01*1e9
let output_across_ns = abs(i(vleak_output_out) - $output_base)/0.01*1e9
alter vleak_in dc = $middle
echo "input_switch_off_conductance_ns = $input_leak"
echo "input_switch_across_conductance_ns = $&input_across_ns"
echo "output_switch_off_conductance_ns = $output_leak"
echo "output_switch_across_conductance_ns = $&output_across_ns"

echo "running the clocked transient, 9 periods"
tran 0.1n 1.8u 0 0.05n

* on-resistance over the last 5 ns of each on phase
echo "reading on-resistance at seven input levels"
set levels = ( m300mv m200mv m100mv mid p100mv p200mv p300mv )
let ron_max = 0
let ron_min = 1e9
let drop = v(ron_out) - v(ron_in)
let flow = -i(vron_out)
foreach k 1 2 3 4 5 6 7
  let window = (time gt (285n + 200n*$k)) * (time lt (290n + 200n*$k))
  let ron = vecmax(drop*window)/vecmax(flow*window)
  echo "ron_$levels[$k]_ohm = $&ron"
  if ron gt ron_max
    let ron_max = ron
  end
  if ron lt ron_min
    let ron_min = ron
  end
end
let flatness = 100*(ron_max - ron_min)/ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_flatness_pct = $&flatness"

* output switch cell, same windows
let output_ron_max = 0
let drop = v(out_ron_out) - v(out_ron_in)
let flow = -i(bout_ron_out)
foreach k 1 2 3 4 5 6 7
  let window = (time gt (285n + 200n*$k)) * (time lt (290n + 200n*$k))
  let ron = vecmax(drop*window)/vecmax(flow*window)
  echo "output_ron_$levels[$k]_ohm = $&ron"
  if ron gt output_ron_max
    let output_ron_max = ron
  end
end
echo "output_ron_max_ohm = $&output_ron_max"

* tracking product at 2.42 MHz with Cs 1.5 pF at the high-capacitance corner (+11%)
let tracking = 2*pi*2.421875e6*ron_max*1.665e-12*(ron_max - ron_min)/ron_min
echo "tracking_product = $&tracking"

* instance ports
echo "checking terminal voltages and junctions of every instance"
set instances = ( xron xron_out xinput xflip xshort )
set ins = ( ron_in out_ron_in track_in hold_in short_p )
set outs = ( ron_out out_ron_out plate plate short_n )
set clks = ( phi1 phi1 phi1 phi2 phi1 )
set clk_ns = ( phi1_n phi1_n phi1_n phi2_n phi1_n )

* device terminals, one column a device, pmos marked -1
* The output switch cell has no switched well, so its main device sits on vss and the two well
* devices are masked out of it.
set cells = ( 0 1 0 1 1 )
set devices = ( sw well_on well_off bottom_reset bottom_start bottom_input gate_precharge gate_cascode gate_discharge gate_on gate_off control_up control_start control_hold charge pump_a pump_b )
set drains = ( out well well bottom in in vdd gate discharge gate gate control control control vdd vdd vdd )
set gates = ( gate gate clk_n clk_n clk gate clk vdd clk_n control control clk clk gate pump_b pump_b pump_a )
set sources = ( in in vss vss bottom bottom discharge discharge vss boost bottom vdd bottom bottom boost pump_a pump_b )
set bodies = ( well well vss vss vss vss vss vss vss boost vss vdd vss vss vss vss vss )
set polarities = ( 1 1 1 1 1 1 1 1 1 -1 1 -1 1 1 1 1 1 )
set in_output_cell = ( 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set pairs = ( vgs vgd vds junction_drain junction_source )

* skip two periods, while the boot capacitors and pumps settle from the operating point
let settled = time ge 400n
let vgs_worst = 0*time
let vgd_worst = 0*time
let vds_worst = 0*time
let junction_worst = -v(vdd)
let terminal_peak = 0
let junction_peak = -10
set terminal_where = "none"
set junction_where = "none"
foreach i 1 2 3 4 5
  let n_in = v($ins[$i])
  let n_out = v($outs[$i])
  let n_clk = v($clks[$i])
  let n_clk_n = v($clk_ns[$i])
  let n_vdd = v(vdd)
  let n_vss = 0*time
  foreach node gate bottom boost control pump_a pump_b discharge
    let n_$node = v($instances[$i].$node)
  end
  let n_well = 0*time
  if $cells[$i] eq 0
    let n_well = v($instances[$i].well)
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let present = 1 - $cells[$i]*(1 - $in_output_cell[$k])
    if present eq 1
      let node_drain = n_$drains[$k]
      let node_gate = n_$gates[$k]
      let node_source = n_$sources[$k]
      let node_body = n_$bodies[$k]
      foreach q 1 2 3 4 5
        if $q eq 1
          let spread = abs(node_gate - node_source)
          let vgs_worst = (vgs_worst + spread + abs(vgs_worst - spread))/2
        end
        if $q eq 2
          let spread = abs(node_gate - node_drain)
          let vgd_worst = (vgd_worst + spread + abs(vgd_worst - spread))/2
        end
        if $q eq 3
          let spread = abs(node_drain - node_source)
          let vds_worst = (vds_worst + spread + abs(vds_worst - spread))/2
        end
        if $q eq 4
          let spread = $polarities[$k]*(node_body - node_drain)
          let junction_worst = (junction_worst + spread + abs(junction_worst - spread))/2
        end
        if $q eq 5
          let spread = $polarities[$k]*(node_body - node_source)
          let junction_worst = (junction_worst + spread + abs(junction_worst - spread))/2
        end

* name the device and instant of each worst figure
        let peak = vecmax(spread*settled - 10*(1 - settled))
        let at_ns = 1e9*vecmax(time*(spread*settled - 10*(1 - settled) ge peak))
        if $q le 3
          if peak gt terminal_peak
            let terminal_peak = peak
            set terminal_where = "$instances[$i] $devices[$k] $pairs[$q] at $&at_ns ns"
          end
        else
          if peak gt junction_peak
            let junction_peak = peak
            set junction_where = "$instances[$i] $devices[$k] $pairs[$q] at $&at_ns ns"
          end
        end
      end
    end
  end

* p-well on deep n-well, lvt PMOS n-well on the substrate
  let spread = n_well - n_vdd
  let junction_worst = (junction_worst + spread + abs(junction_worst - spread))/2
  let spread = n_vss - n_boost
  let junction_worst = (junction_worst + spread + abs(junction_worst - spread))/2
end

let vgs_max = vecmax(vgs_worst*settled)
let vgd_max = vecmax(vgd_worst*settled)
let vds_max = vecmax(vds_worst*settled)
let terminal_max = (vgs_max + vgd_max + abs(vgs_max - vgd_max))/2
let terminal_max = (terminal_max + vds_max + abs(terminal_max - vds_max))/2
let junction_max = vecmax(junction_worst*settled - 10*(1 - settled))
let boost_max = vecmax((v(xinput.gate) - v(track_in))*settled)
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
echo "vds_max_v = $&vds_max"
let over = terminal_max - v(vdd)[0]
echo "terminal_max_v = $&terminal_max"
echo "terminal_over_vdd_v = $&over"
echo "junction_forward_max_v = $&junction_max"
let terminal_margin = -over
let junction_margin = -junction_max
echo "terminal_margin_v = $&terminal_margin"
echo "junction_reverse_margin_v = $&junction_margin"
echo "gate_boost_max_v = $&boost_max"
echo "largest terminal difference: $terminal_where"
echo "most forward junction: $junction_where"
.endc
.end
