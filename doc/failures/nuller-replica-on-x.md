# Replica source on x rang the loop

To make M16 follow M7's drain-induced shift, we first put the source of the replica diode M12 on x itself, so VGS16 = VGS12 at M7's real operating point and M13 was not needed. The 30 uA of the replica then had to be sunk by M4, which was made 11/8 of M3.

The loop bench lost 9 deg of phase margin in integrate (75 to 66 deg at tt) and 9 deg in reset, and the settling bench showed an 11% overshoot with a 5 ns ringing period. The gate node of M16 and M12 moved with x, so its capacitance was charged from x through M12 and added to the first-stage load, and x's large swing during slewing moved it too.

M12 is back on the top of a separate replica finger M13. M13's drain is held at the output level by the cascode M15, whose gate comes from the follower M18 on out, so the replica still sees M7's drain voltage up to an output of about 0.65 V. The operating-point bench now gives RC·gm7 within 1.1% of its mean over outputs of 0.3 to 0.9 V at tt, slow and fast, against 4% with M13 diode-connected.
