// Shared parts of the sequencer benches
//
// The including bench drives the pins and defines skewed_change.

// Sequencer timing
localparam real CLOCK_PERIOD = 50.0;
localparam int SYNC_EDGES = 3;
localparam int RESET_CYCLES = 56;
localparam int SETTLE_CYCLES = 4;
localparam int EDGE_LIMIT = 200;

logic CLK = 1'b0;
logic PD;
logic G1;
logic G0;
int checks = 0;
int failures = 0;

// Record one check
task automatic check(input string name, input bit ok);
  checks++;
  if (ok) begin
    $display("  pass  %s", name);
  end else begin
    failures++;
    $display("  FAIL  %s (at %0.1f ns)", name, $realtime);
  end
endtask

// Step to just after the next rising CLK edge
task automatic next_edge();
  @(posedge CLK);
  #1;
endtask

// Step to the middle of the low CLK phase
task automatic mid_low();
  @(negedge CLK);
  #(CLOCK_PERIOD / 4);
endtask

// Change the code with its bits on either side of a rising edge
// The first bit changes 0.1 ns before the edge and the second 0.1 ns
// after it, so the first sample holds a code that is neither old nor new.
task automatic skew_code(input logic [1:0] to_code, input bit g1_first);
  @(negedge CLK);
  #(CLOCK_PERIOD / 2 - 0.1);
  if (g1_first) G1 = to_code[1];
  else G0 = to_code[0];
  #0.2;
  {G1, G0} = to_code;
endtask

// Change the code across a clock edge in each order
// Each pair of codes differs in both bits, and each bit goes first once.
task automatic skewed_changes();
  skewed_change(2'd1, 2'd2, 1'b1);
  skewed_change(2'd1, 2'd2, 1'b0);
  skewed_change(2'd2, 2'd1, 1'b1);
  skewed_change(2'd2, 2'd1, 1'b0);
  skewed_change(2'd0, 2'd3, 1'b1);
  skewed_change(2'd0, 2'd3, 1'b0);
  skewed_change(2'd3, 2'd0, 1'b1);
  skewed_change(2'd3, 2'd0, 1'b0);
endtask
