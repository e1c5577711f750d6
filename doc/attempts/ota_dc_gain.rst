OTA DC gain at the hot corners
==============================

The OTA's DC gain must be at least 85 dB at every corner. The first core read
93.1 dB at tt, 94.1 dB at ss_cold, 86.7 dB at ss_hot and 82.2 dB at ff_hot
with the drawn core extracted (``signoff run signoff/lodsah.toml`` at commit
f4a05ce, bench ``ota_ac``). Five attempts on that core, recorded below, did not
meet the row at ff_hot. The redesign of the core for its noise, the sixth
attempt, meets it at every corner and is kept.

Analysis
--------

At ff_hot the differential output resistance of the OTA alone is 7.2 Mohm,
with 14 Mohm on the NMOS side and 24 Mohm on the PMOS side of each output.
Every device that sets it sits close to the edge of saturation there: the
sources have 0.30 V across them against a VDSAT of 0.22 V, the sinks 0.29 V
against 0.20 V, the ``mrgc_p`` booster load 0.27 V against 0.26 V and the
``mrgc_n`` booster pair 0.34 V against 0.21 V. The input pair, at the
minimum length, has an output resistance of only 14 kohm and sets most of
the fold-node resistance.

The MRGC adds little at the hot corners. Its improvement over a plain
regulated cascode follows the design ratio rho = r_y / (gm2 r_x r_o1), and
rho moves by a factor of 4 to 7 between ss_cold and ff_hot (1.20 and 1.32 at
ss_cold, 5.1 to 8.4 at ff_hot, from ``mrgc_condition``). With rho held at 1
or more at ss_cold, the improvement is 3.9 there and only 1.07 to 1.11 at
ff_hot. Any change that raises the booster gain or the fold-node resistance
lowers rho at ss_cold in the same proportion, so r_y must rise with it.
When rho falls below 1 the output resistance turns negative.

Attempts
--------

Each attempt was simulated in a scratch copy with an OTA-only testbench
(output resistance at 1 mHz with servoed inputs, as in ``rout``) at ff_hot,
and ``mrgc_condition`` at ss_cold. None was kept.

1. Sources at L = 2 um (W 144 um, same W/L as the PMOS line), input pair at
   L = 0.5 um (W 214 um), and the follower bias of both MRGCs twice as long.
   The output resistance at ff_hot rose from 7.2 to 9.4 Mohm (+2.3 dB). rho of
   ``mrgc_n`` at ss_cold fell to 0.93, and its improvement read -15, a
   negative output resistance. Doubling the sink width instead doubled the
   sink current, since the sinks mirror vcbias, and lowered the resistance.
2. Attempt 1 with the ``mrgc_p`` booster load three times wider (VDSAT 0.16 V
   instead of 0.26 V) and its follower bias at L = 12 um. The output
   resistance at ff_hot read 9.9 Mohm (+2.7 dB). rho of ``mrgc_n`` at ss_cold
   stayed at 0.93.
3. Attempt 2 with the ``mrgc_n`` booster load at L = 3 um and its follower
   bias at L = 6 um. The output resistance at ff_hot fell to 8.5 Mohm, since
   the ``mrgc_n`` booster pair moved closer to triode (0.30 V against
   0.22 V), and rho of ``mrgc_n`` at ss_cold stayed below 1.

4. A change of topology. Each MRGC follower source became a cascode whose
   gate line comes from ``bias_gen`` (``vcas_n`` and ``vcas_p``), so r_y is
   a gain times an r_o and follows the booster over the corners. The booster
   pairs went to L = 2 um (``mrgc_n``) and L = 1 um (``mrgc_p``), the
   ``mrgc_n`` booster load to L = 3 um, the input pair to L = 0.5 um and the
   sources to L = 2 um. rho then reads at least 2.0 in both modes at every
   corner, and the gain rose to 93.9 dB at tt, 94.2 dB at ss_cold, 86.7 dB
   at ss_hot and 83.4 dB at ff_hot on the extracted core (``signoff run
   signoff/lodsah.toml``). At ff_hot rho reads 36.7 for ``mrgc_n``, with a
   follower gain of 0.90 and a booster gain gm2 r_x of 23, so the MRGC
   improvement over a plain regulated cascode is 0.93 there. The NMOS side
   still sets the output resistance, with r_o1 = 13.5 kohm, most of it the
   input device's own output resistance (``signoff sim signoff/lodsah.toml
   mrgc_condition --corner ff_hot --schematic``). This change is kept.

5. A bias line of its own for the sources, then a longer input pair. The
   L = 2 um sources had taken their gate from the L = 1 um vbp line and
   carried 20 to 30 % less than their ratio. They now mirror an L = 2 um
   diode (``vbs``), and the source current was chosen from a sweep of the
   diode width, because it sets both the gain at ff_hot and the slew of the
   rising output at ss_cold:

   .. list-table::
      :header-rows: 1

      * - Input pair
        - Source current by ratio
        - ``ota_core_ac`` at ff_hot
        - ``ota_ac`` at ff_hot
        - ``settling`` at ss_cold
      * - L 0.5 um
        - 45 uA
        - 80.1 dB
        - not run
        - not run
      * - L 0.5 um
        - 36 uA
        - 82.8 dB
        - 82.2 dB
        - 64.2 ns
      * - L 0.5 um
        - 30 uA
        - 84.6 dB (schematic)
        - not run
        - 82.3 ns
      * - L 1 um
        - 36 uA
        - 85.4 dB
        - 84.9 dB
        - 75.7 ns
      * - L 1 um
        - 33 uA
        - 86.6 dB
        - 85.9 dB
        - 82.2 ns

   Each figure is from ``signoff run signoff/ota_core.toml`` or ``signoff
   sim signoff/lodsah.toml BENCH --corner CORNER`` with the drawn core
   extracted, except the one marked schematic. The row that is kept was read
   from the clean-clone sign-off run at commit f4a05ce. The last row meets the gain
   and misses the settling limit. The fourth row keeps settling, but with
   the longer pair the common-mode loop margin fell from 47.8 to 38.0 deg at ss_cold and to 41.1 deg
   at tt (``cm_loop``), against at least 45 deg, and sense capacitors 28 %
   smaller brought it back to 39.9 deg only. Longer ``mrgc_n`` booster loads
   (L = 4 um) added only 0.14 dB to the core alone. None of these was kept,
   so the input pair stays at L = 0.5 um with 36 uA in each source.

Redesign
--------

The first core's best figure was attempt 5 with the input pair at L = 0.5 um
and 36 uA in each source: 82.2 dB at ff_hot in the hold loading and 82.8 dB for
the core alone. Its gain at ff_hot traded against the settling time at ss_cold
through the source current, and against the common-mode loop margin through the
length of the input pair.

6. The redesign of the core (commit bade443, drawn at commit fe5364f). The
   ``mrgc_n`` booster pair is a standard-threshold pfet_01v8, whose larger
   threshold keeps it out of triode at ff_hot: its margin above VDSAT is set
   by |Vt(xm2)| - VGS(M0) + VSG(M3), not by its size, and an lvt pair kept
   24 mV there. The booster gain gm2 r_x at ff_hot rose from 21 to 80. Every
   OTA branch runs at a lower current density than its width was chosen for
   (7 uA bias lines), the sources are 768 um wide and the sinks stand on
   degeneration resistors, so each keeps at least 75 mV above VDSAT at
   ff_hot. The ``mrgc_p`` booster loads are L = 2 um. The input pair stays at
   L = 0.5 um, since a longer pair would add fold-node and gate capacitance,
   which cost noise and feedback factor.

   With the drawn core extracted ``ota_ac`` reads 96.7 dB at tt, 100.0 dB at
   ss_cold, 89.9 dB at ss_hot and 89.8 dB at ff_hot, and ``ota_core_ac``
   96.7, 100.0, 90.0 and 89.9 dB (``signoff run signoff/lodsah.toml`` at
   commit 80b3231 and ``signoff run signoff/ota_core.toml``), 4.8 dB over the
   limit at the worst corner. The common-mode loop keeps at least 81 deg.

