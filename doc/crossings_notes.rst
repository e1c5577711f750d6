Crossing corners: rows not met
==============================

The crossing corners sit between the four sign-off corners: fast and cold at
high supply, fast and hot at low supply, each skewed kit section at both
supply and temperature ends and at 1.8 V and 27 C, slow transistors against
low passives, and typical transistors against high passives. Each block's
shortest testbench runs once at each of them, with the five fixed-seed
mismatch samples of its own mismatch row. The results are in the generated
table of Crossing runs, which also lists every row that was met.

Every figure below comes from one run of the ``make crossings`` recipe with
three cores a corner (``signoff sim bench/crossings.toml switch mrgc_op ota_ac
bias_op cm_loop clock_skew --corner CORNER -j 3`` for each corner in turn) on
commit 3108386, in a clean checkout of that commit. Seven of the corners started after the generated comparison table of ``make datasheet-runs``, run beside them in the same checkout, had been rewritten there, so their commit reads with uncommitted changes; the netlists, the layout, the configurations and the testbenches were those of the commit in every corner. The OTA core, with its MRGCs and bias generator,
is the extracted layout in those runs (fingers merged), and every other block
is its schematic with estimated wire loads. The ``switch`` testbench holds the
switch schematics alone. Every corner ran to its end.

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
   * - ota_core
     - ota_dc_gain
     - ``slow_n_fast_p_hot_1v62``
     - 78.31 dB
     - at least 85
   * - ota_core
     - ota_dc_gain
     - ``ff_hot_1v62``
     - 83.94 dB
     - at least 85
   * - bootstrap_switch
     - switch_terminal_margin and switch_junction_margin
     - every corner, worst ``fast_n_slow_p_cold_1v62`` (terminal) and
       ``fast_n_slow_p_cold_1v98`` (junction)
     - -0.0247 V and -0.0224 V
     - at least 0

Causes
------

The OTA gain misses at both hot corners at the low supply with fast PMOS.
There the PMOS sources keep 0.147 VDD, 0.238 V, against a VDSAT near 0.18 V,
so their output conductance is about three times that at tt, and the
``mrgc_p`` booster load is short of VSD too, which cuts that booster's gain by
about three. The page OTA DC gain at the hot, low-supply crossings records
three attempts. The gain returns to 85 dB only with about 0.28 V across the
sources at 1.62 V and 125 C, which the PMOS half of DR-22 cannot give without
putting the PMOS drains above 0.3 V at ff_hot.

The ``current_source_drain`` row is met at every crossing corner, but the PMOS
drains come within 5 mV of its 0.3 V edge under mismatch at the cold corners
at 1.98 V (0.2995 V at worst, ``current_source_drain_mismatch`` at
``slow_n_fast_p_cold_1v98``), since vref_p follows the supply.

The switch margins miss at every corner, as at the sign-off corners, whose
attempts are recorded under Switch terminal and junction margins. These
figures come from the ``switch`` testbench, whose clock and complement switch
together; in the cell both margins are missed by more, as that page records.

The clock driver's skew at ``ff_cold_1v98`` (0.463 ns on the core before) and
the bias stack at ``ss_cold_low_passives`` (0.193 V before) are met since the
longer phi1d delay and the wider vbc line: 0.568 ns and 0.217 V.
