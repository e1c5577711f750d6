LODSAH bias generator diode-stack margins
.include bench/fixtures/lodsah_cells.spice

* supply, clocks, inputs at VDD/2 and ADC load
vdd vdd 0 {vdd}
xphases phi1 phi2 phi1_n phi2_n phases
xsource inp inn sine_source amplitude=0
xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xloads outp outn phi1 phi2 phi1_n phi2_n vdd 0 adc_loads

.options method=gear

.control
* read the bias nets in the eighth hold, and 400 ns earlier to show they are settled
tran 0.5n 1.6u 0 2n
let vdd_level = v(vdd)[0]
meas tran vbp find v(xdut.xota.vbp) at=1.59u
meas tran vbp_early find v(xdut.xota.vbp) at=1.19u
meas tran core find v(xdut.xota.xbias_core) at=1.59u
meas tran core_early find v(xdut.xota.xbias_core) at=1.19u
meas tran vcbias find v(xdut.vcbias) at=1.59u
meas tran vcbias_early find v(xdut.vcbias) at=1.19u
meas tran vbc find v(xdut.xota.xbias_vbc) at=1.59u
meas tran tailr find v(xdut.xota.xbias_tailr) at=1.59u
meas tran vbs find v(xdut.xota.vbs) at=1.59u
meas tran vbn find v(xdut.xota.vbn) at=1.59u

* stop unless the core runs and has settled
let pmos_vsg_v = vdd_level - vbp
if core lt 0.15 | pmos_vsg_v lt 0.25
  echo "error: the bias generator has not started"
  let stop_here = bias_not_started
end
let vbp_drift_mv = abs(vbp - vbp_early)*1e3
let core_drift_mv = abs(core - core_early)*1e3
let vcbias_drift_mv = abs(vcbias - vcbias_early)*1e3
print vbp_drift_mv core_drift_mv vcbias_drift_mv
if vbp_drift_mv gt 5 | core_drift_mv gt 5 | vcbias_drift_mv gt 5
  echo "error: the bias nets still move by more than 5 mV"
  let stop_here = bias_not_settled
end

* Each stack is counted at the gate-source voltage of every device in it, the
* mirror devices included, so a margin of 0.2 V leaves each mirror 0.2 V more
* than its diode's VDS.
echo "beta multiplier, xmpa over xmn2 and xmpb over xmn1"
let nmos_vgs_v = core
let stack_margin_v = vdd_level - pmos_vsg_v - nmos_vgs_v
print pmos_vsg_v nmos_vgs_v stack_margin_v
echo "NMOS line feed, xmpcb over xmncb"
let pmos_vsg_v = vdd_level - vbc
let nmos_vgs_v = core
let stack_margin_v = vdd_level - pmos_vsg_v - nmos_vgs_v
print pmos_vsg_v nmos_vgs_v stack_margin_v
echo "sink replica vcbias, xmpc over xmnc and its resistor"
let nmos_vgs_v = vcbias
let stack_margin_v = vdd_level - pmos_vsg_v - nmos_vgs_v
print pmos_vsg_v nmos_vgs_v stack_margin_v
echo "NMOS line vbn, xmpd over xmnd"
let pmos_vsg_v = vdd_level - vbc
let nmos_vgs_v = vbn
let stack_margin_v = vdd_level - pmos_vsg_v - nmos_vgs_v
print pmos_vsg_v nmos_vgs_v stack_margin_v
echo "source line, xmpsb over xmnsb"
let pmos_vsg_v = vdd_level - vbs
let nmos_vgs_v = core
let stack_margin_v = vdd_level - pmos_vsg_v - nmos_vgs_v
print pmos_vsg_v nmos_vgs_v stack_margin_v

* input-pair replica, its tail held by the divider
let replica_tail_vsd_v = vdd_level - tailr
print replica_tail_vsd_v
.endc
.end
