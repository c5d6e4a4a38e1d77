# Column bias decoupling slowed the start-up

To make vbp follow a vdda step more closely, xmcp (vbp to vdda) went from 8u x 8u to 24u x 8u, xmcg (vcg to
vssa) from 6u x 8u to 12u x 8u, and xmnc from 16u x 1u to 4u x 1u. On the supply bench at tt this cut the
held-output move for a vdda step in hold from 2.81 to 1.99 mV.

In the whole run of the main configuration the column then started in 0.30, 0.38 and 0.24 us at tt, slow
and fast instead of 0.13, 0.21 and 0.11 us, because vcg creeps up on the current of xmpg alone and vbp has
to pull the larger capacitor down from vdda. At slow the bias was still starting while the settling bench
set its sink level between 200 and 340 ns, so the step came out at 383 mV and settling took 41.5 ns, and
the conversion, injection and overload rows missed there too.

We went back to the smaller capacitors. The attempt is recorded in
doc/attempts/supply-step/3-bias-line-decoupling.md; the supply-step rows stay listed as out of reach.
