# Held output against 50 mV supply steps

The own rows supply_step and supply_step_hot_low hold the held output of a mid-scale conversion to 0.6 mV for a 50 mV, 1 ns step on vdda or vddd in integrate or in hold (benches/supply.sp). The switch rail was built for this, and the figures below are schematic runs at tt.

| Attempt | vdda, integrate | vdda, hold | vddd, integrate | vddd, hold |
|---|---|---|---|---|
| 1. Regulated rail (2.42 V), TG PMOS halves 0.3 um, no PMOS dummies | -0.54 mV | -3.41 mV | +0.69 mV | +0.37 mV |
| 2. Same column with vsw forced by an ideal source at 2.4204 V | -0.52 mV | -3.39 mV | +0.69 mV | +0.36 mV |

With conversion 0 left out, the bench gives a worst case of 3.41 mV at tt, 3.35 mV at tt with vdda 3.0 V, 3.78 mV at fast and 3.73 mV at ff, 100 C, 3.0 V, always from the vdda step in hold. The vddd step in integrate gives 0.56 to 0.69 mV.

The second run is a diagnosis, not a design: with a perfectly quiet rail the figures stay within 0.02 mV of the first. What is left comes through the amplifier and its bias (the OTA, the nuller, the bias cell and the column's local bias), not through the switch rail, whose own step response is below 1 mV on vsw. The first attempt's conversion 0 also read 52 mV off at 3.0 V, because the column's bias lines were still settling, so the bench now leaves conversion 0 out.

The rows stay listed in signoff/pending until the amplifier's and the local bias's supply paths are mended.
