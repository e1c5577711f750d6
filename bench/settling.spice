LODSAH hold settling, -0.6 V to +0.6 V steps
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, steps and ADC load
* The clocks stop in the hold phase for 2.05 us after each step, so that the
* final value is read 2.09 us into the hold, well clear of the judged 94 ns.
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n held_phases first_start=5.15u first_stop=7.15u second_start=7.35u second_stop=9.35u
xsource inp inn step_source amplitude=0.3 rise=4.99u fall=7.19u
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
.save v(outp) v(outn) v(phi2)

.control
* 25 periods for the common-mode loop to settle from power-up (about 2 mV left
* at 5 us at tt), then the holds at 5.1 us and 7.3 us follow the two steps
tran 0.05n 9.4u 0 0.2n
let output_diff = v(outp) - v(outn)
wrdata settle_wave.txt output_diff v(phi2)
.endc
.end
