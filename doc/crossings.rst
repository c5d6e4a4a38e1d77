Crossings
=========

The three sign-off corners hold each end of the ranges together: slow is ss, 3.0 V, 0 C with worst-case
passives and vddd 1.08 V, and fast is ff, 3.6 V, 100 C with best-case passives and vddd 1.32 V. The
crossings below take the ends apart. ``make crossings`` runs each block's shortest bench there once, with
every block simulated from its schematic (``--schematic``), on this revision:

- loop and operating for the OTA, nuller and feedback loop,
- startup for the bias with the OTA and nuller as its loads,
- shifter for the level shifters and the reset switch,
- settle for the whole column with its sequencer.

The crossing corners are defined in signoff/crossings/crossings.toml. Passives are typical and vddd is
1.2 V unless the name says otherwise; ss_bcs and ff_wcs keep the supply, temperature and vddd of slow and
fast, and the two shifter crossings run vddd at 1.08 V with vdda at 3.6 V.

.. list-table:: Schematic figures at the sign-off corners and the crossings
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Phase margin, deg
     - Reset margin, deg
     - RC·gm7, ±%
     - M1 margin, mV
     - Start-up, us
     - Reset open, ns
     - Rail, V
     - Rail headroom, V
     - Switch drive, V
     - Settling, ns
     - Step, mV
     - Tail at 15 ns, %
   * - tt
     - 73.6
     - 67.1
     - 0.67
     - 203
     - 0.063
     - 0.84
     - 2.30
     - 1.00
     - 2.00
     - 13.86
     - 399.3
     - 0.030
   * - slow
     - 75.9
     - 70.4
     - 0.49
     - 232
     - 0.078
     - 1.13
     - 2.53
     - 0.47
     - 2.23
     - 10.82
     - 399.4
     - 0.014
   * - fast
     - 71.5
     - 62.4
     - 1.11
     - 146
     - 0.058
     - 0.78
     - 1.90
     - 1.70
     - 1.60
     - 14.10
     - 402.8
     - 0.031
   * - sf, 3.0 V, 0 C
     - 73.3
     - 65.9
     - 0.50
     - 165
     - 0.069
     - 0.88
     - 2.38
     - 0.62
     - 2.08
     - 13.72
     - 399.3
     - 0.018
   * - fs, 3.0 V, 100 C
     - 73.9
     - 65.8
     - 0.85
     - 213
     - 0.076
     - 1.08
     - 2.06
     - 0.94
     - 1.76
     - 15.01
     - 396.1
     - 0.100
   * - ss, 3.0 V, 100 C
     - 74.8
     - 65.3
     - 1.13
     - 165
     - 0.079
     - 1.23
     - 2.27
     - 0.73
     - 1.97
     - 14.15
     - 397.0
     - 0.058
   * - ff, 3.6 V, 0 C
     - 72.8
     - 67.8
     - 1.10
     - 212
     - 0.045
     - 0.65
     - 2.17
     - 1.43
     - 1.87
     - 13.84
     - 399.3
     - 0.022
   * - ff, 3.0 V, 100 C
     - 73.7
     - 65.5
     - 0.93
     - 153
     - 0.073
     - 0.96
     - 1.87
     - 1.13
     - 1.57
     - 15.15
     - 400.2
     - 0.111
   * - ss, 3.6 V, 0 C
     - 73.8
     - 68.0
     - 0.48
     - 226
     - 0.058
     - 0.84
     - 2.56
     - 1.04
     - 2.26
     - 13.27
     - 399.4
     - 0.015
   * - ss, bcs passives
     - 71.1
     - 61.8
     - 0.40
     - 220
     - 0.071
     - 1.13
     - 2.59
     - 0.41
     - 2.29
     - 12.71
     - 399.3
     - 0.056
   * - ff, wcs passives
     - 76.0
     - 70.9
     - 0.88
     - 159
     - 0.051
     - 0.78
     - 1.84
     - 1.76
     - 1.54
     - 13.50
     - 398.8
     - 0.021
   * - ss, 0 C, vddd 1.08 V, 3.6 V
     - 73.7
     - 68.1
     - 0.48
     - 226
     - 0.058
     - 1.02
     - 2.56
     - 1.04
     - 2.26
     - 13.19
     - 399.4
     - 0.016
   * - sf, 0 C, vddd 1.08 V, 3.6 V
     - 73.5
     - 67.5
     - 0.47
     - 164
     - 0.050
     - 0.92
     - 2.38
     - 1.22
     - 2.08
     - 13.32
     - 399.3
     - 0.016

The columns other than the rail's were made before the switch rail and the bias as currents, and were not rerun on this revision. The rail columns come from a later run than the rest of the table: the shifter bench alone at every corner (``signoff sim signoff/crossings/crossings.toml shifter --schematic``) on the switch rail that tracks the NMOS threshold. The rail is read 35 ns after the reset edge, the headroom is vdda less the rail, and the switch drive is the rail less a 0.3 V summing node. Its reset-open times are 0.06 to 0.31 ns shorter than the column above, which predates the rail.

Start-up is the worse of the 10 ns and 10 us ramps (the slow ramp settles before its end at every corner).

What the crossings show:

- Every binding row and every own row of the loop, operating, startup and shifter benches holds at every
  crossing. The integrate margin spans 71.1 to 76.0 deg over all thirteen corners (4.9 deg), and the reset
  margin 61.8 to 70.9 deg.
- Settling holds the 20 ns stretch row everywhere, at 10.8 to 15.2 ns. The hot corners at 3.0 V and ss with
  best-case passives are the slowest, because their loops are the most damped.
- The own row settling_tail (0.03% of the step from 15 ns on) misses at fs, ss and ff at 3.0 V and 100 C
  and at ss with best-case passives, with 0.056 to 0.111%. These are not bias-line tails: from 30 ns on every
  corner is within 0.006%, and the error at 15 ns is the end of the main settling, which these corners
  reach about 1 ns later. The row stays held at tt, slow and fast, where the extracted blocks give 0.021 to
  0.025%, and the crossings that miss are listed in signoff/pending (crossing_settling_tail). On the
  schematic the fast corner itself reads 0.031%.
- The switch rail stays between 1.84 V (ff with wcs passives) and 2.59 V (ss with bcs passives), below the
  2.8 V that leaves a pass device's drop at vdda 3.0 V. The least headroom is 0.41 V, at ss with bcs passives.
  A hold edge pulls the rail down by 55 to 87 mV. On the final rail, whose reference lost its 0.1 pF
  capacitor to the start-up fix (doc/failures/rail-startup.md), a rerun of the shifter bench at every
  corner of the table (``signoff sim signoff/crossings/crossings.toml shifter --schematic``, this revision)
  finds the rail within 1.5 mV of its level 15 ns after the edge everywhere except ff with worst-case
  passives, where it is still 5.6 mV off. The levels and the headroom in the table are unchanged by that
  capacitor.
- The settle bench's step stays within 1% everywhere; fs at 3.0 V and 100 C is the nearest, at 396.1 mV.

The convert bench was not run at the crossings; its crossing of the shifter's slowest case (ss, 0 C, vddd
1.08 V, vdda 3.6 V) is a row of the main configuration.
