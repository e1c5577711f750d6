LODSAH hold-loop phase margin, Tian probe at the OTA outputs
.include bench/fixtures/lodsah_cells.spice
.include bench/fixtures/lodsah_probed.spice
.include bench/fixtures/hold_paths.spice
.include bench/fixtures/nodesets.spice

* supply, hold-phase clocks, DC input and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases phi1_dc=0 phi2_dc={vdd}
voffset offset 0 dc 0
binp inp_source 0 v = v(vdd)/2 + v(offset)
binn inn_source 0 v = v(vdd)/2 - v(offset)
rinp inp_source inp 50
rinn inn_source inn 50
xdut inp inn outp outn phi1 phi2 vdd 0 ota_outp ota_outn ota_cmfb cmfb lodsah_probed
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options method=gear

.control
foreach offset 0 0.3 -0.3
  echo "hold loop at output offset $offset V per side"

  * clocked transient late in the 16th hold, after the CMFB has settled from power-up
  alter voffset dc = $offset
  let target = 2*($offset)
  alter vtarget_diff dc = $&target
  alter vservo_enable dc = 1
  tran 0.1n 3.19u 0 0.5n
  let last = length(time) - 1
  let tran_cm = (v(outp)[last] + v(outn)[last])/2
  set tran_cm_value = "$&tran_cm"
  meas tran ripple_p pp v(outp) from=3.175u to=3.19u
  meas tran ripple_n pp v(outn) from=3.175u to=3.19u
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
  * reset dropped the altered sources; set them again
  alter voffset dc = $offset
  let target = 2*($offset)
  alter vtarget_diff dc = $&target
  alter vservo_enable dc = 1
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

  * held operating point
  op
  let error_p = abs(v(outp) - $tran_cm_value - ($offset))*1e3
  let error_n = abs(v(outn) - $tran_cm_value + ($offset))*1e3
  let output_error_mv = error_p
  if error_n gt error_p
    let output_error_mv = error_n
  end
  print output_error_mv
  if output_error_mv gt 10
    echo "error: the held operating point misses its output levels by more than 10 mV"
    let stop_here = held_operating_point_missed
  end

  * voltage injection
  alter vprobe_p ac = 0.5
  alter vprobe_n ac = -0.5
  ac dec 20 1k 10g
  let ratio_v = -(v(ota_outp) - v(ota_outn))/(v(outp) - v(outn))
  set voltage_plot = $curplot
  alter vprobe_p ac = 0
  alter vprobe_n ac = 0

  * current injection
  alter iprobe_p ac = 0.5
  alter iprobe_n ac = -0.5
  ac dec 20 1k 10g
  * +0.5 and -0.5 make a differential injection of 1, so no halving here
  let load_current = -(i(vprobe_p) - i(vprobe_n))
  let ratio_i = (1 - load_current)/load_current
  alter iprobe_p ac = 0
  alter iprobe_n ac = 0

  * Tian loop gain and margin
  let ratio_v = {$voltage_plot}.ratio_v
  let loop_gain = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let low_phase = loop_phase[0]
  let dc_loop_gain_db = loop_db[0]
  print dc_loop_gain_db low_phase
  * a negative-feedback loop gain is real and positive at DC, so its phase at the
  * sweep's low end lies between 0 and -90 deg (one pole below it at most); the
  * margin is read against 0 deg, not against the low-end phase
  if low_phase gt 45
    echo "error: the loop phase at the low end is above 45 deg: positive feedback or a wrong sign"
    let stop_here = loop_sign_wrong
  end
  if low_phase lt -95
    echo "error: the loop phase at the low end is below -95 deg: positive feedback or a wrong sign"
    let stop_here = loop_sign_wrong
  end
  meas ac unity_frequency when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_frequency
  let phase_margin_deg = 180 + unity_phase
  let unity_gain_mhz = unity_frequency/1e6
  print unity_gain_mhz
  print phase_margin_deg
end
.endc
.end
