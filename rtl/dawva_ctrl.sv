// DAWVA wake-up sequencer and gain decoder

module dawva_ctrl (
    input  logic CLK,
    input  logic PD,
    input  logic G1,
    input  logic G0,
    output logic EN,
    output logic ENB,
    output logic RST,
    output logic READY,
    output logic S0,
    output logic S1,
    output logic S2
);

  localparam int RESET_CYCLES = 56;
  localparam int SETTLE_CYCLES = 4;

  // The state bits are the outputs {EN, not RST, READY}, so every
  // sequencer output comes straight from a flip-flop and cannot glitch.
  typedef enum logic [2:0] {
    STATE_OFF    = 3'b000,
    STATE_WAKE   = 3'b100,
    STATE_SETTLE = 3'b110,
    STATE_READY  = 3'b111
  } state_t;

  logic       reset_n;
  logic       gated_clock;
  logic [1:0] power_sync;
  state_t     state;
  logic [5:0] count;
  logic [1:0] gain_meta;
  logic [1:0] gain_sync;
  logic [1:0] gain_last;
  logic [2:0] switch_gate;

  assign reset_n = ~PD;

  // Stop the clock in power-down
  // A plain AND cell gates CLK, because the latch of a clock-gate cell keeps
  // toggling with CLK and drew 0.58 uA at ff_hot. PD is asynchronous, so its
  // release can cut a short first pulse. That pulse is harmless, since at
  // that edge every flip-flop loads its own reset value except the first
  // stages of the PD and gain-code synchronisers, which are built to take an
  // unsafe clock.
  sg13g2_and2_1 clock_gate (
      .X(gated_clock),
      .A(CLK),
      .B(reset_n)
  );

  // Synchronise the release of PD
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) power_sync <= 2'b00;
    else power_sync <= {power_sync[0], 1'b1};
  end

  // Sequence wake-up
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      state <= STATE_OFF;
      count <= '0;
    end else begin
      case (state)
        STATE_OFF: begin
          count <= '0;
          if (power_sync[1]) state <= STATE_WAKE;
        end
        STATE_WAKE: begin
          if (count == 6'(RESET_CYCLES - 1)) begin
            state <= STATE_SETTLE;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end
        STATE_SETTLE: begin
          if (count == 6'(SETTLE_CYCLES - 1)) begin
            state <= STATE_READY;
            count <= '0;
          end else begin
            count <= count + 6'd1;
          end
        end
        STATE_READY: ;
        default: begin
          state <= STATE_OFF;
          count <= '0;
        end
      endcase
    end
  end

  // Synchronise the gain code
  // Reset to code 3 so that the pipeline agrees on "no switch" until the
  // pins have been sampled twice, which matches the reset state of S0 to S2.
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      gain_meta <= 2'b11;
      gain_sync <= 2'b11;
      gain_last <= 2'b11;
    end else begin
      gain_meta <= {G1, G0};
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
    end
  end

  // Take a code only when two successive samples agree
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) switch_gate <= 3'b000;
    else if (gain_sync == gain_last) begin
      case (gain_sync)
        2'd0: switch_gate <= 3'b001;
        2'd1: switch_gate <= 3'b010;
        2'd2: switch_gate <= 3'b100;
        default: switch_gate <= 3'b000;
      endcase
    end
  end

  // Drive the outputs
  assign EN    = state[2];
  assign ENB   = ~state[2];
  assign RST   = ~state[1];
  assign READY = state[0];
  assign S0    = switch_gate[0];
  assign S1    = switch_gate[1];
  assign S2    = switch_gate[2];

endmodule
