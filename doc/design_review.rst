Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and a second reading of the plan and the
specification added three cases (R2-1 to R2-3), a review of the landed
design added DR-15 to DR-22, and a review of the drawn core and the model
added DR-23 to DR-29. Each row gives the failing case, its severity, the fix
and the testbench or run that covers it. For DR-15 to DR-29 the status column
gives what ``signoff run signoff/lodsah.toml`` showed with the drawn core
extracted, at tt, ss_cold, ss_hot and ff_hot, at commit 80b3231 unless it names
another run (the MRGC condition at commit 0be12d2). DR-7, DR-12, DR-22, DR-25
and DR-27 give the run at commit 3108386, after the bias changes that DR-22
and the crossing runs led to and the enlarged bias lines of the output
common mode over mismatch, and R2-2 gives it too; the datasheet gives every
row of that run. The
earlier rows keep the
status of the schematic runs (``signoff sim signoff/lodsah.toml BENCH
--corner CORNER``) unless they say otherwise. A row that is still open is
also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - With a pfet_01v8 follower the ``mrgc_n`` booster output t falls to
       about 0.09 V at tt and below 0 V at slow PMOS and cold, so the
       booster load leaves saturation and s rises past 0.3 V.
     - serious
     - Follower M3 is pfet_01v8_lvt with its n-well on u, so t stays above
       0.15 V.
     - ``mrgc_op`` prints t of each MRGC at every corner.
     - Met. t reads 0.25 V at ss_cold and 0.55 V at ff_hot.
   * - DR-2
     - A pfet_01v8 input pair at vcmi 0.4 V leaves the tail 0.12 to 0.22 V
       at ss_cold.
     - serious
     - pfet_01v8_lvt input pair with wells on the sources, and vcmi from a
       replica of pair and tail.
     - ``mrgc_op`` prints the tail's VSD; ``sfdr`` at ss_cold.
     - Met. The tail VSD reads 0.73 V at ss_cold; ``sfdr`` reads 108.1 dB there.
   * - DR-3
     - Transmission-gate flip and short switches are subthreshold at
       0.81 to 0.95 V at ss_cold, adding a pole that costs 19 degrees or
       more of hold-loop margin.
     - serious
     - Flip and short switches are bootstrapped NMOS, like the input
       switches. The ADC-load switch is the same cell.
     - ``hold_loop`` at output offsets 0 and +-0.3 V; ``switch`` Ron
       sweep at ss_cold.
     - Met. The hold-loop margin is at least 70.7 deg at every corner and offset; Ron is 14.9 to 15.5 ohm at ss_cold.
   * - DR-4
     - In the hold state the top plates and the CMFB control net touch only
       capacitors and gates, so a plain .op fails or finds a railed OTA.
     - serious
     - Small-signal testbenches run the clocked transient first, hold
       the floating nets through 1 Gohm at their transient values, with
       servos for the output levels, and start Newton at the transient's
       last point. The deck stops when an output is more
       than 10 mV from its intended level.
     - ``ota_ac``, ``hold_loop``, ``cm_loop`` print their output-level
       error.
     - Met. Newton now starts from the transient through a ``.nodeset`` on every net, and the output-level error is at most 0.21 mV.
   * - DR-5
     - Opening the CM loop plainly at the control net drops the gate load
       from the capacitive divider, and the sample state has about four
       times the crossover of the hold state.
     - serious
     - Tian's method at the control net, in both states.
     - ``cm_loop`` prints one margin for each state.
     - Met. The worst margin is 64.7 deg (ss_hot). In the sample state the open-loop output common mode has a negative resistance in the NMOS MRGCs (tt and ss_cold), which the loop closes stably; its cause is not confirmed yet.
   * - DR-6
     - Sinks and sources at gm/ID 8 to 12 give a noise excess of 3.8 to
       6.4 and SNR below 66 dB at ff_hot.
     - serious
     - Input pair at gm/ID 15 to 20, sinks and sources at gm/ID 10 or less.
     - ``model`` SNR at every corner, with each device's share of ``.noise``
       in the hold configuration.
     - Met by the redesign of DR-23 rather than by the plan's X of 1.8, which
       assumed a channel-noise factor of 2/3 for every device. With the kit's
       factors the noise excess is 6.7 at tt and 5.9 at ff_hot (terms beside
       the devices in ``netlist/ota_core.spice``), and the model reads at
       least 66.95 dB (ff_hot, SNR of the model page).
   * - DR-7
     - The MRGC ratio rho falls about as 1/T towards the cold corner, so a
       design for an improvement of 5 at tt fails the condition at ss_cold.
     - serious
     - rho at least 1.1 at the coldest corner, ``mrgc_p`` follower in an
       isolated p-well on u, stretch row printed met or not.
     - ``mrgc_condition`` at every corner, and ``make condition-skews`` at
       both skews over -40, 27 and 125 C.
     - Met. rho is at least 1.24 at ss_cold (``mrgc_condition``,
       commit 3108386). At both skews over -40, 27 and 125 C it is at least
       1.27 (MRGC design condition at the skewed corners, ``make
       condition-skews`` at commit 3108386, extracted core). The stretch row
       reads 1.23 at tt.
   * - DR-8
     - One ``started`` figure for two ramps lets a slow-ramp failure pass,
       and the CMFB start with uncharged capacitors is not covered.
     - serious
     - A figure for each block and each ramp from its own measure, CMFB
       included.
     - ``startup`` at every corner.
     - Met. Every block starts on both ramps at every corner.
   * - DR-9
     - An ADC load reset to VDD/2 never kicks the output.
     - minor
     - Each load is reset to the opposite full scale.
     - ``settling``, ``sfdr``.
     - Met in the design; ``settling`` reads 67.6 ns at worst.
   * - DR-10
     - The tracking budget used 50 ohm and missed its own figure.
     - minor
     - Input switch Ron at most 35 ohm within 7 %.
     - Own rows ``switch_on_resistance`` and ``switch_flatness`` at
       every corner; ``supply_current``.
     - Met. Ron is at most 23.6 ohm (ss_hot) with 3.6 % flatness at worst.
   * - DR-11
     - No terminal pair of a bootstrapped switch can stay below VDD against
       a substrate bulk.
     - minor
     - VGS, VGD and VDS each at most VDD, junctions reverse biased,
       isolated p-well.
     - Own rows ``switch_terminal_margin`` and ``switch_junction_margin``
       at every corner.
     - Open after three recorded attempts (Switch terminal and junction
       margins). The output switch now sits on the substrate and both cells
       have one long control pull-up, which brings the worst terminal
       difference and forward bias from 76 mV to about 20 mV in the
       ``switch`` testbench, whose clock and complement switch together
       (four corners, commit 122cc87). There the rest comes from the input
       cell's p-well at turn-off and the bench clocks' 2 mV excursions. In
       the cell each complement comes from the clock driver and lags its
       phase, control rises above vdd as each switch turns on, and both
       margins are missed by more (hand run on the same attempts page).
   * - DR-12
     - The kit's skewed sections move N and P the other way from their
       names.
     - minor
     - Both skews are run and named by effect.
     - Crossing runs (``make crossings``, ``doc/crossings.rst``).
     - Run at all 15 crossing corners, both skews at both supply and
       temperature ends and at 1.8 V and 27 C, on commit 3108386 (``make
       crossings``, OTA core extracted). The OTA gain misses at 1.62 V and
       125 C with fast PMOS (78.31 dB with slow NMOS, 83.94 dB with
       fast NMOS), and the switch margins miss at every corner. Each miss is
       explained on the Crossing corners: rows not met page and listed in
       the pending list. Only the block testbenches were run at the
       crossings. The whole sample-and-hold's SFDR falls below 68 dB with
       slow NMOS and fast PMOS at 1.62 V and 125 C.
   * - DR-13
     - The ``mrgc_p`` booster pair over a pfet_01v8 mirror has negative VDS
       at 1.62 V.
     - serious
     - lvt PMOS mirror load.
     - ``mrgc_op`` prints the pair's VDS.
     - Met. The pair's VDS reads 0.58 V at ss_cold.
   * - DR-14
     - A diode-connected pfet_01v8 over an NMOS VGS needs about 1.75 V at
       ss_cold.
     - serious
     - Every diode stack in ``bias_gen`` fits in VDD - 0.2 V.
     - ``startup`` at ss_cold on both ramps; ``bias_op`` prints each
       stack's margin from node voltages, held by the own row
       ``bias_stack_margin`` at every corner.
     - Met at the four corners. The NMOS line now takes its current from a
       low-density lvt diode of its own, fed by a copy of xmn2, and its stack
       leaves 0.225 V at ss_cold, where xmpc on vbp left 0.132 V. Every block
       starts at ss_cold and ff_hot on both ramps (``bias_op`` and
       ``startup``, extracted core, commit 82b43b0). At the crossing corner
       ss_cold_low_passives the stack still leaves only 0.190 V
       (``doc/attempts/bias_stack_margin.rst``).
   * - DR-15
     - The OTA gain read 66.0 dB at ff_hot and 80.3 dB at ss_hot, because
       rho = r_y / (gm2 r_x r_o1) moved from 1.2 at ss_cold to 5 to 8 at
       ff_hot, so the MRGC added almost nothing where the gain was needed.
     - serious
     - Each follower source is a cascode on its own gate line, so r_y is a
       gain times an r_o. The booster pairs, the ``mrgc_n`` booster load,
       the input pair and the sources are longer, and the ``mrgc_n``
       booster carries 20 uA so it recovers from a full slew within the
       hold.
     - ``ota_ac`` and ``ota_core_ac`` at every corner; ``mrgc_condition``
       with the table in ``doc/mrgc_condition.rst``.
     - Met by the redesign of DR-26: 96.7 dB at tt, 100.1 dB at ss_cold,
       89.9 dB at ss_hot and 89.8 dB at ff_hot (``ota_ac``).
   * - DR-16
     - In the sample state the ``mrgc_n`` cascodes showed a negative
       common-mode output resistance, since the tail degenerates the input
       device in common mode and rho was sized for the differential mode.
     - serious
     - rho is sized for the larger, common-mode r_o1.
     - ``mrgc_condition`` prints rho, the follower gain and the
       improvement for both modes of every MRGC at every corner.
     - Met. The smallest rho is 1.42 (``mrgc_n``, common mode, ss_cold), above
       the follower gain of at most 0.99, so every improvement, and with it
       the common-mode output resistance, is positive.
   * - DR-17
     - As phi2 fell both outputs dropped together, and 10 ns into the next
       hold the common mode was still about 120 mV low.
     - serious
     - The flip, short and ADC-load switches are their own 8 um cell
       (at most 237 ohm, at ss_hot). Most of the kick is the boot charge that
       the flip and ADC track switches draw from the outputs as they turn on.
     - ``sfdr`` prints the lowest and highest output over the run
       (``output_rail_margin``) and the common mode 15 ns into each hold
       (``hold_common_mode``), own rows at every corner.
     - Met on the redesigned core, where the 5 pF output loads dilute the
       switches' boot charge and each output branch carries more than its half
       of the pair, so the NMOS cascodes stay on through the slew. The common
       mode 15 ns into the hold reads 10.6 mV at worst (ss_cold) against
       20 mV, and the outputs stay at least 0.49 V from the rails. The three
       attempts on the first core are recorded under Hold common mode.
   * - DR-18
     - ``settling`` read its final value at 194 ns, inside the window it
       judges, so a slow doublet tail partly counted as final value.
     - minor
     - The bench holds phi2 high for 2.09 us after each step and reads the
       final value there. It writes phi2 beside the output, and the
       measurement fails unless phi2 stayed high.
     - ``settling`` prints the final value's source and its difference
       from the 194 ns value (``final_difference_uv``) for each polarity;
       pytest feeds steps with a slow tail.
     - Met. Settling takes 67.8 ns at worst (ss_cold) and 49.9 ns at tt, and
       the bench prints each 194 ns value's difference from the held value.
   * - DR-19
     - ``supply_current_ma`` read the bench supply, which also fed the
       ADC-load switches.
     - minor
     - The ADC-load fixture has its own supply source, ``vdd_load``.
     - ``sfdr`` reads the IP's own vdd.
     - Met. 0.61 mA at tt.
   * - DR-20
     - The transistor SFDR at tt sits a few dB above a numerical floor.
     - serious
     - Show the figure converged and give the model the OTA's static
       transfer curve.
     - A recorded convergence run and ``model_check``.
     - Met. At 1.2 Vppd halving reltol and the time step moved the first
       core's tt figure by 2.47 dB, so that figure sits on the simulator's
       floor; at 2.2 Vppd it moved by 0.44 dB (SFDR convergence at tt, commit
       bfdd5ae), and ``model_check`` judges there. On the redesigned core the
       2.2 Vppd figure moves by 0.17 dB (commit abbc78d), and the model reads
       95.27 dB against 95.98 dB on the transistors, 0.71 dB apart against at
       most 3 dB; the first core read 3.40 dB apart.
   * - DR-21
     - ``lodsah/worst.py`` was used only by its own test.
     - minor
     - Every worst-case pick in the Python code goes through
       ``pick_worst``: the largest spur, the largest output common-mode
       sample, the worst crossing of an MRGC loop, and the worse held
       output and ripple.
     - pytest feeds each pick unequal values in both orders.
     - Met.
   * - DR-22
     - The current-source drains read 0.243 to 0.296 V over the corners,
       and ``mrgc_op`` had no mismatch run.
     - serious
     - An own row on ``mrgc_op`` over 5 fixed-seed samples.
     - Own row ``current_source_drain_mismatch``.
     - Half met. vref_n comes from an lvt follower on the sink replica, and
       the NMOS drains read 0.216 V (ss_cold) to 0.286 V (ff_hot), centred near 0.25 V and following
       the sinks' VDSAT. The PMOS drains still take vref_p from the ladder
       and read 0.223 V (ss_hot) to 0.284 V (ff_hot), and three recorded attempts at a tracking vref_p
       (PMOS source drains centred near 0.25 V) left them outside the band
       at a sign-off corner. The mismatch row reads 0.242 to 0.272 V over 5
       samples at tt.
   * - DR-23
     - The hold noise at ff_hot was 1.14e-7 V2 against 4.52e-8 V2 in all for
       66 dB (model 61.7 dB). The kit's nfet_01v8 has a channel-noise factor
       near 2.1 at the sinks' bias, against 0.6 to 0.9 for the lvt PMOS pair,
       so the plan's noise excess of 1.8 could not be reached by resizing.
     - serious
     - The sinks stand on 485 ohm poly resistors (gm R near 1), each output
       carries a 5 pF load, and every OTA branch runs at about three times its
       first current, at a lower density, with the MRGC follower currents raised
       and the pair, sinks and booster inputs kept small for a small fold-node
       capacitance (SNR of the model page).
     - ``model`` snr at every corner; ``make noise-factors`` prints
       S_id/(4kT gm) of each device kind of the core at its operating point.
     - Met. 69.27 dB at tt, 71.22 dB at ss_cold, 68.37 dB at ss_hot and
       66.95 dB at ff_hot. The channel-noise factors read 2.0 (tt) and 2.2
       (ff_hot) for the sinks and 0.72 and 0.89 for the pair. The supply
       current is 0.61 mA at tt against a design budget of 1.5 mA.
   * - DR-24
     - The SNR attempts grouped the noise shares by gate net, so the
       ``mrgc_p`` follower sinks (the sinks' finger shape, gates on vcbias)
       were counted as sinks, and the MRGCs' share was read low.
     - serious
     - The ``model`` bench prints the shares by drain net, the drain read
       from the operating point (the extraction swaps drain and source from
       finger to finger), the p and n halves of a mirrored net summed and
       each group split by device kind. I_B and M3 are budgeted as fold-node
       noise sources in the noise excess beside the devices.
     - ``model`` prints the drain-net groups on the schematic and the
       extracted core; pytest checks the grouping on an extracted fragment
       with swapped fingers, with the largest group picked in both orders.
     - Met. On the redesigned core at ff_hot the ADC track switches of the
       fixture make 31.2 % of the hold noise (drain on the outputs), the fold
       nodes 24.0 % (sinks 13.4 %, input pair and ``mrgc_n`` followers
       10.6 %), the source nodes 12.8 %, and the ``mrgc_p`` follower sinks
       5.1 %; the poly resistors and other devices that are not MOS make
       10.2 %.
   * - DR-25
     - In differential mode the MRGC did almost nothing: rho read 10.5 and
       20.9 at tt and 40 and 61 at ff_hot, so the improvement
       1 / (1/G - 1/rho) was 1.01 to 1.04 at tt and 0.93 for ``mrgc_n`` at
       ff_hot.
     - serious
     - The follower sources were resized (a shorter ``mrgc_n`` cascode, a
       short ``mrgc_p`` cascode at more current) and the ``mrgc_p`` booster
       loads lengthened, so that the lowest rho over both modes and every
       corner is near 1.4. The input pair stays at L = 0.5 um, because a longer
       pair adds fold-node and gate capacitance, which cost noise and feedback
       factor, so the differential r_o1 stays about a third of the common-mode
       one in the ``mrgc_n``.
     - ``mrgc_condition`` prints G, rho and the improvement for each mode and
       MRGC at every corner (MRGC design condition page).
     - Met in part. At commit 3108386 the lowest rho is 1.24 (``mrgc_n``,
       common mode, ss_cold) and 1.43 for ``mrgc_p`` (ss_cold). The
       differential improvement of the ``mrgc_n`` is 1.28 at ss_cold
       and 1.00 at ff_hot, and that of the ``mrgc_p`` 3.19 at
       ss_cold and 1.22 at ff_hot. The spread of rho over the corners,
       2 to 4 times, bounds the differential improvement.
   * - DR-26
     - The OTA gain at ff_hot (82.6 dB) was lost in the ``mrgc_n`` booster,
       whose gain gm2 r_x fell from 57.5 at tt to 21.0 at ff_hot.
     - serious
     - The ``mrgc_n`` booster pair is standard-threshold, whose margin above
       VDSAT, |Vt(xm2)| - VGS(M0) + VSG(M3), is 0.35 V more than an lvt
       pair's. Every OTA branch runs at a lower current density and keeps at
       least 75 mV above VDSAT at ff_hot. The ``mrgc_p`` booster loads are
       L = 2 um. The input pair is not lengthened (DR-25).
     - ``ota_ac`` and ``ota_core_ac`` at every corner on the extracted core.
     - Met. The booster gain reads 80 at ff_hot. ``ota_ac`` reads 89.8 dB at
       ff_hot and ``ota_core_ac`` 89.9 dB (``signoff run signoff/ota_core.toml``),
       4.8 dB over the limit, and the common-mode loop keeps 81.6 deg at
       ss_cold.
   * - DR-27
     - The ``model`` bench gave the ``snr`` row no figure at ss_cold: the
       transfer-curve sweep lost the held state at some points, and one run
       ran out of its time-out. Another run's summary named the hold-loop
       fit (one pole, largest error 145 %), but that was a progress line of
       the fit with the word error in it, which the summary quoted; run again
       at commit 0fab50d the bench stopped on the curve with the same
       summary, after the fit had found 7 poles within 0.04 %.
     - serious
     - The curve is swept at reltol 1e-5, where gmin stepping finds every
       point, instead of 1e-6, where it failed at some points and every point
       that the transient fallback then gave had lost the held state. The
       hold loop is fitted by vector fitting with up to 16 poles, and the
       progress lines say deviation, not error.
     - ``model`` prints snr_db at all four corners.
     - Met. On the first core the bench gave a figure at every corner,
       extracted and schematic, in 2.9 to 3.7 minutes a run on a fully loaded
       machine (``signoff sim signoff/lodsah.toml model --corner CORNER`` at
       commit cef468e). On the redesigned core it reads 69.27 dB at tt, 71.22
       dB at ss_cold, 68.37 dB at ss_hot and 66.95 dB at ff_hot, with no curve
       point from the fallback and every fit within 0.9 %. A curve point on a
       false solution later stopped the bench at ss_cold, and each half is
       now swept a second time on a grid 0.5 mV away, whose point stands in
       (Design failures page). At commit 6dbe0e6 it read 69.25 dB at tt, 71.21 dB at ss_cold, 68.43 dB at ss_hot and 66.94 dB at ff_hot, and on the schematic (``make schematic-runs``) one target at ss_cold
       was lost on both sweeps, so that run had no figure there. At commit 3108386 it reads 69.25, 71.20, 68.43 and 66.94 dB, and 69.27, 71.24, 68.44 and 66.94 dB on the schematic, with a figure at every corner.
   * - DR-28
     - ``tests/test_model_bench.py::test_fit_recovers_known_poles_and_zero``
       passed with numpy 2.5.5 and scipy 1.18.1 but failed with numpy 2.4.6
       and scipy 1.17.1: the top numerator coefficient of the fit came out
       exactly 0 with the first and at rounding level with the second, which
       gave a zero at -2.3e22 Hz besides the true one. ``.ci/run`` installed
       whatever versions pip gave.
     - minor
     - The Python packages are pinned in ``requirements.txt``, which
       ``.ci/run`` and the README's Use section install, and the fit leaves
       out zeros more than 1000 times beyond the top of its band, which move
       the response in the band by 0.1 % at most.
     - pytest in a fresh environment from ``requirements.txt``.
     - Met. pytest passes whole (296 tests) in a fresh environment of the
       system Python 3.13 from ``requirements.txt``, and in one of Python
       3.11.7 with numpy 2.4.6 and scipy 1.17.1.
   * - DR-29
     - ``make sim``, the README's main job, run on a clean clone simulated
       ``sfdr`` at tt and then stopped, because ``signoff sim`` exits
       non-zero when the pending ``hold_common_mode`` row is missed, so the
       spectrum was never drawn.
     - serious
     - ``make sim`` builds the layout, deletes the old waveform, and goes on
       to the figures and the plot when ``signoff sim`` exits non-zero; it
       fails only when the run left no waveform. ``make test`` judges the
       rows.
     - ``make sim`` on a clean clone while a row is pending.
     - Met. On a fresh clone at commit cef468e with the packages of
       ``requirements.txt``, ``signoff sim`` exited 1 on
       ``hold_common_mode`` (103.4 mV at tt), and ``make sim`` printed SFDR
       113.79 dB, drew ``doc/figures/spectrum_tt.png`` and exited 0. On
       another fresh clone, with a stale waveform left in the run folder and
       a configuration that does not exist (``make sim
       CONFIG=signoff/missing.toml``), it deleted the stale waveform, found
       no new one and exited non-zero.
   * - R2-1
     - A p-well tied to one terminal of an open switch is forward biased
       from the other terminal (0.6 V across the output short, up to
       0.41 V on the input switches, 0.3 V on the flips), which distorts
       the held output at 125 C.
     - serious
     - The p-well follows the source only while the switch conducts and is
       pulled to vss while it is open, in every instance.
     - Own row ``switch_junction_margin`` at every corner.
     - Fixed. The largest forward bias reads 25 mV, where the case works out 0.6 V for a fixed tie, but it is not yet reverse (see DR-11).
   * - R2-2
     - A switched-capacitor CMFB settles with an error equal to the
       difference between the needed control voltage and its refresh bias,
       and no row held the output common mode.
     - serious
     - vcbias comes from a replica of the controlled sinks, and ``sfdr``
       prints the output common-mode error at 194 ns.
     - Own rows ``output_common_mode`` (at most 20 mV at every corner)
       and ``output_common_mode_mismatch`` (the same over 5 samples).
     - Met. The error is 12.8 mV at worst (ss_hot) and 7.07 mV over the
       mismatch samples at tt (``signoff run signoff/lodsah.toml`` at commit
       3108386). At commit 6dbe0e6 one sample read 21.6 mV, until the bias
       lines that set the tail, source and sink currents were enlarged
       (attempts page Output common mode over mismatch).
   * - R2-3
     - With the DC loop open, 20 uV between the top plates moves the output
       by 0.6 V, so a margin could be read at a railed state.
     - serious
     - A bench-only servo through the 1 Gohm paths sets each output, and
       the deck stops unless each is within 10 mV of its intended level.
     - Own row ``hold_loop_output_level``.
     - Met. The error is at most 0.21 mV (ss_hot).
