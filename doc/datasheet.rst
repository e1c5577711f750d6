LODSAH datasheet
================

LODSAH is a fully differential flip-around sample-and-hold for the front end of
a 12-bit sensor ADC on SKY130 (sky130A). It samples a 1.2 Vppd input at
5 MS/s on two 1.5 pF MIM capacitors through bootstrapped NMOS switches, then
flips the capacitors around a folded-cascode OTA and drives the ADC's sampling
capacitor with the held sample. The four cascodes of the OTA are modified
regulated cascodes (MRGC), in which a source follower sits between each
booster and its cascode gate and returns its drain current to the cascode
source. A switched-capacitor CMFB holds the output common mode at VDD/2, and
one self-starting bias generator feeds every block. The cell runs from one
supply of 1.62 to 1.98 V over -40 to 125 C and has no trim.

Block diagram
-------------

::

             phi1d                 phi1e (top plates to vcmi)
  inp --[bootstrap_switch]--+--||Cs+||--+-----------+
                            |           |  ota_core |--+-- outp --> ADC load
                            +--[output_switch, phi2]---+
  inn --[bootstrap_switch]--+--||Cs-||--+-----------+--+-- outn --> ADC load
                            +--[output_switch, phi2]---+
  outp --[output_switch, phi1]-- outn          outp, outn --> cmfb --> ota_core
  phi1, phi2 --> clock_driver --> phi1e, phi1d, phi1s, phi2s and complements

``ota_core`` contains the input pair, the sinks and sources, two ``mrgc_n``,
two ``mrgc_p`` and the bias generator ``bias_gen``. The other blocks are
``clock_driver``, ``bootstrap_switch`` (input switches), ``output_switch``
(flip and output-short switches), ``sample_caps``, ``top_switches`` and
``cmfb``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - 1.2 Vppd full scale, common mode VDD/2, from a 50 ohm source per side
   * - outp, outn
     - output
     - Held output, common mode VDD/2, valid at 194 ns of each 200 ns period
   * - phi1, phi2
     - input
     - Non-overlapping sample and hold phases, driven through 50 ohm with
       0.2 ns edges

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Sample rate
     - 5 MS/s (200 ns period)
   * - Input and output range
     - 1.2 Vppd, common mode VDD/2
   * - Sample phase
     - phi1 high from 0 to 95 ns of each period
   * - Hold phase
     - phi2 high from 100 to 195 ns, at least 5 ns of non-overlap
   * - Load
     - 1 pF MIM capacitor per side behind a switch of kit devices, connected
       during phi2 and reset to the opposite full scale during phi1

The cell makes the top-plate phase phi1e and the delayed input phase phi1d
itself, so you supply only phi1 and phi2. The top plates open first and the
input switches 0.5 to 2 ns later (bottom-plate sampling). Read the held output
at the end of phi2. Every sign-off figure below comes from that bench
arrangement.

Area
----

The drawn OTA core (``ota_core`` with its MRGCs and the bias generator)
measures 1192.2 um by 89.0 um, 106,110 um2, from ``signoff run
signoff/ota_core.toml`` at commit 3108386. The other blocks are not drawn yet,
so the area of the whole cell is not known. The two 5 pF output loads of
``sample_caps`` take about 5,000 um2 of MIM on their own.

.. figure:: figures/ota_core_layout.png
   :alt: Layout of the OTA core

   The drawn OTA core at commit 3108386, rendered from ``build/gds/ota_core.gds``
   by ``layout/render.py``. The bias generator stands at the left, the input
   pair on the centre line, and the two halves are mirror images.

Performance
-----------

The table below gives the worst figure of every sign-off row at each corner.
It is generated from the ``spec/values.csv`` of ``signoff run
signoff/lodsah.toml`` at commit 3108386. In that run the OTA
core is its extracted layout (capacitance only, fingers merged) and every
other block is schematic with estimated wire loads. The Netlist column repeats
the label of the run's ``values.csv``, which is ``schematic`` for every
simulated row and ``configured`` for the figures that the configuration itself
supplies. The extracted OTA core was in the circuit nevertheless, and the run's
notes name every other block as simulated from its SPICE netlist. The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and
ff_hot (1.98 V, 125 C), with the passives high at the slow corners and low at
the fast one. Rows with mismatch samples follow in their own table, each
sample taken at its own worst figure.

.. include:: generated/row_table.rst

The table gives figures only. The rows that this run misses are listed with
their causes in ``signoff/pending``: ``switch_terminal_margin`` and
``switch_junction_margin`` at every corner, and the stretch row
``rout_ratio``. The output common mode over the 5 mismatch samples reads 7.07
mV at worst; at commit 6dbe0e6, before the bias lines that set the tail,
source and sink currents were enlarged, one sample read 21.6 mV (attempts page
Output common mode over mismatch).

The same rows on the schematic follow, with every block, the OTA core too,
from its SPICE netlist with estimated wire loads. They come from ``make
schematic-runs``, which runs every bench at its corners with ``--schematic``
and no mismatch samples, so the mismatch rows and the offset have no figure
there. The schematic run is ``make schematic-runs`` at commit 3108386. At
commit 6dbe0e6 its ``snr`` row had no figure at ss_cold, because the model
bench's transfer curve lost one target on both of its sweeps (Design failures
page); at commit 3108386 every corner has one.

.. include:: generated/row_table_schematic.rst

Settling
~~~~~~~~

.. figure:: figures/settling_step.png
   :alt: Rising 1.2 V hold step at tt and its error against the held value

   Rising step of the ``settling`` bench at tt, from the run folder of
   ``signoff run signoff/lodsah.toml`` at commit 3108386 (extracted OTA core,
   other blocks schematic), drawn by ``make datasheet-plots``. The lower panel
   gives the error against the value held 2.09 us after the step, with the
   0.05 % band (0.6 mV). It settles in 50.2 ns.

Spectra
~~~~~~~

.. figure:: figures/spectra_tt.png
   :alt: Transistor and model output spectra at tt

   Output spectra at tt for a 1.2 Vppd input at 2.42 MHz. The transistor
   spectrum is the 64-point record of the ``sfdr`` bench and the model
   spectrum the behavioural model's 4096-point record. The transistor record
   and the model's parameters are both from ``signoff run
   signoff/lodsah.toml`` at commit 3108386 (extracted OTA core, other blocks
   schematic). Both are drawn by
   ``make datasheet-spectra``. The transistor transient has no device noise,
   so its floor is numerical. The model's floor is its .noise plus kT/C
   estimate spread over 2048 bins.

Offset
~~~~~~

LODSAH has no trim, so its offset is given untrimmed. The ``offset`` row runs
the whole sample-and-hold with shorted inputs over 10 fixed-seed mismatch
samples at tt. The output offset lies between -3.92 and +2.45 mV, with a
mean of -0.53 mV and a sigma of 2.13 mV (extracted OTA core, ``signoff
run signoff/lodsah.toml`` at commit 3108386; at commit 6dbe0e6, before the
bias lines were enlarged, -2.67 to +2.57 mV and a sigma of 1.91 mV, with
the causes not run apart). You must calibrate it out in the ADC if it matters
to you.

The bench reads the offset in the 16th hold. Read again in the 26th hold, on
the same 10 samples, it moves by at most 2.5 uV, so the figure is settled
(a copy of the bench that reads both holds, ``signoff sim
signoff/lodsah.toml offset --corner tt --samples 10`` on the circuit of
commit f311cc4). On that circuit the sigma read 2.5 mV, against 1.3 mV before
the OTA's sources got their own bias line and the CMFB its larger refresh
capacitors, so that rise came from those circuit changes and not from the
shorter warm-up that came with them. With the NMOS line's own diode and the
switch changes since, the first core read 1.48 mV; which of the two lowered it
was not run apart. The redesigned core, whose sinks and sources run at three
times the current on poly degeneration, read 2.53 mV at commit 80b3231, and
its causes were not run apart either.

Start-up
~~~~~~~~

The ``startup`` bench ramps VDD from 0 V in 1 us and in 100 us, with the clocks
running and the CMFB capacitors uncharged, and reads one figure for the bias
generator, each MRGC and the CMFB on each ramp.

Every block starts on both ramps at every corner (tt, ss_cold, ss_hot and
ff_hot), from ``signoff run signoff/lodsah.toml`` at commit 3108386 with the
OTA core extracted.

The switched-capacitor CMFB halves its error in each period, because its refresh
capacitors equal its sense capacitors. The clocked sign-off benches that read a
held operating point warm up for 16 periods (3.19 us), and ``sfdr`` for 25
periods (5 us), before they read anything. Allow at least 3 us after power-up
before you use the output.

Corner crossings
~~~~~~~~~~~~~~~~

Each block's shortest bench is also run once outside CI at the crossings that
the supply and temperature ranges allow: fast and cold at high supply, fast and
hot at low supply, both skews at both supply and temperature ends and at 1.8 V
and 27 C, and the passives against the transistors. ``make crossings`` writes
the Crossing runs table, and the Crossing corners: rows not met page explains
each miss. All 15 crossing corners have been run on the circuit described
here (commit 3108386), with the OTA core extracted. You should read those
misses before you use the cell outside the four sign-off corners. The OTA gain
misses at 1.62 V and 125 C with fast PMOS (78.31 dB with slow NMOS and
83.94 dB with fast NMOS, against at least 85 dB), because the PMOS sources
keep too little VSD there, and the two switch margins miss at every corner.
Only the block testbenches were run at the crossings. The whole
sample-and-hold's SFDR falls below 68 dB with slow NMOS and fast PMOS at
1.62 V and 125 C.
``make condition-skews`` gives the MRGC design condition at both skews over
-40, 27 and 125 C on its own page. The lowest rho there is 1.27.

MRGC against the plain regulated cascode
----------------------------------------

How the comparison is made
~~~~~~~~~~~~~~~~~~~~~~~~~~

The command bench ``cascode_compare`` in ``bench/datasheet.toml`` simulates
three OTAs, each in its own deck and in exactly the same loading. It is a
command rather than a plain deck because it works on copies of the configured
netlist, as the MRGC sign-off benches do. The three OTAs are:

* the product OTA, ``ota_core``, as the configuration gives it (the extracted
  core, or its schematic with ``--schematic``),
* ``ota_core_rgc``, the plain regulated cascode cell of the ``rout`` row, a
  schematic with estimated wire loads. Each follower drains to a rail, and
  the sinks and sources are narrowed by the follower currents (12.5 uA and
  17 uA), so that its output branches carry the product's current. Every
  other device is sized as in the product,
* a copy of the product OTA whose four followers drain into a bench node held
  at the cascode source's voltage, while a bench current source returns their
  DC current to the cascode source. This is a plain regulated cascode at
  exactly equal current and operating point, and only the follower's signal
  current no longer returns to the cascode source. Its currents are set from
  the follower currents and checked after the last operating point, to within
  10 nA.

The loading is that of the hold phase: the 1.5 pF flip capacitors, the 1 pF ADC
loads behind 100 ohm and the 0.1 pF CMFB sense capacitors on each output. The
gates and the CMFB input are driven through 50 ohm by servos that set both
outputs at VDD/2 and are open above 1 mHz. In a copy of each OTA the NMOS and
the PMOS cascode of each output are brought out to their own port through a
0 V source, so the bench reads the output resistance of each side. The local
loops are opened at the gate of each outp follower and read by Tian's method,
with the gates on 1 Gohm so that the flip capacitors close the hold loop.

``make datasheet-runs`` runs ``signoff sim bench/datasheet.toml
cascode_compare --corner CORNER`` at each corner in turn and writes the table
below. The table comes from its run at commit 3108386, in which the MRGC and
its constant-return copy are the extracted core at every corner and the plain
cell is schematic with estimated wire loads. In each cell the three figures
are, in order, the MRGC, the plain regulated cascode cell and the MRGC with
its followers on a constant return. Output resistance is for the differential
mode, per side, at 1 mHz.

.. include:: generated/cascode_table.rst

.. figure:: figures/output_impedance.png
   :alt: Differential output impedance against frequency for the three OTAs

   Differential output impedance at tt, with the OTA alone and in the hold
   loading, from ``make datasheet-runs`` (``signoff sim bench/datasheet.toml
   cascode_compare --corner tt``) at commit 3108386. The MRGC and its
   constant-return copy are the extracted core. The plain regulated cascode
   cell is schematic with estimated wire loads.

.. figure:: figures/ota_gain.png
   :alt: Open-loop gain and phase of the MRGC OTA

   Open-loop differential gain and phase of the product OTA in the hold
   loading at tt, from the same run (extracted core). The gain rises again
   above 1 GHz because the flip capacitors feed the gates straight through to
   the outputs.

What the figures show
~~~~~~~~~~~~~~~~~~~~~

At tt the MRGC OTA has 48.7 Mohm of differential output resistance, against
39.6 Mohm for the plain regulated cascode cell and 36.3 Mohm for the same OTA
with its followers on a constant return (extracted core). The MRGC is 1.34
times its constant-return copy and 1.23 times the plain cell. The plain cell
stands above the constant-return copy because its narrower sinks and sources
have a higher output resistance of their own.

The NMOS side sets the output resistance. At tt it gives 81.8 Mohm against
120.4 Mohm for the PMOS side, so it carries 60 % of the output conductance.
Each side's resistance is the product of two terms that the bench reads at
1 mHz: the output voltage over the cascode source voltage (the cascode's own
gain, raised by the booster loop) and the resistance that the output current
meets at the cascode source.

.. list-table:: Terms of the output resistance at tt (extracted core, commit 3108386)
   :header-rows: 1

   * - Side and OTA
     - Output over source
     - Resistance at the source (kohm)
     - Side resistance (Mohm)
   * - NMOS, MRGC
     - 6919
     - 11.83
     - 81.83
   * - NMOS, constant return
     - 6920
     - 9.95
     - 68.82
   * - NMOS, plain cell
     - 7037
     - 10.17
     - 71.60
   * - PMOS, MRGC
     - 2628
     - 45.81
     - 120.4
   * - PMOS, constant return
     - 2628
     - 29.21
     - 76.76
   * - PMOS, plain cell
     - 2630
     - 33.59
     - 88.34

The resistance at the source is the side resistance divided by the output over
source. Removing the follower's signal return leaves the cascode's gain
unchanged to four figures and lowers only the resistance at the source, from
11.83 to 9.95 kohm on the NMOS side (a factor of 1.189) and from 45.81 to
29.21 kohm on the PMOS side (1.569). This is the mechanism of the MRGC paper:
the returned current raises the source resistance by 1 / (1 - G/rho), with G
the follower gain and rho = r_y / (gm2 r_x r_o1) in differential mode. The
``mrgc_condition`` bench of ``signoff run signoff/lodsah.toml`` at commit
3108386 (extracted core) reads G = 0.928 and rho = 5.79 on the NMOS
side and G = 0.987 and rho = 2.71 on the PMOS side at tt. That factor
is then 1.191 and 1.573, against 1.189 and 1.569 measured.

Over the four corners the MRGC gives 1.17 (ff_hot) to 1.78 (ss_cold) over its
constant-return copy and 1.06 (ff_hot) to 1.63 (ss_cold) over the plain cell.
The factor is largest at ss_cold, where rho is smallest, and smallest at
ff_hot, where rho is largest. The NMOS side has the lower resistance at every
corner.

The term that limits the improvement is therefore rho, and rho cannot come
down towards G in this OTA. The design condition must hold in common mode
too, where the tail degenerates the input device and r_o1 is about three
times larger, so rho is about three times smaller. rho also falls from tt to
ss_cold. The smallest rho of the whole design is 1.24, at ss_cold. When
a lower r_y brought it down to 1.02 (the lifted vcas_p line of the attempts
on the crossing gain, ``make datasheet-runs`` at commit 07245e5), the NMOS
factor at tt rose only to 1.28. The stretch row of 5 is out of reach for this structure, and it
stays printed as unmet.

The bandwidth over which the output impedance holds improves too. With the
OTA unloaded the impedance falls 3 dB at 61.0 kHz for the MRGC, 60.9 kHz for
its constant-return copy and 48.0 kHz for the plain cell. The MRGC thus holds
a resistance 1.34 times higher over the same band as its constant-return
copy, so its effective output capacitance is smaller, 54 fF
against 72 fF (1 / (2 pi R f)), as the paper predicts. Against the plain
cell the bandwidth is 1.01 (ss_cold) to 1.40 (ss_hot) times wider over the
corners, but that cell carries estimated wire loads instead of extracted ones.
In the hold loading the 2.6 pF on each output sets the bandwidth near 1 kHz
for all three OTAs (1.2 to 1.6 kHz at tt).

The local loops keep their margin. In this bench's hold loading the MRGC loops
read 68.1 deg (NMOS) and 63.5 deg (PMOS) at tt, the plain cell 71.0 and
64.3 deg and the constant-return copy 68.3 and 64.4 deg. The sign-off row
``mrgc_loop_phase_margin`` reads the MRGC loops in the whole sample-and-hold
and is the binding figure (63.3 deg at tt and 61.3 deg at ff_hot, from
``signoff run signoff/lodsah.toml`` at commit 3108386, extracted core).

Against the paper
~~~~~~~~~~~~~~~~~

The MRGC paper (Ben-Esmael, Mathew, Hart and Hayatleh, Technique for
increasing the output impedance of CMOS regulated cascode circuits, section 3
and its Table 1) simulates one 10 uA current source on 0.35 um devices from a
1 V supply. Its figures are those of a single cascode, while LODSAH's are those
of the OTA's output, with the NMOS and the PMOS side in parallel. The LODSAH
figures below come from ``make datasheet-runs`` at commit 3108386, except the
loop margin, which comes from ``signoff run signoff/lodsah.toml`` at the same
commit. Both runs have the extracted core.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Paper, 0.35 um, 1 V
     - LODSAH at tt, extracted core
   * - Output resistance, regulated cascode
     - 636 Mohm
     - 36.3 Mohm (constant return), 39.6 Mohm (plain cell)
   * - Output resistance, MRGC
     - 6.68 Gohm
     - 48.7 Mohm
   * - Improvement
     - 10.5
     - 1.34 over the constant return (1.17 to 1.78 over the corners)
   * - Impedance bandwidth, regulated cascode
     - 55.6 kHz
     - 60.9 kHz (constant return), 48.0 kHz (plain cell), OTA unloaded
   * - Impedance bandwidth, MRGC
     - 389 kHz
     - 61.0 kHz (OTA unloaded)
   * - Local loop phase margin
     - 47 deg
     - 63.3 deg in the whole S/H (``mrgc_loops``), 61.3 deg at ff_hot
   * - Supply and temperature
     - 1 V, one temperature
     - 1.62 to 1.98 V, -40 to 125 C

The paper's tenfold improvement needs rho just above G at one supply and one
temperature. LODSAH must keep rho above G in both modes at every corner, so
the same mechanism gives 1.17 to 1.78 here over the corners.

What changed on SKY130, and why
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Each booster senses its cascode source with a differential pair of the
       opposite type, against vref_n or vref_p
     - A common-source booster of the cascode's own type would hold the source
       at one VGS. The opposite-type pair holds the current-source drains at
       0.2 to 0.3 V (0.216 to 0.286 V on the NMOS side and 0.223 to
       0.284 V on the PMOS side in ``signoff run`` at commit 3108386), so
       the 0.3 V swing per side survives 1.62 V at ss_cold.
   * - vref_n comes from an lvt follower on the sink replica's gate
     - A ladder tap made the fold nodes follow the supply while the sinks'
       VDSAT follows temperature (DR-22). The follower tracks the replica's
       source drop and overdrive, and the sinks keep 69 to 117 mV above VDSAT
       over the four sign-off and 13 of the crossing corners (schematic
       operating points of a scratch deck). vref_p stays on the ladder, as
       the attempts at the PMOS drains record.
   * - Followers are lvt devices (pfet_01v8_lvt in ``mrgc_n``,
       nfet_01v8_lvt in ``mrgc_p``)
     - The ``mrgc_n`` booster output sits at s + VGS(M0) - VSG(M3). With a
       pfet_01v8 follower it fell to about 0.09 V at tt and below 0 V at slow
       PMOS and cold (DR-1), so the booster left saturation. With the lvt
       follower it reads 0.296 V at ss_cold (``mrgc_op``, commit
       3108386).
   * - The ``mrgc_n`` booster pair is standard-threshold pfet_01v8
     - Its larger threshold keeps it out of triode at ff_hot, where an lvt
       pair kept only 24 mV above VDSAT.
   * - The ``mrgc_p`` follower sits in an isolated p-well in deep n-well, tied
       to its source u
     - An NMOS follower with its body on vss has G near 0.8, which caps the
       improvement at 4 (DR-7). In its own p-well G is 0.987 at tt
       (``mrgc_condition``, commit 3108386). The layout rings the well with
       a p-tap on u inside the deep n-well and an n-well ring on vdd at its
       edge.
   * - Well ties: the ``mrgc_n`` follower's n-well on u, the ``mrgc_n``
       booster pair's wells on vdd, the input pair's wells on the tail
     - The follower's own well removes its body effect (G 0.928 at tt).
       The booster pair keeps its wells on vdd rather than on its common
       source, because the body effect then lifts that node and keeps the
       pair saturated at ff_hot.
   * - Each follower source is a cascode on its own gate line (vcas_n, vcas_p)
     - With one device as r_y, rho moved from 1.2 at ss_cold to 5 to 8 at
       ff_hot, because its numerator was one r_o and its denominator a gain
       times an r_o (DR-15). A cascoded r_y is a gain times an r_o too. rho
       now spans 1.24 to 10.75 over the corners, both modes and both
       MRGCs (``mrgc_condition``, commit 3108386).
   * - rho is sized for the common-mode r_o1, and reads at least 1.24 at
       every corner
     - The tail degenerates the input device in common mode, and the paper
       does not consider that mode. A common-mode rho below G gave a
       negative output resistance in the sample state (DR-16).
   * - Supply and temperature range
     - 1.62 to 1.98 V and -40 to 125 C against the paper's 1 V at one
       temperature. rho is smallest at ss_cold, and the condition must hold
       there, which is what holds the improvement near 1.3 at tt.

Design review
-------------

The design review's findings, their fixes and the runs that cover them are
kept in the Design review page of this documentation. At commit 3108386 these
findings are still open, with figures from ``signoff run signoff/lodsah.toml``
(extracted OTA core):

.. list-table::
   :header-rows: 1

   * - Finding
     - Status
   * - DR-11, terminal and junction margins of the switches
     - Open after three recorded attempts. Terminal differences exceed VDD
       and junctions are forward biased, by up to 20 mV in the ``switch``
       testbench and by more in the cell, where each complement lags its
       phase (108 mV across terminals and 153 mV of forward bias at tt, in
       a schematic hand run on the clock driver's phases, attempts page
       Switch terminal and junction margins).
   * - DR-12, skewed corners
     - Run at all 15 crossing corners. The OTA gain misses at 1.62 V and
       125 C with fast PMOS, and the switch margins at every corner, as the
       Crossing corners: rows not met page explains. Only the block
       testbenches were run at the crossings. The whole sample-and-hold's
       SFDR falls below 68 dB with slow NMOS and fast PMOS at 1.62 V and
       125 C.
   * - DR-22, current-source drains centred near 0.25 V
     - Half met. The NMOS drains follow the sinks' VDSAT and read 0.216 V (ss_cold) to 0.286 V (ff_hot).
       The PMOS drains follow the supply (0.223 V (ss_hot) to 0.284 V (ff_hot)), after three recorded
       attempts at a tracking vref_p.
   * - DR-25, the MRGC's improvement in differential mode
     - Met in part. The lowest rho is 1.24, and the differential
       improvement spans 1.00 to 3.19 over the corners and both MRGCs.

Every other finding (DR-1 to DR-10, DR-13 to DR-21, DR-23, DR-24 and DR-26 to
DR-29, and R2-1 to R2-3) is recorded there as met or fixed.
