Behavioural model
=================

The behavioural model (``lodsah/model.py``) simulates the sample-and-hold one
sample at a time from parameters that block runs measure at the same corner.
It gives the figures that a transient of the whole circuit cannot give in CI
time: a 4096-point spectrum, SNR with the circuit's noise, SNDR and ENOB. You
run it through the ``model`` bench, which simulates the blocks, writes the
parameters to ``model_parameters.json`` in its run folder and prints the
parameters and figures::

    signoff sim signoff/lodsah.toml model --corner tt

The bench judges the held operating point alone for ngspice's transient
fallback. A point of the static transfer curve that Newton misses may still
come from the fallback, and the bench prints how many did
(``curve_points_from_transient_op``), while every point must still hold its
servo target and the curve must rise over the whole sweep. A single sweep from
-1.26 V started far from the held state, and on the schematic at ss_cold 14 of
its points came from the fallback, several of them false solutions near 0 V
output that the earlier check let through (``make schematic-runs`` at commit
235a017), so each half is now swept out from the held point. On this design the model reads an SNR estimate of 64.22 dB at tt
(``signoff sim signoff/lodsah.toml model --corner tt`` at commit 48a0b12, one
curve point from the fallback), against at least 66 dB. The results table
below comes from the earlier design of commit 2950c21, as its heading says.

You can rerun the model alone on a parameter file, for example at another
amplitude or without its noise draws::

    python3 -m lodsah.model build/signoff/lodsah.sim.model/spec/model/tt/model_parameters.json --no-noise

The SNR it prints is an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so the noise is ``.noise`` of the hold
configuration plus the kT/C noise of the sampling capacitors, drawn as
Gaussian samples with a fixed seed.

Model
-----

Each sample goes through the steps below, one function each.

.. list-table::
   :header-rows: 1

   * - Step
     - Equation
     - Parameters
   * - Tracking
     - dv/dt = (vin - v) / ((Rs + Ron(v)) Cs), integrated by RK4 over the
       last 40 time constants before the sampling edge, each side alone
     - Ron at 15 input levels, Cs, Rs = 50 ohm
   * - Charge injection
     - dv = offset + slope vs on the differential sample
     - held levels of -0.6, 0 and +0.6 V samples, less the finite-gain error
   * - kT/C noise
     - 2 kT / (beta Cs), differential
     - Cs, beta, temperature
   * - Held level
     - vout + f(vout) / beta = vs, where f is the OTA's static transfer curve
       in the hold configuration
     - DC sweep of the held output, beta
   * - Settling
     - slewing at SR while the error exceeds SR tau, then the step response
       of the fitted poles and zeros
     - slew rate, hold start level, hold time, poles and zeros
   * - Hold noise
     - Gaussian, with the variance that ``.noise`` integrates
     - ``.noise`` total on the ADC load's capacitors

A cubic term c3 vout^3 in f gives HD3 = c3 A^2 / (4 beta), and a linear f
gives a gain error of 1 / (1 + 1/(A0 beta)) and no harmonic. The tests in
``tests/test_model.py`` check these, the 2kT/C variance of the noise draw, the
exponential settling of one pole, the sign of the cubic term and the rejection
of a missing or garbled parameter file.

Block runs
----------

The ``model`` bench lists every cell and simulates them through the run's own
header and netlist, so the drawn OTA core is extracted there. It runs two
decks in its run folder, each with a ``.spiceinit`` that sets one thread.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - ``model_blocks.cir``
     - Cs of one side by ``.ac`` of ``sample_caps`` alone, and Ron of the
       bootstrapped switch at 15 levels from -0.35 to +0.35 V about VDD/2,
       one level a period with 10 mV across the switch
   * - ``model_hold.cir``
     - A clocked transient of the whole S/H to the end of the 26th hold, with
       a -0.6 V sample in period 23 and a +0.6 V sample in period 24. From the
       rising step it reads the slew rate, the level just after the flip and
       beta (the top plates float, so vout moves by vtop/beta late in the
       hold). The held operating point follows the architecture's rule, and
       the bench fails when its output is more than 10 mV from the transient's.
       Then ``.ac`` with a differential test current into the top plates
       gives the OTA gain and the loop's response, ``.noise`` (sparse solver,
       because KLU breaks ``.noise``) gives the noise on the ADC load's
       capacitors with each device's share, and two DC sweeps of the held
       differential output, each from 0 V out to +1.26 or -1.26 V, give the
       static transfer curve. Every point must hold the output within 1 mV of
       its servo target, because a point where the sweep lost the held state
       is a false solution
   * - fit
     - Poles and zeros of the charge-to-output response from 10 kHz to 3 GHz,
       by Sanathanan-Koerner iterations, the lowest order whose largest error
       is under 1 %

The bench also prints a second estimate of the top-plate load, from the
operating-point capacitances of the devices on the top plates and the fixed
capacitors there, as a cross-check of beta (0.314 pF against 0.388 pF from the
transient at tt).

The bench fails when a simulation fails, a value is missing or not finite, the
fit finds no stable response within 1 %, or a poly resistor of the netlist
makes no noise in ``.noise``. It prints each poly resistor's noise power so
that you can see that they make noise.

Results
-------

Figures from the model, with parameters from the extracted OTA core and the
schematic of every other block. SFDR and SNDR are those of the 4096-point
record with both noise draws, bin 1983, 1.2 Vppd.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNR (estimate)
     - SNDR
     - SFDR
     - ENOB
     - Hold noise
     - kT/C noise
     - beta
     - SFDR without noise
   * - ff_hot
     - **61.75 dB, unmet**
     - 61.74 dB
     - 85.3 dB
     - 9.96
     - 1.13e-7 V2
     - 1.09e-8 V2
     - 0.763
     - 116.0 dB
   * - ss_hot
     - **63.47 dB, unmet**
     - 63.46 dB
     - 87.1 dB
     - 10.25
     - 7.58e-8 V2
     - 8.01e-9 V2
     - 0.809
     - 110.5 dB
   * - tt
     - **64.25 dB, unmet**
     - 64.24 dB
     - 87.8 dB
     - 10.38
     - 6.31e-8 V2
     - 6.94e-9 V2
     - 0.795
     - 129.4 dB
   * - ss_cold
     - 66.60 dB
     - 66.59 dB
     - 90.2 dB
     - 10.77
     - 3.59e-8 V2
     - 4.86e-9 V2
     - 0.781
     - 128.3 dB

Each row comes from ``signoff sim signoff/lodsah.toml model --corner CORNER``,
one corner at a time: tt at commit 2950c21 and again at 65ba9ef with the same
figures, ss_cold at commit edaef4a, ss_hot and ff_hot at commit 2950c21, whose
model bench is the same as edaef4a's. The
column without noise is the model rerun on each run's parameter file with
``--no-noise``. A run took 6.3 to 8.8 minutes of one core on a shared machine.

SNR misses the specification's 66 dB at tt, ss_hot and ff_hot. The OTA core
makes 95 % of the hold noise at every corner. At tt the noise density on the
ADC load's capacitors is about 17.6 nV/sqrt(Hz) differential up to 100 MHz.
Referred to the OTA input through 1/beta this is about 14 nV/sqrt(Hz), a noise
excess X of about 6 rather than the 1.8 of the architecture's budget. That is
the case that the design review's DR-6 warned of. Grouped by gate net, the
shares at tt are:

.. list-table::
   :header-rows: 1

   * - Devices
     - Share of the hold noise at tt
   * - NMOS sinks (gates on vcbias and cmfb)
     - 43 %
   * - PMOS sources (gates on vbp)
     - 15 %
   * - Input pair
     - 7.3 %
   * - MRGC boosters, followers and follower sources
     - about 30 %
   * - Flip switches, ADC-load fixture and the bench's 1 Gohm hold paths
     - 4.5 %

The sinks and sources, not the input pair, set the noise, so the cure lies in
their sizing (a lower gm/ID, or less current in them against the input pair's
gm), which is a netlist change and has not been made.

Agreement with the transistors
------------------------------

The ``model_check`` bench runs at tt only. It runs the ``sfdr`` deck on the
whole S/H (64 points, bin 31, extracted core) at 2.2 Vppd, then the model
bench's block runs and the model without noise on the same input, and prints
both SFDR figures and their difference. The transistor figure at 1.2 Vppd
moves by 2.47 dB when reltol and the time step are halved
(``doc/sfdr_convergence.rst``), so the row is judged at 2.2 Vppd (1.1 V
differential peak), where the OTA's compression puts HD3 well above the
simulator's floor. The 1.2 Vppd case below was run by an earlier version of
the bench that ran both inputs; the bench now leaves the full-scale
transistor run to ``sfdr``, which saves 20 minutes of CI.

.. list-table::
   :header-rows: 1

   * - Case
     - Transistor SFDR
     - Model SFDR
     - Difference
   * - 2.2 Vppd, bin 31 of 64 (judged)
     - 93.45 dB
     - 99.14 dB
     - **5.69 dB, unmet**
   * - 1.2 Vppd, bin 31 of 64
     - 108.74 dB
     - 129.41 dB
     - 20.67 dB

The figures come from ``signoff sim signoff/lodsah.toml model_check --corner
tt`` at commit 2950c21, which took 40 minutes of one core. At 2.2 Vppd both
spectra show HD3, HD5 and HD7 in the same order, but the transistors' are 4 to
6 dB higher, and the transistors also show HD2 at -103 dBc, which the model's
odd-symmetric transfer curve cannot make. The switch resistance stays between
14.5 and 15.2 ohm out to 0.6 V from VDD/2 (the model's switch deck run once at tt
with its levels widened to 0.6 V, a run that the bench does not repeat), so
the tracking term does not explain the gap. Terms that the model leaves out
are the nonlinear junction capacitance on the bottom plates, the forward bias
of the switch junctions that the ``switch`` bench reports, and the large-signal
recovery of the MRGC boosters within the hold. None of them has been measured
on its own.

Planted fault
-------------

``tests/faults/small_sampling_caps.patch`` netlists every sampling-capacitor
unit at half its side, a slip that leaves each side at a quarter of its
capacitance. The ``[[fault]]`` entry expects the ``snr`` row to fail. At tt the
``model`` bench on a patched copy at commit 2950c21 read Cs = 0.384 pF,
beta = 0.497 and SNR 61.37 dB, against 1.50 pF, 0.795 and 64.25 dB without the
fault. The fault check of signoff asks that the row pass without the fault,
which it does not at tt, ss_hot and ff_hot, so the fault cannot show the row
working until the noise is mended. ``signoff run signoff/lodsah.toml --only
faults`` was started and stopped before its end, because its run without faults
simulates the whole specification; under the fault it had read 61.37 dB at tt.
