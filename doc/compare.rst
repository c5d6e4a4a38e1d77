Replica-biased M16 against a fixed rppd
=======================================

The nulling resistor M16 is a triode NMOS whose gate comes from the replica M12/M13, so its resistance
follows 1/gm7. The comparison puts a fixed rppd in its place, at the 3.25 kohm that M16 takes at tt and an
output of 0.6 V (variants/fixed_rppd.patch, 1u by 12.4u), and runs the loop and settling benches on
schematics at the three sign-off corners and ten crossings. ``make compare`` makes both sets of runs and
prints the tables below.

The result does not favour M16. Under the constant-gm bias, gm7 scales as 1/RB, and the fixed rppd tracks
RB through the resistor corner, so it follows gm7 nearly as well as the replica does. The replica keeps
RC·gm7 within 1.1% over outputs of 0.3 to 0.9 V at a corner, within 1.7% over tt, slow and fast and within
3.5% over all thirteen corners of the table, and the fixed resistor moves against gm7 by a few percent
more, which the loop hardly notices.

.. list-table:: Phase margin in integrate, worst output, deg
   :header-rows: 1

   * - Nulling resistor
     - tt
     - slow
     - fast
     - lowest of 13
     - highest of 13
     - spread
   * - M16 with replica
     - 73.6
     - 75.9
     - 71.5
     - 71.1 (ss_bcs)
     - 76.0 (ff_wcs)
     - 4.9
   * - fixed rppd
     - 73.9
     - 76.2
     - 71.8
     - 71.8 (ss_bcs)
     - 76.2 (slow)
     - 4.5

.. list-table:: Phase margin in reset, deg
   :header-rows: 1

   * - Nulling resistor
     - tt
     - slow
     - fast
     - lowest of 13
     - highest of 13
   * - M16 with replica
     - 67.1
     - 70.4
     - 62.4
     - 61.8 (ss_bcs)
     - 70.9 (ff_wcs)
   * - fixed rppd
     - 67.5
     - 71.0
     - 62.5
     - 62.4 (ss_bcs)
     - 71.0 (ff_wcs)

.. list-table:: 0.1% settling of the 400 mV step, ns
   :header-rows: 1

   * - Nulling resistor
     - tt
     - slow
     - fast
     - fastest of 13
     - slowest of 13
   * - M16 with replica
     - 13.86
     - 10.82
     - 14.10
     - 10.82 (slow)
     - 15.15 (ff_3v0_100c)
   * - fixed rppd
     - 14.10
     - 10.27
     - 14.13
     - 10.27 (slow)
     - 15.30 (ff_3v0_100c)

M16 settles faster at 12 of the 13 corners, by 0.03 ns (fast) to 0.72 ns (ff_wcs), and 0.55 ns slower at
slow, where both are fastest. The slowest corner improves by 0.15 ns. The phase margins of the two differ
by less than 0.7 deg anywhere, and the fixed rppd has the smaller spread of the integrate margin (4.5
against 4.9 deg). What M16 buys, in this design and bias, is a small and consistent settling gain away
from the slow corner, not a tighter phase margin.

The runs were made on this revision, on schematics (``--schematic``), by ``make compare``.
