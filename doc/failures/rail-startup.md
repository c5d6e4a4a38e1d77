# Switch rail start-up

The rail's diodes first took their current from the column's vbp. The bias cell started only 150 to 250 ns after the supply ramp, so vsw stayed near 0 V meanwhile. Three things went wrong in the convert bench at tt:

- The Cf meter's reset TG PMOS, whose gate sits on vsw, conducted between sum and out while the meter ran (120 to 280 ns), and Cf read 450 fF.
- The output came up before vsw, and the reset TG PMOS drain, whose well is on vsw, was forward-biased by 0.47 V.
- The shifter latch node q followed rst_ph through xmn2 to vddd less one threshold while its well (vsw) was still low, a forward bias of 0.42 V on the latch PMOS.

The diodes now take their current from vsw through 80 kohm, about VSG of the follower over the resistor, so the rail needs no bias from the column. This loop has a second solution with vsw equal to ref and no current in the diodes, which the first attempt at a start-up device (an NMOS from the pass gate into ref, gate on vddd) stopped in at 0.53 V. A start-up branch (xmst1, xmst2) now pulls the pass gate down until the diodes conduct, and an NMOS diode from vddd (xmvd) holds vsw within one threshold of vddd during the ramp. Ending the kick on ref alone left vsw stuck near 1.4 V for 80 ns; it now ends on mid.

At tt the rail is up about 90 ns after the end of the ramp, the Cf meter reads 100.02 fF against 99.96 fF before the change, and the largest forward bias is 0.285 V (latch PMOS of the reset shifter, during the ramp), close to the 0.3 V row.

At slow the kick starts later, because the pull-up of stop runs from vddd at 1.08 V, and the rail settles only about 140 ns after the start of the ramp. The Cf meter of the convert bench runs from 120 ns and reads 114 fF there, so the conversion row misses at slow. This is open.
