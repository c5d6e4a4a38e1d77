# Sequencer reset shortened by a glitch on rst_n

rst_n went straight to every flip-flop of the sequencer. A pulse on rst_n shorter than a cycle reset the
phase counter at once and let it count again from the next edge, so the column's reset lasted only the
part of a cycle before that edge plus four cycles. The review measured 20.6 ns for a 0.5 ns glitch in
integrate, and the extended logic bench saw 21.7 ns for a 1 ns pulse, against the 25 ns that five
cycles give. A release close to a clock edge could also meet some flops before the edge and some after
it and leave the counter anywhere.

rst_n now clears a two-flop synchroniser, which releases the reset of every other flop two clock edges
later. The reset therefore always holds five whole cycles after the synchroniser lets go, and the flow
times the synchronised release by the recovery and removal checks of those flops, with rst_n itself a
false path.
