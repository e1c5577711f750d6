OTA DC gain at the hot, low-supply crossings
=============================================

The OTA's DC gain must be at least 85 dB. It is met at the four sign-off
corners, and the crossing runs read it at 15 more. On the redesigned core
(commit 4caedc8) it missed two of them, 78.22 dB at
``slow_n_fast_p_hot_1v62`` and 83.32 dB at ``ff_hot_1v62`` (``make
crossings``, OTA core extracted). Three attempts are recorded below. One is
kept, and none brings the gain to 85 dB at ``slow_n_fast_p_hot_1v62``.

Analysis
--------

The figures in this section and under each attempt come from a scratch
operating-point deck, not kept, that holds the flat schematic core in the
servo loop of the ``ota_core_ac`` testbench (operating point, then AC). It
reads 77.9 dB and 83.3 dB at the two corners on the circuit of commit
4caedc8, as the extracted crossing runs do.

At ``slow_n_fast_p_hot_1v62`` the ``mrgc_n`` follower-source cascode xmic
was 49 mV into triode, which was first taken for the cause. Once it was
lifted out (attempt 1) every device of the core sat above its VDSAT and the
gain did not move. Against tt, two conductances had grown. The sources'
output conductance was 9.5e-5 S against 3.4e-5 S, with 57 mV of VSD above
VDSAT, and that of the ``mrgc_p`` booster load xmlo 2.4e-6 S against
4.0e-7 S, which cuts the ``mrgc_p`` booster gain by about three. Both follow
from the PMOS drain. vref_p is 0.853 VDD, so the sources keep 0.147 VDD,
0.238 V at 1.62 V, while their VDSAT is 0.18 V at 125 C. The booster load's
VSD is that drain voltage plus VSG of the ``mrgc_p`` cascode less VGS of its
follower, and slow NMOS with fast PMOS shrinks it further.

Attempts
--------

1. The cascode line vcas_p lifted, xrcp from 97 um to 60, 45 and 30 um.
   xmic then kept 46, 100 and 155 mV above VDSAT at
   ``slow_n_fast_p_hot_1v62`` and the gain read 78.30, 78.31 and 78.42 dB.
   Not kept. The lift takes its VSD from the follower source xmib, and at
   45 um the sign-off run at commit cd0aa95 (``mrgc_condition``, extracted
   core) read r_y at 3.32 Mohm at ss_cold, against 5.83 Mohm on the circuit
   of commit 0be12d2 (MRGC design condition page), and the common-mode rho
   of ``mrgc_n`` at 1.02 there, against at least 1.1 for the design
   condition. xrcp is back at 97 um. xmic is now kept out of triode by a
   wider xmic and a vcas_p diode of its length and density instead (commit
   6dbe0e6, Design failures page), which leaves it 41 mV above VDSAT at
   this corner, and the gain reads 77.8 dB on the same deck.
2. vref_n from an lvt follower on the sink replica (kept, for DR-22), with
   xrcp at 60 um. The sinks keep 67 to 114 mV above VDSAT over every
   corner, against 36 mV at worst before. The gain read 78.30 dB at
   ``slow_n_fast_p_hot_1v62`` and 84.11 dB at ``ff_hot_1v62``.
3. More VSD for the PMOS sources, from the tracking references tried for
   the PMOS half of DR-22 (PMOS source drains centred near 0.25 V). With the
   sources given 0.34 V at ``slow_n_fast_p_hot_1v62`` the gain reached
   90.8 dB there, and 87.5 dB with 0.30 V, but the same references put
   0.335 V to 0.364 V on the PMOS drains at ff_hot, above the
   ``current_source_drain`` row's 0.3 V. A reference that keeps ff_hot
   inside the row gave 82.6 dB (0.263 V at this corner) and then read
   0.192 V at ss_cold, below the row. Not kept.

Result
------

The gain at ``slow_n_fast_p_hot_1v62`` needs about 0.28 V across the PMOS
sources at 1.62 V and 125 C, while ``current_source_drain`` holds that
voltage below 0.3 V at ff_hot, 1.98 V and 125 C. Any reference tried so far
either follows the supply, which takes the voltage away at 1.62 V, or
follows the temperature over a wider span than the band allows. The row
stays listed as not met. On the kept circuit the crossing run (``make
crossings`` at commit 3108386, OTA core extracted) reads 78.31 dB at
``slow_n_fast_p_hot_1v62`` and 83.94 dB at ``ff_hot_1v62`` (78.30 and 84.04 dB
at commit 6dbe0e6, before the bias lines were enlarged), where the same
cause holds with fast PMOS and NMOS alike.
