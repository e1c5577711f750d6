LODSAH SFDR at 2.42 MHz, 1.2 Vppd
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, source and ADC load
* The ADC loads have their own supply, so that i(vdd) is the IP's current alone.
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn sine_source amplitude=0.3 frequency=2.421875e6
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.save v(outp) v(outn) v(vdd) i(vdd)

.control
* 25 periods for the common-mode loop to settle from power-up (about 2 mV left
* at 5 us at tt), then 64 coherent periods
tran 0.1n 17.8u 0 0.5n

meas tran supply_average avg i(vdd) from=5u to=17.8u
let supply_current_ma = -supply_average*1e3
print supply_current_ma

* output extremes over the 64 periods, switch kicks included
meas tran low_p min v(outp) from=5u to=17.8u
meas tran low_n min v(outn) from=5u to=17.8u
meas tran high_p max v(outp) from=5u to=17.8u
meas tran high_n max v(outn) from=5u to=17.8u
let output_low_v = (low_p + low_n - abs(low_p - low_n))/2
let output_high_v = (high_p + high_n + abs(high_p - high_n))/2
let top_margin = v(vdd)[0] - output_high_v
let output_rail_margin_v = (output_low_v + top_margin - abs(output_low_v - top_margin))/2
print output_low_v
print output_high_v
print output_rail_margin_v

let vdd_level = v(vdd)[0]
let output_diff = v(outp) - v(outn)
let output_cm = (v(outp) + v(outn))/2 - vdd_level/2
wrdata sfdr_wave.txt output_diff output_cm
.endc
.end
