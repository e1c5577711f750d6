LODSAH MRGC operating point in the hold phase
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn sine_source amplitude=0
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd_load 0 adc_loads

.options method=gear

.control
* clocked transient late in the 16th hold, after the CMFB has settled from power-up
tran 0.1n 3.19u 0 0.5n
let last = length(time) - 1
let vdd_level = v(vdd)[0]

* NMOS current-source drains and booster outputs, each side by its own lines
* (a foreach variable followed by a dot would be read as one longer name)
echo "mrgc_n on the p side"
let source_drain_v = v(xdut.xota.foldp)[last]
let booster_output_v = v(xdut.xota.xcnp_t)[last]
print source_drain_v booster_output_v
echo "mrgc_n on the n side"
let source_drain_v = v(xdut.xota.foldn)[last]
let booster_output_v = v(xdut.xota.xcnn_t)[last]
print source_drain_v booster_output_v

* PMOS current-source drains, booster outputs and booster pair VDS
echo "mrgc_p on the p side"
let source_drain_v = vdd_level - v(xdut.xota.srcp)[last]
let booster_headroom_v = vdd_level - v(xdut.xota.xcpp_t)[last]
let booster_pair_vds_v = v(xdut.xota.xcpp_t)[last] - v(xdut.xota.xcpp_c)[last]
print source_drain_v booster_headroom_v booster_pair_vds_v
echo "mrgc_p on the n side"
let source_drain_v = vdd_level - v(xdut.xota.srcn)[last]
let booster_headroom_v = vdd_level - v(xdut.xota.xcpn_t)[last]
let booster_pair_vds_v = v(xdut.xota.xcpn_t)[last] - v(xdut.xota.xcpn_c)[last]
print source_drain_v booster_headroom_v booster_pair_vds_v

* input-pair tail
let tail_vsd_v = vdd_level - v(xdut.xota.tail)[last]
print tail_vsd_v
.endc
.end
