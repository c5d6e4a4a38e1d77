# Settling step taken before the ADC kick had settled

The ADC switch closes one cycle after the reset switch opens and kicks the output by up to 180 mV. The loop absorbs it within about 9 ns, but charge arrives 5 ns after the kick, so the output at the start of transfer was still up to 10 mV from its zero-charge level. The settling bench took the step from that value and read 408 mV for a delivered 400 mV·Cf.

The settling bench now runs a conversion with no charge first and takes the step from its settled output. The drive of the second conversion is set while the first runs, from a copy of the sink that is fired into a held bitline. The step is 399.3 mV at tt, 399.4 mV at slow and 402.7 mV at fast.
