Bias stack margin at ss_cold
============================

Every diode stack of ``bias_gen`` must leave at least 0.2 V of VDD at every
corner. The ``bias_op`` bench counts a stack as VDD less the source-gate
voltage of its PMOS diode and the gate-source voltage of its NMOS diode, and
the own row ``bias_stack_margin`` holds the smallest. The NMOS line, which
makes vcbias, left 0.132 V at ss_cold. The attempt below meets the row at the
four corners with the drawn core extracted, keeps the other figures that
were rerun, and is kept.

Analysis
--------

The diode xmnc is an nfet_01v8 replica of the OTA sinks at L = 2 um, and half
of each sink takes its gate from vcbias. xmnc holds 0.727 V at ss_cold, and
that voltage cannot fall without moving the sink current. The output common
mode was trimmed at tt with xmnc at 8.2 um, so xmnc and its current must stay.
Its feed was a 16 um mirror of xmpa on the vbp line, and xmpa runs at 0.761 V
of VSG at ss_cold. The PMOS side of the stack therefore had to give up at
least 0.07 V.

The VSG of an lvt PMOS falls with a shorter length or a lower current
density, but in both cases the mirror's current follows its VSD more
strongly. A lower-density vbp line would lower every vbp stack at once, but
the OTA tail, the ``mrgc_n`` booster and follower sources and every other vbp
mirror would have to widen by the same factor. A diode line of its own for
xmnc changes ``bias_gen`` alone.

That diode needs an NMOS to draw its current. A first form, tried on an
operating point of ``bias_gen`` alone (schematic, a scratch deck at commit
f311cc4, not kept), used an lvt mirror of xmn1 as the ``vbs`` line does. Its
current then follows the VDS of xmpb and of the new mirror, which both rise
with VDD, and after a trim at tt the vcbias current moved by -10.5 % at
ss_cold and +5.9 % at ff_hot. A copy of xmn2 and its degeneration resistor
carries xmpa's current instead, and its drain sits only 0.1 to 0.15 V above
that of xmn2. On the same deck the vcbias current then moved by -3.2 % at
ss_cold and +2.6 % at ff_hot.

Attempts
--------

1. A diode line of its own for xmnc, kept. xmncb (nfet_01v8_lvt, 40 um by
   1 um) and xrcb (res_high_po, 0.69 um by 15 um) copy xmn2 and xrdeg with
   the gate on core, and draw their current from xmpcb, an lvt PMOS diode of
   80 um by 1 um on the new net vbc. xmpcb runs at a fifth of xmpa's current
   density (gm/ID 16 at tt against 11) and holds 0.09 V less VSG than xmpa
   at ss_cold. xmpc moved from vbp to vbc. At the width of its diode it
   carried 9 % more than before at tt, because its VSD there is about 0.6 V
   above its diode's, so it was made 9 % narrower (73.2 um). ``bias_op``
   now also counts the new stack, xmpcb over xmncb. The layout adds the two
   devices and the resistor to the bias generator's rows, and it passes DRC
   and LVS.

The stacks read as follows before (commit f311cc4) and after the change
(commit 82b43b0), each from ``signoff sim signoff/lodsah.toml bias_op --corner
CORNER`` with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS line before
     - NMOS line after
     - Feed of the NMOS line
     - Beta multiplier
     - Source line
     - vcbias before
     - vcbias after
   * - ss_cold
     - 0.132 V
     - 0.225 V
     - 0.365 V
     - 0.274 V
     - 0.265 V
     - 726.98 mV
     - 724.99 mV
   * - tt
     - 0.505 V
     - 0.622 V
     - 0.778 V
     - 0.661 V
     - 0.647 V
     - 699.18 mV
     - 699.17 mV
   * - ss_hot
     - 0.427 V
     - 0.561 V
     - 0.715 V
     - 0.582 V
     - 0.583 V
     - 668.53 mV
     - 667.43 mV
   * - ff_hot
     - 0.900 V
     - 1.049 V
     - 1.225 V
     - 1.074 V
     - 1.060 V
     - 674.34 mV
     - 677.39 mV

The beta-multiplier and source-line stacks do not change. vcbias stays
within 0.01 mV at tt, and moves by -2.0 mV at ss_cold, -1.1 mV at ss_hot and
+3.1 mV at ff_hot, which is the -3 to +3 % of sink current that the
analysis gives. The other rows rerun on the same commit, with the drawn
core extracted, read as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Command and corner
     - Before
     - After
   * - ``startup``
     - ``signoff sim signoff/lodsah.toml startup --corner ss_cold``
     - 1
     - 1, every block on both ramps
   * - ``startup``
     - ``signoff sim signoff/lodsah.toml startup --corner ff_hot``
     - 1
     - 1, every block on both ramps
   * - ``current_source_drain``
     - ``signoff sim signoff/lodsah.toml mrgc_op --corner tt``
     - 0.2671 to 0.2678 V
     - 0.2671 to 0.2678 V
   * - ``current_source_drain``
     - ``signoff sim signoff/lodsah.toml mrgc_op --corner ff_hot``
     - 0.2867 to 0.2984 V
     - 0.2870 to 0.2983 V
   * - ``output_common_mode``
     - ``signoff sim signoff/lodsah.toml sfdr --corner tt``
     - 2.06 mV
     - 1.75 mV
   * - ``sfdr_typical``
     - ``signoff sim signoff/lodsah.toml sfdr --corner tt``
     - 112.6 dB
     - 113.2 dB
   * - ``supply_current``
     - ``signoff sim signoff/lodsah.toml sfdr --corner tt``
     - 0.346 mA
     - 0.355 mA
   * - ``hold_common_mode``, unmet before and after
     - ``signoff sim signoff/lodsah.toml sfdr --corner tt``
     - 107.1 mV
     - 106.0 mV

The output common mode at tt moved by 0.3 mV although vcbias did not move
there, and the cause was not looked into. The ``mrgc_op`` figures before the
change come from the same commands at commit f311cc4. The ``startup`` and ``sfdr`` figures before the change come
from the clean-clone sign-off run at commit f4a05ce, whose circuit is that of
f311cc4. The new branch adds 9 uA of supply current. The drawn core grows from
70,011 to 73,429 um2 (``signoff run signoff/ota_core.toml --only
drc,lvs,pex`` at commit 82b43b0).

Open points
-----------

The row holds at the four corners of the specification, but not at every
crossing corner. ``signoff sim bench/crossings.toml bias_op --corner CORNER``
at commit 82b43b0 reads 0.190 V at ss_cold_low_passives and 0.206 V at
fast_n_slow_p_cold_1v62, where the crossing runs at commit c169faa read
0.092 V and 0.113 V. A diode of 128 um
would gain about 24 mV at ss_cold on the scratch deck of ``bias_gen`` alone,
but would move the vcbias current by -4 % at ss_cold and +4 % at ff_hot.

These were not rerun on the new line: the mismatch samples of ``sfdr`` and
``mrgc_op``, the loop benches (``cm_loop``, ``hold_loop``, ``mrgc_loops``),
``settling``, ``ota_ac``, ``sfdr`` at the other corners and the noise of the
new line.
