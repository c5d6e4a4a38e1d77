# Injection moved with the switch rail

The dummy ratios had been set with the shifters on a rail one PMOS threshold below vdda, about 2.44 V at tt. With the regulated rail (2.31 V at tt at first), the TG PMOS halves cut from 0.5 to 0.3 um and the PMOS dummies removed, the held zero-charge output sat 10.7 mV above the output at the end of reset at tt. Dummies of 1.83 and 1.32 um (reset and hold) gave -8.8 mV.

We interpolated to 1.69 um (0.42 of the reset switch) and 1.23 um (0.62 of the hold switch). With the rail at 2.42 V this leaves +0.40 mV at tt.
