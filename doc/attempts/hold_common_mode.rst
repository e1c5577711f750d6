Hold common mode
================

The own row ``hold_common_mode`` holds the output common mode 15 ns into every
hold (115 ns of the period) within 20 mV of VDD/2, largest over the 64 holds of
the ``sfdr`` bench, at every corner. On the committed design it reads
104.5 mV at tt (``signoff sim signoff/lodsah.toml sfdr --corner tt`` on commit
d5b425e, extracted core), so the row stays in ``signoff/pending``.
Three attempts were made, and none met the row at tt.

Analysis
--------

The causes were measured in hand runs of a copy of the ``sfdr`` deck at tt on
commit d5b425e, extracted core, with its control section replaced by a 3.6 us transient that
saves the bottom and top plates, the outputs, the ADC load capacitors, the
phases and the CMFB net. The CMFB has not fully settled from power-up at
3.6 us, so the hand runs read the common mode 15 ns into the hold 5 to 25 mV
lower than the ``sfdr`` bench does, and they are used for the causes only.

In the non-overlap gap the input switches open and the bottom plates fall by
0.40 V in common mode (0.32 V within 1 ns of phi1d, the rest before phi2s
rises). A 40 fF MIM capacitor from each bottom plate to phi1d_n gave back
92 mV of that drop, but it moved the output common mode by 5 mV just after
the flip and by at most 2 mV 15 ns into the hold. The bottom plates' common-mode
capacitance is small next to the outputs and the ADC loads, so this charge
does not set the error.

The error is set at the flip itself. Within 0.4 ns of phi2 rising, the ADC
load capacitors fall from 0.904 to 0.827 V in common mode and the outputs to
0.785 V, about 115 fC a side. The flip switch and the ADC load's track switch
are both the output switch cell with its input terminal on the OTA output, and
each charges its boot capacitor's bottom plate and the main gate from that
terminal as it turns on.

After the flip every hold starts with a differential slew, because the ADC
loads are reset to the opposite full scale. The rising output slews on the
36 uA source current and the falling one on about 58 uA (the sinks less the
source), so the common mode falls while both slew. The hold-phase
common-mode loop crosses at only 9.6 MHz at ss_cold, because the 100 fF sense
capacitors face about 1.6 pF of sink gates on cmfb. When the slew ends, the
``mrgc_n`` booster of the rising side, which had pulled its cascode gate down
while its fold node rose, recovers over about 10 ns (read on the booster
output in a hand run with attempt 3 in place), and the rising output
overshoots, so the common mode then swings high. A full-scale hold ends its
slew about 22 ns into the hold and is still near its low point at 15 ns, while a
small hold reads the high swing there.

Attempts
--------

1. The sinks were made to carry more than the tail, so that both outputs slew
   on similar currents. The row moved by 6 mV only. This figure comes from the
   pending list; the run and its commit were not recorded, and Design failures
   has no entry for it.

2. Kick compensation. A 63 fF MIM capacitor (5.6 um square) from each output
   to phi2s returns 113 fC as phi2s rises, which is what the two switches
   draw. The two switches are the same cell, so half of the charge is taken
   to be the ADC load's, and the size holds only for an ADC whose sampling
   switch draws as much as the output switch cell of the testbench. In the hand run the common mode 1 ns into the hold then read
   within 4 mV of its value before the gap. The ``sfdr`` bench at tt read:

   .. list-table::
      :header-rows: 1

      * - Row
        - Commit d5b425e
        - Attempt 2
      * - hold_common_mode
        - 104.5 mV
        - 69.3 mV
      * - sfdr
        - 112.66 dB
        - 113.02 dB
      * - output_common_mode
        - 2.00 mV
        - 1.44 mV
      * - supply_current
        - 0.346 mA
        - 0.347 mA
      * - output_rail_margin
        - 0.476 V
        - 0.324 V

   The worst holds are now the full-scale ones, whose common mode starts the
   hold 21 mV high and falls to 69 mV low at 15 ns while the rising output
   still slews. The small holds read up to 41 mV high at 15 ns, from the
   booster recovery. ``cm_loop`` at ss_cold read 53.3 deg in the sample state,
   where commit d5b425e reads 48.0 deg, because the capacitors load the shorted
   outputs and lower the crossing from 84 to 67 MHz. The hold state read
   94.6 deg at 9.2 MHz (limit 45 deg).
   (``signoff sim signoff/lodsah.toml sfdr --corner tt`` and ``cm_loop
   --corner ss_cold``, extracted core, netlists of commit 1db7f4a.)
   This change alone does not meet the row, so it was not kept.

3. Attempt 2 with a faster hold-phase common-mode loop. A second pair of
   200 fF capacitors is refreshed to vocm and vcbias while phi1s is high and is
   placed across the sense capacitors while phi2s is high, so the hold phase
   sees 300 fF from each output to cmfb, as the sample phase already sees the
   sense and refresh capacitors together. The hold-state loop crossed at
   17.9 MHz at ss_cold, twice as fast, with 78.0 deg of margin. The row fell to
   49.0 mV, but the static common mode moved by 7 mV and the SFDR fell by
   0.4 dB:

   .. list-table::
      :header-rows: 1

      * - Row
        - Commit d5b425e
        - Attempt 3
      * - hold_common_mode, tt
        - 104.5 mV
        - 49.0 mV
      * - sfdr, tt
        - 112.66 dB
        - 112.23 dB
      * - output_common_mode, tt
        - 2.00 mV
        - 7.28 mV
      * - supply_current, tt
        - 0.346 mA
        - 0.348 mA
      * - output_rail_margin, tt
        - 0.476 V
        - 0.318 V
      * - settling, ss_cold
        - not rerun
        - 65.5 ns
      * - cm_loop_phase_margin, ss_cold
        - 48.0 deg
        - 53.3 deg

   The full-scale holds still set the row (49.0 mV low at 15 ns, where their
   slew ends near 25 ns), and the small holds read up to 30 mV high. The common
   mode at the end of every hold now sits 6.7 to 7.3 mV below VDD/2, against 0.7
   to 2.0 mV before. Its cause was not measured. A likely one is the switch
   charge that the new pair's transmission gates add to cmfb, for which the
   vcbias replica was not set.
   (``signoff sim signoff/lodsah.toml sfdr --corner tt``, ``settling --corner
   ss_cold`` and ``cm_loop --corner ss_cold``, extracted core, netlists of
   commit da666e9.) This change does not meet the row and costs the static
   common mode, so it was not kept, and ``sfdr`` was not run at ff_hot.

Every run above used ``--samples 0``. The column for commit d5b425e comes from
the same commands on that commit.

Best figure
-----------

49.0 mV at tt, attempt 3, against at most 20 mV. The committed netlists are
those of commit d5b425e, which read 104.5 mV. Both remaining parts of the error
come from inside the OTA core: the rising output slews on the 36 uA source
current against about 58 uA on the falling side, and the ``mrgc_n`` booster
takes about 10 ns to recover once the slew ends. A larger source current, or a
booster that cannot pull its cascode gate far down, would address them, but
the core was not changed here. The kick compensation of attempt 2 removes a
cause that is independent of those two and would be worth keeping once the
slew is fixed, sized again for the ADC's own sampling switch.
