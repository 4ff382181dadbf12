// Tone testbench of the DAWVA model

`timescale 1ns / 1ps

module dawva_tone_tb;

  // Model parameters, given by the caller
  parameter real GAIN_0 = 1.0;
  parameter real GAIN_1 = 1.585;
  parameter real GAIN_2 = 2.512;
  parameter real GAIN_3 = 3.981;
  parameter real POLE_HZ_0 = 20e6;
  parameter real POLE_HZ_1 = 15e6;
  parameter real POLE_HZ_2 = 10e6;
  parameter real POLE_HZ_3 = 6.5e6;
  parameter real A3 = 0.0;
  parameter real NOISE_DENSITY = 70e-9;
  parameter int NOISE_SEED = 1;
  parameter real SETTLE_S = 60e-9;

  // Tone and record
  parameter int CODE = 3;
  parameter real TONE_HZ = 1e6;
  parameter real TONE_AMPLITUDE = 0.0375;
  parameter real INPUT_COMMON_MODE = 0.65;
  parameter real OUTPUT_COMMON_MODE = 0.55;
  parameter real SETTLE_NS = 1000.0;
  parameter int RECORD_CYCLES = 4;

  localparam real PI = 3.14159265358979;
  localparam real CLOCK_PERIOD = 50.0;
  localparam real STEP_NS = 1.0;
  localparam real READY_LIMIT_NS = 10000.0;

  real INP, INN, VOCM, OUTP, OUTN;
  logic G1, G0, PD, CLK = 1'b0, READY;

  string record_path;
  int record;
  real record_end;

  dawva #(
      .GAIN_0(GAIN_0), .GAIN_1(GAIN_1), .GAIN_2(GAIN_2), .GAIN_3(GAIN_3),
      .POLE_HZ_0(POLE_HZ_0), .POLE_HZ_1(POLE_HZ_1), .POLE_HZ_2(POLE_HZ_2), .POLE_HZ_3(POLE_HZ_3),
      .A3(A3), .NOISE_DENSITY(NOISE_DENSITY), .NOISE_SEED(NOISE_SEED), .SETTLE_S(SETTLE_S),
      .STEP_NS(STEP_NS)
  ) dut (
      .INP(INP), .INN(INN), .VOCM(VOCM), .OUTP(OUTP), .OUTN(OUTN),
      .G1(G1), .G0(G0), .PD(PD), .CLK(CLK), .READY(READY)
  );

  always #(CLOCK_PERIOD / 2) CLK = ~CLK;

  // Drive the tone, half on each input
  always #(STEP_NS) begin
    INP = INPUT_COMMON_MODE + TONE_AMPLITUDE / 2.0 * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
    INN = INPUT_COMMON_MODE - TONE_AMPLITUDE / 2.0 * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
  end

  initial begin
    if (!$value$plusargs("record=%s", record_path)) begin
      $fatal(1, "dawva_tone_tb: no +record=PATH given");
    end
    $display("dawva_tone_tb: code %0d, %g Hz, %g V peak differential", CODE, TONE_HZ,
             TONE_AMPLITUDE);

    // Wake the model with the code set
    VOCM = OUTPUT_COMMON_MODE;
    {G1, G0} = 2'(CODE);
    PD = 1'b1;
    #(2 * CLOCK_PERIOD + 10.0);
    PD = 1'b0;
    fork
      wait (READY === 1'b1);
      #(READY_LIMIT_NS);
    join_any
    disable fork;
    if (READY !== 1'b1) begin
      $fatal(1, "dawva_tone_tb: READY did not rise within %g ns", READY_LIMIT_NS);
    end
    $display("dawva_tone_tb: READY at %0.1f ns", $realtime);

    // Settle, then write whole cycles of the differential output
    #(SETTLE_NS);
    record = $fopen(record_path, "w");
    if (record == 0) begin
      $fatal(1, "dawva_tone_tb: cannot write %s", record_path);
    end
    $fdisplay(record, "time vout");
    record_end = $realtime + RECORD_CYCLES * 1e9 / TONE_HZ + STEP_NS / 2.0;
    while ($realtime < record_end) begin
      #(STEP_NS);
      $fdisplay(record, "%.12e %.12e", $realtime * 1e-9, OUTP - OUTN);
    end
    $fclose(record);
    $display("dawva_tone_tb: wrote %0d cycles to %s", RECORD_CYCLES, record_path);
    $finish;
  end

endmodule
