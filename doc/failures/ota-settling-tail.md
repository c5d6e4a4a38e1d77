# Settling tail from bias lines kicked by the output step

In the first circuit the 400 mV output step reached the local cascode line vbpc (10 uA stack) through M6c, kicked it by 17 mV, and the line recovered with a 16 ns time constant. The output carried a tail of 0.07 to 0.10% of the step that sat on the 0.1% band.

The revision made the lines that the output reaches small and fast, and kept it off vbp. The settling bench at tt, with the extracted OTA, nuller and bias and rerun by hand with the bias lines saved, gives these deviations from their settled values, in mV:

| Node | Reached through | Peak | At 15 ns | At 20 ns | At 30 ns |
|---|---|---|---|---|---|
| vbpc | M6c gate-drain | 5.6 | 0.27 | 0.18 | 0.08 |
| vbp6 | M6 gate-drain from drain6 | 2.8 | 0.14 | 0.09 | 0.04 |
| vcas | M4c gate-drain from x | 20 | 2.7 | 1.1 | 0.20 |
| vbp | M5 gate-drain from tail | 0.85 | 0.09 | 0.06 | 0.03 |

The output is within 0.022% of its settled value from 15 ns on, 0.007% at 20 ns and 0.003% at 30 ns.

- The stack runs at 30 uA and M6, M6c, M11 and M11c are 0.5 um long, so vbp6 and vbpc carry a quarter of the gate area and recover within a few ns.
- vbp moves the tail current, the tail node moves with it, and M1's gate-source capacitance carries that into sum, where it appears at the output about 1.2 times larger. The current source M17 of the replica's follower has its drain on shift, which follows the output step, so on vbp it kicked the main line and left 0.03% at 20 to 30 ns. M17 now hangs on vbp6.
- M14 was moved to vbp6 too for a while. vbp6 then modulated M16 through the replica during slewing, the overshoot at 10 ns rose from 0.6 to 1.3% at tt and settling lost 0.6 ns, so M14 is back on vbp (see nuller-startup.md for what that costs at start-up).
- vcas, on a 2.5 uA diode, is the slowest line, but it moves both cascodes of the mirror together and leaves no visible tail at the output.

The row settling_tail holds the largest error from 15 ns after the start of transfer to the end of integrate to 0.03% of the step. With the extracted OTA, nuller and bias it is 0.021% at tt, 0.025% at slow and 0.022% at fast.
