LODSAH common-mode loop phase margin, Tian probe at the CMFB control net
.include bench/fixtures/lodsah_cells.spice
.include bench/fixtures/lodsah_probed.spice
.include bench/fixtures/hold_paths.spice
.include bench/fixtures/nodesets.spice

* supply, clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
vinp inp_source 0 dc {vdd/2}
vinn inn_source 0 dc {vdd/2}
rinp inp_source inp 50
rinn inn_source inn 50
xdut inp inn outp outn phi1 phi2 vdd 0 ota_outp ota_outn ota_cmfb cmfb lodsah_probed
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options method=gear

.control
* state 1 is the hold phase, 0 the sample phase
foreach state 1 0
  if $state = 1
    echo "common-mode loop in the hold state"
  else
    echo "common-mode loop in the sample state"
  end

  * clocked transient late in the 16th phase, after the CMFB has settled from power-up
  if $state = 1
    set window = ( 3.175u 3.19u )
  else
    set window = ( 3.035u 3.05u )
  end
  tran 0.1n $window[2] 0 0.5n
  let last = length(time) - 1
  let vdd_level = v(vdd)[0]
  let tran_cm = (v(outp)[last] + v(outn)[last])/2
  set tran_cm_value = "$&tran_cm"
  meas tran ripple_p pp v(outp) from=$window[1] to=$window[2]
  meas tran ripple_n pp v(outn) from=$window[1] to=$window[2]
  let hold_ripple_mv = 1e3*(ripple_p + ripple_n)/2
  print hold_ripple_mv
  if hold_ripple_mv gt 10
    echo "error: the outputs still move by more than 10 mV late in the hold"
    let stop_here = hold_not_settled
  end
  let tran_top = (v(xdut.top_p)[last] + v(xdut.top_n)[last])/2
  let tran_cmfb = v(cmfb)[last]

  * start Newton at the transient's last point
  let index = 1
  foreach node $nodeset_nodes
    let held = v($node)[last]
    set number = "$&index"
    alterparam ns_$number=$&held
    let index = index + 1
  end
  reset
  alter vtarget_cm dc = $&tran_cm
  alter vtop_cm dc = $&tran_top
  alter vcmfb_level dc = $&tran_cmfb
  let index = 1
  foreach node $hold_nodes
    let held = v($node)[last]
    set source = "$&index"
    alter vhold_$source dc = $&held
    let index = index + 1
  end

  * static phases for the operating point
  if $state = 1
    alter @v.xphases.vphi1[dc] = 0
    alter @v.xphases.vphi1_n[dc] = $&vdd_level
    alter @v.xphases.vphi2[dc] = $&vdd_level
    alter @v.xphases.vphi2_n[dc] = 0
    alter vservo_enable dc = 1
  else
    alter @v.xphases.vphi1[dc] = $&vdd_level
    alter @v.xphases.vphi1_n[dc] = 0
    alter @v.xphases.vphi2[dc] = 0
    alter @v.xphases.vphi2_n[dc] = $&vdd_level
    alter vservo_enable dc = 0
  end

  * held operating point
  op
  let cm_error_mv = abs((v(outp) + v(outn))/2 - $tran_cm_value)*1e3
  print cm_error_mv
  if cm_error_mv gt 10
    echo "error: the held operating point misses the output common mode by more than 10 mV"
    let stop_here = held_operating_point_missed
  end

  * voltage injection
  alter vprobe_cm ac = 1
  ac dec 20 1k 10g
  let ratio_v = -v(cmfb)/v(ota_cmfb)
  set voltage_plot = $curplot
  alter vprobe_cm ac = 0

  * current injection
  alter iprobe_cm ac = 1
  ac dec 20 1k 10g
  let load_current = -i(vprobe_cm)
  let ratio_i = (1 - load_current)/load_current
  alter iprobe_cm ac = 0

  * Tian loop gain and margin
  let ratio_v = {$voltage_plot}.ratio_v
  let loop_gain = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let low_phase = loop_phase[0]
  let dc_loop_gain_db = loop_db[0]
  print dc_loop_gain_db low_phase
  meas ac unity_frequency when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_frequency
  * check the sign a decade below the crossing
  * The sweep's low end is no guide here, because the bench's hold makes a
  * high-pass near 100 Hz and the sample state has an open-loop right-half-plane pole.
  let guard_frequency = unity_frequency/10
  meas ac guard_phase find loop_phase at=guard_frequency
  print guard_phase
  if guard_phase gt -5
    echo "error: the loop phase a decade below the crossing is above -5 deg: positive feedback or a wrong sign"
    let stop_here = loop_sign_wrong
  end
  if guard_phase lt -175
    echo "error: the loop phase a decade below the crossing is below -175 deg: positive feedback or a wrong sign"
    let stop_here = loop_sign_wrong
  end
  let phase_margin_deg = 180 + unity_phase
  let unity_gain_mhz = unity_frequency/1e6
  print unity_gain_mhz
  print phase_margin_deg
end
.endc
.end
