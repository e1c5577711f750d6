LODSAH OTA core alone, differential gain
* The gain is read as the ratio of output to input difference, so the bench
* servos that hold the operating point do not enter the figure.

vdd vdd 0 {vdd}
xota inp inn outp outn cmfb vcmi vocm vcbias vdd 0 ota_core

* ADC-sized load on each output
cload_p outp 0 1p
cload_n outn 0 1p

* input difference servoed to zero output difference, plus the test signal
bservo_dm 0 servo_dm i = 1e-6*(v(outp)-v(outn))
cservo_dm servo_dm 0 1
rservo_dm servo_dm 0 1e8
binp inp_dc 0 v = v(vcmi) - v(servo_dm)/2
binn inn_dc 0 v = v(vcmi) + v(servo_dm)/2
vtest_p inp inp_dc dc 0 ac 0.5
vtest_n inn inn_dc dc 0 ac -0.5

* output common mode servoed to half supply through the CMFB input
bservo_cm 0 servo_cm i = 1e-6*((v(outp)+v(outn))/2-v(vdd)/2)
cservo_cm servo_cm 0 1
rservo_cm servo_cm 0 1e8
bcmfb cmfb 0 v = v(vcbias) + v(servo_cm)

.control
set num_threads=1
op
let output_error_mv = 1e3*abs((v(outp)+v(outn))/2 - v(vdd)/2)
print output_error_mv
if output_error_mv gt 10
  echo "error: the output common mode misses half supply by more than 10 mV"
  let stop_here = operating_point_missed
end

* differential gain and unity-gain frequency
ac dec 20 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
print dc_gain_db
meas ac unity_frequency when gain_db=0 fall=1
let unity_gain_mhz = unity_frequency/1e6
print unity_gain_mhz
.endc
.end
