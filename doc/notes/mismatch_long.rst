Long mismatch run of the cell current
=====================================

``make mismatch`` runs the trim bench at tt on 200 fixed-seed mismatch
samples, with the drift runs left out, and tools/mismatch.py reads the
per-sample values that signoff leaves. pa_core is its extracted netlist and
the other blocks are schematics. The run gave the figures below, the worst
sample being the one farthest from 18 mA.

.. list-table::
   :header-rows: 1

   * - Current
     - Mean
     - Sigma
     - Worst sample
   * - after trim
     - 17.61 mA
     - 0.68 mA (3.9 %)
     - 16.03 mA (-11.0 %)
   * - before trim, code 14
     - 17.04 mA
     - 0.70 mA (4.1 %)
     - 15.37 mA (-14.6 %)

Every sample trimmed inside the DAC's range (codes 14 to 17) with SAT low,
and every trimmed
current lay between 16.03 and 19.56 mA, inside 14.76 to 21.24 mA. The trimmed
sigma of 3.9 % is above the 3 % that the trim budget allows for the replica
alone, because it also holds the DAC's rounding, the comparator and the
mirror copying ICOPY. At 2.6 sigma it gives 10.1 %. The mean sits 2.2 %
below 18 mA, and where that offset comes from (the comparator's trip point,
the ICOPY ratio or the cell to replica ratio) was not run apart. The
systematic spread over process and supply seen in the trim rows (mean
trimmed currents from about 16.5 mA at ss to 19 mA at ff) comes on top, so
the worst corner's tail is closer to the limit than this run at tt shows.
