// Reset testbench for dawva_ctrl: no unknown output after PD

`timescale 1ns / 10ps

module dawva_ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int WAKE_EDGES = 100;

  logic CLK = 1'b0;
  logic PD;
  logic G1;
  logic G0;
  wire  EN, ENB, RST, READY, S0, S1, S2;

  int checks = 0;
  int unknown_outputs = 0;
  bit [9:0] seen_unknown = '0;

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

`ifdef DAWVA_MODEL
  // Model on the same pins
  real INP = 0.66;
  real INN = 0.64;
  real VOCM = 0.55;
  real OUTP, OUTN;
  wire MODEL_READY;

  dawva model (
      .READY(MODEL_READY),
      .*
  );
`endif

  always #(CLOCK_PERIOD / 2) CLK = ~CLK;

  // Count an output that is unknown
  // Each output that is ever unknown is counted once and reported at its
  // first occurrence.
  task automatic note_unknown(input int index, input string name, input bit unknown,
                              input string value, input string phase);
    if (unknown && !seen_unknown[index]) begin
      seen_unknown[index] = 1'b1;
      unknown_outputs++;
      $display("  UNKNOWN  %s = %s %s (at %0.1f ns)", name, value, phase, $realtime);
    end
  endtask

  // Check every output for x or z
  // A real output has no x or z, so the model's OUTP and OUTN count as
  // unknown when they are not a number.
  task automatic check_known(input string phase);
    logic [6:0] value;
    string names[7] = '{"EN", "ENB", "RST", "READY", "S0", "S1", "S2"};
    value = {S2, S1, S0, READY, RST, ENB, EN};
    checks++;
    for (int i = 0; i < 7; i++)
      note_unknown(i, names[i], value[i] !== 1'b0 && value[i] !== 1'b1,
                   $sformatf("%b", value[i]), phase);
`ifdef DAWVA_MODEL
    note_unknown(7, "READY of the model", MODEL_READY !== 1'b0 && MODEL_READY !== 1'b1,
                 $sformatf("%b", MODEL_READY), phase);
    note_unknown(8, "OUTP of the model", OUTP != OUTP, $sformatf("%g", OUTP), phase);
    note_unknown(9, "OUTN of the model", OUTN != OUTN, $sformatf("%g", OUTN), phase);
`endif
  endtask

  initial begin
`ifdef DAWVA_MODEL
    $display("dawva_ctrl_reset_tb: start, with the model's READY, OUTP and OUTN");
`else
    $display("dawva_ctrl_reset_tb: start, without the model");
`endif

    // Assert PD with the gain pins still unknown
    $display("PD asserted from unknown state, G1 G0 unknown");
    #(CLOCK_PERIOD * 1.3);
    PD = 1'b1;
    #1;
    check_known("1 ns after PD rises");
    repeat (20) begin
      @(posedge CLK);
      #1;
      check_known("in power-down with CLK running");
    end

    // Release PD with a known code
    $display("wake-up after reset");
    @(negedge CLK);
    {G1, G0} = 2'd2;
    #(CLOCK_PERIOD / 4);
    PD = 1'b0;
    repeat (WAKE_EDGES) begin
      @(posedge CLK);
      #1;
      check_known("after PD falls");
      @(negedge CLK);
      #1;
      check_known("after PD falls");
    end

    // Assert PD again from READY
    $display("PD asserted from READY");
    PD = 1'b1;
    #1;
    check_known("1 ns after PD rises from READY");
    {G1, G0} = 2'bxx;
    repeat (5) begin
      @(posedge CLK);
      #1;
      check_known("in power-down with G1 G0 unknown");
    end

    $display("RESULT dawva_ctrl_reset_tb checks=%0d unknown_outputs=%0d", checks, unknown_outputs);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(CLOCK_PERIOD * 2000);
    $display("dawva_ctrl_reset_tb: time limit reached");
    $finish;
  end

endmodule
