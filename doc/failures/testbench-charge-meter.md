# Charge meter started at thousands of volts

The charge meter copies the sink current into an ideal 1 pF capacitor with a 1e15 ohm bleed. At 100 C the sink leaks a few nA, the operating point put the meter at 7,682 V, and `meas` printed the readings with seven digits, so each charge was rounded to 10 fC. The fast corner read conversion errors of up to 0.86% that were not there.

The meter is now shorted by a bench switch until 260 ns, before any conversion, so it starts from zero. The fast corner reads 0.18% at most.
