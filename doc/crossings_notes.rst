Crossing corners: rows not met
==============================

The crossing corners sit between the four sign-off corners: fast and cold at
high supply, fast and hot at low supply, each skewed kit section at both
supply and temperature ends, slow transistors against low passives, and
typical transistors against high passives. Each block's shortest testbench
runs once at each of them, with the five fixed-seed mismatch samples of its
own mismatch row. The results are in the generated table of Crossing runs,
which also lists every row that was met.

Every figure below comes from ``make crossings``, which runs ``signoff sim
bench/crossings.toml switch mrgc_op ota_ac bias_op cm_loop clock_skew --corner
CORNER -j 2`` for each corner. Twelve corners were run by ``make crossings
JOBS=2`` on commit c169faac829c, and ``tt_high_passives`` by ``make crossings
CROSSINGS_CORNERS=tt_high_passives JOBS=2`` on commit 9a286b1d48d0. The
circuit, the layout and the six testbenches differ between the two commits in
comments only. The OTA core, with its MRGCs and bias generator, is the
extracted layout in those runs, and every other block is its schematic with
estimated wire loads. The ``switch`` testbench holds the switch schematics
alone.

Corners run
-----------

The corner loop of ``make crossings JOBS=2`` on commit c169faac829c was
stopped for time while ``ss_cold_low_passives`` ran, and that corner ran to
its end. ``ss_hot_low_passives`` was then run alone with the same ``signoff
sim`` command. ``tt_high_passives`` was run later, alone, by ``make crossings
CROSSINGS_CORNERS=tt_high_passives JOBS=2`` on commit 9a286b1d48d0, and the
table was written again from all 13 logs.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Corner
     - Run
   * - ``ff_cold_1v98``
     - ran to the end
   * - ``ff_hot_1v62``
     - ran to the end
   * - ``fast_n_slow_p_cold_1v62``
     - ran to the end
   * - ``fast_n_slow_p_cold_1v98``
     - ran to the end
   * - ``fast_n_slow_p_hot_1v62``
     - ran to the end
   * - ``fast_n_slow_p_hot_1v98``
     - ran to the end
   * - ``slow_n_fast_p_cold_1v62``
     - ran to the end
   * - ``slow_n_fast_p_cold_1v98``
     - ran to the end
   * - ``slow_n_fast_p_hot_1v62``
     - ran to the end
   * - ``slow_n_fast_p_hot_1v98``
     - ran to the end
   * - ``ss_cold_low_passives``
     - ran to the end
   * - ``ss_hot_low_passives``
     - ran to the end
   * - ``tt_high_passives``
     - ran to the end, alone, on commit 9a286b1d48d0

Rows not met
------------

Every miss below is a limit of the circuit. No run failed, and no testbench
was unable to serve its corner.

.. list-table::
   :header-rows: 1
   :widths: 14 24 30 14 18

   * - Block
     - Row
     - Corner
     - Figure
     - Limit
   * - clock_driver
     - clock_skew
     - ``ff_cold_1v98``
     - 0.4624 ns
     - at least 0.5, at most 2
   * - ota_core
     - ota_dc_gain
     - ``ff_hot_1v62``
     - 75.48388 dB
     - at least 85
   * - ota_core, MRGCs
     - booster_output
     - ``fast_n_slow_p_cold_1v62``
     - 0.1475321 V
     - at least 0.15
   * - bias_gen
     - bias_stack_margin
     - ``fast_n_slow_p_cold_1v62``
     - 0.1126847 V
     - at least 0.2
   * - ota_core
     - ota_dc_gain
     - ``fast_n_slow_p_cold_1v62``
     - 82.79777 dB
     - at least 85
   * - ota_core, MRGCs
     - current_source_drain_mismatch
     - ``fast_n_slow_p_cold_1v98``
     - 0.302579 V
     - at least 0.2, at most 0.3
   * - ota_core
     - ota_dc_gain
     - ``fast_n_slow_p_hot_1v62``
     - 81.94662 dB
     - at least 85
   * - ota_core, MRGCs
     - current_source_drain_mismatch
     - ``fast_n_slow_p_hot_1v98``
     - 0.3063534 V
     - at least 0.2, at most 0.3
   * - ota_core
     - ota_dc_gain
     - ``slow_n_fast_p_hot_1v62``
     - 64.45084 dB
     - at least 85
   * - ota_core, MRGCs
     - current_source_drain_mismatch
     - ``slow_n_fast_p_hot_1v98``
     - 0.3041715 V
     - at least 0.2, at most 0.3
   * - ota_core
     - ota_dc_gain
     - ``slow_n_fast_p_hot_1v98``
     - 71.46471 dB
     - at least 85
   * - bias_gen
     - bias_stack_margin
     - ``ss_cold_low_passives``
     - 0.0920682 V
     - at least 0.2
   * - ota_core
     - ota_dc_gain
     - ``ss_hot_low_passives``
     - 83.85879 dB
     - at least 85
   * - bootstrap_switch
     - switch_terminal_margin
     - every corner, worst ``ss_hot_low_passives``
     - -0.078122 V
     - at least 0
   * - bootstrap_switch
     - switch_junction_margin
     - every corner, worst ``ss_hot_low_passives``
     - -0.0781195 V
     - at least 0

OTA DC gain
-----------

The OTA DC gain misses 85 dB in two groups of corners, each with its own
likely cause.

With slow NMOS and fast PMOS at 125 C the gain collapses: 64.5 dB at
``slow_n_fast_p_hot_1v62`` and 71.5 dB at ``slow_n_fast_p_hot_1v98``. There
the ``mrgc_p`` booster output t sits close to VDD, and its mirror load
``xmlo`` keeps only 0.177 V (1.62 V) and 0.250 V (1.98 V) of VSD, read as
``booster_headroom_v`` in ``mrgc_op``. The row's floor of 0.15 V is met, but at
125 C the VDSAT of that load is about 0.26 V (OTA DC gain at the hot corners,
Analysis), so the load is in triode and the ``mrgc_p`` booster loses its gain.
The headroom is (VDD - s) + VSG(M0) - VGS(M3), so it is smallest where the
NMOS follower is slow and the PMOS cascode fast, the mirror image of Design
review, DR-1. The same skew at -40 C keeps 0.304 V and 0.380 V and reads
92.0 and 95.2 dB.

At 1.62 V the gain also falls to 75.5 dB at ``ff_hot_1v62``, 81.9 dB at
``fast_n_slow_p_hot_1v62``, 82.8 dB at ``fast_n_slow_p_cold_1v62`` and
83.9 dB at ``ss_hot_low_passives`` (86.7 dB at ``ss_hot``), while the same sections at 1.98 V read 96.0 dB
(``ff_cold_1v98``), 91.5 dB (``fast_n_slow_p_cold_1v98``) and 88.7 dB
(``fast_n_slow_p_hot_1v98``). The drains of the sinks and sources follow the
supply, because ``vref_n`` is 0.147 VDD (Design review, DR-22). At 1.62 V they
read 0.234 to 0.258 V in ``mrgc_op``, against 0.282 to 0.300 V at 1.98 V. At
125 C the VDSAT of the sinks is about 0.20 V and that of the sources about
0.22 V (OTA DC gain at the hot corners, Analysis), so at low supply both sit at
the edge of triode and their output resistance, which sets the fold-node
resistance r_x and the MRGC's r_o1, falls. At ``fast_n_slow_p_cold_1v62`` the
``mrgc_n`` booster output is also at its floor (below), which points at the
``mrgc_n`` booster load leaving saturation as well.

``mrgc_condition`` was not run at these corners, so neither cause is measured
device by device. Both are read from the operating-point figures of
``mrgc_op`` at the same corner and from the VDSAT figures of the sign-off
corners.

Bias stack margin at low supply with slow PMOS
----------------------------------------------

The NMOS line of ``bias_gen`` (``xmpc`` over the diode ``xmnc``) leaves
0.113 V of VDD at ``fast_n_slow_p_cold_1v62`` and 0.092 V at
``ss_cold_low_passives``, against at least 0.2 V. At -40 C the slow PMOS
section raises the PMOS gate-source voltage to 0.822 V and 0.782 V, and
``vcbias`` reads 0.685 V and 0.746 V. The same stack leaves 0.134 V at
``ss_cold``, so the case of Design review, DR-14 is 42 mV worse with low
passives. The likely cause is the low ``res_high_po`` degeneration resistor
(``xrdeg``) of the beta-multiplier core, which raises the core current and so
every gate-source voltage of the stack; the core current itself was not read. The bias generator still runs and
has settled in both runs (drifts below 0.2 mV), but ``startup`` was not run at
these corners.

Since commit 82b43b0 the NMOS line takes its current from a low-density diode of
its own, and ``signoff sim bench/crossings.toml bias_op --corner CORNER`` on that
commit reads 0.206 V at ``fast_n_slow_p_cold_1v62`` and 0.190 V at
``ss_cold_low_passives``, so the second still misses 0.2 V
(``doc/attempts/bias_stack_margin.rst``).

MRGC_N booster output with slow PMOS, cold, at low supply
---------------------------------------------------------

At ``fast_n_slow_p_cold_1v62`` the ``mrgc_n`` booster output t reads 0.148 V
on both sides, against at least 0.15 V, and 0.135 to 0.159 V over the mismatch
samples. This is the case of Design review, DR-1: t = s + VGS(M0) - VSG(M3),
the slow PMOS section and the cold raise the VSG of the ``pfet_01v8_lvt``
follower, and the low supply lowers s (0.246 V here, 0.295 V at
``fast_n_slow_p_cold_1v98``, where t reads 0.204 V).

Current-source drains over mismatch at high supply
--------------------------------------------------

At 1.98 V the drains sit close to the 0.3 V edge without mismatch (at most
0.2958 V at ``fast_n_slow_p_cold_1v98``, 0.2998 V at
``fast_n_slow_p_hot_1v98`` and 0.2974 V at ``slow_n_fast_p_hot_1v98``), and
the mismatch samples push the ``mrgc_n`` drains (``foldp`` and ``foldn``) over
it: 0.3026 V (2 of 20 values outside), 0.3064 V (5 of 20) and 0.3042 V
(2 of 20) at those corners. The cause is that of Design review, DR-22: the
drains follow the supply and are not centred near 0.25 V.

Clock skew, fast and cold at high supply
----------------------------------------

At ``ff_cold_1v98`` phi1d falls 0.462 ns after phi1e, against the plan's 0.5
to 2 ns for bottom-plate sampling. The lag is set by a long-channel inverter
(L = 1 um) charging a 3 x 3 um MIM capacitor, and the fast section, the high
supply, -40 C and the low capacitance corner all shorten it. At the other
corners it reads 0.58 to 1.22 ns. The phase gaps are met everywhere (at
least 4.2 ns).

Switch terminal and junction margins
------------------------------------

Every corner misses both switch margins, by 44 to 78 mV. The largest
terminal difference is the gate-drain voltage of a bootstrapped switch device,
and the largest forward bias is a junction of the switch instances, as at the
sign-off corners (Design review, DR-11). The worst case is
``ss_hot_low_passives``, with -78 mV of terminal margin and -78 mV of
junction margin.

Typical transistors with high passives
--------------------------------------

At ``tt_high_passives`` every row is met except the two switch margins, which
read -47.9 mV (terminal) and -48.2 mV (junction). The other figures stay close
to those at tt in ``signoff run signoff/lodsah.toml`` at commit f4a05ce, whose
circuit differs in comments only (tt in parentheses). The OTA DC gain reads 93.5 dB
(93.1 dB), the bias stack margin 0.527 V (0.505 V), the common-mode loop
50.8 deg (50.9 deg) and the switch on-resistance 14.7 ohm (15.0 ohm). The
current-source drains read 0.265 to 0.269 V, and 0.260 to 0.271 V over the
mismatch samples. The clock skew is 0.878 ns.

What the crossing runs leave out
--------------------------------

``mrgc_condition`` is not among the crossing testbenches, so the table of the
MRGC design condition over -40, 27 and 125 C at both skews (Design review,
DR-7) was not made by these runs. ``startup`` and the settling and spectrum
testbenches were not run at the crossing corners either.
