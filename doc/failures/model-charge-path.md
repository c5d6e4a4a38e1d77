# Model: loop gain alone underestimates the overshoot

The first model took the charge straight into the loop's error and used only the loop gain T(s), fitted
at 0.5 V from the loop deck. Its settling time at tt was 5.7% off, and its overshoot was 0.75 mV where
the column overshoots by 1.93 mV.

Cause: the column's charge transfer is not T/(1 + T)/Cf. The bitline reaches the summing node through
the hold TG, and above a few hundred MHz part of the summing node's dip reaches the output through Cf
while the output stage cannot hold it. The closed-loop transfer from the bitline levels off near 0.06/Cf
above 600 MHz where T/(1 + T) keeps falling.

Fix: the model has an input pole and a high-passed feedthrough, fitted to the closed-loop AC transfer
from the bitline, and T(s)'s frequencies are refined on that transfer's complex error. The small-signal
step response then matches the column's own. The remaining difference is large-signal
(doc/attempts/model-agreement.md).
