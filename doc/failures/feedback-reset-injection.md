# Reset injection changed with the corner

The first circuit left most of the reset switch charge in the 1 pF ADC load, which was on out during reset. The ADC switch is now open through the reset, and the reset switch is 4u for the reset loop's phase margin. The held zero-charge output then moved 7 mV above the output at the end of reset at tt.

The dummy ratio alone could not fix it at every corner. The share of the switch charge that reaches sum depends on how fast the gate falls against the amplifier's response, so the ratio that cancels it was 0.389 at slow and 0.406 to 0.408 at tt and fast. Over tt, slow and fast the best single ratio left 1.3 mV. A 2u or 2.5u switch, a larger PMOS half and a larger PMOS dummy left 1.1 mV or more.

We slowed the falling edge of the shifter's out to about 1.5 ns (pull-down xmout1 from 2u to 0.75u). The cancelling ratios then moved together, and with the extracted OTA, nuller and bias a reset dummy of 0.38 of the switch (1.53u) leaves +0.83, -0.83 and -0.52 mV at tt, slow and fast, and -0.46 mV at ss, 0 C, 3.6 V. Each 0.01u of dummy width moves these by about 0.3 to 0.6 mV. The reset switch still opens within 1.1 ns of rst_ph at ss, 0 C, 3.6 V. At tt with vdda at 3.6 V the injection is 2.1 mV, so the row holds at the three sign-off corners only, with 0.17 mV to spare, and the crossing is listed as open.
