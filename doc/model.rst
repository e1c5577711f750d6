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
fallback. Every point of the static transfer curve must hold its servo target
within 1 mV and the curve must rise over the whole sweep, and the bench prints
how many points came from the fallback (``curve_points_from_transient_op``).
In the HSPICE compatibility that the bench runs ngspice in (``ngbehavior=hsa``)
a DC sweep does not start a point from the one before: its log shows gmin
stepping begun afresh at every point, so neither the step nor the start of a
sweep carries the held state from point to point. At reltol 1e-6 and vntol
1e-10, the tolerances the curve was swept at before, gmin stepping failed at
some points at ss_cold, and every point that the transient fallback then gave
had lost the held state, with its output near 0 V: 15 of the 44 points on the
schematic and 11 on the extracted core, whose run took 8 minutes
(``signoff sim signoff/lodsah.toml model --corner ss_cold``, with and without
``--schematic``, at commit 0fab50d). The curve is now swept at reltol 1e-5 and
vntol 1e-9. There gmin stepping found every point of the schematic at ss_cold,
and wherever both settings held the state the OTA input read the same within
0.01 nV (a hand run of the bench's hold deck at commit 0fab50d with the new
tolerances). The sweep costs about 1 s a point on the schematic and 2.5 s on
the extracted core, with three runs at once on the machine.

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
       scaled by a real factor to 1 at 10 kHz, by vector fitting (Gustavsen
       and Semlyen, Rational approximation of frequency domain responses by
       vector fitting) with 1 to 16 poles, the first order whose largest error
       is under 1 %. The charge reaches the output at once through the
       capacitors, inverted, so the response keeps a level of about -1 above
       the loop's band, and the fits have as many zeros as poles, with a zero
       in the right half-plane at 50 to 70 MHz. The fit allows both, and
       mirrors a pole that lands in the right half-plane into the left. It
       leaves out zeros more than 1000 times beyond 3 GHz and pole-zero pairs
       within 1 % of each other, and judges the pole-zero form that is left,
       which the model uses

The bench also prints a second estimate of the top-plate load, from the
operating-point capacitances of the devices on the top plates and the fixed
capacitors there, as a cross-check of beta (0.314 pF against 0.388 pF from the
transient at tt).

The bench fails when a simulation fails, a value is missing or not finite, a
point of the transfer curve misses its target, the band holds too few points
for 16 poles, the fit finds no stable response within 1 % from 1 to 16 poles
(an order whose fit hits a singular matrix counts as not found), or a poly
resistor of the netlist
makes no noise in ``.noise``. It prints each poly resistor's noise power so
that you can see that they make noise.

The bench prints the noise shares by block, by device and by drain net. The
drain of a MOS is the channel end at the higher voltage for NMOS and at the
lower for PMOS at the held operating point, whichever end the netlist writes
first, since the extraction writes drain and source either way round from one
finger to the next and numbers the devices anew. Two drain nets whose names
differ only in the side letter at the end of a part of the name (foldp and
foldn, xcnp_t and xcnn_t, ota_outp and ota_outn) are the two halves of a
mirrored net, and their shares are summed into one group named by both, so a
group without a + is a single net. Each group is split by device kind, which
tells the NMOS sinks on a fold node from the input pair on the same node, and
the devices that are not MOS make one group of their own. The bench fails when
a MOS noise source names no device of the netlist or a channel net has no
operating-point voltage.

Results
-------

Figures from the model at 1.2 Vppd. SFDR and SNDR are those of the
4096-point record with both noise draws, bin 1983. On the circuit of commit
3108386, with the drawn OTA core extracted and every other block from its
schematic, the model reads as below (``signoff run signoff/lodsah.toml`` at
that commit). No point of any transfer curve came from the transient fallback,
and no point needed the shifted second sweep.

.. list-table:: Current core, extracted
   :header-rows: 1

   * - Corner
     - SNR (estimate)
     - SNDR
     - SFDR
     - ENOB
     - Hold noise
     - beta
     - Fit
   * - tt
     - 69.25 dB
     - 69.23 dB
     - 93.5 dB
     - 11.21
     - 1.57e-8 V2
     - 0.824
     - 0.92 %
   * - ss_cold
     - 71.20 dB
     - 71.19 dB
     - 95.4 dB
     - 11.53
     - 9.84e-9 V2
     - 0.860
     - 0.13 %
   * - ss_hot
     - 68.43 dB
     - 68.41 dB
     - 92.6 dB
     - 11.07
     - 1.92e-8 V2
     - 0.832
     - 0.53 %
   * - ff_hot
     - 66.94 dB
     - 66.92 dB
     - 91.1 dB
     - 10.82
     - 2.73e-8 V2
     - 0.775
     - 0.54 %

The redesigned core before the bias changes of DR-22 (commit 80b3231) read
69.27, 71.22, 68.37 and 66.95 dB at the same corners, and after them, before
the bias lines were enlarged (commit 6dbe0e6), 69.25, 71.21, 68.43 and 66.94 dB.

The tables and the text below this point describe the first core, before the
redesign for noise and gain (SNR of the model page). Their first table takes
its parameters from the extracted OTA core and the schematic of every other
block, the second from the schematic of every block.

.. list-table:: Extracted OTA core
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
     - Fit
     - Run time
   * - ff_hot
     - **61.73 dB, unmet**
     - 61.72 dB
     - 85.3 dB
     - 9.96
     - 1.14e-7 V2
     - 1.06e-8 V2
     - 0.785
     - 114.0 dB
     - 7 poles, 0.011 %
     - 2.97 min
   * - ss_hot
     - **63.48 dB, unmet**
     - 63.47 dB
     - 87.1 dB
     - 10.25
     - 7.55e-8 V2
     - 8.02e-9 V2
     - 0.808
     - 110.1 dB
     - 6 poles, 0.52 %
     - 3.49 min
   * - tt
     - **64.22 dB, unmet**
     - 64.21 dB
     - 87.8 dB
     - 10.37
     - 6.37e-8 V2
     - 6.86e-9 V2
     - 0.805
     - 126.7 dB
     - 7 poles, 0.009 %
     - 2.92 min
   * - ss_cold
     - 66.55 dB
     - 66.54 dB
     - 90.2 dB
     - 10.76
     - 3.65e-8 V2
     - 4.75e-9 V2
     - 0.798
     - 128.3 dB
     - 7 poles, 0.010 %
     - 3.67 min

.. list-table:: Every block from its schematic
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
     - Fit
     - Run time
   * - ff_hot
     - **61.07 dB, unmet**
     - 61.06 dB
     - 84.6 dB
     - 9.85
     - 1.35e-7 V2
     - 9.81e-9 V2
     - 0.850
     - 114.7 dB
     - 7 poles, 0.004 %
     - 0.83 min
   * - ss_hot
     - **63.00 dB, unmet**
     - 62.98 dB
     - 86.6 dB
     - 10.17
     - 8.54e-8 V2
     - 7.89e-9 V2
     - 0.821
     - 111.3 dB
     - 6 poles, 0.69 %
     - 0.82 min
   * - tt
     - **63.71 dB, unmet**
     - 63.70 dB
     - 87.3 dB
     - 10.29
     - 7.25e-8 V2
     - 6.62e-9 V2
     - 0.834
     - 127.1 dB
     - 7 poles, 0.008 %
     - 0.97 min
   * - ss_cold
     - 66.18 dB
     - 66.17 dB
     - 89.8 dB
     - 10.70
     - 4.02e-8 V2
     - 4.71e-9 V2
     - 0.805
     - 127.6 dB
     - 7 poles, 0.011 %
     - 1.33 min

Each row comes from one run of the bench at commit cef468e, from a fresh
clone, three runs at a time on a machine that other jobs loaded to all of
its eight cores (load average 8)::

    signoff sim signoff/lodsah.toml model --corner CORNER --out build/runs/rec_CORNER -j 1
    signoff sim signoff/lodsah.toml model --corner CORNER --schematic --out build/runs/rec_CORNER_sch -j 1

The fit column gives the number of poles of the first fit within 1 % and its
largest error, and the run time is the wall time of the whole ``signoff sim``
command. No point of any transfer curve came from ngspice's transient
fallback, and every point held its target. The column without noise is the
model rerun on each run's parameter file with ``--no-noise``. The extracted
figures at tt, ss_hot and ff_hot are those of the clean-clone CI run at commit
91f7817, where ss_cold gave no figure, but for the column without noise, which
moved with the change of fit from 126.8 to 126.7 dB at tt and from 110.9 to
110.1 dB at ss_hot. Of the run time, the clocked transient takes 1 to 1.6
minutes on the extracted core and the two halves of the transfer curve 1.7 to
2.1 minutes, 2.3 to 2.9 s a point at this load; on the schematic the two take
about 25 s and 50 s.

At ss_cold the curve's OTA input turns over beyond an output of 1.08 V, where
the OTA leaves its range: on the falling side it reads -98 uV at -1.08 V, then
+76 uV at -1.14 V and +3.3 mV at -1.20 V on the extracted core (+50 uV and
+3.2 mV on the schematic), and the rising side is its mirror image. The
model's held outputs reach 0.6 V at 1.2 Vppd, and 1.1 V at the 2.2 Vppd of
``model_check``, which runs at tt only, where the curve does not turn over.

SNR misses the specification's 66 dB at tt, ss_hot and ff_hot, and meets it
at ss_cold, where the hold noise is lowest.
The OTA core makes 95 % of the hold noise. At tt the noise density on the
ADC load's capacitors is 18 to 21 nV/sqrt(Hz) differential from 1 to 30 MHz, with
a peak near 63 MHz, and the OTA makes about 13 times the noise of its input
pair alone, against the architecture's noise excess of 1.8. That is the case
that the design review's DR-6 warned of. The bench's shares by drain net, the
p and n halves summed, are below for the extracted core. The devices of each
group are named from the schematic, where the same nets carry the same
devices.

.. list-table::
   :header-rows: 1

   * - Drain nets
     - Devices on them (kind)
     - Share at tt
     - Share at ff_hot
   * - foldp + foldn
     - NMOS sinks xm1a and xm1b (nfet_01v8)
     - 36.00 %
     - 29.29 %
   * - foldp + foldn
     - Input pair and the ``mrgc_n`` followers xm3 (pfet_01v8_lvt)
     - 13.20 %
     - 14.37 %
   * - xcnp_y + xcnn_y
     - ``mrgc_n`` follower sources xmib, gates on vbp (pfet_01v8_lvt)
     - 8.22 %
     - 9.70 %
   * - xcpp_y + xcpn_y
     - ``mrgc_p`` follower sinks xmib, gates on vcbias (nfet_01v8)
     - 6.72 %
     - 6.51 %
   * - srcp + srcn
     - PMOS sources xm2 (pfet_01v8_lvt)
     - 6.75 %
     - 6.14 %
   * - srcp + srcn
     - ``mrgc_p`` followers xm3 (nfet_01v8_lvt)
     - 4.34 %
     - 4.64 %
   * - xcnp_t + xcnn_t
     - ``mrgc_n`` booster loads (nfet_01v8_lvt) and booster pair (pfet_01v8_lvt)
     - 4.47 % and 1.31 %
     - 5.79 % and 1.65 %
   * - ota_outp + ota_outn
     - Cascodes xm0 of the ``mrgc_n`` (nfet_01v8_lvt) and the ``mrgc_p`` (pfet_01v8_lvt)
     - 4.03 % and 1.38 %
     - 4.27 % and 1.51 %
   * - xcnp_m + xcnn_m
     - ``mrgc_n`` booster mirror diodes and reference halves
     - 3.84 %
     - 4.43 %
   * - outp + outn
     - Flip, output-short and ADC-load switches (nfet_01v8)
     - 3.75 %
     - 3.78 %
   * - xcpp_m, xcpp_t and their n halves
     - ``mrgc_p`` booster
     - 3.46 %
     - 4.75 %

They come from the ``model`` runs at tt and ff_hot of the results above
(commit cef468e, extracted core). The schematic's run at tt gives the same
groups, with 48.2 % on the fold nodes, 11.2 % on xcnp_y and xcnn_y and 9.9 %
on the source nodes (49.2, 8.2 and 11.1 % on the extracted core), and the rest
within 0.6 points. The MRGCs
(their cascodes, boosters, follower sources and sinks, and the ``mrgc_p``
followers, but not the ``mrgc_n`` followers on the fold nodes) make 39.7 % at
tt and 45.8 % at ff_hot, more than the sinks at both corners, because the
noise current of each follower source runs through its follower into the node
that the MRGC regulates. The input pair and the ``mrgc_n`` followers share a
drain net and a kind, so the printout cannot part them.

The three attempts at a lower noise are on the attempts page SNR of the
model. A 1 pF load on each output reached 66.29 dB at tt but slowed
settling at ss_cold to 81.7 ns, against at most 80 ns.

Agreement with the transistors
------------------------------

The ``model_check`` bench runs at tt only. It runs the ``sfdr`` deck on the
whole S/H (64 points, bin 31, extracted core) at 2.2 Vppd, then the model
bench's block runs and the model without noise on the same input, and prints
both SFDR figures and their difference. The transistor figure at 1.2 Vppd
moves by 2.47 dB when reltol and the time step are halved, and the one at
2.2 Vppd by 0.44 dB (SFDR convergence at tt), so the row is judged at
2.2 Vppd (1.1 V differential peak), where the OTA's compression puts HD3 well
above the simulator's floor.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor SFDR
     - Model SFDR
     - Difference
   * - Extracted core, ``signoff run signoff/lodsah.toml`` at commit 3108386 (judged)
     - 97.71 dB
     - 96.39 dB
     - 1.32 dB
   * - Extracted core, ``signoff run signoff/lodsah.toml`` at commit 6dbe0e6
     - 97.61 dB
     - 96.33 dB
     - 1.27 dB
   * - First core, extracted, clean-clone CI run at commit 91f7817
     - 93.35 dB
     - 96.74 dB
     - **3.40 dB, unmet**
   * - Every block from its schematic, ``make schematic-runs`` at commit 235a017
     -
     -
     - 2.91 dB
   * - Extracted core, earlier design of commit 2950c21
     - 93.45 dB
     - 99.14 dB
     - 5.69 dB

The convergence of the transistor figure at 2.2 Vppd was recorded on the
redesigned core at commit abbc78d (0.17 dB, SFDR convergence page), and on the
current core at commit 75b5213, whose circuit is that of commit 3108386
(0.14 dB, the same page).

The vector fit and the transfer curve at reltol 1e-5 leave the row where it
was: at commit cef468e the bench read 96.75 dB for the model against 93.35 dB
for the transistors, 3.40 dB apart (``signoff sim signoff/lodsah.toml
model_check --corner tt -j 1``, extracted core, from a fresh clone, 11.7
minutes).

At 2.2 Vppd on commit 2950c21 both spectra showed HD3, HD5 and HD7 in the
same order, but the transistors' were 4 to 6 dB higher, and the transistors
also showed HD2 at -103 dBc, which the model's odd-symmetric transfer curve
cannot make. The switch resistance stays between 14.5 and 15.2 ohm out to
0.6 V from VDD/2 (the model's switch deck run once at tt with its levels
widened to 0.6 V, a run that the bench does not repeat), so the tracking term
does not explain the gap. Terms that the model leaves out are the nonlinear
junction capacitance on the bottom plates, the forward bias of the switch
junctions that the ``switch`` bench reports, and the large-signal recovery of
the MRGC boosters within the hold. None of them has been measured on its own.

Planted fault
-------------

``tests/faults/small_sampling_caps.patch`` netlists every sampling-capacitor
unit at half its side, a slip that leaves each side at a quarter of its
capacitance. The ``[[fault]]`` entry expects the ``snr`` row to fail, and it
does. In ``signoff run signoff/lodsah.toml`` at commit 3108386 the ``model``
bench on the patched copy read Cs = 0.384 pF, beta = 0.536 and SNR 64.51 dB
at tt, against 1.50 pF, 0.824 and 69.25 dB without the fault, and 61.82 dB
against 66.94 dB at ff_hot.
