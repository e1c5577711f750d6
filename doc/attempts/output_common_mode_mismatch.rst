Output common mode over mismatch
================================

The own row ``output_common_mode_mismatch`` holds the output common mode at
the end of every hold within 20 mV of VDD/2 over 5 fixed-seed mismatch samples
at tt (``sfdr``). It was missed on one sample after the first three attempts
below, was met after the switch and bias-line changes that came after them,
was missed again on the first redesigned core, and is met on the current core
after the fourth attempt (Current figure).

Analysis
--------

The switched-capacitor CMFB refreshes its sense capacitors to the difference
between vocm and vcbias, so in steady state the output common mode sits away
from vocm by the difference between the control voltage that balances the
fold-node currents and vcbias. Any current error between the lines that feed
the tail, the sinks and the sources therefore appears at the output as that
error divided by the transconductance on cmfb. With half of each sink on cmfb, as in the first two attempts
(about 0.55 mS a side), a current error of 1 uA a side moves the common mode
by about 2 mV. The bias devices that set these lines were 16 to 20 um2 each
in the first design, so their threshold mismatch gives current errors of 1 to 2 % a line, and a
spread of several millivolts in the output common mode between samples, on
top of the static error of the nominal design.

Attempts
--------

1. The vcbias replica was widened by 5 %, because the L = 2 um sources, on
   the L = 1 um vbp line, carried 20 to 30 % less than their ratio. The
   nominal error read 7.5 mV at tt and the worst of 5 samples 22.5 mV
   (``signoff run signoff/lodsah.toml``, commit 7fba7bf).
2. The sources got an L = 2 um diode line of their own (``vbs``), and the
   vcbias replica was set from the measured balance at tt. The nominal error
   fell to 2.1 mV, and the 5 samples read 12.0, 2.0, 1.6, 20.2 and 2.7 mV
   (``signoff sim signoff/lodsah.toml sfdr --corner tt --samples 5``,
   extracted core, commit c169faa). This change is kept.
3. Every sink on cmfb, which doubles the transconductance on the control
   node and so halves the common-mode error for a given current error. With
   the input pair at L = 1 um, which was being tried for the gain at the same
   time, the common-mode loop margin read 36.8 deg at ss_cold, and 38.0 deg
   with half the sinks on cmfb, so the longer pair cost that margin. With the
   pair at L = 0.5 um the margin read 46.8 deg at ss_cold and 49.9 deg at tt,
   and the 4 samples that finished read 8.9, 2.0, 3.6 and 13.1 mV. But with
   every sink off while the uncharged CMFB starts, the output common mode was
   still 32 mV from VDD/2 2.19 us after the 1 us ramp at tt, against the
   ``startup`` bench's 30 mV, and the CMFB read 0 at every corner. The
   ``mrgc_n`` drains also rose to 0.305 V at ff_hot, against at most 0.3 V.
   (``signoff run signoff/lodsah.toml``, stopped before it finished, on
   commit f5f3881.) This change was not kept.

Present figure
--------------

The 5 samples read 1.86, 12.87, 6.13, 15.32 and 1.74 mV, nominal 1.67 mV
(``signoff sim signoff/lodsah.toml sfdr --corner tt --samples 5``, extracted
core, commit 9b63277). That commit has the output switch on the substrate,
one long control pull-up in the switch cells and the NMOS line on a diode of
its own, and the row is met with 4.7 mV to spare. Larger bias devices, at
four times the area and four times the line current so that the mirror
ratios stay, would halve the spread without touching the start-up; they were
not tried then (attempt 4 below tries them).

Figure on the first redesigned core
-----------------------------------

On the redesigned core with the bias changes of DR-22 and the wider
``mrgc_n`` follower-source cascode, the 5 samples read 2.19, 3.12, 21.63, 8.10
and 3.67 mV, nominal 3.62 mV (``signoff run signoff/lodsah.toml`` at commit
6dbe0e6, extracted core). The third sample sat 20.1 mV below VDD/2 over the
whole record, so its error was the static one of the analysis above. At commit
3b94ae1, before the cascode was widened, the sign-off run read 3.60, 5.66,
13.19, 14.21 and 2.05 mV.

Attempt on the current core
---------------------------

4. The devices were first run apart. ``make cm-sensitivity`` holds the
   schematic core at tt in the CMFB's steady state and steps a 1 mV source in
   series with each gate; the slope times the kit's threshold spread of the
   device gives its share of the output common-mode spread. On the flat core
   of commit 6dbe0e6 (``python3 -m lodsah.cm_sensitivity --flat`` on that
   commit's ``netlist/ota_core_flat.spice``) the threshold terms summed to a sigma of 13.4 mV, and a Monte Carlo of the
   same deck over 40 seeds with the kit's whole mismatch model read a sigma of
   15.8 mV (largest 45.7 mV). Every large share came from the bias
   generator's small devices: the vbp diode xmpa (8.3 mV, since the tail
   follows it alone), the beta multiplier's xmpb (4.4 mV) and xmn1 (4.3 mV),
   the source line's xmnsb (4.4 mV), the vbc mirror xmpcb and xmpc (4.1 and
   4.2 mV) and the sink replica xmnc (3.1 mV). The OTA's own devices gave
   under 0.7 mV each.

   The fix keeps every line's voltage: the beta multiplier, the vbc line, the
   sink replica and the source line run at four times their current (26 to
   28 uA, 34 uA for vbs, Output common-mode sensitivity page) on devices of four times the width at the same length and
   current density, with resistors of a quarter of the value and four times
   the area. The vbn line, the cascode lines and the start-up keep 7 uA. A
   first form, with xmpc, xmpcb and xmpd at twice the width and length and
   the old current, moved the nominal error from 2.0 to 27.8 mV at tt and
   from -8.7 to 43.8 mV at ff_hot (the same analysis deck on that netlist,
   which was not kept), while the same change on the other lines alone moved
   it by less than 1 mV; the longer xmpc most likely lost part of the extra
   current that its larger VSD gives it over its diode, which was not run
   apart, so the vbc mirror kept its length and took the higher current. ``make cm-sensitivity`` then reads a sigma of 6.8 mV from the
   threshold terms and 7.9 mV over the 40 seeds (largest 22.0 mV, one seed
   of 40), nominal 1.3 mV, at commit 3108386. The supply current rises from
   0.616 to 0.722 mA at tt and the drawn core from 1026.6 to 1192.2 um wide.
   This change is kept.

Current figure
--------------

The 5 samples read 3.99, 6.06, 1.39, 6.26 and 7.07 mV, nominal 3.09 mV
(``signoff run signoff/lodsah.toml`` at commit 3108386, extracted core), so
the row is met with 12.9 mV to spare. The samples keep their seeds, but the
draws were not compared device by device with those of commit 6dbe0e6. The
other rows of that run are met or stay as they were, the
bias stack at ss_cold (0.247 V) and the start-up at every corner among them.
