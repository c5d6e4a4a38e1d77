# vdda to out at 1 MHz

The own rows vdda_rejection and vdda_rejection_hot_low ask for at least 40 dB from vdda to out at 1 MHz in integrate at 0.6 V (benches/rejection.sp, schematic).

| Attempt | tt | tt, vdda 3.0 V | Rail alone (vsw against vdda) |
|---|---|---|---|
| 1. Regulated rail, switch coupling reduced | 39.46 dB | 39.44 dB | 51.5 dB at tt |
| 2. Same column with vsw forced by an ideal source | | 39.69 dB | |

At fast the first attempt gives 38.84 dB, and 38.62 dB at ff, 100 C, 3.0 V, with the rail alone at 53.4 and 51.9 dB.

Before the rail change this path read about 20 dB. The rail now contributes about 0.25 dB of the remaining attenuation; the rest is the amplifier's own path with the new bias structure, which read 43 dB with the old bias and quiet shifter rails. The rows stay listed in signoff/pending.
