PMOS source drains centred near 0.25 V
======================================

DR-22 asks for the current-source drains of both MRGCs to be centred near
0.25 V at every corner, with a reference that follows the sources' VDSAT
rather than the supply. The ``mrgc_op`` rows hold each drain between 0.2 and
0.3 V. The NMOS half is done: vref_n now comes from an lvt follower on the
sink replica and reads 0.21 V at ss_cold to 0.29 V at the hot corners at
1.98 V. The PMOS half is not. The PMOS sources still take vref_p from the
reference ladder at 0.853 VDD, so VDD less their drain follows the supply.
Three attempts at a tracking vref_p, recorded below, left the drains outside
the row's band at a sign-off corner, and none is kept.

Analysis
--------

The OTA sources are pfet_01v8_lvt, 768 um by 2 um, at 131 uA. Their VDSAT
(the model's vdsat at the operating point) is 0.083 V at ss_cold and 0.19 V
at ff_hot, a ratio of 2.3. A reference that adds a fixed margin to VDSAT
cannot stay between 0.2 and 0.3 V over that range. A reference that scales
with VDSAT can, if its ratio over the four sign-off corners stays below
0.3 / 0.2 = 1.5, less the mismatch and the difference between the schematic
and the extracted core (together about 10 mV at each edge). That leaves a
ratio of about 1.38 between ss_cold and ff_hot. The ladder gives 1.22, from
the supply alone (1.62 V at ss_cold, 1.98 V at ff_hot).

Every figure below is from a scratch operating-point deck, not kept, that
holds the flat schematic core in the servo loop of the ``ota_core_ac``
testbench (operating point, then AC for the gain) at the four sign-off and
the 13 crossing corners. Attempts 1 and 3 were run with the vref_n follower in
place and the vbc line at its earlier width, attempt 2 on the circuit of
commit 67e5a84. The figure is VDD less vref_p, which the booster pair copies
to VDD less the source drain within a few mV.

Attempts
--------

1. A follower of the vref_n kind. A standard-threshold pfet_01v8 diode at
   the sources' current density (10 um by 2 um, 1.7 uA from a vbn sink)
   drives an lvt PMOS follower (12 um by 2 um) whose n-well is tied to its
   source, vref_p, fed from a vbp mirror. The PMOS thresholds lie much
   further apart than the NMOS ones, and VDD less vref_p read 0.44 V to
   0.65 V. A narrow, long follower (1 um by 2 um) brought it to 0.16 to
   0.39 V, but it then fell towards the hot corners, where VDSAT rises.
2. A copy of the vref_n follower across the supply. An lvt NMOS follower
   on vcbias stands on a res_high_po resistor, and an equal resistor from
   VDD carries its drain current, so VDD less vref_p copies the follower's
   source voltage. It read 0.192 V at ss_cold, 0.228 V at tt, 0.240 V at
   ss_hot and 0.278 V at ff_hot, a ratio of 1.45 (0.192 to 0.283 V over
   every corner). Followers of 6 um and 3 um gave ratios of 1.47 and 1.51
   between ss_cold and ff_hot.
   No resistor ratio places that spread inside 0.205 to 0.295 V.
3. Beta-multiplier current through the ladder. An NMOS mirror on vbn draws
   a copy of the bias current from a ladder tap near VDD, so VDD less vref_p
   is a share of VDD plus that current times the tap's resistance. From tap
   30 of 34 with a 0.5 um by 2 um mirror it read 0.233 to 0.335 V, and from
   tap 33 with 10 um by 4 um 0.249 to 0.390 V, 0.335 V and 0.364 V at
   ff_hot. The current rises with temperature and, through the mirror's
   output resistance, with the supply, and ff_hot is hot at 1.98 V.

Result
------

vref_p stays on the ladder. Over the sign-off corners VDD less the PMOS
source drain reads 0.223 V (ss_hot) to 0.284 V (ff_hot) (``mrgc_op``, ``signoff run
signoff/lodsah.toml`` at commit 3108386, extracted core). It follows the
supply and is not centred near 0.25 V, and at the cold crossing corners at
1.98 V it comes within 1 mV of the 0.3 V edge under mismatch (0.2995 V, ``make
crossings`` at the same commit). A reference
that mixes a share of VDD with the follower of attempt 2 would fit the band
(about 0.215 V at ss_cold and 0.285 V at ff_hot, worked out from the figures
of attempt 2 and not simulated), but it needs a divider of
its own of about 1.2 Mohm, some 2.4 mm of res_high_po, because the ladder's
vocm tap must not carry the follower's current. It is not drawn.
