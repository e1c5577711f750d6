SFDR convergence at tt
======================

The transistor SFDR is read from a 64-point coherent record of the whole
sample-and-hold, 1.2 Vppd at bin 31, with the ``sfdr`` bench's tolerances:
reltol 1e-4, a print step of 0.1 ns and a largest step of 0.5 ns. To see how
much the simulator moves the figure, ``make sfdr-convergence`` runs that bench
at tt and a copy with reltol and both steps halved, which
``python3 -m lodsah.sfdr_convergence deck`` writes into ``build/convergence``.
The comparison samples both waveforms as the bench's post script does and
prints each SFDR, the bin of the largest spur and the median level of the
bins that hold neither the signal nor a harmonic.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Print step, largest step
     - SFDR
     - Largest spur
     - Median of the other bins
   * - ``sfdr``
     - 1e-4
     - 0.1 ns, 0.5 ns
     - 108.74 dB
     - bin 29 (HD3)
     - -123.4 dBc
   * - ``sfdr_fine``
     - 5e-5
     - 0.05 ns, 0.25 ns
     - 111.22 dB
     - bin 29 (HD3)
     - -128.7 dBc

Both runs are on the extracted OTA core with every other block from its
schematic. They come from ``make sfdr-convergence`` at commit f85e28d, which
ran::

    signoff sim bench/convergence.toml sfdr sfdr_fine --corner tt --samples 0 --out build/convergence/runs -j 1

That version of the target stopped after ``signoff sim``, which exits non-zero
because the ``sfdr`` bench also misses the ``hold_common_mode`` row. The
comparison was then run by hand on the same runs::

    python3 -m lodsah.sfdr_convergence compare --runs build/convergence/runs

and the target now goes on to the comparison after a missed row. The
comparison still fails when a run left no waveform.

Result
------

The figure moves by 2.47 dB, more than the 1 dB that the design review asks of
a converged figure (DR-20), and the median of the other bins falls by 5.3 dB
with it. HD3 stands only 15 to 17 dB above that median, so at tt the 1.2 Vppd
figure is set partly by the simulator's tolerances and is not converged. The
figures at the other corners (91.9 dB at ss_hot, 99.1 dB at ss_cold and
105.6 dB at ff_hot) stand further above the floor, but their convergence was
not run.

Because of this, ``model_check`` judges the model against the transistors at
2.2 Vppd (1.1 V differential peak), bin 31 of 64, where the OTA's compression
puts HD3 well clear of the floor.

The 2.2 Vppd case
-----------------

``make sfdr-convergence-large`` runs the same pair of decks at 2.2 Vppd, the
input of ``model_check``. It writes both decks into ``build/convergence`` and
runs::

    signoff sim bench/convergence.toml sfdr_large sfdr_large_fine --corner tt --samples 0 --out build/convergence/runs -j 2
    python3 -m lodsah.sfdr_convergence compare --runs build/convergence/runs --name sfdr_large

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Print step, largest step
     - SFDR
     - Largest spur
     - Median of the other bins
   * - ``sfdr_large``
     - 1e-4
     - 0.1 ns, 0.5 ns
     - 92.96 dB
     - bin 29 (HD3)
     - -122.5 dBc
   * - ``sfdr_large_fine``
     - 5e-5
     - 0.05 ns, 0.25 ns
     - 93.40 dB
     - bin 29 (HD3)
     - -130.9 dBc

The figure moves by 0.44 dB, less than 1 dB, while the median of the other
bins falls by 8.4 dB, so HD3 at 2.2 Vppd is set by the circuit and not by the
simulator. Both runs are on the extracted OTA core with every other block
from its schematic, from ``make sfdr-convergence-large`` at commit bfdd5ae,
with ``CONVERGENCE_DIR`` set to a folder outside the project. The first figure equals the
transistor figure that ``model_check`` read at tt on the same circuit
(92.96 dB).

On the redesigned core the same target gives the figures below, from ``make
sfdr-convergence-large`` at commit abbc78d (extracted OTA core with its fingers
merged, every other block from its schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Print step, largest step
     - SFDR
     - Largest spur
     - Median of the other bins
   * - ``sfdr_large``
     - 1e-4
     - 0.1 ns, 0.5 ns
     - 95.98 dB
     - bin 29 (HD3)
     - -122.7 dBc
   * - ``sfdr_large_fine``
     - 5e-5
     - 0.05 ns, 0.25 ns
     - 95.81 dB
     - bin 29 (HD3)
     - -126.7 dBc

The figure moves by 0.17 dB, and HD3 stands 27 dB above the median of the
other bins, so the 2.2 Vppd figure is converged on this core too. The first
figure equals the transistor figure that ``model_check`` read at tt in
``signoff run signoff/lodsah.toml`` at commit 80b3231 (95.98 dB), where the
model read 95.27 dB.

On the current core, with the bias changes of DR-22 and the enlarged bias
lines, the same target gives the figures below, from ``make
sfdr-convergence-large`` at commit 75b5213, whose circuit is that of commit
3108386, with ``CONVERGENCE_DIR`` set to a folder outside the project
(extracted OTA core with its fingers merged, every other block from its
schematic, 6.3 minutes).

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Print step, largest step
     - SFDR
     - Largest spur
     - Median of the other bins
   * - ``sfdr_large``
     - 1e-4
     - 0.1 ns, 0.5 ns
     - 97.71 dB
     - bin 29 (HD3)
     - -121.9 dBc
   * - ``sfdr_large_fine``
     - 5e-5
     - 0.05 ns, 0.25 ns
     - 97.85 dB
     - bin 29 (HD3)
     - -126.9 dBc

The figure moves by 0.14 dB, and HD3 stands 24 dB above the median of the
other bins, so the 2.2 Vppd figure is converged on the current core. The
first figure equals the transistor figure that ``model_check`` read at tt in
``signoff run signoff/lodsah.toml`` at commit 3108386 (97.71 dB), where the
model read 96.39 dB.

