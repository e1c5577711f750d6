SNR of the model
================

The specification asks for an SNR of at least 66 dB at 1.2 Vppd at every
corner, from the model, with the noise taken from ``.noise`` of the hold
configuration plus kT/C and labelled an estimate. With the drawn core extracted
the model reads 64.22 dB at tt (``signoff sim signoff/lodsah.toml model
--corner tt`` at commit 48a0b12), so the row stays in ``signoff/pending``. Three
attempts were made, and none is kept.

Analysis
--------

At tt the hold noise on the ADC load's capacitors is 6.36e-8 V2 and the kT/C
noise of the sampling capacitors 6.84e-9 V2, against 4.52e-8 V2 in all for
66 dB. The OTA core makes 95 % of the hold noise, and 93 % of it is channel
thermal noise, so flicker noise and the poly resistors do not matter. The
shares below come from the device contributions of a ``.noise`` run of the
model bench's hold deck, grouped by the gate and drain nets of the extracted
devices (hand run of the deck of the tt run above, with the noise spectrum
written out).

.. list-table:: Hold noise at tt by device group, extracted core
   :header-rows: 1

   * - Devices
     - Share
   * - NMOS sinks (gates on vcbias and cmfb)
     - 39.6 %
   * - MRGC boosters, followers and follower sources
     - about 27 %
   * - PMOS sources (gates on vbs)
     - 6.7 %
   * - Input pair
     - 7.1 %
   * - Tail and other vbp-gated devices
     - 4.5 %

Grouped by gate net, the ``mrgc_p`` follower sinks (the sinks' finger shape,
gates on vcbias) count as sinks, so this table reads the sinks high and the
MRGCs low. The ``model`` bench now prints the shares by drain net itself: at
tt the NMOS sinks on the fold nodes make 36.0 % and the MRGCs 39.7 %
(Behavioural model page, commit cef468e, extracted core).

Per unit of transconductance, a sink finger puts 3.3 times the noise power of
an input-pair finger on the output. A sink finger carries 2.25 uA at a gm of
29.5 uS, a pair finger 3.29 uA at 49.5 uS, and their output noise densities at
10 MHz are 1.53 and 1.10 nV/sqrt(Hz). Both device kinds use the kit's
holistic thermal noise model (tnoimod = 1), and why the sinks make so much
more noise for their transconductance was not traced further. The OTA makes
about 13 times the noise of its input pair alone, a noise excess X of about 9
against the architecture's budget of 1.8.

The output noise density lies between 18 and 21 nV/sqrt(Hz) from 1 to 30 MHz, peaks at
21 nV/sqrt(Hz) near 63 MHz and falls above 200 MHz. Three quarters of the
noise power lies between 30 and 250 MHz. A single-pole loop gives a noise
power of kT X / (beta C_L), independent of the OTA's transconductance, so
only a lower noise excess X, a larger feedback factor beta or a larger load
C_L helps.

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

Each attempt is a commit: the first two on the netlists of commit f311cc4 and
the third with its output capacitors, 680dba2, 8a751a5 and fb9d939 in
order, each run with the model bench of commit 48a0b12.

What is left
------------

The third attempt shows the way: a larger load with proportionally more OTA
current keeps the bandwidth and the settling, and lowers the noise by the
same factor. The supply current is 0.346 mA against at most 2 mA. At ff_hot
the earlier design's SNR lay 2.5 dB under its tt figure, so the whole
sample-and-hold needs about 5 dB less noise, which is about three times the
load and the current of every OTA branch, with the MRGCs, the CMFB and the
drawn core scaled to match. That is a redesign of the core and was not done.
