OTA DC gain at the hot corners
==============================

The OTA's DC gain must be at least 85 dB at every corner. With the drawn core
extracted it reads 93.9 dB at tt, 94.2 dB at ss_cold, 86.7 dB at ss_hot and
83.4 dB at ff_hot (``signoff run signoff/lodsah.toml``, bench ``ota_ac``), so
the row is still missed at ff_hot and stays in ``signoff/pending``. The first
three attempts below were made on the earlier topology, whose figures the
analysis gives; the fourth changed the topology and is kept.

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

Best figure
-----------

The committed design is attempt 4: 83.4 dB at ff_hot on the extracted core
and 83.4 dB on the schematic (``signoff sim signoff/lodsah.toml ota_ac
--corner ff_hot --schematic``), against 66.0 dB before the change. A fifth
step was simulated on the schematic and not kept: the input pair at L = 1 um
raises the gain at ff_hot to 85.2 dB and at ss_hot to 88.0 dB, but the
settling time at ss_cold grows from 74.9 to 77.6 ns on the schematic, and
the extracted core already needs 79.9 ns there against at most 80 ns. The
gain at ff_hot is now set by the NMOS side, where r_o1 is mostly the input
device's own output resistance and the follower gain of 0.90 leaves the
MRGC no improvement over a plain regulated cascode.
