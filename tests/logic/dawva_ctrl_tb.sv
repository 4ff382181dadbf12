// Self-checking testbench for dawva_ctrl

`timescale 1ns / 10ps

module dawva_ctrl_tb;

  `include "bench_common.svh"

  localparam int CODE_EDGES = 4;

  wire  EN, ENB, RST, READY, S0, S1, S2;

  int violations = 0;
  int samples = 0;
  int pd_high_time = 0;
  logic released_in_high = 1'b0;

  dawva_ctrl dut (
      .CLK  (CLK),
      .PD   (PD),
      .G1   (G1),
      .G0   (G0),
      .EN   (EN),
      .ENB  (ENB),
      .RST  (RST),
      .READY(READY),
      .S0   (S0),
      .S1   (S1),
      .S2   (S2)
  );

  always #(CLOCK_PERIOD / 2) CLK = ~CLK;

  // Note the CLK phase at each release of PD
  always @(negedge PD) released_in_high = CLK;

  function automatic bit outputs_off();
    return EN === 1'b0 && ENB === 1'b1 && RST === 1'b1 && READY === 1'b0 &&
        {S2, S1, S0} === 3'b000;
  endfunction

  function automatic logic [2:0] decode(input logic [1:0] code);
    case (code)
      2'd0: return 3'b001;
      2'd1: return 3'b010;
      2'd2: return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  // Check the output invariants every nanosecond
  // PD is ignored for its first nanosecond, since the reset acts within it.
  always #1 begin
    samples++;
    pd_high_time = PD ? pd_high_time + 1 : 0;
    if (ENB !== ~EN) violations++;
    if (READY === 1'b1 && !(EN === 1'b1 && RST === 1'b0)) violations++;
    if (EN === 1'b0 && RST !== 1'b1) violations++;
    if (int'(S0 === 1'b1) + int'(S1 === 1'b1) + int'(S2 === 1'b1) > 1) violations++;
    if (pd_high_time > 1 && !outputs_off()) violations++;
  end

  // Count edges until a signal reaches a level
  task automatic edges_until_en(output int edges);
    edges = 0;
    while (EN !== 1'b1 && edges < EDGE_LIMIT) begin
      next_edge();
      edges++;
    end
  endtask

  task automatic edges_until_rst_low(output int edges);
    edges = 0;
    while (RST !== 1'b0 && edges < EDGE_LIMIT) begin
      next_edge();
      edges++;
    end
  endtask

  task automatic edges_until_ready(output int edges);
    edges = 0;
    while (READY !== 1'b1 && edges < EDGE_LIMIT) begin
      next_edge();
      edges++;
    end
  endtask

  // Check the wake-up sequence that follows a falling PD
  task automatic check_sequence(input string label);
    int edges;
    edges_until_en(edges);

    // A release in the high CLK phase passes a short gated pulse that races the
    // reset's removal, so the first synchroniser stage may count it or not.
    if (released_in_high)
      check($sformatf("%s: EN rises %0d or %0d edges after PD falls in CLK high (got %0d)",
                      label, SYNC_EDGES - 1, SYNC_EDGES, edges),
            edges == SYNC_EDGES - 1 || edges == SYNC_EDGES);
    else
      check($sformatf("%s: EN rises %0d edges after PD falls in CLK low (got %0d)",
                      label, SYNC_EDGES, edges),
            edges == SYNC_EDGES);
    check($sformatf("%s: RST high and READY low as EN rises", label),
          RST === 1'b1 && READY === 1'b0 && ENB === 1'b0);

    edges_until_rst_low(edges);
    check($sformatf("%s: RST held for %0d cycles of WAKE (got %0d)", label, RESET_CYCLES, edges),
          edges == RESET_CYCLES);
    check($sformatf("%s: EN high and READY low as RST falls", label),
          READY === 1'b0 && EN === 1'b1);

    edges_until_ready(edges);
    check($sformatf("%s: READY %0d cycles after RST falls (got %0d)", label, SETTLE_CYCLES, edges),
          edges == SETTLE_CYCLES);
  endtask

  // Release PD in the low CLK phase and check the sequence
  task automatic wake_up(input string label);
    mid_low();
    PD = 1'b0;
    check_sequence(label);
  endtask

  // Release PD and run a number of cycles into WAKE
  task automatic wake_up_partial(input int cycles);
    int edges;
    mid_low();
    PD = 1'b0;
    edges_until_en(edges);
    repeat (cycles) next_edge();
  endtask

  // Assert PD and check that the outputs turn OFF at once
  task automatic power_down(input string label);
    PD = 1'b1;
    #0.5;
    check($sformatf("%s: outputs OFF 0.5 ns after PD rises", label), outputs_off());
  endtask

  // Pulse PD and check that the outputs turn OFF at once
  task automatic pulse_pd(input string label, input real width);
    power_down(label);
    #(width - 0.5);
    PD = 1'b0;
  endtask

  // Check that the gated clock stays low while PD is high
  task automatic check_clock_stopped(input string label, input int edges);
    int gated_edges;
    gated_edges = 0;
    fork
      begin
        repeat (edges) next_edge();
      end
      begin
        forever begin
          @(posedge dut.clock_gate.X);
          gated_edges++;
        end
      end
    join_any
    disable fork;
    check($sformatf("%s: no gated clock edge in %0d CLK cycles", label, edges),
          gated_edges == 0 && dut.clock_gate.X === 1'b0);
  endtask

  // Set a code and check the switch gates after the agreement delay
  task automatic apply_code(input logic [1:0] code);
    mid_low();
    {G1, G0} = code;
    repeat (CODE_EDGES) next_edge();
    check($sformatf("code %0d gives S2 S1 S0 = %03b within %0d edges (got %b%b%b)", code,
                    decode(code), CODE_EDGES, S2, S1, S0), {S2, S1, S0} === decode(code));
  endtask

  // Check a code change across a clock edge
  task automatic skewed_change(input logic [1:0] from_code, input logic [1:0] to_code,
                               input bit g1_first);
    logic [2:0] seen;
    bit wrong;
    apply_code(from_code);
    skew_code(to_code, g1_first);
    wrong = 1'b0;
    repeat (8) begin
      next_edge();
      seen = {S2, S1, S0};
      if (seen !== decode(from_code) && seen !== decode(to_code)) wrong = 1'b1;
    end
    check($sformatf("code %0d to %0d with %s first: no other code on S, ends at %03b", from_code,
                    to_code, g1_first ? "G1" : "G0", decode(to_code)),
          !wrong && seen === decode(to_code));
  endtask

  initial begin
    int edges;
    bit steady;

    $display("dawva_ctrl_tb: start");
    {G1, G0} = 2'd1;

    // Assert PD after time zero so that the reset is an event
    #5;
    PD = 1'b1;

    // Power-down
    $display("power-down with CLK running");
    repeat (3) next_edge();
    check("outputs OFF while PD is high", outputs_off());
    check_clock_stopped("power-down", 10);

    // First wake-up
    $display("wake-up from power-down");
    wake_up("first wake-up");
    steady = 1'b1;
    repeat (100) begin
      next_edge();
      if (READY !== 1'b1 || EN !== 1'b1 || RST !== 1'b0) steady = 1'b0;
    end
    check("READY and EN high and RST low for 100 cycles", steady);

    // Power-down from READY
    $display("power-down from READY");
    mid_low();
    power_down("power-down in READY");
    check_clock_stopped("power-down after READY", 5);
    wake_up("second wake-up");

    // PD pulse during WAKE
    $display("PD pulse during WAKE");
    power_down("power-down in READY");
    wake_up_partial(30);
    mid_low();
    pulse_pd("10 ns pulse 30 cycles into WAKE", 10.0);
    check_sequence("after a pulse in WAKE");

    // PD pulse shorter than a clock phase
    $display("short PD pulse during WAKE");
    power_down("power-down in READY");
    wake_up_partial(10);
    next_edge();
    #10;
    pulse_pd("2 ns pulse while CLK is high", 2.0);
    check_sequence("after a short pulse in WAKE");

    // PD pulse during SETTLE
    $display("PD pulse during SETTLE");
    power_down("power-down in READY");
    mid_low();
    PD = 1'b0;
    edges_until_rst_low(edges);
    next_edge();
    check("SETTLE has EN high, RST low and READY low",
          RST === 1'b0 && READY === 1'b0 && EN === 1'b1);
    mid_low();
    pulse_pd("10 ns pulse during SETTLE", 10.0);
    check_sequence("after a pulse in SETTLE");

    // PD pulse across clock edges in READY
    $display("PD pulse in READY");
    next_edge();
    #10;
    pulse_pd("pulse across two edges in READY", 2 * CLOCK_PERIOD);
    check_sequence("after a pulse in READY");

    // Gain codes
    $display("gain codes");
    for (int code = 0; code < 4; code++) apply_code(2'(code));
    apply_code(2'd1);

    // Code changes across a clock edge
    $display("code changes across a clock edge");
    skewed_changes();

    // Switch gates in power-down
    $display("switch gates in power-down");
    apply_code(2'd0);
    mid_low();
    PD = 1'b1;
    #1;
    check("S0 low at once when PD rises", {S2, S1, S0} === 3'b000);
    G1 = 1'b1;
    G0 = 1'b0;
    repeat (5) next_edge();
    check("S2 stays low in power-down after a code change", {S2, S1, S0} === 3'b000);

    // Invariants
    check($sformatf("output invariants held at %0d samples (%0d violations)", samples, violations),
          violations == 0);

    $display("RESULT dawva_ctrl_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(CLOCK_PERIOD * 20000);
    $display("dawva_ctrl_tb: time limit reached");
    $finish;
  end

endmodule
