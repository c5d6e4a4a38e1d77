# Column bias oscillating through its own cascode gate

The first local bias of the column made vcg from two NMOS diodes fed by a PMOS mirror of vbp, with no capacitor on vcg. In the convert bench vbp swung between 1.7 and 2.6 V. The loop from vbp through xmpg, vcg and xmnc back to vbp is positive while the ibias wire holds the source of xmnc still: vbp rising cuts the current of xmpg, vcg falls, xmnc passes less current, and vbp rises further. At DC its gain is zero, because the source of xmnc follows vcg and the bias cell fixes the current, but between the pole of vcg and the pole of the wire it is about 3.5 (twice the gm/I of xmnc over that of the diodes), whatever the currents.

The loop stays damped when the time constant of vcg exceeds that of the wire by more than the loop gain, which works out as a gate capacitance larger than the wire's 0.9 pF times the ratio of the current of xmpg to that of the diode xmpd. xmpg was cut to 2.5 uA (1/8 of xmpd), so 0.12 pF is needed, and xmcg gives 0.2 pF. A 20 uA, 1 ns kick on vbp now recovers in about 20 ns with no ringing. A larger capacitor was not kept, because vcg then creeps up on the current of xmpg alone after a supply ramp (doc/failures/colbias-slow-startup.md).
