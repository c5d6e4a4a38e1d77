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
  localparam int  MAX_INTEGRATE  = 15;
  localparam int  SYNC_CYCLES    = 2;        // edges of the reset synchroniser after rst_n rises
  localparam int  WAKE_CYCLES    = 100;      // the 0.5 us start-up target at 200 MHz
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
  logic       rst_ph, int_ph, hold_ph, adc_track, valid;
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
    .adc_track  (adc_track),
    .valid      (valid)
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

  // RELEASE OF RST_N
  // Rising clock edges with rst_n high since it last fell, and the time of the edge that releases the
  // synchroniser. The tracker below and the valid checks count in these edges.
  int      released_edges  = 0;
  realtime sync_release_ns = -1.0e9;
  realtime clock_edge_ns   = -1.0e9;

  always @(negedge rst_n)
    released_edges = 0;

  always @(posedge clk) begin
    clock_edge_ns = $realtime;
    if (rst_n === 1'b1) begin
      released_edges++;
      if (released_edges == SYNC_CYCLES)
        sync_release_ns = $realtime;
    end
  end

  // NON-OVERLAP AND RESET LENGTH
  // Checked 1 ps after any output moves, so the order in which one edge's updates land is not taken for an overlap.
  // Every reset of the column lasts RESET_CYCLES whole cycles after the synchroniser has let go, however short
  // the pulse on rst_n was.
  realtime rst_fall_ns = -1.0e9;
  realtime rst_rise_ns = 0.0;

  always @(posedge rst_ph)
    rst_rise_ns = $realtime;

  always @(negedge rst_ph) begin
    rst_fall_ns = $realtime;
    if (rst_n === 1'b1 && $realtime - rst_rise_ns < RESET_CYCLES * CLOCK_NS - 0.0005)
      fail("reset_length", $sformatf("rst_ph high for %0.3f ns", $realtime - rst_rise_ns));
    if (rst_n === 1'b1 && $realtime - sync_release_ns < RESET_CYCLES * CLOCK_NS - 0.0005)
      fail("reset_length", $sformatf("rst_ph fell %0.3f ns after the synchroniser let go",
                                     $realtime - sync_release_ns));
  end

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
  // edge that finds it at least RESET_CYCLES long, SYNC_CYCLES + RESET_CYCLES edges after rst_n rose, with start
  // high, so its expected length is fixed only then. An unknown int_cycles allows any integrate from
  // MIN_INTEGRATE to MAX_INTEGRATE cycles (integrate_expected -1), so a counter that sticks is caught.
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

    if (run_phase == INTEGRATE && integrate_expected < 0) begin
      if (run_cycles < MIN_INTEGRATE || run_cycles > MAX_INTEGRATE)
        fail("phase_length", $sformatf("integrate on an unknown int_cycles lasted %0d cycles", run_cycles));
      return;
    end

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
      if (pins !== RESET_PINS || valid !== 1'b0)
        fail("async_reset", $sformatf("outputs %b, valid %b at a clock edge with rst_n low", pins, valid));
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

      if (seen == RESET && reset_expected == 0 && run_cycles >= RESET_CYCLES
          && released_edges >= SYNC_CYCLES + RESET_CYCLES && start) begin
        reset_expected = run_cycles;
        if ($isunknown(int_cycles))
          integrate_expected = -1;
        else
          integrate_expected = (int_cycles < MIN_INTEGRATE) ? MIN_INTEGRATE : int_cycles;
      end

      judge_valid(seen);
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

  // VALID
  // valid must be high in the idle cycle of every conversion that ran whole from the fall of rst_ph and began
  // to integrate after the wake count, that is later than the edge SYNC_CYCLES + WAKE_CYCLES after rst_n rose,
  // and low in every other cycle. It is judged at each rising clock edge for the cycle that the edge ends, as
  // the ADC takes it, and it may rise only on a clock edge.
  logic counted_expected = 1'b0;   // this conversion began to integrate after the wake count
  int   integrate_edge   = 0;      // released_edges when int_ph rose
  int   valid_marked     = 0;
  int   valid_withheld   = 0;      // whole conversions before the wake count
  int   boundary_before  = 0;      // whole conversions that began to integrate on the last edge of the wake count
  int   boundary_after   = 0;      // and on the edge after it

  always @(negedge rst_ph)
    counted_expected = 1'b0;

  always @(negedge rst_n)
    counted_expected = 1'b0;

  always @(posedge int_ph) begin
    integrate_edge   = released_edges;
    counted_expected = released_edges > SYNC_CYCLES + WAKE_CYCLES;
  end

  always @(posedge valid)
    if ($realtime != clock_edge_ns)
      fail("valid", $sformatf("valid rose %0.3f ns after a clock edge", $realtime - clock_edge_ns));

  task automatic judge_valid(input phase_t seen);
    logic whole, expected;

    whole    = (seen == IDLE) && conversion_clean && charge_taken;
    expected = whole && counted_expected;
    if (valid !== expected)
      fail("valid", $sformatf("valid %b in %s, expected %b (integrate began on edge %0d after rst_n rose)",
                              valid, phase_name(seen), expected, integrate_edge));
    else if (whole) begin
      if (expected)
        valid_marked++;
      else
        valid_withheld++;
      if (integrate_edge == SYNC_CYCLES + WAKE_CYCLES)
        boundary_before++;
      if (integrate_edge == SYNC_CYCLES + WAKE_CYCLES + 1)
        boundary_after++;
    end
  endtask

  // TEST SEQUENCE
  // Inputs move on the falling clock edge, except rst_n where a case says otherwise. After a phase goes missing
  // the sequence is abandoned, so a stuck sequencer costs one failure and a bounded run.
  logic lost = 1'b0;
  int   async_checked = 0;
  int   awake_aborts = 0;
  int   start_low_checked = 0;
  int   near_edge_checked = 0;
  int   unknown_checked = 0;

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

  // Conversions until the wake count has passed, so the next conversion is one that valid must mark
  task automatic wake_up();
    while (!lost && released_edges <= SYNC_CYCLES + WAKE_CYCLES)
      convert(4'd7, 30.0);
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
    if (released_edges > SYNC_CYCLES + WAKE_CYCLES)
      awake_aborts++;
    rst_n = 1'b0;
    #0.001;
    if (pins !== RESET_PINS || valid !== 1'b0)
      fail("async_reset", $sformatf("outputs %b, valid %b 1 ps after rst_n fell in %s, cycle %0d", pins, valid,
                                    phase_name(phase), cycles_in + 1));
    async_checked++;
    #(pulse_ns);
    rst_n = 1'b1;
  endtask

  // rst_n falls in the phase and rises offset_ns from a rising clock edge two cycles later, just before it
  // (negative) or just after it. The synchroniser then lets go on the second or the third edge.
  task automatic release_near_edge(input phase_t phase, input real offset_ns);
    await_phase(phase);
    if (lost)
      return;
    #0.8;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(CLOCK_NS + offset_ns);
    rst_n = 1'b1;
    near_edge_checked++;
  endtask

  // int_cycles with unknown bits at the edge that ends reset. The sequencer must report it once and still
  // leave integrate within MAX_INTEGRATE cycles.
  task automatic unknown_length(input logic [3:0] cycles, input real charge);
    int reports;

    await_phase(RESET);
    if (lost)
      return;
    reports    = dut.unknown_lengths;
    int_cycles = cycles;
    charge_fc  = charge;
    await_phase(INTEGRATE);
    int_cycles = 4'd7;
    await_phase(IDLE);
    if (!lost && dut.unknown_lengths != reports + 1)
      fail("unknown_length", $sformatf("int_cycles = %b reported %0d times", cycles, dut.unknown_lengths - reports));
    unknown_checked++;
  endtask

  // rst_n pulses with start held low, and start let go so that integrate begins on the given edge after rst_n
  // rose. Integrate begins two edges after the edge that ends reset.
  task automatic integrate_on_edge(input int edge_number);
    await_phase(RESET);
    if (lost)
      return;
    hold_start = 1'b1;
    #0.8;
    rst_n = 1'b0;
    #(CLOCK_NS);
    rst_n = 1'b1;
    do begin
      @(posedge clk);
      #0.5;
    end while (released_edges < edge_number - 3);
    hold_start = 1'b0;
    charge_fc  = 45.0;
    await_phase(INTEGRATE);
    if (!lost && integrate_edge != edge_number)
      fail("sequence", $sformatf("integrate began on edge %0d after rst_n rose, expected %0d", integrate_edge,
                                 edge_number));
    await_phase(IDLE);
  endtask

  real charges [9] = '{0.0, 7.5, 15.0, 22.5, 30.0, 37.5, 45.0, 52.5, 60.0};
  phase_t phases [7] = '{RESET, GAP_OPEN, GAP_TRACK, INTEGRATE, GAP_OUT, HOLD, IDLE};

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

    // rst_n in every phase of a conversion that valid would mark, after the wake count
    foreach (phases[index]) begin
      wake_up();
      convert(4'd7, 50.0);
      reset_in(phases[index], 0, 1.0);
      convert(4'd7, 15.0);
    end

    // A 0.5 ns glitch in integrate, after the wake count
    wake_up();
    reset_in(INTEGRATE, 2, 0.5);
    convert(4'd7, 40.0);
    convert(4'd6, 20.0);

    // rst_n released 50 ps before and 50 ps after a rising clock edge
    release_near_edge(HOLD, -0.05);
    convert(4'd7, 30.0);
    release_near_edge(INTEGRATE, 0.05);
    convert(4'd7, 30.0);
    release_near_edge(GAP_OPEN, -0.05);
    convert(4'd8, 30.0);

    // One unknown bit, then one floating bit of int_cycles at the edge that ends reset
    unknown_length(4'b01x1, 35.0);
    convert(4'd7, 20.0);
    unknown_length(4'bz111, 25.0);
    convert(4'd12, 10.0);

    // Integrate beginning on the last edge of the wake count, and on the edge after it
    integrate_on_edge(SYNC_CYCLES + WAKE_CYCLES);
    convert(4'd7, 30.0);
    integrate_on_edge(SYNC_CYCLES + WAKE_CYCLES + 1);
    convert(4'd7, 30.0);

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
      if (async_checked != 22 || awake_aborts != 9 || start_low_checked != 1 || near_edge_checked != 3)
        fail("coverage", $sformatf("%0d rst_n pulses (%0d after the wake count), %0d releases near an edge and %0d start-low waits run",
                                   async_checked, awake_aborts, near_edge_checked, start_low_checked));
      if (unknown_checked != 2 || dut.unknown_lengths != 2)
        fail("coverage", $sformatf("%0d unknown int_cycles run, %0d reported", unknown_checked, dut.unknown_lengths));
      if (valid_marked < 20 || valid_withheld < 20 || boundary_before < 1 || boundary_after < 1)
        fail("coverage", $sformatf("%0d conversions marked valid, %0d withheld, %0d and %0d at the wake boundary",
                                   valid_marked, valid_withheld, boundary_before, boundary_after));
    end

    $display("sequencer_tb: %0d conversions, %0d held outputs judged, worst %0.3f mV, %0d rst_n pulses",
             adc_conversions, values_checked, worst_error_v * 1.0e3, async_checked);
    $display("sequencer_tb: %0d conversions marked valid, %0d whole conversions before the wake count",
             valid_marked, valid_withheld);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    $display("sequencer_tb: watchdog, the test sequence did not end by %0.0f ns", WATCHDOG_NS);
    $fatal(1);
  end

endmodule
