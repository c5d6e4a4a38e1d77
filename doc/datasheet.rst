prasettle column amplifier
==========================

prasettle is the column sense amplifier of a charge-domain compute-in-memory macro in IHP SG13G2. A
two-stage Miller OTA with a 100 fF cap_cmim feedback capacitor integrates up to 60 fC of bitline charge
and holds the result between 0.3 and 0.9 V for the column ADC. It settles to 0.1% of a 400 mV step in
about 13 ns at every corner. The nulling resistor of the Miller compensation is a triode NMOS (M16)
whose gate comes from a replica of the second-stage driver, so the left-half-plane zero follows the
second-stage pole over process, supply and temperature. The analog blocks are sg13_hv devices on a 3.0
to 3.6 V supply (vdda), and the sequencer is synthesisable SystemVerilog on the 1.08 to 1.32 V logic
supply (vddd).

The OTA, the nuller and the bias are drawn by layout/draw.py and simulated from their extracted layouts
(capacitance). The column's local bias, the switch rail, the feedback cell and the level shifters are
schematics with estimated wire loads. The bias cell gives each column a current (ibias), from which the
column makes its own PMOS bias line from its own vdda, and the switch gates and wells run from a rail that
tracks the NMOS threshold and follows neither supply.

Specification
-------------

The figures below are from ``signoff run signoff/prasettle.toml`` on this revision's circuit, the run
made before CI, unless a row names another run. The flow and logic rows come from the command benches of
that run. "Extracted" means that the OTA, nuller
and bias are their extracted layouts in the whole column. The three corners are tt (3.3 V, 27 C, vddd 1.2 V), slow (ss,
3.0 V, 0 C, worst-case passives, vddd 1.08 V) and fast (ff, 3.6 V, 100 C, best-case passives, vddd
1.32 V).

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 12 10 14

   * - Row
     - Limit
     - Figure
     - Corner
     - View
     - Run
   * - Conversion error, % of full scale, typical
     - ≤ 0.5
     - 0.035
     - tt
     - extracted
     - convert
   * - Conversion error, % of full scale
     - ≤ 0.5
     - 0.166
     - fast (worst)
     - extracted
     - convert
   * - Analog supply power, mW
     - ≤ 2.2
     - 2.174
     - tt
     - extracted
     - convert
   * - 0.1% settling of a 400 mV step, ns
     - ≤ 30
     - 13.92
     - fast (worst)
     - extracted
     - settle
   * - Same, stretch, ns
     - ≤ 20
     - 13.92
     - fast (worst)
     - extracted
     - settle
   * - Phase margin in integrate, deg
     - ≥ 55
     - 72.2
     - fast (worst)
     - extracted
     - loop
   * - Phase-margin spread over corners, deg
     - ≤ 12 (stretch 6)
     - 3.6
     - tt, slow, fast
     - extracted
     - loop
   * - Gain error, outputs 0.3 to 0.9 V, %
     - ≤ 0.3
     - 0.020
     - slow
     - extracted
     - gain
   * - Input offset, sigma of 30 samples, mV
     - ≤ 4
     - 1.33
     - tt
     - extracted
     - offset
   * - Bias start-up after 10 ns and 10 us ramps, us
     - ≤ 2
     - 0.213
     - slow (worst)
     - extracted
     - startup
   * - Model against transistors on settling time, %
     - ≤ 15
     - 6.1
     - tt (worst)
     - model and extracted
     - model
   * - Failed checks of the sequencer bench
     - 0
     - 0
     - once
     - model and RTL
     - logic
   * - Unknown outputs after reset
     - 0
     - 0
     - once
     - RTL
     - logic
   * - Routing and antenna violations of the sequencer
     - 0
     - 0
     - once
     - routed layout
     - flow
   * - Setup slack at 200 MHz, slow and fast, 5% derate, ns
     - ≥ 0
     - 1.733
     - slow and fast
     - routed layout
     - flow
   * - Hold slack, slow and fast, 5% derate, ns
     - ≥ 0
     - 0.075
     - slow and fast
     - routed layout
     - flow

The specification asks for the offset on schematic mismatch. The row runs on the extracted blocks, where
every drawn finger draws its own mismatch. The same 30 samples gave 2.20 mV on either view before the bias as currents, and 300
samples gave 1.58 mV then (doc/offset.rst); with the column bias the 30 samples give 1.33 mV.

The design's own rows, from the design review, hold at tt, slow and fast in the same run, except the
supply-step and rejection rows of the next section:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Held zero-charge output less the output at reset, mV
     - ±1
     - +0.34
     - +0.70
     - -0.88
   * - Systematic input offset, mV
     - ±0.5
     - 0.08
     - 0.10
     - 0.17
   * - 0 fC after 100 fC, % of full scale
     - ≤ 0.1
     - 0.0046
     - 0.0034
     - 0.0068
   * - Largest voltage across any device, V
     - ≤ 3.3
     - 2.91
     - 2.91
     - 3.24
   * - Largest junction forward bias, V
     - ≤ 0.3
     - 0.20
     - 0.19
     - 0.23
   * - Error from 15 ns on, % of the step
     - ≤ 0.03
     - 0.020
     - 0.008
     - 0.020
   * - Phase margin in reset, deg
     - ≥ 55
     - 67.6
     - 71.9
     - 61.3
   * - Reset switch open after rst_ph falls, ns
     - ≤ 3
     - 0.68
     - 0.87
     - 0.80
   * - Feedback capacitor as the model takes it, fF
     - 88 to 112
     - 99.96
     - 109.8
     - 90.1

At ss, 0 C with vdda at 3.6 V and vddd at 1.08 V the conversion error is 0.018%, the largest device
voltage 3.22 V, the largest forward bias 0.19 V and the reset switch opens 0.87 ns after rst_ph falls.
The operating-point rows (signoff/operating.toml, schematics) hold RC·gm7 within ±1.1% over outputs of
0.3 to 0.9 V at each corner, and M1 at least 146 mV from the edge of saturation.

Supply steps
------------

A 50 mV step with a 1 ns edge on vdda or on vddd, applied in integrate or 3 ns into hold, moves the held
output of a 30 fC conversion by the figures below (supply bench, extracted OTA, nuller and bias, against
the conversion before it at the same supply). The design's own limit is 0.6 mV, and vdda in hold misses it
at every corner. These rows are listed in signoff/pending after three attempts (doc/attempts).

.. list-table::
   :header-rows: 1

   * - Step
     - tt, mV
     - slow, mV
     - fast, mV
     - ff, 100 C, 3.0 V, mV
   * - vdda in integrate
     - -0.63
     - -0.83
     - -0.62
     - -0.76
   * - vdda in hold
     - -2.82
     - -2.55
     - -3.32
     - -3.44
   * - vddd in integrate
     - +0.19
     - -0.04
     - +0.25
     - +0.19
   * - vddd in hold
     - -0.01
     - 0.00
     - 0.00
     - 0.00

vdda reaches the output at 1 MHz, in integrate at 0.6 V, 38.5 dB down at tt, 38.9 dB at slow, 37.2 dB at
fast and 36.5 dB at ff, 100 C, 3.0 V (rejection bench), against the design's 40 dB. The switch rail alone
rejects vdda by 42 to 52 dB. What is left is the input pair's tail current, which follows vdda through
M5's output conductance and through vbp's lag, and which M1's gate-source capacitance puts onto the
summing island. A user should keep vdda steps during hold well below 50 mV, or treat about 0.06 mV per mV
of vdda step in hold as an error of the held sample.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - analog supply, 3.0 to 3.6 V
   * - vddd
     - supply
     - logic supply, 1.08 to 1.32 V, for the level shifters' inputs
   * - vssa
     - supply
     - ground
   * - vref
     - input
     - virtual-ground reference, 0.3 V, from a buffer of about 1 kohm output impedance
   * - bl
     - input
     - column bitline, 100 fF; charge taken from it raises out
   * - out
     - output
     - held output, 0.3 to 0.9 V for 0 to 60 fC, into the ADC's 1 pF through its switch
   * - rst_ph, hold_ph
     - input
     - reset and hold phases from the sequencer, vddd levels

The column cell (cells/column.spice) has the same pins and one more, ibias: 20 uA at tt drawn out of the
column by the bias cell's cascoded output, ending on the source of the column's cascode, whose gate is held
against vssa. colamp joins one bias cell to one column through the farthest column's wire (0.9 pF,
440 ohm).

The sequencer (rtl/sequencer.sv) has the inputs clk (200 MHz), rst_n (asynchronous, active low), start
and int_cycles[3:0], and the registered outputs rst_ph, int_ph, hold_ph, adc_track and valid. rst_n is
asserted at once and released through a two-flop synchroniser, so the first reset after a release lasts
seven cycles. valid is high in the idle cycle of a conversion that ran whole and began to integrate at
least 100 cycles (0.5 us) after the synchronised release, the bias start-up target.

Phases
------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - rst_ph
     - int_ph
     - hold_ph
     - adc_track
     - valid
   * - reset
     - 5, longer while start is low
     - 1
     - 0
     - 0
     - 0
     - 0
   * - gap
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gap
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - integrate
     - int_cycles, at least 4
     - 0
     - 1
     - 0
     - 1
     - 0
   * - gap
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - hold
     - 3
     - 0
     - 0
     - 1
     - 1
     - 0
   * - idle
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1 after the wake count

A nominal conversion (int_cycles = 7) takes 19 cycles, 95 ns. The array starts its charge transfer on the
rising int_ph and may give charge back only once hold_ph has risen. The ADC samples when adc_track falls
and converts while its switch is open, through idle and the whole reset. It keeps the result only if
valid is high at the clock edge that ends idle. A conversion cut short by rst_n is never marked.

Curves
------

Settling of the 400 mV step at the three corners, extracted blocks (settle bench):

.. image:: plots/settling.png

Loop gain in integrate at outputs of 0.3, 0.6 and 0.9 V, and in reset (loop bench):

.. image:: plots/loop.png

Conversion error over charge (convert bench):

.. image:: plots/conversion.png

Input offset over the 30 samples of the offset row:

.. image:: plots/offset.png

The plots are made by ``make plots``, which reruns the benches with ``signoff sim`` into build/plots
and draws them with doc/plots/plots.py.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
   * - ota
     - 56.1 x 48.1
   * - nuller
     - 14.7 x 15.1
   * - bias
     - 30.2 x 39.3
   * - sequencer (routed)
     - 145.4 x 147.4 die, 105 x 102 core

.. image:: layout/ota.png
.. image:: layout/nuller.png
.. image:: layout/bias.png
.. image:: layout/sequencer.png

Power by phase
--------------

The convert bench averages the analog supply over four whole conversions and, in the same run, over the
time that each phase signal is high (the gap cycles count in none of them; hold includes idle). The
amplifier is class A, so the draw hardly changes with the phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - tt, mW
     - slow, mW
     - fast, mW
   * - reset
     - 2.190
     - 1.630
     - 3.299
   * - integrate
     - 2.159
     - 1.601
     - 3.269
   * - hold and idle
     - 2.175
     - 1.616
     - 3.282
   * - whole conversion (row power)
     - 2.174
     - 1.615
     - 3.283

The specification's 2.2 mW holds at tt, with 26 uA of margin. The column bias (20 uA through the local
diode) and the switch rail (about 25 uA) added 0.18 mW over the 1.995 mW of the previous revision. The
fast corner's 3.3 mW comes from its 3.6 V supply and the
constant-gm currents, which rise as the mobility falls at 100 C and the rppd falls at best-case
passives.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the held output's
noise is an estimate from .noise (benches/noise.sp, bench noise, extracted blocks). Two stationary runs
are added in power as uncorrelated:

- the noise that the summing node's island keeps when the reset switch opens, taken in the reset
  configuration and carried to the output by the island's charge, (1 - β)/β·v(sum) plus the voltage
  across the switch, with 1/β = 2.46 taken from the circuit as the gain from vref to out;
- the noise of the integrate loop at the ADC's capacitor, at outputs of 0.3, 0.6 and 0.9 V, the worst of
  the three.

Both are integrated from 1 kHz to 10 GHz.

.. list-table::
   :header-rows: 1

   * - Part, uV rms
     - tt
     - slow
     - fast
   * - reset sample
     - 752
     - 
     - 
   * - integrate loop
     - 583
     - 
     - 
   * - held output
     - 951
     - 
     - 

The tt column is from this revision's run. The noise row runs at tt alone, so slow and fast are not
given; the previous revision gave 802 and 1115 uV there. At tt the estimate rose from 917 to 951 uV with
the bias as currents and the switch rail, mostly in the integrate loop (521 to 583 uV); that part has
not been traced to a device yet.

The design's budget was 0.5 to 0.76 mV at tt and counted only kT/C for the reset part (about 0.35 mV).
In reset the loop's crossover is near 190 MHz, and the OTA's own wideband noise is sampled onto the
island as well. In integrate, the per-source lines of a hand run at tt put about 430 uV on the OTA, 230 uV
on the bias through vbp and 100 uV on the nuller. The estimate is
0.92 mV at tt, 0.15% of full scale, and is listed in signoff/pending against that budget. The slow and
fast figures come from the same deck run by ``signoff sim`` at those corners; the row output_noise
prints the tt figure in every sign-off.

Nulling resistor against a fixed rppd
-------------------------------------

``make compare`` runs the loop and settling benches on schematics at the three corners and ten
crossings, once with M16 and its replica and once with a fixed rppd at M16's typical resistance
(doc/compare.rst). The fixed rppd does as well on phase margin. Its spread over thirteen corners is 4.5
deg against 4.9 deg for M16, and its margins lie within 0.7 deg of M16's, because under the constant-gm
bias gm7 scales as 1/RB and the rppd follows RB through the resistor corner. M16 settles 0.03 to 0.72 ns
faster at twelve of the thirteen corners and 0.55 ns slower at slow. The replica's advantage is the
tracking of M7's drain voltage over the output range (RC·gm7 within ±1.1% over 0.3 to 0.9 V), which the
fixed resistor cannot follow.

Limits for the array
--------------------

- Charge must arrive within the integrate phase and at most 60 fC a conversion for the 0.3 to 0.9 V
  output. An overload of 100 fC is recovered by the next conversion (0.004% of full scale).
- The bitline moves away from vref while the charge arrives, because the loop cannot follow the 2 ns
  transfer at once. At 60 fC over the bench's 2 ns window it falls 172, 162 and 181 mV below vref at tt,
  slow and fast (convert bench, bl_low_mv). A scratch run at tt with a 0.5 ns window took it 209 mV
  below vref. An array whose cells need a steadier bitline must spread its charge over the window.
- The ADC has at least 7 cycles (35 ns) between samples at the nominal clock. A slower ADC holds start
  low until it is done; the sequencer then waits in reset with the ADC switch open, and the sample is
  never overwritten (logic bench).
- An array that gives charge back must do so after hold_ph has risen, never on the falling int_ph.

Not characterised
-----------------

- Periodic noise. ngspice has no periodic noise analysis, so the held output's noise is an estimate from
  .noise.
- The feedback cell, the level shifters and the column's wiring are not drawn. Their parasitics are
  estimates (cparasitic), and the column is not extracted as a whole.
- Mismatch at corners other than tt, and mismatch of the feedback cell's switches and dummies.
- Supply rejection, and supply ramps of the whole column other than the benches' 50 ns.
- Many columns sharing one bias, which is later work.
- The model's large-signal settling (doc/model.rst) and the ADC switch's kick, which the model leaves
  out.
