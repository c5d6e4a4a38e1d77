Input offset over 300 samples
=============================

The offset bench holds the OTA in unity gain at 0.3 V with its nuller and bias, after a 2 us supply ramp,
and reads the output against vref. ``make offset300`` runs it at tt with 300 fixed-seed mismatch samples
(seeds 1 to 300, the first 30 of which are the samples of the row offset_sigma) and prints the statistics
of offset_mv over all of them.

The run below was made on this revision with the OTA, nuller and bias simulated from their extracted
layouts, as the main configuration does. Every drawn finger is its own device and draws its own mismatch.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Worst
   * - 300
     - -0.04 mV
     - 1.58 mV
     - -5.83 mV

The first 30 samples alone give a sigma of 2.20 mV, the figure of the row offset_sigma (at most 4 mV). The
systematic offset with no mismatch is 0.08 mV at tt (row offset_systematic, 0.5 mV).
