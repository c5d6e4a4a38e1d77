# Switch rail start-up

The rail's diodes first took their current from the column's vbp. The bias cell started only 150 to 250 ns after the supply ramp, so vsw stayed near 0 V meanwhile. Three things went wrong in the convert bench at tt:

- The Cf meter's reset TG PMOS, whose gate sits on vsw, conducted between sum and out while the meter ran (120 to 280 ns), and Cf read 450 fF.
- The output came up before vsw, and the reset TG PMOS drain, whose well is on vsw, was forward-biased by 0.47 V.
- The shifter latch node q followed rst_ph through xmn2 to vddd less one threshold while its well (vsw) was still low, a forward bias of 0.42 V on the latch PMOS.

The diodes now take their current from vsw through 80 kohm, about VSG of the follower over the resistor, so the rail needs no bias from the column. This loop has a second solution with vsw equal to ref and no current in the diodes, which the first attempt at a start-up device (an NMOS from the pass gate into ref, gate on vddd) stopped in at 0.53 V. A start-up branch (xmst1, xmst2) now pulls the pass gate down until the diodes conduct, and an NMOS diode from vddd (xmvd) holds vsw within one threshold of vddd during the ramp. Ending the kick on ref alone left vsw stuck near 1.4 V for 80 ns; it now ends on mid.

At tt the rail is up about 90 ns after the end of the ramp, the Cf meter reads 100.02 fF against 99.96 fF before the change, and the largest forward bias is 0.285 V (latch PMOS of the reset shifter, during the ramp), close to the 0.3 V row.

At slow the kick started later, because the pull-up of stop ran from vddd at 1.08 V, and the rail settled only about 140 ns after the start of the ramp. The Cf meter of the convert bench runs from 120 ns and read 114 fF there, so the conversion row missed at slow. Once the column bias as currents was in place (it starts 0.1 to 0.2 us after the ramp), the late rail also left the reset TG PMOS drain forward-biased by 0.53 V at tt and 0.59 V at fast during the ramp, and at ss, 0 C, 3.6 V the pass device held 3.44 V from vdda to a vsw still near 0.16 V.

The fix, in three steps on the extracted column at slow and fast (convert bench):

- stop is pulled up from vdda through a PMOS diode (xmpa) instead of from vddd, and xmst1 takes its gate from stop too, so the kick starts when vdda is about two thresholds up. With the original long kick device (2u/4u) vsw still came up too late at fast: forward bias 0.56 V, and the floating kick node was pulled to -0.28 V when stop fell, which put 3.39 V on xmst1.
- xmkb holds kick at vssa once the diodes conduct, and xmst2 is 2u/1u. Forward bias fell to 0.23 V at fast and 0.19 V at slow, but vsw now overshot to 3.49 V at ss, 0 C, 3.6 V before mid rose and ended the kick.
- ref lost its 0.1 pF gate capacitor (xmcr), so mid follows vsw within a few ns and ends the kick before the overshoot: 3.22 V at ss, 0 C, 3.6 V and 3.24 V at fast, with forward bias 0.19 V and 0.23 V. Halving xmcr gave 3.38 V and a quarter of it 3.31 V. The capacitor had been there to hold ref against the follower's gate kick after each shifter edge (doc/failures/rail-reference-kick.md), so the rail's residue 15 ns after a hold edge is larger again; the shifter bench prints it.
