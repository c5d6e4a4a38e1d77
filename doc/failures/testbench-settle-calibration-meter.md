# Settling bench: calibration meter started near 8 kV

The settling bench sets its sink level from three shots of a copy of the sink into a held bitline, read on
a 1 pF meter. The column's own charge meter is cleared until 260 ns, but the copy's meter was not. At the
fast corner the operating point left it near 8 kV, so reltol allowed about 0.8 V of error on a reading
whose shots are 40 mV apart, and the step came out at 402.8 mV against the 400 mV aimed at (row
settle_step allows 396 to 404).

The copy's meter is now shorted by a bench switch until 190 ns, 10 ns before the first shot. A single run
at fast then gives 398.9 mV, with the settling time unchanged at 13.78 ns.
