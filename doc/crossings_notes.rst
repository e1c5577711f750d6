Crossing corners: rows not met
==============================

The crossing corners sit between the four sign-off corners: fast and cold at
high supply, fast and hot at low supply, each skewed kit section at both
supply and temperature ends, slow transistors against low passives, and
typical transistors against high passives. Each block's shortest testbench
runs once at each of them, with the five fixed-seed mismatch samples of its
own mismatch row. The results are in the generated table of Crossing runs,
which also lists every row that was met.

Every figure below comes from one ``make crossings JOBS=5`` on the redesigned
core, which runs ``signoff sim bench/crossings.toml switch mrgc_op ota_ac
bias_op cm_loop clock_skew --corner CORNER -j 5`` for each corner in turn.
Documentation was committed while the loop ran, so its corners name four
commits (99148884db53 to 516fabd40123), two of them with uncommitted
documentation changes; the netlists, the layout, the configurations and the
testbenches are the same in all of them. The OTA core, with its MRGCs and bias
generator, is the extracted layout in those runs (fingers merged), and every
other block is its schematic with estimated wire loads. The ``switch``
testbench holds the switch schematics alone. Every corner ran to its end.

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
     - 0.463 ns
     - at least 0.5, at most 2
   * - ota_core
     - ota_dc_gain
     - ``ff_hot_1v62``
     - 83.32 dB
     - at least 85
   * - ota_core
     - ota_dc_gain
     - ``slow_n_fast_p_hot_1v62``
     - 78.22 dB
     - at least 85
   * - bias_gen
     - bias_stack_margin
     - ``ss_cold_low_passives``
     - 0.193 V
     - at least 0.2
   * - bootstrap_switch
     - switch_terminal_margin and switch_junction_margin
     - every corner, worst ``fast_n_slow_p_cold_1v62``
     - -0.0247 V and -0.0224 V
     - at least 0

Causes
------

The OTA gain misses both hot corners at the low supply. At
``slow_n_fast_p_hot_1v62`` the ``mrgc_n`` follower source's cascode xmic is
49 mV into triode, the sinks keep 36 to 42 mV above VDSAT and the sources 57 mV
(operating point of ``ota_ac`` on the schematic, ``signoff sim
bench/crossings.toml ota_ac --corner slow_n_fast_p_hot_1v62 --schematic``,
which reads 78.2 dB as the extracted run does). The cascode line vcas_p comes
from an L = 0.7 um diode while xmic is 0.45 um long, so with fast PMOS and the
cascode gate u high at 1.62 V the follower source's VSD goes to its lower
device. ``ff_hot_1v62`` shares the hot, low-supply condition and was not
diagnosed on its own. Both stay listed, since the sign-off corners keep
4.8 dB of gain margin.

The NMOS line's diode stack leaves 0.193 V of VDD at ``ss_cold_low_passives``,
as it did on the first core (0.190 V); the NMOS line sits on its own diode and
its current on the beta multiplier's resistor, which is low at this corner.

The clock driver's skew at ``ff_cold_1v98`` and the switch margins at every
corner are the same blocks and figures as on the first core, whose attempts
are recorded under Switch terminal and junction margins.
