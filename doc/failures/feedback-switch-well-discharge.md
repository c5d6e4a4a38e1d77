# Switch PMOS well pulled down between the gate edges

The reset and hold switch PMOS wells were fed from the higher of their two gate lines through a cross-coupled pair. In the instant when the shifter had pulled rstb low and rst was not yet high, both selector devices conducted from the well into the low line, and the well fell to about 0.7 V. In the 100 fC overload conversion the output was at 1.4 V at that moment, so the reset PMOS drain junction was forward-biased by 0.73 V. The selectors also left 0.34 V of forward bias during the supply ramp.

Each switch well now sits on the rail vhi of its own level shifter, which is a port of both cells. The largest forward bias of any junction in the column is 0.27 V at fast, on the cascode of the hold shifter's latch.
