# vdda rejection, attempt 1: a rail that does not follow the supplies

The own rows vdda_rejection and vdda_rejection_hot_low ask for at least 40 dB from vdda to out at 1 MHz
in integrate at 0.6 V (benches/rejection.sp). Before the change the path read about 20 dB, because the
switch rail followed vdda.

With the rail cell and the smaller TG PMOS halves, on schematics: 39.46 dB at tt, 39.44 dB at tt with
vdda 3.0 V, 38.84 dB at fast and 38.62 dB at ff, 100 C, 3.0 V. The rail alone rejects vdda by 51.5 dB at
tt and 53.4 dB at fast.
