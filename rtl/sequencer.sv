// Non-overlapping reset, integrate and hold phases for one column amplifier.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,       // asynchronous, active low
  input  logic       start,
  input  logic [3:0] int_cycles,
  output logic       rst_ph,
  output logic       int_ph,
  output logic       hold_ph,
  output logic       adc_track
);

  localparam logic [3:0] RESET_CYCLES = 4'd5;
  localparam logic [3:0] HOLD_CYCLES  = 4'd3;
  localparam logic [3:0] MIN_INTEGRATE = 4'd4;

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
          integrate_next = (int_cycles < MIN_INTEGRATE) ? MIN_INTEGRATE : int_cycles;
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
  // as long as start is held low, and it closes only once the reset switch is surely open.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= RESET;
      left      <= RESET_CYCLES - 4'd1;
      integrate <= MIN_INTEGRATE;
      rst_ph    <= 1'b1;
      int_ph    <= 1'b0;
      hold_ph   <= 1'b0;
      adc_track <= 1'b0;
    end else begin
      phase     <= phase_next;
      left      <= left_next;
      integrate <= integrate_next;
      rst_ph    <= (phase_next == RESET);
      int_ph    <= (phase_next == INTEGRATE);
      hold_ph   <= (phase_next == HOLD) || (phase_next == IDLE);
      adc_track <= (phase_next != IDLE) && (phase_next != RESET) && (phase_next != GAP_OPEN);
    end
  end

endmodule
