LODSAH OTA gain in its hold loading
.include bench/fixtures/lodsah_cells.spice
.include bench/fixtures/lodsah_probed.spice
.include bench/fixtures/hold_paths.spice
.include bench/fixtures/nodesets.spice

* supply, hold-phase clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases phi1_dc=0 phi2_dc={vdd}
vinp inp_source 0 dc {vdd/2}
vinn inn_source 0 dc {vdd/2}
rinp inp_source inp 50
rinn inn_source inn 50
xdut inp inn outp outn phi1 phi2 vdd 0 ota_outp ota_outn ota_cmfb cmfb lodsah_probed
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

* differential test current into the top plates
itest_p 0 xdut.top_p dc 0 ac 0.5
itest_n 0 xdut.top_n dc 0 ac -0.5

.options method=gear

.control
* clocked transient late in the 16th hold, after the CMFB has settled from power-up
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
let error_p = abs(v(outp) - $tran_cm_value)*1e3
let error_n = abs(v(outn) - $tran_cm_value)*1e3
let output_error_mv = error_p
if error_n gt error_p
  let output_error_mv = error_n
end
print output_error_mv
if output_error_mv gt 10
  echo "error: the held operating point misses its output levels by more than 10 mV"
  let stop_here = held_operating_point_missed
end

* gain from the OTA's gates to its outputs
ac dec 20 1 10g
let gain = (v(outp) - v(outn))/(v(xdut.top_n) - v(xdut.top_p))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
print dc_gain_db
meas ac unity_frequency when gain_db=0 fall=1
let unity_gain_mhz = unity_frequency/1e6
print unity_gain_mhz
.endc
.end
