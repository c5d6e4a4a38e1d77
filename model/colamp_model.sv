// Real-number model of the column amplifier: charge in, held voltage out, phases from the sequencer.
`timescale 1ns / 1ps

// The defaults are the typical corner's, from the model bench on the extracted OTA, nuller and bias.
module colamp_model #(
  // CHARGE TRANSFER
  parameter real CF_F             = 100.0e-15,  // feedback capacitor at this corner
  parameter real BETA             = 0.329,      // Cf / (Cf + summing-node capacitance), integrate

  // INTEGRATE LOOP GAIN
  // T(s) = T0 (1 + s/wz) / ((1 + s T0/wc) (1 + s/wp2) (1 + s/wp3)), with wc = BETA gm1 / Cc
  parameter real LOOP_GAIN        = 2570.0,     // T0
  parameter real CROSSOVER_HZ     = 71.1e6,
  parameter real ZERO_HZ          = 123.0e6,    // nulling zero, the doublet's upper half
  parameter real P2_HZ            = 110.0e6,    // second-stage pole, the doublet's lower half
  parameter real P3_HZ            = 272.0e6,    // nulling RC pole and everything beyond it

  // CHARGE PATH
  // The bitline's charge reaches the loop's error through the hold TG's pole. Above FEEDTHROUGH_HZ the
  // output stage cannot hold the output, and FEEDTHROUGH of the error reaches it through Cf the wrong way.
  parameter real INPUT_HZ         = 1.66e9,
  parameter real FEEDTHROUGH      = 0.060,
  parameter real FEEDTHROUGH_HZ   = 732.0e6,

  // RESET LOOP GAIN
  // Same form, unity feedback through the reset switch and no ADC load
  parameter real RESET_LOOP_GAIN    = 3460.0,
  parameter real RESET_CROSSOVER_HZ = 143.0e6,
  parameter real RESET_ZERO_HZ      = 191.0e6,
  parameter real RESET_P2_HZ        = 336.0e6,
  parameter real RESET_P3_HZ        = 336.0e6,

  // LARGE SIGNAL
  parameter real SLEW_RISE_V_PER_S  = 177.0e6,  // M6 alone pulls out up, I6 / (C_L + Cc)
  parameter real SLEW_FALL_V_PER_S  = 242.0e6,

  // STATIC ERRORS
  parameter real OFFSET_V         = -0.09e-3,   // output at the end of reset less vref
  parameter real INJECTION_V      = 2.05e-3,    // zero-charge output less the output at the end of reset

  // NOISE
  // Each conversion gets one normal draw of NOISE_V rms, the .noise estimate of the held output; 0 turns it off
  parameter real NOISE_V          = 0.0,
  parameter int  SEED             = 1,

  parameter real STEP_NS          = 0.01
) (
  input  logic rst_ph,       // reset TG closed
  input  logic hold_ph,      // hold TG open, bitline cut from the summing node
  input  real  vref,
  input  real  bl_charge,    // charge taken from the bitline so far, C
  output real  out
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // Output deviation from vref + OFFSET_V and the states of the three sections of T(s)
  real dominant, lead, tail_pole;
  real input_lag, feedthrough_low;
  real charge_start, charge_held, charge_total;
  real memory_charge;
  real noise;
  real out_level;
  int unsigned random_state;
  logic rst_last, hold_last;

  // SECTIONS
  // Each first-order section is stepped exactly for an input held over one step.
  function automatic real lowpass(input real state, input real target, input real hz);
    return state + (target - state) * (1.0 - $exp(-TWO_PI * hz * STEP_S));
  endfunction

  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return (real'(random_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real normal();
    real first, second;
    first  = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

  initial begin
    dominant      = 0.0;
    lead          = 0.0;
    tail_pole     = 0.0;
    input_lag     = 0.0;
    feedthrough_low = 0.0;
    charge_start  = 0.0;
    charge_held   = 0.0;
    charge_total  = 0.0;
    memory_charge = 0.0;
    noise         = 0.0;
    out_level     = 0.0;
    random_state  = (SEED == 0) ? 32'd1 : SEED;
    rst_last      = 1'b1;
    hold_last     = 1'b0;
    out           = 0.0;
  end

  // LOOP
  always #(STEP_NS) begin
    real transferred, error, direct, gain, crossover, zero, p2, p3, shaped, next, rate;
    real coupled;

    // Phase edges
    if (rst_last && !rst_ph) begin
      // The summing node is isolated with the reset residue on it. The loop then moves it to vref, which
      // puts the residue through Cf amplified by (1 - BETA) / BETA, with the opposite sign.
      charge_start  = bl_charge;
      memory_charge = -tail_pole * CF_F * (1.0 - BETA) / BETA + INJECTION_V * CF_F;
      if (NOISE_V > 0.0)
        noise = NOISE_V * normal();
    end
    if (!hold_last && hold_ph)
      charge_held = bl_charge - charge_start;
    rst_last  = rst_ph;
    hold_last = hold_ph;

    // Output and error, in volts at the output
    if (rst_ph) begin
      out_level = tail_pole;
      error     = -tail_pole;
      direct    = 0.0;
      gain      = RESET_LOOP_GAIN;
      crossover = RESET_CROSSOVER_HZ;
      zero      = RESET_ZERO_HZ;
      p2        = RESET_P2_HZ;
      p3        = RESET_P3_HZ;
    end else begin
      charge_total = (hold_ph ? charge_held : bl_charge - charge_start) + memory_charge + noise * CF_F;
      transferred  = charge_total / CF_F;
      coupled      = FEEDTHROUGH * (transferred - feedthrough_low);
      out_level    = (tail_pole - coupled) / (1.0 - FEEDTHROUGH);
      direct       = transferred - out_level;
      input_lag    = lowpass(input_lag, transferred, INPUT_HZ);
      error        = input_lag - out_level;
      gain         = LOOP_GAIN;
      crossover    = CROSSOVER_HZ;
      zero         = ZERO_HZ;
      p2           = P2_HZ;
      p3           = P3_HZ;
    end
    feedthrough_low = lowpass(feedthrough_low, direct, FEEDTHROUGH_HZ);

    // T(s) section by section. The output's rate saturates softly at the slew rates, because M7's gm
    // fades as its current runs out rather than stopping at a corner.
    dominant   = lowpass(dominant, gain * error, crossover / gain);
    lead       = lowpass(lead, dominant, p2);
    shaped     = lead + (dominant - lead) * p2 / zero;
    next       = lowpass(tail_pole, shaped, p3);
    rate       = (next - tail_pole) / STEP_S;
    if (rate > 0.0)
      rate = SLEW_RISE_V_PER_S * $tanh(rate / SLEW_RISE_V_PER_S);
    else
      rate = -SLEW_FALL_V_PER_S * $tanh(-rate / SLEW_FALL_V_PER_S);
    tail_pole = tail_pole + rate * STEP_S;

    out = vref + OFFSET_V + out_level;
  end

endmodule
