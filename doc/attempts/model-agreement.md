# Model agreement at tt against the 5% aim

The locked row model_agreement allows 15% between the model's and the transistors' settling time, and
holds at every corner. The aim was 5%. Each attempt below ran the model bench's fits and the model on the
same column run at tt (extracted OTA, nuller and bias, settling bench 13.35 ns); slow and fast were run
where the line says so. Those slow and fast figures are from a bench whose column run still took the
settling deck's own 3.3 V and 1.2 V supplies in place of the corner's
(doc/failures/model-bench-corner-supply.md). With the corner's supplies the kept model gives 0.8% at slow
and 0.8% at fast.

1. Loop gain T(s) fitted at an output of 0.5 V (100 kHz to 3 GHz, then to 1 GHz), charge taken straight
   into the error, hard slew clamp at the measured rates. tt 12.59 ns, 5.7% early. The model's overshoot
   was 0.75 mV against the column's 1.93 mV. A 4 fC step on the loop deck showed that the fitted T(s)
   gave half the small-signal overshoot, because the charge path was missing.
2. Charge path added (bitline pole and feedthrough through Cf), fitted to the closed-loop AC transfer
   from the bitline, and the four frequencies of T(s) refined on the complex error of that transfer, with
   the loop taken at the settled output of 0.7 V. The small-signal step response then matched the
   column's own AC transfer, and the overshoot amplitude matched (1.75 mV), but 1 ns late. tt 14.29 ns,
   7.0%; slow 4.0%; fast 1.3%.
3. p2 made to fall with M7's current while M6 charges the load, sqrt(1 - slope/slew). The overshoot grew
   to about 19 mV, ten times the column's, because the fitted p2 is an effective pole of the doublet, not
   M7's own. tt 14.78 ns, 10.7%. Dropped.
4. Soft slew limit (tanh of the linear rate over the measured slew rate) in place of the hard clamp. tt
   14.22 ns, 6.5%; slow 12.71 ns, 4.8% early; fast 13.89 ns, 0.6%. Kept.

What remains is a large-signal effect: on the same extracted circuit a 4 fC step overshoots by 0.31% of
the step and the 400 mV step by 0.48%, and the large step is about 1 ns ahead near the end. The model is
linear apart from its slew limit. Best figure: 6.5% at tt, listed in signoff/pending as
model_agreement_aim. Slow and fast agree within 0.8%.
