# prasettle

prasettle is the column sense amplifier of a charge-domain compute-in-memory macro in IHP SG13G2. It
integrates up to 60 fC of bitline charge on a 100 fF cap_cmim feedback capacitor around a two-stage Miller
OTA, holds the result between 0.3 and 0.9 V for the column ADC, and settles to 0.1% within 30 ns at every
corner. The nulling resistor of the Miller compensation is a triode NMOS (M16) whose gate comes from a
replica of the second-stage driver, so the left-half-plane zero follows the non-dominant pole over process,
supply and temperature. The replica finger M13 is held at the output's voltage, so M16 also follows the
drain-induced shift of M7 as the output moves. The analog blocks are sg13_hv devices on the 3.0 to 3.6 V
supply (vdda). The sequencer is synthesisable SystemVerilog on the 1.08 to 1.32 V logic supply (vddd).

```
            vddd                                      vdda (sg13_hv)
 clk ──► sequencer ──rst_ph──► levelshift ──rst/rstb──► reset TG (sum to out)
 rst_n       │     ──hold_ph─► levelshift ──hold/holdb─► hold TG (bl to sum)
 start       ├──int_ph──► array (testbench charge sink)
 int_cycles  └──adc_track──► ADC sampling switch (testbench)

 bl ──hold TG──► sum ──┬───────── Cf 100 fF ─────────┬──► out ──► ADC 1 pF
 (100 fF)              └─► inn   OTA            out ─┘
            vref 0.3 V ──► inp    x ── M16 ── cz ── Cc ── out
                                        ▲ gate from M12 on the replica M13, whose drain follows out
            bias (constant gm, rppd) ── ibias ──► colbias (local diode from the column's vdda) ── vbp ──► OTA, nuller
            rail (tracks VTN, buffered to vssa) ── vsw ──► level shifters, switch wells
```

Only a last line of `SIGNOFF PASS` from `signoff run` signs the design off. signoff is a tool that the
project needs; it is installed with the machine image and is not part of this repository. Every part of
the specification is built. signoff/pending lists what is still short of the design's own aims and
budgets, and none of it is a row of the specification. The main configuration ends `SIGNOFF OPEN`, not
signed off, because four of the design's own rows (the supply steps and vdda's rejection) are out of reach
after three recorded attempts each. doc/datasheet.rst is the product's datasheet.

## Results

The OTA, the nuller and the bias are drawn, and every figure below that involves them comes from their
extracted layouts (capacitance), simulated together on the column with the column bias, the switch rail,
the feedback cell and the level shifters, which are schematics with estimated wire loads and well
junctions. The table is a `signoff run signoff/prasettle.toml` of this revision, made before the CI run;
the operating-point rows are in signoff/operating.toml (schematics, because they read device
parameters), and the drawn blocks have configurations of their own, whose figures come from their last
runs (the bias rows from this revision's signoff/bias.toml; the OTA and M16 rows from the previous
revision's, since CI reruns them). The model, logic and flow rows come from their command benches in the
same run.

| Row | Limit | tt | slow | fast | View | Bench |
|---|---|---|---|---|---|---|
| Conversion error, % of full scale | ≤ 0.5 | 0.035 | 0.016 | 0.166 | extracted | convert |
| Analog supply power, mW | ≤ 2.2 at tt | 2.174 | | | extracted | convert |
| 0.1% settling of a 400 mV step, ns | ≤ 30 (stretch 20) | 13.40 | 11.36 | 13.92 | extracted | settle |
| Phase margin in integrate, worst of 0.3, 0.6, 0.9 V, deg | ≥ 55 | 73.7 | 75.8 | 72.2 | extracted | loop |
| Phase-margin spread over corners, deg | ≤ 12 (stretch 6) | 3.6 | | | extracted | loop |
| Gain error, outputs 0.30 to 0.91 V, % | ≤ 0.3 at slow | | 0.020 | | extracted | gain |
| Input offset, sigma of 30 samples, mV | ≤ 4 | 1.33 | | | extracted | offset |
| Bias start-up after 10 ns and 10 us ramps, us | ≤ 2 | 0.129 | 0.213 | 0.114 | extracted | startup |
| Injection: held zero-charge output less the output at reset, mV | ±1 (own) | +0.34 | +0.70 | -0.88 | extracted | convert |
| Systematic input offset, mV | ±0.5 (own) | 0.08 | 0.10 | 0.17 | extracted | offset |
| 0 fC after 100 fC, % of full scale | ≤ 0.1 (own) | 0.0046 | 0.0034 | 0.0068 | extracted | convert |
| Conversion error, ADC preset 0 and 0.9 V, ss 0 C vddd 1.08 V vdda 3.6 V, % | ≤ 0.5 (own) | | 0.018 | | extracted | convert |
| Largest voltage across any device, V | ≤ 3.3 (own) | 2.91 | 2.91 | 3.24 | extracted | convert |
| Same at ss, 0 C, 3.6 V, V | ≤ 3.3 (own) | | 3.22 | | extracted | convert |
| Largest junction forward bias, V | ≤ 0.3 (own) | 0.20 | 0.19 | 0.23 | extracted | convert |
| Same at ss, 0 C, 3.6 V, V | ≤ 0.3 (own) | | 0.19 | | extracted | convert |
| Settling step, mV | 400 ±4 (own) | 399.4 | 400.4 | 398.8 | extracted | settle |
| Error from 15 ns on, % of the step | ≤ 0.03 (own) | 0.020 | 0.008 | 0.020 | extracted | settle |
| Phase margin in reset, deg | ≥ 55 (own) | 67.6 | 71.9 | 61.3 | extracted | loop |
| Held output after a 50 mV, 1 ns supply step, worst of four cases, mV | ≤ 0.6 (own) | 2.82 | 2.55 | 3.32 (3.44 at 3.0 V) | extracted | supply, listed |
| vdda to out at 1 MHz, integrate at 0.6 V, dB down | ≥ 40 (own) | 38.5 | 38.9 | 37.2 (36.5 at 3.0 V) | extracted | rejection, listed |
| Switch rail, V | 2.1 to 2.8 (design) | 2.30 | 2.53 | 1.90 | schematic | shifter |
| Model against transistors on settling time, % | ≤ 15 | 6.1 | 4.5 | 1.0 | model and extracted | model |
| Feedback capacitor as the model takes it, fF | 88 to 112 (own) | 99.96 | 109.8 | 90.1 | extracted | model |
| Held output noise, .noise estimate, uV rms | stretch, printed | 951 | | | extracted | noise |
| Failed checks of the sequencer bench | 0 | 0 | | | model and RTL | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Routing and antenna violations of the sequencer | 0 | 0 | | | routed | flow |
| Setup and hold slack at 200 MHz, worst of slow and fast, 5% derate, ns | ≥ 0 | 1.733, 0.075 | | | routed | flow |
| Complete conversions after the wake count without their valid pulse | 0 (own) | 0 | 0 | 0 | RTL in the column | convert |
| Valid pulses that mark no such conversion | 0 (own) | 0 | 0 | 0 | RTL in the column | convert |
| Reset switch open after rst_ph falls, ns | ≤ 3 (own) | 0.68 | 0.87 | 0.80 | schematic | shifter |
| Same at ss, 0 C, vddd 1.08 V, vdda 3.6 V, ns | ≤ 3 (own) | | 0.87 | | schematic | shifter |
| RC·gm7 over outputs of 0.3 to 0.9 V, ±% | ≤ 3 (own) | 0.67 | 0.49 | 1.12 | schematic | operating |
| M1 margin to saturation, mV | ≥ 50 (own) | | 231 | 146 at 3.0 V | schematic | operating |
| Bias start-up, bias alone, us | ≤ 2 (own) | 0.13 | 0.22 | 0.11 | extracted | bias |
| Bias output against the column's vdda, %/V | ≤ 1 (own) | 0.001 | 0.001 | 0.001 | extracted | bias |
| OTA open-loop gain at 0.6 V, OTA alone, dB | ≥ 70 (own) | 82.6 | 83.3 | 79.8 | extracted | ota |
| M16 resistance, nuller alone, kohm | 2.4 to 4.2 (own) | 3.00 | 2.92 | 3.38 | extracted | nuller |

The two rows marked listed miss their limits after three recorded attempts each (doc/attempts) and stand
in signoff/pending with `out_of_reach`. In both the path left is the input pair's tail current, which
moves with vdda through M5's output conductance and through vbp's lag behind vdda, and M1's gate-source
capacitance carries it onto the summing island. The vddd steps move the held output by at most 0.25 mV.
The shifter bench's switch-rail figures are vdda less the rail (headroom) of 1.00, 0.47 and 1.70 V, and a
dip of 71, 84 and 55 mV at the hold edge that is within 1.4 mV 15 ns later.

The fast column of the M1 margin is ff, 100 C with vdda at 3.0 V, where the constant-gm overdrive is
largest. The other rows of the operating-point bench give RC·gm7 of 10.37 to 10.73 over the three corners,
which is 1.7% about its mean, and first-order estimates put the zero at 0.56 to 0.77 of p2.

The typical-corner conversion sequence (`make convert`) gives these held outputs, read at the end of the
next reset, against the zero-charge output plus Q/Cf, with Cf measured at the corner on a second feedback
instance (99.96 fF at tt):

| Charge, fC | Held, V | Expected, V |
|---|---|---|
| 0 | 0.30040 | 0.30040 |
| 15.9 | 0.45983 | 0.45992 |
| 29.5 | 0.59507 | 0.59521 |
| 44.1 | 0.74131 | 0.74149 |
| 60.3 | 0.90385 | 0.90406 |
| 0 | 0.30043 | 0.30040 |
| 106.7 | 1.36752 | 1.36794 |
| 0 | 0.30043 | 0.30040 |

Records too long for CI, each a make target whose result is written down with its run:

- `make crossings`: each block's shortest bench and the settling bench at ten crossings of the ranges, on
  schematics (doc/crossings.rst). Settling stays between 10.8 and 15.2 ns, and the own row of 0.03% at
  15 ns misses at the hot 3.0 V crossings and at ss with best-case passives, where the main settling ends
  about 1 ns later. Those crossings are listed in signoff/pending.
- `make compare`: M16 against a fixed rppd at its typical value, on schematics (doc/compare.rst). The
  fixed resistor does as well on phase margin (spread 4.5 against 4.9 deg over thirteen corners); M16
  settles 0.03 to 0.72 ns faster at twelve of them and 0.55 ns slower at slow.
- `make offset300`: 300 mismatch samples at tt on the extracted blocks (doc/offset.rst): mean -0.04 mV,
  sigma 1.58 mV, worst -5.83 mV.

## Getting started

On a machine with the project's image (ngspice 45, Icarus Verilog, Verilator, KLayout, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, signoff and the IHP SG13G2 kit under PDK_ROOT), two commands cover
everything:

```
make convert    # typical-corner conversion sequence, held outputs against Q/Cf
make test       # unit tests, the kit-rule measurement, the model in Verilator, then signoff run --release on every configuration
```

Single parts: `make model` (model bench at tt), `make logic` (sequencer bench and reset test), `make flow`
(the stock OpenROAD flow into build/flow) and `make flow-png`. `make plots` reruns the datasheet's benches
into build/plots and redraws doc/plots; it needs matplotlib (`python3 -m pip install matplotlib`).
Every target that simulates builds the sequencer, the node list and the drawn blocks that it needs, so
each works from a fresh clone. .ci/run runs `make convert` and `make test` in a copy of the checkout
under a path with a capital letter, because ngspice lowers the case of the path that d_cosim is given.
Plain decks name the sequencer as `$ROOT/build/rtl/sequencer.vvp`, which signoff links into each run
folder, and the model bench copies it into its own.

`make test` builds the sequencer for d_cosim, the node list of the device-voltage measurement and the
drawn blocks (build/gds), prints signoff/pending before the sign-off, and runs `signoff run --release` on
each configuration. It fails unless each one ends `SIGNOFF PASS`, or `SIGNOFF OPEN` with signoff's exit 0,
which under `--release` means that every open item is a row recorded as out of reach and listed in
signoff/pending; it prints those rows. `make layout` draws the blocks and renews doc/layout/*.png, and
`make kitrules` measures them.

## Blocks

Each block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device.

| Block | Ports | Contents |
|---|---|---|
| bias | vdda vssa ibias n1 | constant-gm core MB1/MB2 (1:4) with an rppd of about 6.9 kohm, cascoded MB2, PMOS mirror MB3/MB4, start-up that injects into vbn only while the core is off; 20 uA per branch at tt; the output is a cascoded copy of MB1 (MBO, MBOC) that sinks 20 uA from the column, one such pair for each column of an array; n1 is the well of the start-up device MS5 |
| ota | vdda vssa inp inn out vbp x cz vbp6 tail drain6 | PMOS pair M1/M2 (48/0.8 um) in an n-well on their common source, 160 uA tail M5; NMOS mirror M3/M4 (80/2 um) with wide-swing cascodes M3c/M4c; NMOS common source M7 (120/0.6 um); cascoded PMOS load M6/M6c (300 uA, 0.5 um long) biased from a local 30 uA stack (vbp6, vbpc), M6c's well on its own source; Cc 0.32 pF cap_cmim from out to cz |
| nuller | vdda vssa vbp vbp6 x cz out n17 shift | triode M16 (10/0.6 um) from x to cz; replica finger M13 at M7's current density with its drain held at the output level by the cascode M15 and the follower M18; diode M12 stacked on M13 with its gate on M16's gate; 30 uA source M14 from vbp; start-up devices M17c and M19 |
| colbias | vdda vssa ibias vbp | the column's local bias: PMOS diode xmpd (as MB3) that makes vbp from the column's vdda, NMOS cascode xmnc whose source takes the ibias wire, its gate vcg held against vssa by two NMOS diodes and 0.2 pF, 0.27 pF from vbp to vdda, start-up diode xmsu from vbp to vcg |
| rail | vdda vddd vssa vsw | switch rail: two NMOS diodes and a PMOS VSG set about 2.3 V at tt (1.9 V at fast, 2.53 V at slow), buffered by a folded flipped follower with a four-finger pass device and 1 pF of gate decoupling; a start-up kick from vdda so vsw follows the supply ramp; about 25 uA at tt |
| feedback | vdda vssa sum out bl rst rstb hold holdb vsw | Cf 100 fF cap_cmim, reset TG (4 um NMOS, 0.3 um PMOS) and hold TG with NMOS dummy switches at sum, switch well on vsw |
| levelshift | vddd vssa in out outb vsw | latch shifter and TG drivers on the switch rail vsw, so no device sees more than 3.3 V at vdda = 3.6 V |
| colamp | vdda vddd vssa vref bl out rst_ph hold_ph | the bias cell and one column (cells/column.spice: colbias, rail, ota, nuller, feedback, two level shifters, the well junctions and estimated wire loads), joined by the farthest of 64 columns' ibias wire: 5 mm of Metal2 as four pi segments, 0.9 pF of cparasitic and 440 ohm of the kit's Rparasitic from its 88 mohm/sq |
| sequencer (rtl/sequencer.sv) | clk rst_n start int_cycles[3:0] rst_ph int_ph hold_ph adc_track valid | reset 5, two gap cycles, integrate int_cycles (at least 4), gap 1, hold 3, idle 1 cycles; waits in reset while start is low; rst_n through a two-flop synchroniser; registered outputs |

The nuller's ports carry the output and vbp6 because its replica sits at the output level and its
follower hangs on the output stage's local line. The ports tail, drain6, n17, shift and n1 exist only so that the
level above can attach the junction of each n-well that sits on no supply (the kit's ddnwpsub with the
drawn well's area and perimeter, measured by layout/wells.py), because the extraction gives none. cells/column.spice
and cells/colamp.spice carry them, and so does every bench that instantiates these blocks directly.

| Well | Net | Area, um² | Perimeter, um | At the running bias, tt, fF |
|---|---|---|---|---|
| input pair M1/M2 | tail | 223.2 | 59.76 | 33 |
| M6c | drain6 | 91.41 | 38.36 | 18 |
| M11c | vbp6 | 29.10 | 22.52 | 11 |
| M17c | n17 | 7.84 | 11.32 | 8 |
| M18 | shift | 9.05 | 12.32 | 8.5 |
| MS5 (bias) | n1 | 10.08 | 13.48 | 8 |

The wells of the cells that are not drawn yet all sit on the switch rail vsw: the switch PMOS well of the
feedback cell (about 15 um², 8.8 fF), each shifter's PMOS well (about 56 um², 16 fF) and the rail
follower's well (about 30 um², 11 fF). Their sizes are estimates until the cells are drawn, and each is a
cparasitic of the kit's ddnwpsub value at 2.2 V of reverse bias, written inside the cell, because signoff
does not take ddnwpsub in the schematic of a listed cell.

The ADC switch (adc_track) is open through idle and the
whole reset, and closes one whole cycle after rst_ph falls, so a nominal conversion takes 19 cycles.

### Sequencer

| Port | Direction | Meaning |
|---|---|---|
| clk | input | 200 MHz clock |
| rst_n | input | reset, active low, asserted at once and released through a two-flop synchroniser |
| start | input | ends reset once its five cycles are done; low keeps the sequencer in reset |
| int_cycles[3:0] | input | integrate cycles, taken as the conversion leaves reset, at least 4 |
| rst_ph | output | reset TG closed |
| int_ph | output | integrate; the array starts its transfer on the rising edge |
| hold_ph | output | hold TG open, through hold and idle |
| adc_track | output | ADC switch closed |
| valid | output | high in the idle cycle of a complete conversion that began to integrate after the wake count |
| WAKE_CYCLES | parameter | cycles after the synchronised release before a conversion can be marked, 100 (0.5 us at 200 MHz, the bias start-up target) |

Every flip-flop except the synchroniser's two takes the synchronised reset, so the first reset after rst_n
rises lasts two cycles more than the five of the phase table, and a glitch on rst_n still gives whole
cycles of reset. The ADC samples as adc_track falls at the end of hold, and valid is high in the idle
cycle that follows, so the ADC keeps its result when valid is high at the edge that ends idle. A conversion
that rst_n cuts short never reaches idle, and rst_n during idle clears valid before that edge, so neither
is marked. The wake count restarts with every release of rst_n.

An int_cycles with an unknown bit as a conversion leaves reset is reported by a simulation error and
taken as 4 cycles, so the phases go on. Synthesis sees every value listed and no such branch.

## Layout

layout/draw.py is one klayout.db script that draws the OTA, the nuller and the bias from the kit's
SG13_dev PCells into build/gds, with a small picture of each in doc/layout. GDS is built by `make layout`
and never committed.

| Block | Size, um | Matching |
|---|---|---|
| ota | 56.1 x 48.1 | input pair as a two-row common centroid (A B B A over B A A B) with dummies, M3/M4 and M3c/M4c interdigitated with dummies, M7 in one row of 12 um fingers along the east edge |
| nuller | 14.7 x 15.1 | M13 on the west edge in M7's orientation, so it sits beside M7 when the nuller abuts the OTA; M12 beside M16; M15 next to M13 |
| bias | 33.6 x 39.3 | MB1, its output copy MBO and MB2 in one row D B B A O B B D, A and O mirrored about the centre of the B units, MBOC drawn as MB2c beside it; MB3/MB4 side by side |

Each drawn block has a configuration of kind analog (signoff/bias.toml, ota.toml, nuller.toml) with the
kit's KLayout DRC, LVS against its schematic, capacitance extraction and one row on the block alone. The
main configuration names their layouts too, so every bench there simulates the three extracted netlists
together. layout/kitrules.py is the project's own measurement of two kit rules on the drawn GDS: every
part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the space beside wide
Metal1 to Metal5 and TopMetal2 lines; `make kitrules` runs it on every block and fails on any violation. `make wells` prints the
area and perimeter of every n-well of the drawn blocks (layout/wells.py), from which the well junctions
in cells/column.spice and cells/colamp.spice are written.

## Testbenches

The benches are plain ngspice decks in benches/. The whole-circuit decks (convert, settle, gain) share
benches/column.inc. In them the sequencer runs as RTL in Icarus through ngspice's d_cosim, with explicit
bridge delays, and its outputs drive kit buffers (sg13g2_buf_2) on vddd, so only transistors drive the
level shifters. The synthesised-netlist fallback is not used. The charge source is a degenerated NMOS
sink gated for 2 ns after int_ph rises, driven through 2 kohm with 0.5 ns edges, so it gives no charge
back, and its charge is read by a charge meter (the sense current copied into 1 pF). Every deck judged
against Q/Cf measures Cf at its own corner on a second feedback instance. The ADC is a 300 ohm switch
into 1 pF; its capacitor keeps the sample until the end of the next reset, where the decks read it, and
is then preset to a residue during the first gap cycle. The whole-column decks start from zero supplies,
which ngspice solves only through its transient fallback for the operating point, and then ramp both
supplies in 50 ns, so the bias, the shifter latches and the sequencer start as on a real power-up. rst_n
is released at 61 ns, and start is held low until the first conversion is due, so the decks keep their
conversion times and the sequencer's wake count runs from just after the ramp.

| Bench | Circuit | Prints |
|---|---|---|
| convert | whole column, conversions of 0, 15, 30, 45, 60, 0, 100 and 0 fC, ADC preset to 0 V and 0.9 V in turn | error_pct, overload_pct, injection_mv, power_mw and power in each phase, stress_v, forward_v, cf_ff, bl_low_mv, valid_missing, valid_extra |
| settle | whole column, a zero-charge conversion, then one of 400 mV·Cf with int_cycles = 15; the sink level is set during start-up from a copy of the sink fired into a held bitline | settling_ns, step_mv, tail_pct |
| gain | whole column, 0 to 66 fC rising then falling (outputs 0.3 to 0.9 V at slow) | gain_error_pct for each order |
| loop | bias, ota, nuller, feedback and two level shifters, Middlebrook double injection at the OTA output, integrate at 0.3, 0.6 and 0.9 V with the ADC load, reset without it | phase_margin_deg (worst output), pm_reset_deg, ugf_mhz, loop_gain_db |
| operating | the loop's circuit at its operating points (schematics) | rc_gm7 at each output, rc_gm7_spread_pct, m1_margin_mv, zero and p2 estimates |
| offset | bias, ota, nuller in unity gain at 0.3 V after a supply ramp | offset_mv |
| startup | bias with the OTA and nuller as loads, 10 ns and 10 us supply ramps | startup_us, final_ua |
| shifter | kit buffers, two level shifters and the feedback cell | reset_open_ns, reset_close_ns |
| noise | the loop's circuit, .noise in integrate at 0.3, 0.6 and 0.9 V and in reset | noise_uv with its reset and integrate parts |
| bias, ota, nuller | each drawn block alone, for its own configuration; the bias drives one column's colbias through 0.9 pF, with the column's vdda swept from 3.0 to 3.6 V | output_pct_per_v, startup_us, dc_gain_db, r16_kohm |

Figures that need more than one ngspice measure are computed by benches/measure.py, run as each bench's
post step; the device-voltage measurement reads the convert bench's rawfile and walks every device of the
column from the cells (`make stress` writes the node list that the deck saves). benches/tabulate.py
gathers the tables of the longer records. Their tests (tests/, `make unit`) feed them signals with known
answers, unequal cases in both orders, and missing or garbled inputs, which must fail.

The command benches of the main configuration:

| Bench | Runs | Prints |
|---|---|---|
| model | model/bench.py: loop gain, charge transfer and a slew step on the loop deck's circuit, the settling bench, then the model on the settling bench's charge and phases (doc/model.rst) | settling_error_pct, the model's parameters, cf_ff |
| logic | tb/run.py: tb/sequencer_tb.sv (the sequencer around the model with an array and an ADC of 20 to 60 ns; rst_n in every phase, glitches and releases near a clock edge, unknown int_cycles, valid before and after the wake count) and tb/reset_tb.sv in Icarus | failures, unknown_outputs |
| flow | flow/run.sh: the stock OpenROAD flow on sg13g2_stdcell at 200 MHz, then each timing corner on its own | violations, setup_slack_ns, hold_slack_ns |

The noise deck (benches/noise.sp) is an ordinary bench; its figure is an estimate from .noise, because
ngspice has no periodic noise analysis.

Planted faults, each a patch applied to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| M16 netlisted and drawn 1 um wide instead of 10 um | tests/faults/nuller_m16_width.patch | phase_margin (main configuration) |
| Cf netlisted with the sides of a 200 fF capacitor, which moves the model's CF_F | tests/faults/feedback_cf_doubled.patch | feedback_capacitor (model bench) |
| a missing via from one pair unit's drain to its strap | tests/faults/ota_pair_drain_via.patch | lvs (signoff/ota.toml) |
| the sequencer skips the second gap cycle, so the ADC switch closes with integrate | tests/faults/sequencer_gap_dropped.patch | logic_bench (logic bench) |

## Real-number model

model/colamp_model.sv serves the accelerator's simulations. Compile it with the accelerator's sources
(`iverilog -g2012`, or Verilator with `--timing`), one instance a column, with rst_ph and hold_ph from the
sequencer and the array's running charge on bl_charge. The model holds an output for every conversion,
so the accelerator's ADC model should keep a held value only where the sequencer's valid marks it, as
tb/sequencer_tb.sv checks.

| Port | Type | Meaning |
|---|---|---|
| rst_ph | input logic | reset TG closed |
| hold_ph | input logic | hold TG open, bitline cut from the summing node |
| vref | input real | reference, V (0.3 V) |
| bl_charge | input real | charge taken from the bitline so far, C |
| out | output real | output, V |

The defaults are the typical corner's. The model bench prints every parameter at each corner and leaves
them in its run folder as model_parameters.svh, a parameter list ready to include.

| Parameters | Meaning |
|---|---|
| CF_F, BETA | feedback capacitor and feedback factor |
| LOOP_GAIN, CROSSOVER_HZ, ZERO_HZ, P2_HZ, P3_HZ | integrate loop gain: one pole at β·gm1/Cc, the doublet of M16's zero against p2, a third pole |
| INPUT_HZ, FEEDTHROUGH, FEEDTHROUGH_HZ | bitline pole through the hold TG, and the part of the error that reaches the output through Cf |
| RESET_* | the reset loop in the same form |
| SLEW_RISE_V_PER_S, SLEW_FALL_V_PER_S | soft slew limits of the output |
| OFFSET_V, INJECTION_V | output at the end of reset less vref, and the switches' injection |
| NOISE_V, SEED | one normal draw of the held output's noise a conversion (0 turns it off), and its seed |
| STEP_NS | time step, 10 ps |

doc/model.rst gives the equations, how each parameter is taken, and the agreement at each corner.

## Open items

signoff/pending lists what is open. Four own rows miss after three recorded attempts each and carry
`out_of_reach`: the held output after a 50 mV vdda step (supply_step and supply_step_hot_low) and vdda's
rejection at 1 MHz (vdda_rejection and vdda_rejection_hot_low). The rest is short of the design's own aims
or budgets (the model's agreement at tt, 6.1% against an aim of 5%, and the noise estimate, which also
rose with this revision), results outside the rows' corners (the settling tail at five crossings and the
injection at tt with vdda at 3.6 V), and the parts of the plan that wait for the drawn column and the
array (a whole-column abort case, power-down, the column's pins, crosstalk and bias distribution).
doc/design_review.rst holds the review of the plan, of the first circuit and of the signed-off column,
with the row or run that covers each finding. doc/failures/ keeps a short note on each design failure met
so far.
