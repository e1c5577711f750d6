LODSAH clock driver skew and phase gaps
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn sine_source amplitude=0
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd 0 adc_loads

.options method=gear
.save v(xdut.phi1e) v(xdut.phi1d) v(xdut.phi1s) v(xdut.phi2s) v(vdd)

.control
* third sampling edge at 495 ns and the next sample phase at 600 ns
tran 0.01n 0.7u 0 0.05n
let half = v(vdd)[0]/2

* edges at half supply
meas tran phi1e_fall when v(xdut.phi1e)=$&half fall=1 td=450n
meas tran phi1d_fall when v(xdut.phi1d)=$&half fall=1 td=450n
meas tran phi1s_fall when v(xdut.phi1s)=$&half fall=1 td=450n
meas tran phi2s_rise when v(xdut.phi2s)=$&half rise=1 td=450n
meas tran phi2s_fall when v(xdut.phi2s)=$&half fall=1 td=550n
meas tran phi1e_rise when v(xdut.phi1e)=$&half rise=1 td=550n
meas tran phi1d_rise when v(xdut.phi1d)=$&half rise=1 td=550n
meas tran phi1s_rise when v(xdut.phi1s)=$&half rise=1 td=550n

* input switches open after the top plates
let skew_ns = (phi1d_fall - phi1e_fall)*1e9
print skew_ns

* the flip switches close only after every sample-phase switch has opened, and open before any closes again
let last_open = phi1e_fall
if phi1d_fall gt last_open
  let last_open = phi1d_fall
end
if phi1s_fall gt last_open
  let last_open = phi1s_fall
end
let first_close = phi1e_rise
if phi1d_rise lt first_close
  let first_close = phi1d_rise
end
if phi1s_rise lt first_close
  let first_close = phi1s_rise
end
echo "sample to hold"
let phase_gap_ns = (phi2s_rise - last_open)*1e9
print phase_gap_ns
echo "hold to sample"
let phase_gap_ns = (first_close - phi2s_fall)*1e9
print phase_gap_ns
.endc
.end
