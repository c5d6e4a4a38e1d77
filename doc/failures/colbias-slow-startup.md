# Conversions on a column bias that had not started

With the first local bias (a 0.45 pF capacitor on vcg, charged at start-up by a 0.75 uA PMOS whose gate is on vddd), the convert bench at tt read 4.8% conversion error, 19.8 mV of injection and 4.7% after the overload, and M20 of the OTA saw 3.56 V at vdda 3.6 V. The start-up bench gave 0.56 us at tt and 0.67 us at slow. vcg needed about 280 ns to reach the threshold of xmnc, and then crept up for several hundred ns on the current of xmpg while the ibias wire charged through the column's diode. The first conversions, from about 400 ns, therefore ran on a moving tail current, and M20 sat with its drain at vssa and its source at vdda while the column waited.

vcg is now pulled up during the supply ramp by xmsu, an NMOS diode from vbp, which is off once vbp has dropped a VSG below vdda. The gate capacitor was cut to 0.2 pF, which still damps the loop of doc/failures/colbias-positive-loop.md, and the constant start-up current on vddd was removed. The start-up bench now gives 0.13, 0.21 and 0.12 us at tt, slow and fast on the schematics, and the tail current is within 1% about 150 ns after a 50 ns ramp.

A first version of xmsu had its drain on vdda. The convert bench then showed 3.6 V from its drain to the substrate at vdda 3.6 V, so the drain was moved to vbp.
