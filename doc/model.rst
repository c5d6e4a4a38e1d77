Real-number model
=================

model/colamp_model.sv is a SystemVerilog model of the column amplifier for the accelerator's simulations.
It takes the bitline charge, vref and the sequencer's reset and hold phases and gives the output voltage
as a real. It runs in Icarus (the sequencer testbench and the model bench) and in Verilator
(``make model-verilator``). Its parameters are taken at each corner from simulations of the drawn blocks
by the model bench, and its default values are those of the typical corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - rst_ph
     - input logic
     - reset TG closed, from the sequencer
   * - hold_ph
     - input logic
     - hold TG open, bitline cut from the summing node
   * - vref
     - input real
     - virtual-ground reference, V (0.3 V)
   * - bl_charge
     - input real
     - charge taken from the bitline so far, C; a rise moves the output up
   * - out
     - output real
     - output voltage, V

The model steps in STEP_NS (10 ps). The charge counted in a conversion is what bl_charge gains between
the falling rst_ph and the rising hold_ph, so an array that gives charge back after hold_ph has risen
does not move the held output. The ADC switch is not part of the model. Its kick on the output, which
the column absorbs in the integrate loop before the charge arrives, is not modelled.

Equations
---------

In integrate the output follows the charge through the loop gain of the Miller amplifier around Cf.
With Q the counted charge, e the loop's error at the output and u the amplifier's own output,

- Q/Cf reaches the error through the bitline's pole at INPUT_HZ (hold TG and bitline), so
  e = lag(Q/Cf) − out;
- u = T(s)·e, with T(s) = T0 (1 + s/ωz) / ((1 + s T0/ωc)(1 + s/ωp2)(1 + s/ωp3)). The crossover
  ωc = β·gm1/Cc is the one-pole integrate loop, ωz and ωp2 are the residual doublet of M16's zero
  against the second-stage pole, and ωp3 stands for the nulling RC and all that lies beyond it;
- the rate of u saturates softly (tanh) at the rising and falling slew rates;
- out = u − FEEDTHROUGH·HP(Q/Cf − out), where HP is a high-pass at FEEDTHROUGH_HZ. Above that frequency
  the output stage no longer holds the output, and a part of the summing node's step reaches it through
  Cf the wrong way.

In reset the same sections run with the reset loop's parameters and the target vref + OFFSET_V. When
rst_ph falls, the output's distance from that target (the reset residue) is counted as a charge of
−(1 − β)/β·Cf times the residue, because the isolated summing node carries it, and INJECTION_V·Cf is added
for the switches' injection. With NOISE_V above zero, each conversion adds one normal draw of NOISE_V rms
from its own generator (SEED), which stands for the sampled reset noise and the amplifier's noise on the
held output.

Parameters and their runs
-------------------------

The model bench (``python3 model/bench.py``, the command bench ``model`` of signoff/prasettle.toml) runs
three simulations at each corner through signoff's header and netlist, so the OTA, nuller and bias are
their extracted layouts, and then the model itself.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
     - How
   * - LOOP_GAIN, CROSSOVER_HZ, ZERO_HZ, P2_HZ, P3_HZ, BETA
     - loop gain in integrate at an output of 0.7 V (benches/loop.inc, Middlebrook double injection)
     - least-squares fit of T(s) from 100 kHz to 1 GHz on log magnitude and phase; BETA is v(sum)/v(out)
       at 1 MHz
   * - INPUT_HZ, FEEDTHROUGH, FEEDTHROUGH_HZ
     - charge transfer, an AC current from the bitline with the loop closed, same circuit
     - fit of the closed-loop transfer from 1 MHz to 1 GHz; the four frequencies of T(s) are then refined
       with these three on the complex error, which weighs the band where the step is shaped
   * - RESET_*
     - loop gain in reset, same deck
     - as for the integrate loop
   * - SLEW_RISE_V_PER_S, SLEW_FALL_V_PER_S
     - 80 fC taken from the bitline in 0.2 ns and given back 60 ns later, loop closed
     - largest output slope over 0.1 ns each way
   * - CF_F, OFFSET_V, INJECTION_V
     - the settling bench itself (benches/settle.sp with the column rig)
     - Cf from its Cf meter, the output at the end of the first reset less vref, and the zero-charge output
       at the end of integrate less the output at the end of reset

The loop is taken at 0.7 V because the 400 mV step of the settling bench ends there, and the 0.1% band
is crossed at that level. The bench then replays the column run's metered charge and phases into the
model (model/settle_tb.sv), measures both settling times with the settling bench's own measurement, and
prints settling_error_pct, the model's settling time against the transistors'. Every parameter comes
from these runs. The fits and the slew measurement are in model/fit.py, with tests in
tests/test_model_fit.py.

Agreement
---------

Model bench, ``signoff sim signoff/prasettle.toml model`` at each corner, extracted OTA, nuller and bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, ns
     - Model, ns
     - Error, %
   * - tt
     - 13.35
     - 14.22
     - 6.5
   * - slow
     - 12.59
     - 12.69
     - 0.8
   * - fast
     - 13.78
     - 13.89
     - 0.8

The locked row model_agreement allows 15%. The aim of 5% is missed at tt, and this is listed in
signoff/pending. The cause is a large-signal effect that the model does not hold. In scratch runs at tt
on the same extracted circuit (not committed), a 4 fC step overshot by 0.31% of the step, the step
response computed from the measured charge transfer by 0.37%, a 40 fC step by 0.44% and the settling
bench's 400 mV step by 0.48%, which it also reaches about 1 ns sooner than the linear response does. The
soft slew limit closes about a tenth of the difference. An attempt to let p2 fall with M7's current while
M6 charges the load raised the model's overshoot to about 19 mV, ten times the column's, and was dropped.

With Cf netlisted at 200 fF (tests/faults/feedback_cf_doubled.patch) the model settles in 10.5 ns
against 13.6 ns on the transistors, 22.8% apart, at tt. The feedback factor is then 0.50, far from the
design's 0.33, and the model's large-signal error grows with it. The model is characterised for the
design as drawn.

Use in the accelerator
----------------------

Compile model/colamp_model.sv with the accelerator's sources (``iverilog -g2012`` or
``verilator --timing``), instantiate one colamp_model a column, and connect rst_ph and hold_ph from the
sequencer. The array's model drives bl_charge as a running total. Parameters for a corner other than
typical are printed by the model bench in its run folder (model_parameters.svh holds them as a parameter
list ready to include). For the noise of the held output, set NOISE_V to the .noise estimate of the
datasheet and give each column its own SEED.
