// Non-overlapping reset, integrate and hold phases for one column amplifier, with a valid mark per conversion.
module sequencer #(
  parameter int WAKE_CYCLES = 100   // covers the bias start-up target of 0.5 us at 200 MHz
) (
  input  logic       clk,
  input  logic       rst_n,       // asynchronous, active low
  input  logic       start,
  input  logic [3:0] int_cycles,
  output logic       rst_ph,
  output logic       int_ph,
  output logic       hold_ph,
  output logic       adc_track,
  output logic       valid        // one cycle after a complete hold, once the wake count has passed
);

  localparam logic [3:0] RESET_CYCLES = 4'd5;
  localparam logic [3:0] HOLD_CYCLES  = 4'd3;
  localparam logic [3:0] MIN_INTEGRATE = 4'd4;
  localparam int WAKE_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES + 1) : 1;
  localparam logic [WAKE_BITS-1:0] WAKE_END = WAKE_CYCLES;

  typedef enum logic [2:0] {
    RESET     = 3'd0,
    GAP_OPEN  = 3'd1,   // reset switch opens, ADC switch still open
    GAP_TRACK = 3'd2,   // ADC switch closes onto an isolated summing node
    INTEGRATE = 3'd3,
    GAP_OUT   = 3'd4,
    HOLD      = 3'd5,
    IDLE      = 3'd6
  } phase_t;

  phase_t     phase, phase_next;
  logic [3:0] left, left_next;            // cycles left in this phase, less one
  logic [3:0] integrate, integrate_next;  // integrate length of this conversion
  logic [3:0] integrate_length;           // int_cycles, at least MIN_INTEGRATE

  // RESET SYNCHRONISER
  // rst_n clears both flops at once, and its release reaches the other flops two clock edges later, so
  // their recovery and removal are timed to clk. No other flop sees rst_n itself.
  logic [1:0] synchroniser;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      synchroniser <= 2'b00;
    else
      synchroniser <= {synchroniser[0], 1'b1};
  end

  assign reset_n = synchroniser[1];

  // WAKE COUNT
  // Counts the cycles since the synchronised release and stops at WAKE_CYCLES. Until then the bias may
  // still be starting, so no conversion is marked valid.
  logic [WAKE_BITS-1:0] wake_count;
  logic                 awake;
  logic                 counted;   // this conversion began to integrate after the wake count

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      wake_count <= '0;
    else if (!awake)
      wake_count <= wake_count + 1'b1;
  end

  assign awake = (wake_count == WAKE_END);

  // INTEGRATE LENGTH
  // Every value is listed, so the default branch is taken only by an unknown bit in simulation. It gives
  // the shortest integrate, which keeps the counter known and the phases moving.
  always_comb begin
    case (int_cycles)
      4'd0, 4'd1, 4'd2, 4'd3:
        integrate_length = MIN_INTEGRATE;
      4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15:
        integrate_length = int_cycles;
      default:
        integrate_length = MIN_INTEGRATE;
    endcase
  end

  // NEXT PHASE
  always_comb begin
    phase_next     = phase;
    left_next      = left - 4'd1;
    integrate_next = integrate;
    case (phase)
      RESET: begin
        if (left != 4'd0) begin
          phase_next = RESET;
        end else if (start) begin
          phase_next     = GAP_OPEN;
          left_next      = 4'd0;
          integrate_next = integrate_length;
        end else begin
          left_next = 4'd0;
        end
      end
      GAP_OPEN: begin
        phase_next = GAP_TRACK;
        left_next  = 4'd0;
      end
      GAP_TRACK: begin
        phase_next = INTEGRATE;
        left_next  = integrate - 4'd1;
      end
      INTEGRATE: begin
        if (left == 4'd0) begin
          phase_next = GAP_OUT;
          left_next  = 4'd0;
        end
      end
      GAP_OUT: begin
        phase_next = HOLD;
        left_next  = HOLD_CYCLES - 4'd1;
      end
      HOLD: begin
        if (left == 4'd0) begin
          phase_next = IDLE;
          left_next  = 4'd0;
        end
      end
      IDLE: begin
        phase_next = RESET;
        left_next  = RESET_CYCLES - 4'd1;
      end
      default: begin
        phase_next = RESET;
        left_next  = RESET_CYCLES - 4'd1;
      end
    endcase
  end

  // STATE AND REGISTERED OUTPUTS
  // The outputs come straight from flip-flops, so the level shifters never see a decode glitch.
  // The ADC switch stays open from idle through the whole reset and the first gap, so the ADC can take
  // as long as start is held low, and it closes only once the reset switch is surely open. valid is high
  // in the idle cycle, which only a whole hold reaches, so a conversion cut short by rst_n is never marked.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= RESET;
      left      <= RESET_CYCLES - 4'd1;
      integrate <= MIN_INTEGRATE;
      counted   <= 1'b0;
      rst_ph    <= 1'b1;
      int_ph    <= 1'b0;
      hold_ph   <= 1'b0;
      adc_track <= 1'b0;
      valid     <= 1'b0;
    end else begin
      phase     <= phase_next;
      left      <= left_next;
      integrate <= integrate_next;
      if (phase_next == INTEGRATE && phase != INTEGRATE)
        counted <= awake;
      rst_ph    <= (phase_next == RESET);
      int_ph    <= (phase_next == INTEGRATE);
      hold_ph   <= (phase_next == HOLD) || (phase_next == IDLE);
      adc_track <= (phase_next != IDLE) && (phase_next != RESET) && (phase_next != GAP_OPEN);
      valid     <= (phase_next == IDLE) && counted;
    end
  end

  // SIMULATION CHECKS
`ifndef SYNTHESIS
  int unknown_lengths = 0;   // conversions started on an unknown int_cycles

  always @(posedge clk) begin
    if (reset_n === 1'b1 && phase == RESET && left == 4'd0 && start === 1'b1 && $isunknown(int_cycles)) begin
      unknown_lengths++;
      $error("sequencer: int_cycles is %b as a conversion starts, so it integrates %0d cycles", int_cycles,
             MIN_INTEGRATE);
    end
  end
`endif

endmodule
