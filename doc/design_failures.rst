Design failures
===============

Each entry is a failure met while building LODSAH, with its cause and its
fix. Figures come from the schematic; each names its bench and corner, run
with ``signoff sim signoff/lodsah.toml BENCH --corner CORNER``.

MRGC_N local loop unstable
--------------------------

:Seen: ``mrgc_loops`` at tt read a phase margin of -44 deg for the ``mrgc_n``
   loops in the first cut.
:Cause: the NMOS booster's output node and the follower's source node made
   two poles close together inside the local loop, with no dominant one.
:Fix: the ``mrgc_n`` booster became a PMOS differential pair with a mirror
   load, and an 8 x 8 um MIM capacitor on its output sets the dominant pole.
   ``mrgc_loops`` at tt then read 54.0 deg for the worst ``mrgc_n`` loop
   (limit 45 deg).

Loop gain read at half its size
-------------------------------

:Seen: ``hold_loop`` read a differential injection of +0.5 and -0.5 and then
   halved the returned current as well, so the current return ratio was half
   its value.
:Cause: a measurement slip in the bench's Tian combination.
:Fix: the returned current is the difference of the two probe currents with
   no halving. ``tests/test_loop_margin.py`` feeds a known two-pole loop to the
   margin code of the MRGC loop bench and checks that halving the loop gain
   moves the margin; the Tian lines of the ngspice decks are not under pytest.

Output common mode not settled when the small-signal benches read it
--------------------------------------------------------------------

:Seen: the first cut took the operating point at 1.2 us; the output common
   mode starts 834 mV below VDD/2 after power-up and shrinks by a factor of
   about 0.76 each period, so it was still tens of mV off.
:Cause: the switched-capacitor CMFB starts with uncharged capacitors and
   corrects only part of the error in each period.
:Fix: every clocked bench (``sfdr``, ``settling``, ``ota_ac``,
   ``hold_loop``, ``cm_loop``, the MRGC benches, ``offset``) now warms up for
   5 us, 25 periods, before it reads or holds anything. ``sfdr`` at tt then
   printed an output common-mode error of 1.96 mV.

MRGC operating-point bench read the wrong nets
----------------------------------------------

:Seen: ``mrgc_op`` printed nothing for the p and n sides.
:Cause: in an ngspice control loop ``xcn$side.t`` is read as the variable
   ``side.t``, not as ``side`` followed by ``.t``.
:Fix: the loop was written out for each side.

Held operating point ran away or did not converge
-------------------------------------------------

:Seen: ``cm_loop`` at ss_cold: the sample-state operating point missed the
   output common mode by 345 mV (servo node at -13 kV, CMFB net at -0.8 V).
   With the servo gain lowered, it still missed by 806 mV: all of ngspice's
   stepping methods failed, and its transient fallback starts the clock
   sources at their time-zero values, so it settled with both phases low.
:Cause: two things in the bench, none in the circuit. The output servos had
   a DC gain of 1e9, which let Newton settle on a false solution. And in the
   sample state the conducting bootstrapped output short, between two
   high-impedance outputs, left Newton without a way in from a zero start.
:Fix: both servos now have a DC gain of 100 (the residual output error is a
   few uV at tt and ss_cold), and every held operating point starts Newton
   from the clocked transient's last point: a generated fixture holds a
   ``.nodeset`` for every net of the testbench top, set with ``alterparam``
   before ``reset``. The sample-state operating point at ss_cold then landed
   7 uV from the transient's common mode.

Start-up bench read a net that does not exist
---------------------------------------------

:Seen: ``startup`` at ss_cold stopped on ``v(xdut.xota.xbias.vbp)``.
:Cause: ``vbp`` is a port of ``bias_gen``, so its flattened name is the
   parent's net ``xdut.xota.vbp``.
:Fix: the bench reads ``xdut.xota.vbp``; a missing net stops the run, as
   it should.

Common-mode loop sign check misjudged the sample state at ss_cold
-----------------------------------------------------------------

:Seen: ``cm_loop`` at ss_cold stopped in the sample state: the loop phase at
   the sweep's 1 kHz low end was -105 deg, below the bench's -95 deg bound,
   although the margin at the 64 MHz crossing read 66 deg.
:Cause: the bound assumed a loop gain that is real and positive at DC. Two
   things break that here. The bench's 1 Gohm hold on the CMFB net, which
   has about 1.6 pF to ground, puts a high-pass near 100 Hz in the loop. And
   in the sample state the OTA's open-loop output common mode has a
   negative resistance at DC. A common-mode current injected at both
   outputs, with the CMFB gate net grounded for AC only after the
   transient, read -51 Mohm at ss_cold and -617 Mohm at tt at 0.01 Hz
   (debug copies of the ``cm_loop`` run folders). That is an open-loop
   right-half-plane pole, which the CMFB loop closes stably; with it the
   low end reads -90 deg where a positive resistance reads +90 deg. Swept
   from 0.01 Hz the loop phase stays between -90 and -101 deg up to 1 MHz.
:Fix: the sign check now reads the phase a decade below the unity-gain
   crossing, where the dominant pole alone acts: between -5 and -175 deg for
   negative feedback, near +90 or -270 deg for a wrong sign. ``cm_loop`` at
   ss_cold then read 66.0 deg (sample state) and 92.2 deg (hold state).
:Open: splitting the injected current between the cascodes (a 0 V source
   at each cascode drain) puts the negative resistance in the ``mrgc_n``
   cascodes: about -84 Mohm per side at tt and -75 Mohm at ss_cold for the
   common mode, against +91 Mohm and +287 Mohm for ``mrgc_p``. Meanwhile ``mrgc_condition`` reads the design ratio at 1.16 for them in
   the sample state at ss_cold (1.20 in the hold state). A likely reason, not
   yet checked by simulation, is that the fold node's common-mode resistance
   leaves out the input pair's drain resistance, which the tail lifts, so
   the ratio for the common mode falls below 1. The start-up bench settles
   the output common mode at every corner and ``sfdr`` meets its row at
   every corner, so no run has shown it harming the circuit, but the
   condition is checked for the differential mode only. It is listed in
   ``signoff/pending``.

Bootstrapped switch leaked into the held outputs at 125 C
---------------------------------------------------------

:Seen: with the OTA before the cascoded follower sources, ``ota_ac`` at
   ff_hot read 66.3 dB in the hold configuration. With the fix below it read
   75.6 dB.
:Cause: the single short PMOS that pulls the control node of the input switch
   to vdd leaks about 80 nA at 125 C while the switch is off. The leak reaches
   the held input and, through the flip and ADC track switches, loads the OTA
   outputs with about 6 Mohm.
:Fix: the pull-up became two PMOS in series. A single pull-up at L = 0.5 um
   was tried first and widened the terminal and junction margins of the
   switch to -98 and -157 mV, so it was dropped.

Output switch cell leaked into the OTA outputs
----------------------------------------------

:Seen: after the flip, short and ADC track switches became their own 6 um
   cell, ``ota_ac`` at ff_hot fell from 83.2 to 74.0 dB.
:Cause: the new cell kept the single short PMOS pull-up on its control node,
   the same leak as in the input switch. The flip and track switches conduct
   during the hold, so the leak lands on the OTA outputs.
:Fix: the pull-up became two PMOS in series, as in the input switch.
   ``ota_ac`` at ff_hot read 83.6 dB again.

Series control pull-up lifted above the supply
----------------------------------------------

:Seen: a hand run of the switch bench's deck showed the node between the two
   series pull-up PMOS of the control node 0.24 V above vdd at tt, a forward
   biased junction that the ``switch`` bench did not count.
:Cause: the node floats while clk is high, and the rising clk lifts it through
   the overlap capacitance of both devices.
:Fix: one pull-up PMOS at L = 0.35 um in both switch cells, which leaks 14 pA
   at ff 1.98 V 125 C, with a larger clk_n feedthrough capacitor on the
   control node, so the middle node is gone. The ``switch`` bench now names
   the device and instant of each worst figure. The output switch also moved to the substrate, so no switched well forward
   biases one terminal by the I*R drop of the output short (Switch terminal and
   junction margins, attempt 3).

NMOS MRGC booster too slow to recover from a full slew
------------------------------------------------------

:Seen: ``hold_loop`` at ss_cold with the outputs at +0.3 V per side stopped
   with "the outputs still move by more than 10 mV late in the hold" (14.6 mV
   of ripple in the last 15 ns). The -0.3 V case read 0.46 mV.
:Cause: the bottom plates drop by about 0.4 V in common mode when the input
   switches open, so the OTA starts the hold with a large differential input
   and slews. The tail current (110 uA) exceeds one side's sinks (100 uA), so
   the fold node of the rising output climbs to 0.98 V and the ``mrgc_n``
   booster output sits at 0 V. With 5 uA per booster device and the longer
   L = 2 um pair, the booster took most of the hold to recover.
:Fix: the ``mrgc_n`` booster tail was doubled to 20 uA. The same case then
   read 4.0 mV at ss_cold and 5.2 mV at ss_hot, and the OTA gain and the MRGC
   loop margins did not move. A smaller compensation capacitor (6 x 6 um)
   also helped (6.1 mV) but cost loop margin, and a tail current below the
   sink current helped less (12.6 mV).

Drawn finger widths differed from the netlist
---------------------------------------------

:Seen: the first drawn core passed LVS while the extracted gain read 0.3 to
   0.7 dB below the schematic.
:Cause: the input pair, the sources, the ``mrgc_n`` booster load and the
   ``mrgc_p`` booster pair were drawn with other finger counts than the
   netlist gave (for example 16 fingers of 13.5 um for 18 of 12 um), to keep
   the common-centroid arrays in multiples of four. LVS merges the fingers, but
   the kit's models are binned by finger width.
:Fix: the netlist takes the drawn finger counts, so the schematic simulates
   the same finger widths as the extraction.

Output common mode pulled low by the longer sources
---------------------------------------------------

:Seen: after the sources moved to L = 2 um, ``sfdr`` read an output
   common-mode error of 17.6 mV at tt and 19.0 mV at ff_hot at 194 ns,
   against at most 20 mV (2.0 and 3.4 mV before), extracted core.
:Cause: the sources mirror the L = 1 um PMOS line, and at L = 2 um they
   carry 20 to 30 % less than their width ratio gives (33.8 uA against
   45 uA at tt). The sinks then need less current than the replica sets, so
   the CMFB settles 9 to 18 mV below vcbias, and a switched-capacitor CMFB
   moves the output common mode by the same amount.
:Fix: the vcbias replica is 5 % wider than the sinks' density, which lowers
   every sink's current by 5 %. In a 5.19 us clocked transient of the
   ``mrgc_op`` testbench on the schematic, the common-mode error at the end
   of the hold moved from -20.2, -14.9, -2.2 and -15.9 mV to -9.2, -6.3,
   +9.2 and -3.2 mV at tt, ss_cold, ss_hot and ff_hot.

Hold loop short of margin on the first drawn core
-------------------------------------------------

:Seen: with the first drawn core in place of the schematic, ``hold_loop``
   read 49.7 deg at tt and 46.5 deg at ff_hot (limit 55 deg), and the
   sample-state ``cm_loop`` 48.3 deg at tt, against 64 to 67 deg and 62 deg
   on the schematic.
:Cause: the core was drawn as two long rows with every net in one shared
   channel, so each fold node carried about 147 fF of wiring (18 fF
   estimated), the two fold nodes coupled by 31 fF, and each fold node
   coupled by 16 fF to the other side's source node.
:Fix: the core was redrawn as two mirrored halves, each holding every device
   of its own fold, source and output nets next to each other, so those nets
   cross the channel as short jogs and the bias lines run its length. The
   fold nodes fell to 63 fF, the coupling between the halves to 0.15 fF in
   all, and ``hold_loop`` rose to 62.3 deg at tt and 58.4 deg at ff_hot,
   ``cm_loop`` to 52.9 and 54.6 deg (``signoff run signoff/lodsah.toml``, with the
   widened vcbias replica of the previous entry in place).

Settling bench misread the step at ff_hot
-----------------------------------------

:Seen: with the extracted core, ``settling`` at ff_hot stopped with "step at
   5.1e-06 s moves -0.05539 V, which is not a rise".
:Cause: the bench read the value the step starts from at the step instant
   itself. At ff_hot the OTA, with its outputs no longer shorted and the
   flip switches not yet closed, swings the output to +0.655 V in the
   non-overlap gap, past the +0.6 V final value.
:Fix: the step now starts from the value 10 ns before it, while the outputs
   are still shorted. Only the direction check uses it; the settling time is
   still counted from the step against the held final value, and tt, ss_cold
   and ss_hot read the same figures as before (ff_hot reads 42.2 ns).

Sources mirrored from a line of another length
----------------------------------------------

:Seen: the static output common mode sat 7.5 mV from VDD/2 at tt and 16.0 mV
   at ss_hot (``sfdr``), one mismatch sample read 22.5 mV against 20 mV, and
   ``startup`` at ss_hot read 34 mV 2.19 us after the 1 us ramp. Settling at
   ss_cold took 79.9 ns against 80 ns.
:Cause: the L = 2 um sources took their gate from the L = 1 um vbp line and
   carried 20 to 30 % less than their width ratio, by an amount that moved
   with the corner. The sinks, mirrored from an L = 2 um replica, did not
   follow, so the CMFB absorbed the difference as a static offset, and the
   rising output slewed on about 30 uA at ss_cold.
:Fix: the sources now mirror an L = 2 um diode of their own (``vbs``, fed
   from the lvt core line), at 36 uA by ratio. The vcbias replica was set
   from the measured balance (the sinks at 0.25 V of VDS carry about 4 % less
   than their diode). Settling at ss_cold fell to 64.2 ns and the static
   common mode to 2.1 mV at tt (``signoff run signoff/lodsah.toml`` on a
   clean clone at commit f4a05ce, extracted core). At the design ratio of
   45 uA the core's gain at ff_hot fell to 80.1 dB (``signoff run
   signoff/ota_core.toml``), so 36 uA was kept.

CMFB settling from power-up
---------------------------

:Seen: the output common mode needed about 25 periods after power-up to come
   within a few millivolts, so every held-state testbench warmed up for
   5.19 us, and ``startup`` at ss_hot read 34 mV after 2.19 us.
:Cause: the 50 fF refresh capacitors against the 100 fF sense capacitors
   closed only a third of the error each period.
:Fix: the refresh capacitors now equal the sense capacitors, so half of the
   error goes each period. ``startup`` reads 1 for every block on both ramps
   at every corner, the held-state testbenches warm up for 3.19 us, and the
   common-mode loop keeps 47.8 deg at ss_cold (``signoff run
   signoff/lodsah.toml`` on a clean clone at commit f4a05ce, extracted core).

Model bench's transfer curve held false points
----------------------------------------------

:Seen: on the schematic at ss_cold the model stopped with a held output of
   -94 to 49 V, and its static transfer curve held points near 0 V output
   whose input read up to 2 mV (``make schematic-runs`` at commit 235a017).
:Cause: the DC sweep ran from -1.26 V, far from the held state, and 14 of its
   points came from ngspice's transient fallback, several at false solutions
   where the servo had lost the output. The bench sorted the points by output,
   so its check that the output rises could not see them.
:Fix: each half of the curve is swept out from the held point, and every
   point must hold its servo target within 1 mV. At ss_cold the falling half
   still loses the held state at 5 points on the extracted core, so the bench
   stops there instead of giving a false curve. A sweep without the servo,
   of the OTA's input in its hold loading, would remove the false solutions
   at their source; it has not been built.
:Seen again: at ss_cold the bench still stopped on the curve, 15 of its 44
   points false on the schematic and 11 on the extracted core, whose run took
   8 minutes (``signoff sim signoff/lodsah.toml model --corner ss_cold``, with
   and without ``--schematic``, at commit 0fab50d).
:Cause: in HSPICE compatibility ngspice solves every point of a DC sweep
   afresh by gmin stepping, so sweeping out from the held point carried
   nothing from one point to the next. At reltol 1e-6 and vntol 1e-10 gmin
   stepping failed at some points, and the false points were exactly those
   that the transient fallback then gave.
:Fix: the curve is swept at reltol 1e-5 and vntol 1e-9, where gmin stepping
   finds every point, and the OTA input reads the same as at 1e-6 within
   0.01 nV wherever both held the state. No point came from the fallback at
   any of the four corners, on the schematic or the extracted core (commit
   cef468e, Behavioural model page).

Scaling the OTA did not scale its noise
---------------------------------------

:Seen: with three times the current in every OTA branch, the input pair
   three times as wide and a 2.45 pF load on each output, ``model`` at
   ff_hot read 62.33 dB, against 61.07 dB before, where the scaling was
   worth about 4.5 dB. The ``mrgc_n`` follower source, follower and booster
   load now made 58 % of the hold noise, and the degenerated sinks 4 %.
:Cause: the noise voltage on the cascode gate u, the follower source's and
   the follower's noise current over the follower's gm, drives a current
   through the fold-node capacitance into the cascode at every frequency
   above the booster loop's band, where the pair's noise is still passed. The
   wide pair, the long booster inputs (L 2 um) and the sinks had tripled that
   capacitance, and the follower current had not grown with it.
:Fix: the input pair went back to 216 um, the sinks to L 0.75 um, the
   ``mrgc_n`` booster inputs to 8 um by 1 um, the follower current up by a
   quarter, and the load to 5 pF, which lowers the hold-loop bandwidth and so
   these terms by its cube. ``model`` at ff_hot then read 66.96 dB
   (schematic, commit bade443).

MRGC_N booster input in triode at ff_hot
----------------------------------------

:Seen: ``ota_ac`` at ff_hot read 74.3 dB with the 8 um by 1 um lvt booster
   pair, and ``mrgc_condition`` gave a booster gain gm2 r_x of 6.5.
:Cause: the pair's VSD is s + VSG(xm2) - t, with t = s + VGS(M0) - VSG(M3),
   so its margin above VDSAT is set by |Vt(xm2)| - VGS(M0) + VSG(M3) and not
   by the sizes. At ff_hot an lvt pair kept 24 mV.
:Fix: the booster pair is standard-threshold pfet_01v8, which adds about
   0.35 V of margin; its tail xmbt keeps 57 mV above VDSAT at ss_cold.
   ``ota_ac`` at ff_hot then read 90.3 dB and the booster gain 80.

Follower sources in triode after the bias current was lowered
--------------------------------------------------------------

:Seen: after the beta multiplier's resistor was lengthened to run every
   branch at 7 uA per line unit instead of 10, the ``mrgc_n`` follower
   source xmib kept 60 mV above VDSAT at tt and 40 mV at ss_cold, and the
   ``mrgc_p`` one 29 mV at ss_cold.
:Cause: the cascode gate lines vcas_n and vcas_p are a diode and a
   res_high_po drop, and the drop fell with the line current.
:Fix: the two line resistors are 97 um instead of 70 um, which restores
   the drop. The follower sources then sat out of triode, r_y rose by a
   factor of 2 to 5, and both follower sources were resized for rho (see
   the MRGC design condition page).

Overshoot after the slew
------------------------

:Seen: ``settling`` at ss_hot took 70.5 ns, with the output passing its
   final value by 31 mV about 45 ns into the hold.
:Cause: each half of the pair carried 165 uA and each output branch 108 uA,
   so a full slew cut the NMOS cascode off, and its booster left regulation
   and recovered late.
:Fix: the pair's tail went from 330 to 300 uA (nominal) and the sources
   from 108 to 160 uA, so a branch keeps its cascode conducting through the
   slew. ``settling`` at ss_hot then read 60.6 ns with no overshoot.

Output common mode off by the CMFB's own error
-----------------------------------------------

:Seen: ``sfdr`` read an output common-mode error of 22.4 mV at ss_hot once
   the sinks were degenerated, against 7 mV before.
:Cause: a switched-capacitor CMFB settles where the CMFB sinks carry the
   current that balances the fold node, so the error is the gate voltage
   that this takes away from vcbias. Degeneration halves the sinks'
   transconductance and so doubles that voltage.
:Fix: the sense and refresh capacitors are 200 fF, and the width of the
   sink replica xmnc was trimmed so that the static error is centred over the
   corners: 1.6 mV at tt and 12.4 mV at worst (ss_hot).

MRGC condition bench lost on a degenerated sink
-----------------------------------------------

:Seen: ``mrgc_condition`` stopped with "tail source of the input device on
   sap: no device from there to a rail".
:Cause: the bench took every device at s whose other end is not a rail for
   an input device over a tail.
:Fix: a device at s that stands on a resistor to a rail is read as a
   degenerated sink, r_o (1 + (gm + gmb) R) + R, with R read from the
   operating point as the voltage across it over the device's current, and
   tested in ``tests/test_mrgc_condition.py``.

New NMOS line left out of the stack check
-----------------------------------------

:Seen: a reading of the redesign found that ``bias_op`` counted the diode
   stacks of the beta multiplier, the NMOS line feed, the sink replica and the
   source line, but not the new vbn line (xmpd over xmnd).
:Cause: the bench names each stack by hand, and the line was added to
   ``bias_gen`` without a line in the bench.
:Fix: ``bias_op`` prints the vbn stack too. It leaves 0.262 V of VDD at
   ss_cold and 0.666 V at tt (extracted core), so the row's worst stack is
   still the sink replica's, 0.223 V at ss_cold.

Fold nodes following the supply
-------------------------------

:Seen: the NMOS current-source drains read 0.222 V at ss_hot and 0.295 V at
   ff_hot (``mrgc_op``, extracted core), close to both edges of the
   0.2 to 0.3 V row, while the sinks kept only 36 mV above VDSAT at
   ``slow_n_fast_p_hot_1v62`` (scratch operating-point deck, schematic).
:Cause: vref_n was a ladder tap at 0.147 VDD, so the fold nodes rose and fell
   with the supply while the sinks' VDSAT rises with temperature.
:Fix: vref_n comes from an lvt follower (12 um by 2 um) on vcbias, the sink
   replica's gate, so it sits at the replica's source plus its overdrive and
   the step between the standard and lvt thresholds. Over the four sign-off
   and 13 crossing corners it reads 0.21 to 0.29 V, and the sinks keep 65 to
   113 mV above VDSAT (same deck).

Crossing gain loss taken for a triode cascode
---------------------------------------------

:Seen: the crossing notes put the 78.2 dB at ``slow_n_fast_p_hot_1v62`` on
   the ``mrgc_n`` follower-source cascode xmic, 49 mV into triode.
:Cause: a diagnosis from margins alone. With xmic lifted out of triode the
   gain did not move, and the conductances showed the PMOS sources and the
   ``mrgc_p`` booster load, both short of VSD at 1.62 V.
:Fix: none for the gain, which is recorded with its attempts on the page
   OTA DC gain at the hot, low-supply crossings. xmic itself is out of triode
   since the fix of the next entry.

Follower-source cascode in triode at slow NMOS, fast PMOS, hot
--------------------------------------------------------------

:Seen: ``make condition-skews`` read the common-mode rho of ``mrgc_n`` at
   0.72 at ``slow_n_fast_p_hot_1v62``, below its follower gain of 0.92, so
   the improvement turned negative (-3.4), with r_y at 0.96 Mohm against 4 to
   8 Mohm at the other skewed corners.
:Cause: the cascode xmic was 116 mV into triode there. Its gate line vcas_p
   lies a diode and a resistor below VDD. The diode was 0.7 um long against
   xmic's 0.45 um, and the resistor's drop rises with temperature, while
   xmic's threshold falls with temperature and fast PMOS, and its drain u
   rose with the fold nodes once vref_n followed the sinks. Lifting the line
   (a shorter resistor) cut the follower source's VSD at ss_cold instead and
   took the common-mode rho there to 1.02.
:Fix: xmic is twice as wide (16 um), for a lower VSG, and the vcas_p diode
   has xmic's length and current density (9 um by 0.45 um), so the line
   follows xmic's VSG. ``mrgc_condition`` on the schematic then reads the
   lowest rho at 1.24 at ss_cold and 1.64 at ``slow_n_fast_p_hot_1v62``, and
   the scratch operating-point deck keeps xmic 41 mV and xmib 104 mV above
   VDSAT at their closest corners.

phi1d lag short at fast, cold, high supply
------------------------------------------

:Seen: ``clock_skew`` read 0.463 ns at ``ff_cold_1v98`` against at least
   0.5 ns (``make crossings``).
:Cause: the delay inverter's current is highest there, and the 3 um MIM
   capacitor left no margin.
:Fix: the delay capacitor is 3.7 um square. ``signoff sim bench/crossings.toml
   clock_skew`` reads 0.568 ns at ``ff_cold_1v98`` and 1.510 ns at
   ``ss_hot_low_passives``, whose limit is 2 ns.

Sink replica stack short at ss_cold with low passives
-----------------------------------------------------

:Seen: ``bias_op`` left 0.193 V of VDD under xmpc and the sink replica xmnc
   at ``ss_cold_low_passives`` (``make crossings``), against at least 0.2 V.
:Cause: low resistors raise the bias current, and with it the VSG of the vbc
   diode xmpcb, at the corner where both thresholds are highest.
:Fix: xmpcb and its mirrors xmpc and xmpd are half as wide again (120 um
   and 109.8 um), at the same ratio, so the vbc line runs at two thirds of
   its former current density.

Comparison bench left to the transient fallback
-----------------------------------------------

:Seen: ``make datasheet-runs`` stopped at tt with "the last operating point
   came from ngspice's transient fallback" once vref_n came from the
   follower.
:Cause: ngspice's default of 100 Newton steps did not reach the operating
   point of the MRGC core in the comparison's servo loops, and gmin and
   source stepping failed after it.
:Fix: the comparison decks set ``.options itl1=5000``, since 1000 steps
   still failed at tt once xmpc was trimmed. The bench's check, that nothing
   from the last operating point on came from the fallback, then passed at
   all four corners.

Tables called the extracted core a schematic
--------------------------------------------

:Seen: ``cascode_table`` reported the schematic core for runs that had the
   extracted core, and ``crossings_table`` marked every ``ota_ac`` run "the
   drawn layout was not used".
:Cause: both looked for the banner of Magic's own extraction, and the merged
   netlist of ``make extracted`` carries the project's banner.
:Fix: both banners count as extracted, tested in
   ``tests/test_cascode_table.py`` and ``tests/test_crossings_table.py``.

Model curve point on a false solution
-------------------------------------

:Seen: ``model`` at ss_cold stopped with "the output misses its target by up
   to 596 mV at 1 points, so the sweep lost the held state", at -0.60 V on
   one circuit and at -0.12 V on the next, while every other point held.
:Cause: ngspice solves each point of the DC sweep afresh by gmin stepping,
   and now and then it settles on a false solution of the output servo. A
   copy of the deck with the targets 0.5 mV away held every point there.
:Fix: each half is swept a second time on a grid shifted by 0.5 mV, and a
   point that lost the held state takes the shifted sweep's point, which the
   bench reports. A target that both sweeps lose still stops the bench, and
   ``tests/test_model_bench.py`` covers both cases.

Output common mode of one mismatch sample past its limit
--------------------------------------------------------

:Seen: ``sfdr`` with mismatch at tt read the output common mode of its third
   sample 20.1 mV below VDD/2 over the whole record, 21.6 mV at worst against
   at most 20 mV, while the other four read 8.1 mV or less, once the
   ``mrgc_n`` follower-source cascode had been widened and the vcas_p diode
   shortened (commit 6dbe0e6). The third sample read 13.2 mV at commit
   3b94ae1.
:Cause: the error is static, the CMFB's answer to a current error between
   the bias lines, and the bias generator's small mirror devices set nearly
   all of its spread (attempt 4 of the attempts page Output common mode over
   mismatch gives the shares).
:Fix: the tail, source and sink-replica lines run at four times the current
   on devices of four times the area at the same density (commit 3108386).
   The sign-off run at that commit (extracted core) reads the 5 samples at
   3.99, 6.06, 1.39, 6.26 and 7.07 mV.

Model curve lost on both sweeps on the schematic
------------------------------------------------

:Seen: ``make schematic-runs`` at commit 6dbe0e6 gave ``snr`` no figure at
   ss_cold: the falling half lost the held state at -0.48 V on both the grid
   and the shifted sweep. On the schematic three or four points of each
   sweep fell on the false solution, against none in the sign-off run with
   the extracted core.
:Cause: the same false solution of the output servo as in the entry Model
   curve point on a false solution, which the schematic meets far more
   often at ss_cold.
:Fix: none made for it. The sign-off run, on the extracted core, gave the
   row a figure at every corner. At commit 3108386, after the bias lines
   were enlarged, ``make schematic-runs`` gives it a figure at every corner
   too: at ss_cold the rising half lost the held state at 0.120 V and the
   shifted sweep's point stood in, and one point needed ngspice's
   transient operating point. The false solution itself is not removed.
