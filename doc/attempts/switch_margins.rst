Switch terminal and junction margins
====================================

Every device of the switch cells must see at most VDD between any two of its
terminals (``switch_terminal_margin``), and every junction must stay reverse
biased (``switch_junction_margin``). The ``switch`` bench judges both on the
input, flip, short and on-resistance instances after two periods. On the
netlists of commit f311cc4 both rows are missed at every corner, so they stay in
``signoff/pending``. Three attempts were made, and none met either row. The
third is kept, because it brings both margins from about -76 mV to about
-20 mV in the ``switch`` testbench and holds every other row that was run on
it.

The ``switch`` testbench drives each clock and its complement from separate
sources whose edges coincide. In the cell every switch takes both from the
clock driver, where the complement comes from an inverter after the phase and
lags it. As the phase rises and the switch turns on, it lifts control above
vdd through the pull-up's overlap and channel charge, and the feedthrough
capacitor, sized for coinciding edges, pulls control back only once the
complement falls. A hand run at tt of a copy of the ``switch`` deck on commit
09792be, with its four clock sources replaced by ``clock_driver`` (phi1d for
the input, on-resistance and short instances, phi2s for the flip instance),
reads control 153 mV above vdd in the flip cell and 79 mV in the input cell,
both as the switch turns on (700.2 and 1401.6 ns), and less than 1 mV above
at turn-off. The driver's complements rise above vdd at the same edges, by
68 mV (phi2s_n) and 30 mV (phi1d_n). The deck's own measures then read a
terminal margin of -107.7 mV and a junction margin of -153.3 mV, against
-19.4 and -19.9 mV for the unchanged copy run the same way. Both margins are
therefore missed by more in the cell than the figures on this page, which
all come from the testbench. In that hand run each clock line drives only the
testbench's switches, not the cell's load, and the short takes phi1d where the
cell gives it phi1s; it was not run at the other corners.

Every figure below comes from the schematic of both switch cells, with
``signoff sim signoff/lodsah.toml switch --corner CORNER`` at the commit named.
The causes were found from hand runs of a copy of the same deck (its control
section replaced by the transient and a raw write, one thread), in which each
terminal pair and junction of every device was read over time. These hand runs
are named as such.

.. list-table:: Rows on f311cc4
   :header-rows: 1

   * - Corner
     - Terminal margin
     - Junction margin
   * - tt
     - -49.2 mV
     - -49.2 mV
   * - ss_cold
     - -51.4 mV
     - -55.8 mV
   * - ss_hot
     - -75.8 mV
     - -75.8 mV
   * - ff_hot
     - -45.3 mV
     - -46.8 mV

Analysis
--------

Both figures come from the p-well of the output switch cell at every corner,
through its well-off device (drain on the well, gate on clk_n, source on vss).
When the well falls below vss, the device's gate-to-drain voltage exceeds VDD
and its drain junction to the substrate is forward biased by the same amount.

* The terminal figure at every corner, and the junction figure at tt and
  ss_hot, come from the flip instance while it is open (1600.45 to 1600.71
  ns). Its input steps down by 0.6 V and the plate follows the input switch.
  Both steps couple through the main device's junctions into the p-well,
  which only the weak well-off device (0.42 um by 1 um) holds.
* The junction figure at ss_cold (55.8 mV, 1600.12 ns) and ff_hot (46.8 mV,
  1600.08 ns) comes from the output cell's on-resistance instance as it turns
  on. The channel charge of the long well-off device goes into the p-well as
  clk_n falls.

The hand runs at ss_hot show further causes below those two:

.. list-table:: Further causes on f311cc4, hand run at ss_hot
   :header-rows: 1

   * - Device
     - Event
     - Forward bias
   * - lvt gate PMOS of the output cell
     - At turn-off the short bottom-plate reset drops the boost node faster
       than the gate, so the gate's drain stands above its n-well
     - 63 mV
   * - main device of the output short
     - The p-well follows the input terminal, so the I*R drop across the
       conducting short forward-biases the output terminal (17 mV static,
       more at the clk edge)
     - 37 mV
   * - lvt gate PMOS of the input cell
     - Same as the output cell
     - 23 mV
   * - well-off device of the input cell
     - At turn-off the 60 um gate falls after the well has reached vss and
       couples it below vss
     - 19 mV

The bench also misses one node. It counts the two series pull-up PMOS of the
control node as one device from control to vdd. The node between them floats
while clk is high, and the rising clk lifts it 0.24 V above vdd at tt (hand
run, 1600.55 ns), which forward-biases its junction to the n-well. With that
node added to the bench, the junction margin on the input cell reads -0.245 V
at tt, -0.255 V at ss_cold, -0.189 V at ss_hot and -0.111 V at ff_hot (commit
4c4f0b9, attempt 1).

Finally, the bench's clocks are driven through 50 ohm, and the switches lift
them above vdd or pull them below vss by about 2 mV after each edge (phi1_n
reaches 2.2 mV above vdd at ss_cold, 695.28 ns). The gate-to-source voltage of every clk_n-gated device
that has its source on vss therefore exceeds VDD by that amount. No change to
the cells was found that removes it, so the terminal row cannot reach zero
while these excursions remain.

Attempts
--------

Each attempt was committed and run at the four corners.

1. The output switch was put on the substrate at 8 um (body on vss, no
   switched well), so no well moves and no junction sees the I*R drop. The
   bench got the pull-up middle node and prints the device and instant that
   set each figure, and it masks the two well devices out of the output cell.
   Every well cause of the output cell is gone, and its on-resistance is
   139.3 ohm at tt, 157.4 ohm at ss_cold, 235.7 ohm at ss_hot and 156.5 ohm at
   ff_hot. The pull-up node now sets both rows (commit 4c4f0b9).
2. Attempt 1 with one pull-up PMOS at L = 0.35 um in both cells instead of
   two in series, and a bottom-plate reset at L = 1 um in the output cell. The
   single long PMOS leaks 14 pA at ff 1.98 V 125 C (w = 1 um), against 6 nA for
   the two short ones in series. The rising clk now lifts control up to 46 mV
   above vdd (tt) through the longer pull-up's channel charge (commit 3b7a30d).
3. Attempt 2 with larger feedthrough capacitors from clk_n to control
   (1.8 um by 1.8 um in the input cell, 1.15 um by 1.15 um in the output cell).
   In the ``switch`` testbench control stays near vdd (1.4 mV above it at tt
   in the hand run above). This is the best attempt, and its
   largest figure comes from the input cell's well-off device, whose well is
   pulled below vss by the falling gate at turn-off (commit 122cc87).

.. list-table:: Margins of each attempt
   :header-rows: 1

   * - Attempt
     - Terminal margin, worst corner
     - Junction margin, worst corner
     - Device and instant
   * - 1
     - -131.1 mV at ss_cold (-79.5 tt, -85.2 ss_hot, -24.1 ff_hot)
     - -255.3 mV at ss_cold (-244.8 tt, -189.0 ss_hot, -111.3 ff_hot)
     - pull-up middle node, 400.3 and 1600.4 ns
   * - 2
     - -23.3 mV at ff_hot (-19.3 tt, -20.1 ss_cold, -16.4 ss_hot)
     - -45.7 mV at tt (-20.0 ss_cold, -23.2 ss_hot, -36.4 ff_hot)
     - input cell well-off device at turn-off, and control above vdd at
       turn-on (1400.08 ns)
   * - 3
     - -20.0 mV at ff_hot (-19.2 tt, -19.9 ss_cold, -16.4 ss_hot)
     - -20.2 mV at ff_hot (-19.7 tt, -20.2 ss_cold, -16.7 ss_hot)
     - input cell well-off device at turn-off (1295.47 ns at tt), and at
       ss_cold the output cell's bottom plate at turn-on (flip, 500.08 ns)

The rows that hold today were kept by every attempt. In attempt 3 the largest
on-resistance of the input switch reads 15.0, 15.5, 23.7 and 20.3 ohm and its
flatness 2.77, 3.67, 3.30 and 2.46 % (tt, ss_cold, ss_hot, ff_hot). The output
switch reads 139.9, 158.2, 236.9 and 157.2 ohm. On attempt 3, ``signoff sim
signoff/lodsah.toml sfdr --corner tt`` reads an SFDR of 112.66 dB, an output
common-mode error of 2.00 mV, a hold common-mode error of 104.5 mV and a supply
current of 0.346 mA, and ``settling --corner ss_cold`` reads 63.63 ns (extracted
OTA core, commit 122cc87), against 112.6 dB, 2.1 mV, 107 mV, 0.346 mA and
64.2 ns before. The other corners are left to the CI run.

Three sizes were tried in hand runs at ss_hot and not kept. A well-off device
of 6 um by 0.15 um in the input cell pulls the well to vss while the gate is
still high, so the well-on device sees 0.47 V over VDD between gate and drain
(on attempt 2). At 2.2 um by 0.6 um it injects more charge at turn-on and the well
falls 24 mV below vss (on attempt 2). A reset at L = 0.5 um in the output
cell lets the gate stand 22 mV above the boost node (on attempt 3).

What is left after attempt 3, from hand runs at tt and ff_hot, is the well of
the input cell (20 mV), the lvt gate PMOS at the start of turn-off (11 mV at
ff_hot), the output cell's bottom plate at turn-on, which the channel charge
of the long reset pulls 6 to 20 mV below vss, and the clock excursions above
(2 mV). The well
needs a change of topology, for example a well-off path that conducts only
once the gate has fallen. The clock excursions need a clock source in the
bench that models the clock driver. Neither was tried here.
