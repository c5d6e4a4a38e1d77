# Supply step, attempt 1: a rail that does not follow the supplies

The own rows supply_step and supply_step_hot_low hold the held output of a mid-scale (30 fC) conversion to
0.6 mV for a 50 mV step with a 1 ns edge on vdda or on vddd, applied in integrate or 3 ns into hold
(benches/supply.sp). Before this attempt the switch rail was a PMOS diode below vdda, and a vdda step in
hold moved the held sample by -5.7 mV.

The change: the switch rail became the cell rail (two NMOS diodes and a PMOS follower set about 2.3 V at
tt, buffered by a folded flipped follower with 1 pF of gate decoupling), the TG PMOS halves were cut to
0.3 um and their dummies removed.

Result on schematics at tt (signoff sim of the supply bench):

| vdda, integrate | vdda, hold | vddd, integrate | vddd, hold |
|---|---|---|---|
| -0.54 mV | -3.41 mV | +0.69 mV | +0.37 mV |

3.35 mV at tt with vdda 3.0 V, 3.78 mV at fast and 3.73 mV at ff, 100 C, 3.0 V, always from the vdda step
in hold. The rail alone rejects vdda by 51.5 dB at tt, so what is left does not come through the rail.
