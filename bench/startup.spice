LODSAH start-up from zero supply, 1 us and 100 us ramps
.include bench/fixtures/lodsah_cells.spice

* Ramp the supply from 0 V, with the clocks, input common mode and ADC resets
* scaled to it so that no bench source drives a pin above the supply.
vlevel level 0 {vdd}
vramp ramp_time 0 dc 1u
bsupply vdd 0 v = v(level)*min(time/v(ramp_time), 1)
vphi1_unit phi1_unit 0 pulse(0 1 0 0.2n 0.2n 94.6n 200n)
vphi2_unit phi2_unit 0 pulse(0 1 100n 0.2n 0.2n 94.6n 200n)
bphi1 phi1_source 0 v = v(vdd)*v(phi1_unit)
bphi2 phi2_source 0 v = v(vdd)*v(phi2_unit)
bphi1_n phi1_n_source 0 v = v(vdd)*(1 - v(phi1_unit))
bphi2_n phi2_n_source 0 v = v(vdd)*(1 - v(phi2_unit))
rphi1 phi1_source phi1 50
rphi2 phi2_source phi2 50
rphi1_n phi1_n_source phi1_n 50
rphi2_n phi2_n_source phi2_n 50
binp inp_source 0 v = v(vdd)/2
binn inn_source 0 v = v(vdd)/2
rinp inp_source inp 50
rinn inn_source inn 50
breset_p reset_p 0 v = max(v(vdd)/2 - 0.3, 0)
breset_n reset_n 0 v = v(vdd)/2 + 0.3*min(v(vdd)/v(level), 1)

xdut inp inn outp outn phi1 phi2 vdd 0 lodsah
xload_p outp reset_p phi2 phi2_n phi1 phi1_n vdd 0 adc_load
xload_n outn reset_n phi2 phi2_n phi1 phi1_n vdd 0 adc_load

.options method=gear

.control
* ramp 1 is 1 us long, ramp 2 is 100 us
foreach ramp 1 2
  if $ramp = 1
    alter vramp dc = 1u
    set end = 3.19u
  else
    alter vramp dc = 100u
    set end = 102.19u
  end
  echo "start-up on ramp $ramp, read in the hold at $end"
  tran 1n $end 0 5n
  let vdd_level = v(level)[0]

  * bias generator
  meas tran core$ramp find v(xdut.xota.xbias_core) at=$end
  meas tran vbp$ramp find v(xdut.xota.vbp) at=$end
  let started = (core$ramp gt 0.15) * (vdd_level - vbp$ramp gt 0.25)
  echo "bias generator, ramp $ramp"
  print started

  * NMOS MRGCs hold their sources at 0.2 to 0.3 V
  foreach side p n
    meas tran sn$side$ramp find v(xdut.xota.fold$side) at=$end
    let started = abs(sn$side$ramp - 0.25) lt 0.1
    echo "mrgc_n on the $side side, ramp $ramp"
    print started
  end

  * PMOS MRGCs hold their sources 0.2 to 0.3 V below the supply
  foreach side p n
    meas tran sp$side$ramp find v(xdut.xota.src$side) at=$end
    let started = abs(vdd_level - sp$side$ramp - 0.25) lt 0.1
    echo "mrgc_p on the $side side, ramp $ramp"
    print started
  end

  * CMFB brings the output common mode to VDD/2
  meas tran outp$ramp find v(outp) at=$end
  meas tran outn$ramp find v(outn) at=$end
  let started = abs((outp$ramp + outn$ramp)/2 - vdd_level/2) lt 0.03
  echo "cmfb, ramp $ramp"
  print started
end
.endc
.end
