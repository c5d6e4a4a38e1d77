# Nuller nodes near the full supply during the supply ramp

The convert bench ramps vdda from zero in 50 ns. The replica's current source M14 starts with the main bias, but its current can only flow once M15 conducts, and M15's gate shift is lifted by M17 from vbp6, which starts last. During the ramp the gate node of M16 rose to 3.24 V at tt, so M16 and M12 saw nearly the whole supply from gate to bulk. With M14 moved to vbp6 the gate node stayed low, but shift sat at 0.15 V at the end of the ramp, and M17 saw 3.45 V from source to drain at ss, 0 C, 3.6 V.

- M17 has a cascode M17c with its gate on vssa, which holds M17's drain at least one threshold above vssa.
- M14 stays on vbp (see ota-settling-tail.md), and the PMOS diode M19 from the gate node to shift lifts shift as soon as M14 drives the gate node, so M15 passes the replica current early. In operation the gate node sits at most 0.6 V above shift and M19, with its well at vdda, is off.

The largest voltage across any device of the column over the supply ramp and the conversions is now 2.94 V at fast and 3.11 V at ss, 0 C, 3.6 V.
