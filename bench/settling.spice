LODSAH hold settling, -0.6 V to +0.6 V steps
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, steps and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn step_source amplitude=0.3 rise=4.99u fall=5.99u
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.save v(outp) v(outn)

.control
* 25 periods for the common-mode loop to settle from power-up (about 2 mV left
* at 5 us at tt), then the holds at 5.1 us and 6.1 us follow the two steps
tran 0.05n 6.2u 0 0.2n
let output_diff = v(outp) - v(outn)
wrdata settle_wave.txt output_diff
.endc
.end
