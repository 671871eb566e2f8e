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
     - +0.04
     - 0.28
     - -0.80 to +0.87
     - +0.69 (seed 17)
     - none
   * - slow_cold
     - 30 of 30
     - -0.00
     - 0.21
     - -0.64 to +0.64
     - -0.62 (seed 4)
     - none
   * - fast_hot
     - 30 of 30
     - -0.04
     - 0.49
     - -1.50 to +1.42
     - -1.34 (seed 4)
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
     - 43.2
     - 4.76
     - 0.67
     - 1.78
   * - slow_cold
     - 61.7
     - 5.16
     - 0.64
     - 1.72
   * - fast_hot
     - 25.2
     - 4.34
     - 0.70
     - 1.77
