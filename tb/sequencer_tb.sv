// Self-checking testbench of the sequencer around the column model, with an array and an ADC.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_NS       = 5.0;
  localparam real VREF_V         = 0.3;
  localparam real FULL_SCALE_V   = 0.6;
  localparam real GIVE_BACK_FC   = 12.0;
  localparam int  RESET_CYCLES   = 5;
  localparam int  HOLD_CYCLES    = 3;
  localparam int  MIN_INTEGRATE  = 4;
  localparam int  WAIT_CYCLES    = 100;      // a phase not seen within this many cycles is missing
  localparam real WATCHDOG_NS    = 100000.0;

  // {rst_ph, int_ph, hold_ph, adc_track} of each phase
  localparam logic [3:0] RESET_PINS     = 4'b1000;
  localparam logic [3:0] GAP_OPEN_PINS  = 4'b0000;
  localparam logic [3:0] GAP_TRACK_PINS = 4'b0001;   // the gap after integrate looks the same
  localparam logic [3:0] INTEGRATE_PINS = 4'b0101;
  localparam logic [3:0] HOLD_PINS      = 4'b0011;
  localparam logic [3:0] IDLE_PINS      = 4'b0010;

  typedef enum int {RESET, GAP_OPEN, GAP_TRACK, INTEGRATE, GAP_OUT, HOLD, IDLE, ILLEGAL} phase_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [3:0] int_cycles;
  logic       rst_ph, int_ph, hold_ph, adc_track;
  logic       hold_start;
  real        vref;
  real        charge_fc, give_back_fc;
  real        bl_charge, delivered_fc, out;
  logic       adc_busy;
  real        adc_sample, conversion_ns;
  int         adc_conversions;

  wire [3:0] pins = {rst_ph, int_ph, hold_ph, adc_track};

  int failures = 0;

  task automatic fail(input string check, input string detail);
    failures++;
    $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic string phase_name(input phase_t phase);
    case (phase)
      RESET:     return "reset";
      GAP_OPEN:  return "gap";
      GAP_TRACK: return "gap with adc_track";
      INTEGRATE: return "integrate";
      GAP_OUT:   return "gap after integrate";
      HOLD:      return "hold";
      IDLE:      return "idle";
      default:   return "illegal outputs";
    endcase
  endfunction

  // CLOCK, SEQUENCER, MODEL, STAND-INS
  always #(CLOCK_NS / 2.0) clk = ~clk;

  sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .int_cycles (int_cycles),
    .rst_ph     (rst_ph),
    .int_ph     (int_ph),
    .hold_ph    (hold_ph),
    .adc_track  (adc_track)
  );

  colamp_model model (
    .rst_ph    (rst_ph),
    .hold_ph   (hold_ph),
    .vref      (vref),
    .bl_charge (bl_charge),
    .out       (out)
  );

  bitline_array array (
    .int_ph       (int_ph),
    .hold_ph      (hold_ph),
    .charge_fc    (charge_fc),
    .give_back_fc (give_back_fc),
    .bl_charge    (bl_charge),
    .delivered_fc (delivered_fc)
  );

  column_adc adc (
    .clk           (clk),
    .adc_track     (adc_track),
    .hold_start    (hold_start),
    .out           (out),
    .start         (start),
    .busy          (adc_busy),
    .sample        (adc_sample),
    .conversion_ns (conversion_ns),
    .conversions   (adc_conversions)
  );

  // NON-OVERLAP
  // Checked 1 ps after any output moves, so the order in which one edge's updates land is not taken for an overlap.
  realtime rst_fall_ns = -1.0e9;

  always @(negedge rst_ph)
    rst_fall_ns = $realtime;

  always @(pins) begin
    #0.001;
    if (rst_ph && int_ph)
      fail("overlap", "rst_ph and int_ph both high");
    if (int_ph && hold_ph)
      fail("overlap", "int_ph and hold_ph both high");
    if (rst_ph && hold_ph)
      fail("overlap", "rst_ph and hold_ph both high");
    if (rst_ph && adc_track)
      fail("adc_switch", "adc_track high while rst_ph is high");
  end

  always @(posedge adc_track) begin
    #0.001;
    if (!rst_ph && $realtime - 0.001 - rst_fall_ns < CLOCK_NS - 0.0005)
      fail("adc_switch", $sformatf("adc_track rose %0.3f ns after rst_ph fell", $realtime - 0.001 - rst_fall_ns));
  end

  // PHASE SEQUENCE AND LENGTHS
  // Judged at each rising clock edge from the outputs of the cycle that it ends. A reset must end at the first
  // edge that finds it at least RESET_CYCLES long with start high, so its expected length is fixed only then.
  phase_t run_phase          = RESET;
  int     run_cycles         = 0;
  int     reset_expected     = 0;
  int     integrate_expected = MIN_INTEGRATE;
  int     integrate_seen [16];

  function automatic phase_t decode(input logic [3:0] value, input phase_t last);
    case (value)
      RESET_PINS:     return RESET;
      GAP_OPEN_PINS:  return GAP_OPEN;
      GAP_TRACK_PINS: return (last == INTEGRATE || last == GAP_OUT) ? GAP_OUT : GAP_TRACK;
      INTEGRATE_PINS: return INTEGRATE;
      HOLD_PINS:      return HOLD;
      IDLE_PINS:      return IDLE;
      default:        return ILLEGAL;
    endcase
  endfunction

  function automatic phase_t successor(input phase_t phase);
    case (phase)
      RESET:     return GAP_OPEN;
      GAP_OPEN:  return GAP_TRACK;
      GAP_TRACK: return INTEGRATE;
      INTEGRATE: return GAP_OUT;
      GAP_OUT:   return HOLD;
      HOLD:      return IDLE;
      IDLE:      return RESET;
      default:   return ILLEGAL;
    endcase
  endfunction

  task automatic close_run(input phase_t next);
    int expected;

    if (run_phase != ILLEGAL && next != successor(run_phase))
      fail("phase_order", $sformatf("%s followed by %s", phase_name(run_phase), phase_name(next)));

    case (run_phase)
      RESET:     expected = reset_expected;
      INTEGRATE: expected = integrate_expected;
      HOLD:      expected = HOLD_CYCLES;
      ILLEGAL:   expected = run_cycles;
      default:   expected = 1;
    endcase
    if (run_phase == RESET && reset_expected == 0)
      fail("phase_length", $sformatf("reset left after %0d cycles without %0d cycles and start high",
                                     run_cycles, RESET_CYCLES));
    else if (run_cycles != expected)
      fail("phase_length", $sformatf("%s lasted %0d cycles, expected %0d", phase_name(run_phase),
                                     run_cycles, expected));
    else if (run_phase == INTEGRATE)
      integrate_seen[expected]++;
  endtask

  always @(negedge rst_n) begin
    run_phase      = RESET;
    run_cycles     = 0;
    reset_expected = 0;
  end

  always @(posedge clk) begin
    phase_t seen;

    if (!rst_n) begin
      if (pins !== RESET_PINS)
        fail("async_reset", $sformatf("outputs %b at a clock edge with rst_n low", pins));
    end else begin
      seen = decode(pins, run_phase);
      if (seen == run_phase) begin
        run_cycles++;
      end else begin
        close_run(seen);
        run_phase  = seen;
        run_cycles = 1;
        if (seen == RESET)
          reset_expected = 0;
      end

      if (seen == RESET && reset_expected == 0 && run_cycles >= RESET_CYCLES && start) begin
        reset_expected     = run_cycles;
        integrate_expected = (int_cycles < MIN_INTEGRATE) ? MIN_INTEGRATE : int_cycles;
      end
    end
  end

  // ADC HANDSHAKE
  always @(posedge clk)
    if (start && adc_busy)
      fail("adc_start", "start high while the ADC converts");

  realtime track_fall_ns = 0.0;

  always @(negedge adc_track)
    track_fall_ns = $realtime;

  always @(posedge adc_track)
    if (adc_busy)
      fail("adc_overwrite", $sformatf("adc_track rose %0.3f ns into a %0.1f ns conversion",
                                      $realtime - track_fall_ns, conversion_ns));

  // HELD OUTPUT
  // The tolerance is the model's own offset and injection, which it adds on purpose, five sigma of its noise
  // draw when that is on, and 0.1% of full scale for loop gain, settling and reset memory together.
  logic conversion_clean = 1'b0;   // no rst_n since rst_ph fell
  logic charge_taken     = 1'b0;   // int_ph rose in this conversion
  int   values_checked   = 0;
  real  worst_error_v    = 0.0;

  always @(negedge rst_ph) begin
    conversion_clean = rst_n;
    charge_taken     = 1'b0;
  end

  always @(negedge rst_n)
    conversion_clean = 1'b0;

  always @(posedge int_ph)
    charge_taken = 1'b1;

  always @(negedge adc_track) begin
    real expected, tolerance, error;

    #0.001;
    if (conversion_clean && charge_taken) begin
      expected  = vref + delivered_fc * 1.0e-15 / model.CF_F;
      tolerance = magnitude(model.OFFSET_V) + magnitude(model.INJECTION_V) + 5.0 * model.NOISE_V
                  + 0.001 * FULL_SCALE_V;
      error     = adc_sample - expected;
      if (magnitude(error) > magnitude(worst_error_v))
        worst_error_v = error;
      if (magnitude(error) > tolerance)
        fail("held_output", $sformatf("%0.2f fC held at %0.6f V, expected %0.6f V within %0.3f mV",
                                      delivered_fc, adc_sample, expected, tolerance * 1.0e3));
      values_checked++;
    end
  end

  // TEST SEQUENCE
  // Inputs move on the falling clock edge only. After a phase goes missing the sequence is abandoned, so a stuck
  // sequencer costs one failure and a bounded run.
  logic lost = 1'b0;
  int   async_checked = 0;
  int   start_low_checked = 0;

  task automatic await_pins(input logic [3:0] value, input string name);
    int cycle;

    if (lost)
      return;
    for (cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(negedge clk);
      if (pins === value)
        return;
    end
    fail("sequence", $sformatf("%s not reached within %0d cycles", name, WAIT_CYCLES));
    lost = 1'b1;
  endtask

  // Reaches the phase's first cycle and returns at its falling clock edge
  task automatic await_phase(input phase_t phase);
    case (phase)
      RESET:     await_pins(RESET_PINS, "reset");
      GAP_OPEN:  await_pins(GAP_OPEN_PINS, "gap");
      GAP_TRACK: begin
        await_pins(GAP_OPEN_PINS, "gap");
        await_pins(GAP_TRACK_PINS, "gap with adc_track");
      end
      INTEGRATE: await_pins(INTEGRATE_PINS, "integrate");
      GAP_OUT: begin
        await_pins(INTEGRATE_PINS, "integrate");
        await_pins(GAP_TRACK_PINS, "gap after integrate");
      end
      HOLD:      await_pins(HOLD_PINS, "hold");
      IDLE:      await_pins(IDLE_PINS, "idle");
      default:   ;
    endcase
  endtask

  // One conversion from reset to idle. int_cycles moves again once integrate has begun, which must not change
  // the length of this conversion.
  task automatic convert(input logic [3:0] cycles, input real charge);
    await_phase(RESET);
    int_cycles = cycles;
    charge_fc  = charge;
    await_phase(INTEGRATE);
    int_cycles = ~cycles;
    await_phase(IDLE);
  endtask

  task automatic start_low(input int cycles);
    await_phase(RESET);
    if (lost)
      return;
    hold_start = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (pins !== RESET_PINS)
        fail("start_low", $sformatf("outputs %b with start held low", pins));
    end
    hold_start = 1'b0;
    start_low_checked++;
  endtask

  // rst_n falls 0.8 ns after a falling clock edge, in the phase's first cycle or further in, and stays low for
  // pulse_ns. The outputs must reach the reset state 1 ps later, with no clock edge in between.
  task automatic reset_in(input phase_t phase, input int cycles_in, input real pulse_ns);
    await_phase(phase);
    if (lost)
      return;
    repeat (cycles_in) @(negedge clk);
    #0.8;
    rst_n = 1'b0;
    #0.001;
    if (pins !== RESET_PINS)
      fail("async_reset", $sformatf("outputs %b 1 ps after rst_n fell in %s, cycle %0d", pins,
                                    phase_name(phase), cycles_in + 1));
    async_checked++;
    #(pulse_ns);
    rst_n = 1'b1;
  endtask

  real charges [9] = '{0.0, 7.5, 15.0, 22.5, 30.0, 37.5, 45.0, 52.5, 60.0};

  initial begin
    int index;

    vref         = VREF_V;
    rst_n        = 1'b0;
    hold_start   = 1'b0;
    int_cycles   = 4'd7;
    charge_fc    = 0.0;
    give_back_fc = GIVE_BACK_FC;

    #(3 * CLOCK_NS + 1.1);
    rst_n = 1'b1;

    // Every int_cycles value
    for (index = 0; index < 16; index++)
      convert(index[3:0], charges[index % 9]);

    // Charges in both directions at the nominal length
    convert(4'd7, 60.0);
    convert(4'd7, 0.0);
    convert(4'd7, 45.0);
    convert(4'd7, 3.2);
    convert(4'd7, 56.8);
    convert(4'd4, 60.0);
    convert(4'd15, 0.0);

    // Start held low
    start_low(40);
    convert(4'd7, 30.0);

    // rst_n in every phase, at its first cycle and mid-phase, shorter than a cycle and across clock edges
    reset_in(RESET, 0, 1.0);
    convert(4'd7, 20.0);
    reset_in(RESET, 2, 8.6);
    convert(4'd7, 20.0);
    reset_in(GAP_OPEN, 0, 1.0);
    convert(4'd7, 40.0);
    reset_in(GAP_OPEN, 0, 8.6);
    convert(4'd7, 40.0);
    reset_in(GAP_TRACK, 0, 1.0);
    convert(4'd9, 50.0);
    reset_in(GAP_TRACK, 0, 8.6);
    convert(4'd9, 50.0);
    reset_in(INTEGRATE, 0, 1.0);
    convert(4'd7, 60.0);
    reset_in(INTEGRATE, 3, 8.6);
    convert(4'd7, 10.0);
    reset_in(GAP_OUT, 0, 1.0);
    convert(4'd5, 35.0);
    reset_in(GAP_OUT, 0, 8.6);
    convert(4'd5, 35.0);
    reset_in(HOLD, 0, 1.0);
    convert(4'd7, 25.0);
    reset_in(HOLD, 1, 8.6);
    convert(4'd7, 25.0);
    reset_in(IDLE, 0, 1.0);
    convert(4'd7, 55.0);
    reset_in(IDLE, 0, 8.6);
    convert(4'd7, 55.0);

    // A few more draws of the ADC time
    for (index = 0; index < 6; index++)
      convert(4'd7, charges[(index * 4) % 9]);

    // COVERAGE
    if (!lost) begin
      for (index = MIN_INTEGRATE; index < 16; index++)
        if (integrate_seen[index] == 0)
          fail("coverage", $sformatf("no integrate of %0d cycles judged", index));
      if (values_checked < 30)
        fail("coverage", $sformatf("%0d held outputs judged", values_checked));
      if (async_checked != 14 || start_low_checked != 1)
        fail("coverage", $sformatf("%0d rst_n pulses and %0d start-low waits run", async_checked,
                                   start_low_checked));
    end

    $display("sequencer_tb: %0d conversions, %0d held outputs judged, worst %0.3f mV, %0d rst_n pulses",
             adc_conversions, values_checked, worst_error_v * 1.0e3, async_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    $display("sequencer_tb: watchdog, the test sequence did not end by %0.0f ns", WATCHDOG_NS);
    $fatal(1);
  end

endmodule
