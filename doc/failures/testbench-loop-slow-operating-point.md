# Loop bench latched low at the slow corner

After the column's local bias was resized, the loop bench's operating point at slow failed to converge in all four configurations and fell back to a state with the output at 13 mV. The AC runs then found a loop gain of 0.017 at 1 kHz, and the measurement refused the run. The bench gave nodesets for the bias lines but none for the new nodes of colbias, whose cascode gate sits 2.3 V above vssa through two long diodes.

loop.inc now sets ibias to 1.3 V, vcg to 2.4 V and the node between the two diodes to 1.2 V. The slow corner then converges at every output level (0.300, 0.600 and 0.900 V) with 75.8 deg in integrate and 69.0 deg in reset. The operating point still prints gmin-stepping warnings at slow before it converges, as it did before the change.
