# Loop bench latched low at the slow corner

After the column's local bias was resized and the well junctions were added, the loop bench's operating point at slow failed to converge and fell back to a state with the output at 13 to 15 mV. The AC runs then found a loop gain of 0.02 at 1 kHz, and the measurement refused the run. The same fallback was already present before, at one output level only (the bench then printed 0.013 V for the 0.6 V level and a phase margin of 87 deg that belonged to another state), and the gmin and source stepping failed at every level.

loop.inc now sets nodesets for the nodes of colbias (ibias 1.3 V, vcg 2.4 V, the node between its diodes 1.2 V) and allows the operating point 1000 Newton iterations (`itl1`) in place of 100. Finer gmin and source stepping on top of that broke the operating bench at tt with vdda 3.0 V, so it was not kept. The extracted column then converges directly at every level and corner, with no stepping failure in the log: outputs of 0.300, 0.600 and 0.900 V, and 76.1, 73.8 and 71.6 deg in integrate at slow, tt and fast.
