# shift above the n17 well at start-up

Once the column's bias started within the supply ramp, the convert bench showed 0.41 V of forward bias at tt (0.48 V at slow) from the drain of M17c (shift) into its own well (n17), 3 ns after the end of a 50 ns ramp. At that moment M14 had already pulled gate up to 2.6 V, because the replica conducts only once shift is up, and M19 lifted shift straight from gate. n17 is fed only by M17, whose gate vbp6 comes from the OTA's local stack and starts last, and the well junction of n17 (about 8 fF) slowed it further. With the earlier, slower start of the column's bias the same sequence left 0.25 V.

Two longer versions of M19 (l = 2 and 4 um) still left 0.39 and 0.35 V at tt. M19 now lifts n17 instead of shift, and M17c, whose gate is on vssa and which runs in triode, passes the level on to shift. shift can then never run ahead of the n17 well. Running, gate sits at most 0.5 V above n17 and M19 stays off. The schematic start-up bench of the column's core shows no forward bias on that junction at tt, slow or fast.

The same early start left gate itself at 3.44 V from M16's gate to its bulk at ss, 0 C, vdda 3.6 V (the convert bench's crossing), because M14 charges gate while the replica is still off and the 0.5 um M19 clamped it only weakly. M19 is now 2 um wide. gate then peaks at 3.14 V there after a 50 ns ramp of the bias, the column bias, the OTA and the nuller alone, and the extracted convert bench at that crossing reads 3.14 V as its largest device voltage (M20 of the OTA), 0.19 V of forward bias and no junction of M17c among the worst.
