Offset mismatch runs
====================

Each corner below is one run of ``make mismatch`` on 2026-12-22. The figures are from the
schematic: every sample runs the offset bench on its own fixed mismatch seed, and the
offset is referred to the comparator input in mV. The 3 sigma range is the mean plus
and minus three sample standard deviations, as the specification's row takes it. A
sample that gave no figure is counted and named, and it fails the row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figures
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma range (mV)
     - Worst sample (mV)
     - No figure
   * - typical
     - 30 of 30
     - -0.02
     - 0.34
     - -1.06 to +1.01
     - -0.74 (seed 20)
     - none
   * - slow_cold
     - 30 of 30
     - +0.01
     - 0.37
     - -1.09 to +1.11
     - -0.72 (seed 20)
     - none
   * - fast_hot
     - 30 of 30
     - -0.09
     - 0.55
     - -1.75 to +1.57
     - -1.47 (seed 21)
     - none

The bench also prints, for each sample, the chain gain that it read from the ladder's
slope, the lag of the trips and the step of one strobe, the last two referred to the
comparator input. The table gives their means over the samples that gave a figure, and
the user and system time of the run divided by its samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain gain
     - Lag (mV)
     - Resolution (mV)
     - Cost (core-minutes a sample)
   * - typical
     - 45.0
     - 4.91
     - 0.69
     - 1.85
   * - slow_cold
     - 63.9
     - 5.33
     - 0.66
     - 1.41
   * - fast_hot
     - 26.3
     - 4.49
     - 0.73
     - 1.22
