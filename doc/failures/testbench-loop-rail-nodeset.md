# Loop operating point lost with the new switch rail

The loop and rejection decks set vsw and the shifter nodes to vdda less 0.8 V, where the old rail sat. With the regulated rail at 2.42 V at tt, the operating point at an output of 0.6 V failed (gmin and source stepping both failed) and silently became a transient one, which left out at 0.18 V. The loop bench still printed a phase margin there.

The nodesets in benches/loop.inc now hold the rail's own levels at tt, including its reference, fold and start-up nodes, and the operating point converges at 0.3, 0.6 and 0.9 V. The rejection bench prints out_v beside its figure, so a lost operating point is seen.

At slow the rejection deck's operating point is still lost (out at 0.013 V), also with the nodesets moved to the rail's slow levels. The deck now prints no figure unless out is within 50 mV of 0.6 V, so the rows fail there instead of passing on a wrong operating point. The loop bench at slow loses it too, at all three outputs (out near 0.013 V), so its slow margins on this revision are not valid. The revision before the rail change lost it at 0.6 V only. This is open.
