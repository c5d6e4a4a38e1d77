Design review
=============

The plan was reviewed before design work against the specification alone, by hand calculation and small
linear models of the loop. Each finding below names the failing case, how serious it is, what the design
does about it, and the bench or run that shows it. The second round reviewed the first circuit and the
revised plan.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slow corner, 400 mV step. A fixed nulling resistor sized against the crossover put the zero at
       102 MHz under p2 at 178 MHz, leaving a closed-loop pole near 50 MHz that carries half the step, so
       0.1% settling took 26 to 31 ns.
     - high
     - The zero sits on p2. M16's gate comes from the replica M12 on M13, so RC·gm7 is a ratio of
       geometry and follows p2 over corners.
     - loop (zero_mhz and p2_mhz beside phase_margin_deg) and settle, every corner
   * - 2
     - Slow corner, rising output. The class-A stage slewed at 85 V/us, under the settling budget.
     - high
     - M6 carries about 300 uA at tt, for about 120 V/us at slow.
     - settle at slow, power at tt
   * - 3
     - Slow and fast corners, 60 fC. cap_cmim moves by 10%, so a nominal 100 fF reads 9 to 11% of error.
     - high
     - Every deck that judges against Q/Cf measures Cf at its own corner on a second feedback instance.
     - convert and gain (cf_ff is printed)
   * - 4
     - Slow corner, 0 fC after 60 fC. Three reset cycles left 0.3 to 0.65% of full scale behind.
     - high
     - Five reset cycles, and the sequencer waits in reset between conversions.
     - convert (0 fC after 60 fC, and 0 fC after 100 fC as the row overload_recovery), gain (both orders)
   * - 5
     - Any corner. An array whose drivers follow int_ph gives its charge back while the hold TG is closed.
     - high
     - The testbench source is a current sink gated for 2 ns after int_ph rises. An array may give charge
       back only after hold_ph has opened the hold TG.
     - convert (held value read late in the ADC's window)
   * - 6
     - ss, 0 C, vddd 1.08 V, vdda 3.6 V. A level shifter with weak hv pull-downs opens the reset TG late
       or never.
     - medium
     - The reset TG must open within 3 ns of the falling rst_ph at every corner and at this crossing, and
       the shifter is sized there.
     - shifter at slow with vdda 3.6 V (row reset_open)
   * - 7
     - ff, 100 C, res bcs, zero charge. M7's Vdsat rose above the 0.3 V output and the loop gain fell.
     - medium
     - M7 is sized for a low Veff at fast.
     - loop at fast at an output of 0.3 V, convert at fast
   * - 8
     - vdda = 3.6 V. Shifter and TG drivers saw the full supply across gate and source, above the 3.3 V
       rating of sg13_hv devices.
     - medium
     - No device may see more than 3.3 V at vdda = 3.6 V. The shifter and the switch drivers run from a
       rail about 0.85 V below vdda.
     - convert over the supply ramp and the conversions, every device of the column (rows device_stress
       and device_stress_crossing)

Second round
------------

The first circuit met every binding row on the schematic at the three sign-off corners and eight
crossings. Its netlists and waveforms were then read as a design review would, cases beyond CI were run,
and the revised plan was reviewed once more against the specification alone. Rows 9 and 10 came from a
second reading of the first plan. Each case below names the row or run of this design that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Settling, phase margin and its spread bind on extracted transistors, but a drawn block alone is
       judged in its own configuration. A slow corner at 28 ns on schematics and 32 ns with the drawn OTA
       and nuller together would pass.
     - high
     - The drawn blocks' layout keys are in the main configuration, so every whole-column and loop bench
       runs on colamp with the extracted OTA, nuller and bias together.
     - settle, loop, convert and gain at every corner on the extracted blocks
   * - 10
     - Zero charge, any corner. Each switch's channel charge moved the held output by about 42 mV.
     - high
     - Dummy switches at sum. The held zero-charge output is judged against the output at the end of
       reset (see 18).
     - row injection
   * - 11
     - vdda 3.6 V, 60 fC. The pair's n-well at vdda put 3.47 to 3.53 V from gate to well on M1 when the
       charge pulled sum down, and M2 and M6c saw 3.4 to 3.5 V from drain to well, against the kit's 3.3 V.
       The voltage row covered only shifters and switches.
     - high
     - The pair's well is its common source and M6c's well its own source. The voltage row covers every
       device of the column, wells and bulks included, over the supply ramp and a conversion sequence.
     - rows device_stress (every corner) and device_stress_crossing (ss, 0 C, 3.6 V)
   * - 12
     - Any conversion. The ADC switch opened at the end of hold and closed again with the next reset, so
       the held sample was isolated for 1 to 5 ns and nothing could lengthen it.
     - high
     - adc_track is low through idle and the whole reset, and start held low lengthens the reset.
     - convert reads the held value at the end of the next reset
   * - 13
     - The claim of the design. A fixed rppd nulling resistor at M16's typical value gave a smaller
       phase-margin spread than M16 over seven corners, and M16 moved 11% over outputs of 0.3 to 0.9 V,
       because M7's drain-induced shift moved V(x) while the replica stayed put.
     - high
     - The replica finger M13 sits at M7's drain voltage through the cascode M15 and the follower M18, up to
       an output of about 0.65 V. The comparison with a fixed rppd is the make target compare.
     - row nulling_tracking of signoff/operating.toml (RC·gm7 within 3% over the outputs, every corner);
       make compare (doc/compare.rst)
   * - 14
     - Every corner. The output step kicked the local cascode-bias line by 17 mV through M6c; its 16 ns
       recovery left a 0.07 to 0.10% tail on the 0.1% band.
     - high
     - A 30 uA local stack of short devices for the output stage, and nothing on vbp whose drain follows
       the output (doc/failures/ota-settling-tail.md).
     - row settling_tail (largest error from 15 ns on, 0.03% of the step), settle at every corner and
       crossing
   * - 15
     - A fixed sink drive gave 308 to 469 mV steps over the corners. Charge read by integrating a saved
       current under-counted a fast edge by 0.6%.
     - medium
     - The settle bench sets its drive at each corner from a copy of the sink, and takes the step from a
       zero-charge conversion. Charge is read by a charge meter.
     - row settle_step (400 mV within 1%)
   * - 16
     - The loop bench printed one margin for each output, so the spread compared best cases. Its DC path
       resonated near 340 Hz, where the loop gain came within 2 dB of 0 dB.
     - medium
     - One phase_margin_deg per corner, the worst output. The DC path resonates near 0.01 Hz, the sweep
       starts at 1 kHz, and the crossover search refuses anything below 1 MHz.
     - loop; measurement test with a notch (tests/test_measure.py)
   * - 17
     - Reset configuration with the 1 pF ADC load: 46 to 60 deg, under 55 deg at 8 of 11 corners.
     - medium
     - The ADC switch is open in reset (see 12), and the reset switch is 4u.
     - row reset_phase_margin (55 deg, every corner)
   * - 18
     - 30 mismatch samples at tt. The held-minus-vref row mixed the OTA offset with switch injection;
       8 of 30 samples fell outside 3 mV.
     - medium
     - VGS3 matched to VGS7 so that M1 and M2 see one drain voltage; injection judged alone.
     - rows offset_systematic (0.5 mV) and injection (1 mV), every corner; offset_sigma
   * - 19
     - Held-output noise, .noise estimate at tt: 0.5 to 0.76 mV rms, comparable with 0.1% of full scale.
     - low
     - Stated in the datasheet as an estimate; no change may raise it.
     - noise estimate in the datasheet (not built yet, listed)
   * - 20
     - ADC switch closed while the reset switch was still closed: the 1 pF shares its charge with out and
       sum and leaves a residue that the next conversion reads 1.9 times larger.
     - high
     - A second gap cycle: the ADC switch closes one whole cycle after rst_ph falls.
     - row conversion_crossing (ADC preset to 0 V and 0.9 V in turn, at ss, 0 C, vddd 1.08 V, vdda 3.6 V);
       conversion at every corner
   * - 21
     - Reset loop without the ADC load at Cc 0.30 pF: the crossover climbs toward the third pole, 52 to
       53 deg at the fast corners.
     - medium
     - Cc 0.32 pF with the zero below p2 (0.56 to 0.77 of it), and a 4u reset switch that halves the lag
       of the feedback pole.
     - row reset_phase_margin; loop prints zero_mhz and p2_mhz
   * - 22
     - Pair well lowered, ff 100 C 3.0 V: VGS3 exceeds 0.3 V + |VGS1| and M1 leaves saturation.
     - high
     - M3/M4 at low overdrive (80u/2u) behind wide-swing cascodes, so M1's drain sits at VGS3.
     - rows input_headroom (slow) and input_headroom_fast (ff, 100 C, 3.0 V) of signoff/operating.toml,
       50 mV
   * - 23
     - A well on a rail one VGS below vdda forward-biases M6c's source and lags the pair's source during
       the supply ramp.
     - medium
     - M6c's and M11c's wells on their own sources, the pair's on its common source, the switch wells on
       their shifter rails.
     - rows junction_forward and junction_forward_crossing (0.3 V)
   * - 24
     - The power budget still counted an 80 uA tail.
     - low
     - Budget 2.0 mW at tt, with the 160 uA tail, the 30 uA local stack and the replica's follower.
     - row power

Third round
-----------

The first rows were measured on the signed-off column (extracted OTA, nuller and bias, feedback and
shifters on schematics) with benches outside CI. The rest came from one reading of the plan for the
column and the array against the specification and the cells. Rows 28 and 29 need the array, which is
not built yet, and stay open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - tt, integrate at 0.6 V: vdda reached out at -20 dB, and a 50 mV, 1 ns vdda step in hold moved the
       held sample by -5.7 mV, because the shifters' rail followed vdda and about 11 fF of switch gates,
       dummies and wells coupled it into sum. Each rising hold_ph also pulled that rail from 2.44 V to
       1.72 V.
     - high
     - The switch rail is a cell of its own (rail): two NMOS diodes and a PMOS follower set its level, a
       folded flipped follower with 1 pF of gate decoupling drives it, and it no longer follows vdda or
       vddd. The TG PMOS halves are cut to 0.3 um and their dummies removed.
     - rows supply_step and supply_step_hot_low (supply bench), vdda_rejection and
       vdda_rejection_hot_low (rejection bench). Both are short of their limits, with three attempts
       each in doc/attempts, and are listed in signoff/pending: the rest of the path is the amplifier's
       tail and its bias line, not the rail.
   * - 26
     - A rail made as a bias current times a resistor spreads like Veff, clips to vdda at ff, 100 C and
       follows vdda again. An uncascoded bias output moves about 3%/V.
     - high
     - The rail tracks VTN (1.84 to 2.59 V over the crossings). The bias cell's output is a cascoded copy
       of MB1.
     - shifter bench prints the rail's level and headroom at every crossing (doc/crossings.rst); row
       bias_output_supply in signoff/bias.toml; device_stress rows
   * - 27
     - Tiled columns join side pins at every other seam, and the ibias wire's 0.06 to 0.9 pF on vbp would
       hold the gates still while a 1 ns vdda step moves the sources.
     - high
     - The bias leaves its cell as a current. Each column makes vbp from its own vdda (colbias), and the
       wire ends on the source of a cascode whose gate is held against vssa. colamp carries the farthest
       column's wire (0.9 pF and 440 ohm). The pin plan waits for the drawn column.
     - startup, power and every whole-column row run on colamp with that wire; the pin plan is open in
       signoff/pending until the column is drawn
   * - 28
     - A column beside its mirror image: 0.1 fF from a neighbour's output to sum is 0.6 mV.
     - high
     - Waits for the drawn column and the array.
     - open in signoff/pending
   * - 29
     - 64 columns kick vref through one 1 kohm source, 4 mV at a victim's output at 30 ns.
     - medium
     - Waits for the array's crosstalk bench.
     - open in signoff/pending
   * - 30
     - rst_n released before the bias has started, or pd mid-conversion: every such conversion would be
       marked valid.
     - medium
     - valid stays low until a wake count of 100 cycles (0.5 us at 200 MHz) after the synchronised
       release; a conversion whose integrate began earlier is never marked. pd waits for the array.
     - logic bench (release during the wake count); pd open in signoff/pending
   * - 31
     - An unknown int_cycles at the edge that ends reset: the counter went X and integrate never ended.
     - medium
     - Every value of int_cycles is decoded, so an unknown one takes the shortest integrate, and a
       simulation check reports it.
     - logic bench (X on one bit)
   * - 32
     - rst_n went straight to every flop: a 0.5 ns glitch gave a 20.6 ns reset, and a release near an
       edge could leave the counter anywhere.
     - medium
     - Two-flop synchroniser, asserted at once and released on the clock.
     - logic bench (release before and after an edge, 0.5 ns glitch); flow's recovery and removal timing
   * - 33
     - rst_n low for 3 cycles in a 60 fC integrate: the ADC kept a sample from the middle of integrate
       with nothing to mark it.
     - medium
     - A one-cycle valid in the idle cycle that only a complete hold reaches.
     - logic bench (abort in every phase, valid low); convert rows valid_missing and valid_extra. The
       whole-column abort case is not built and is listed in signoff/pending.
   * - 34
     - A checkout under a path with a capital letter: ngspice lowercases d_cosim's path and the model
       bench failed.
     - high
     - The model bench copies the sequencer into its run folder and names it relatively.
     - .ci/run runs make convert and make test in a copy under a capitalised path
   * - 35
     - Held output noise 917 uV at tt, most of it from the reset sample.
     - low
     - No design change may raise it; a lower-noise mode is planned apart from the column work. The
       estimate rose to 951 uV with the bias as currents and the switch rail, which breaks that rule; the
       added part is not traced yet.
     - noise bench (estimate), listed as noise_budget
   * - 36
     - make convert in a fresh clone stopped at once, because it did not build the layouts.
     - high
     - Every make target that simulates builds rtl, stress and layout.
     - .ci/run runs make convert first in a fresh copy
