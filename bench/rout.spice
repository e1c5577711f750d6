LODSAH output resistance, MRGC against plain regulated cascodes
.include bench/fixtures/lodsah_cells.spice
.include netlist/bias_gen.spice
.include netlist/ota_core_rgc.spice

vdd vdd 0 {vdd}

* OTA with modified regulated cascodes
xmrgc inp_m inn_m outp_m outn_m cmfb_m vcmi_m vocm_m vcbias_m vdd 0 ota_core
itest_mp 0 outp_m dc 0 ac 0.5
itest_mn 0 outn_m dc 0 ac -0.5

* OTA with plain regulated cascodes at equal current
xrgc inp_r inn_r outp_r outn_r cmfb_r vcmi_r vocm_r vcbias_r vdd 0 ota_core_rgc
itest_rp 0 outp_r dc 0 ac 0.5
itest_rn 0 outn_r dc 0 ac -0.5

* Drive each OTA's gates and cmfb input straight from servos that put the
* outputs at VDD/2. The integrators are slow enough to be open at 1 mHz, and their
* DC gain of 1000 lets Newton find the operating point, which a gain of 1e9 did not.
* Their reach is bounded, so that Newton cannot park the cmfb input far outside the supply.
bservo_dm 0 servo_dm i = 1e-9*(v(outp_m)-v(outn_m))
cservo_dm servo_dm 0 1
rservo_dm servo_dm 0 1e12
bservo_cm 0 servo_cm i = 1e-9*((v(outp_m)+v(outn_m))/2-v(vdd)/2)
cservo_cm servo_cm 0 1
rservo_cm servo_cm 0 1e12
binp_m inp_m 0 v = v(vcmi_m) - 0.05*tanh(10*v(servo_dm))
binn_m inn_m 0 v = v(vcmi_m) + 0.05*tanh(10*v(servo_dm))
bcmfb_m cmfb_m 0 v = v(vcbias_m) + 0.4*tanh(2.5*v(servo_cm))
.nodeset v(servo_dm)=0 v(servo_cm)=0

bservo_dr 0 servo_dr i = 1e-9*(v(outp_r)-v(outn_r))
cservo_dr servo_dr 0 1
rservo_dr servo_dr 0 1e12
bservo_cr 0 servo_cr i = 1e-9*((v(outp_r)+v(outn_r))/2-v(vdd)/2)
cservo_cr servo_cr 0 1
rservo_cr servo_cr 0 1e12
binp_r inp_r 0 v = v(vcmi_r) - 0.05*tanh(10*v(servo_dr))
binn_r inn_r 0 v = v(vcmi_r) + 0.05*tanh(10*v(servo_dr))
bcmfb_r cmfb_r 0 v = v(vcbias_r) + 0.4*tanh(2.5*v(servo_cr))
.nodeset v(servo_dr)=0 v(servo_cr)=0

.control
op
let output_error_mv = abs(v(outp_m) - v(vdd)/2)*1e3
print output_error_mv
if output_error_mv gt 10
  echo "error: the MRGC OTA's operating point misses VDD/2 by more than 10 mV"
  let stop_here = operating_point_missed
end
let output_error_mv = abs(v(outp_r) - v(vdd)/2)*1e3
print output_error_mv
if output_error_mv gt 10
  echo "error: the comparison OTA's operating point misses VDD/2 by more than 10 mV"
  let stop_here = operating_point_missed
end

* differential output resistance at 1 mHz
ac lin 1 1m 1m
let rout_mrgc_gohm = abs(v(outp_m) - v(outn_m))/1e9
let rout_rgc_gohm = abs(v(outp_r) - v(outn_r))/1e9
let ratio = rout_mrgc_gohm/rout_rgc_gohm
print rout_mrgc_gohm rout_rgc_gohm
print ratio
.endc
.end
