LODSAH output offset, inputs at VDD/2
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, shorted inputs and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn sine_source amplitude=0
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options reltol=1e-4 vntol=1e-7 method=gear
.save v(outp) v(outn)

.control
tran 0.1n 3.2u 0 0.5n
meas tran held_p find v(outp) at=3.194u
meas tran held_n find v(outn) at=3.194u
let offset_mv = (held_p - held_n)*1e3
print offset_mv
.endc
.end
