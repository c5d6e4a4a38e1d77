# Settling tail from bias lines kicked by the output step

In the first circuit the 400 mV output step reached the local cascode line vbpc (10 uA stack) through M6c, kicked it by 17 mV, and the line recovered with a 16 ns time constant. The output carried a tail of 0.07 to 0.10% of the step that sat on the 0.1% band.

The revision made the lines that the output reaches small and fast, and kept it off vbp. The deviations below are from the settling bench at tt, 15 ns after the start of transfer, in mV.

| Node | Reached through | First revision | Now |
|---|---|---|---|
| vbpc | M6c gate-drain | 0.72 | 0.10 |
| vbp6 | M6 gate-drain from drain6 | 0.53 | 0.05 |
| vbp | M17 drain (shift follows out) | 0.086 | 0.024 |
| out, % of step | | 0.04 at 20 ns | under 0.01 at 20 ns |

- The stack runs at 30 uA and M6, M6c, M11 and M11c are 0.5 um long, so vbp6 and vbpc carry a quarter of the gate area and recover within a few ns.
- vbp moves the tail current, the tail node moves with it, and M1's gate-source capacitance carries that into sum, where it appears at the output about 1.2 times larger. The current source M17 of the replica's follower has its drain on shift, which follows the output step, so on vbp it kicked the main line. M17 now hangs on vbp6.
- M14 was moved to vbp6 too for a while. vbp6 then modulated M16 through the replica during slewing, the overshoot at 10 ns rose from 0.6 to 1.3% at tt and settling lost 0.6 ns, so M14 is back on vbp (see nuller-startup.md for what that costs at start-up).

The row settling_tail holds the largest error from 15 ns after the start of transfer to the end of integrate to 0.03% of the step. The schematic gives 0.029% at tt, 0.015% at slow and 0.025% at fast.
