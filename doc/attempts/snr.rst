SNR of the model
================

The specification asks for an SNR of at least 66 dB at 1.2 Vppd at every
corner, from the model, with the noise taken from ``.noise`` of the hold
configuration plus kT/C and labelled an estimate. The first core read 64.22 dB
at tt and 61.73 dB at ff_hot with the drawn core extracted (``signoff sim
signoff/lodsah.toml model --corner tt`` at commit 48a0b12, and the clean-clone
CI run at commit 91f7817). Three attempts on that core failed. A redesign of the
core, the fourth attempt below, meets the row at every corner and is kept.

Analysis
--------

At ff_hot the first core's hold noise on the ADC load's capacitors was
1.14e-7 V2 and the kT/C noise of the sampling capacitors 1.06e-8 V2, against
4.52e-8 V2 in all for 66 dB. The OTA core made 95 % of the hold noise, nearly
all of it channel thermal noise. Grouped by drain net, the way the ``model``
bench prints them, the NMOS sinks on the fold nodes made 29.3 % and the MRGCs
45.8 % at ff_hot, and 36.0 % and 39.7 % at tt (Behavioural model page, commit
cef468e, extracted core). An earlier grouping by gate net counted the
``mrgc_p`` follower sinks, which share the sinks' gate line, as sinks, and so
read the sinks at 39.6 % and the MRGCs at about 27 %.

The kit's channel-noise factor S_id/(4kT gm), from single-device ``.noise``
decks at each device's own operating point (``make noise-factors``), is 2.0 at
tt and 2.2 at ff_hot for the nfet_01v8 sinks, and 0.72 and 0.89 for the lvt
PMOS input pair. A textbook factor of 2/3 for every device is what gave the
plan's noise excess of 1.8. With the kit's factors the first core's sinks
alone weighed about five times its pair.

A single-pole loop gives a hold noise of kT X / (beta C_L), independent of the
OTA's transconductance. Scaling the load and every branch by 3 divides it by
3, to 3.8e-8 V2 at ff_hot, which with the kT/C noise gives 65.7 dB, so the
noise excess X had to fall as well as C_L rise.

Attempts
--------

The first two attempts ran on the schematic, against 63.71 dB for the
schematic of commit f311cc4 (``signoff sim signoff/lodsah.toml model --corner
tt --schematic``); the third ran with the extracted core.

1. Input pair at twice its width (432 um, L = 0.5 um), to raise its
   transconductance against the sinks and the MRGCs. The pair's gate
   capacitance lowered beta from 0.835 to 0.727 and raised the OTA's
   unity-gain frequency from 79 to 100 MHz, so the hold noise rose from
   7.25e-8 to 8.23e-8 V2 and the SNR fell to 63.14 dB.
2. Sinks and the whole NMOS line (xmnc, xmncp, xmnr and the ``mrgc_p``
   follower and booster tails) at half their width, L = 2 um unchanged, to
   lower the sinks' gm/ID. The hold noise fell to 5.86e-8 V2 and the SNR rose
   to 64.56 dB (0.85 dB better). The drains stayed at 0.267 V at tt
   (``mrgc_op``), but the OTA gain fell from 93.08 to 92.40 dB, and ff_hot,
   where the gain row is already missed, would lose the same. The larger VGS
   of the NMOS line also eats into its stack margin, already below its bound
   at ss_cold. Not kept.
3. A 1 pF MIM capacitor (22.36 um square) from each output to vss, to lower
   the noise bandwidth. The hold noise fell from 6.36e-8 to 3.70e-8 V2
   (2.35 dB) and the SNR rose to 66.29 dB at tt, but ``settling`` at
   ss_cold took 81.69 ns against at most 80 ns (extracted core). Not kept.

4. A redesign of the core, kept. Each sink stands on a 485 ohm res_high_po
   resistor (gm R near 1), which halves its noise current for the same drain
   voltage. Each output carries a 5 pF MIM load, and the OTA's branches carry
   three times their first currents at a lower current density (102 uA in each
   half of the pair, 131 uA in each source, from 7 uA bias lines). The
   ``mrgc_n`` follower current rose by a quarter and the ``mrgc_p`` one by
   two and a half, which lowers the noise voltage that the followers put on
   the cascode gates, and the input pair, the sinks and the booster inputs
   were kept small, since that voltage reaches the output through the
   fold-node capacitance (Design failures page, Scaling the OTA did not scale
   its noise). The first-order noise excess with the kit's factors is 6.7 at
   tt and 5.9 at ff_hot, with its terms beside the devices in
   ``netlist/ota_core.spice``. The supply current is 0.61 mA at tt.

   With the drawn core extracted the model reads 69.27 dB at tt, 71.22 dB at
   ss_cold, 68.37 dB at ss_hot and 66.95 dB at ff_hot (``signoff run
   signoff/lodsah.toml`` at commit 80b3231), against 69.29, 71.25, 68.38 and
   66.96 dB on the schematic (``signoff sim signoff/lodsah.toml model --corner
   CORNER --schematic`` on the netlists of commit bade443). At ff_hot the hold noise is 2.71e-8 V2, of which
   the ADC track switches, which belong to the ADC-load fixture, make 30 %,
   the degenerated sinks 13 % and their resistors 6 %, the sources 10 % and
   the input pair 8 %. The bench's 1 Gohm hold paths on the top plates add
   2.4 %.

The first three attempts are commits on the netlists of commit f311cc4, the
third with its output capacitors, 680dba2, 8a751a5 and fb9d939 in order, each
run with the model bench of commit 48a0b12. The fourth is commit bade443 with
the layout of commit fe5364f.

What is left
------------

The row is met with 0.95 dB to spare at ff_hot, against the architecture's
design target of 1 dB. The ADC track switches' own kT/C noise on the 1 pF
load, about 8e-9 V2 at ff_hot, is a floor that no change of the sample-and-hold
lowers.
