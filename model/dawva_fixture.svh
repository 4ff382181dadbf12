// DAWVA model testbench fixture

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
  parameter real NOISE_DENSITY = 0.0;
  parameter int NOISE_SEED = 1;
  parameter real SETTLE_S = 60e-9;

  // Tone
  parameter real TONE_HZ = 1e6;
  parameter real TONE_AMPLITUDE = 0.075;
  parameter real INPUT_COMMON_MODE = 0.65;
  parameter real OUTPUT_COMMON_MODE = 0.55;
  parameter real SETTLE_NS = 1000.0;

  localparam real PI = 3.14159265358979;
  localparam real CLOCK_PERIOD = 50.0;
  localparam real STEP_NS = 1.0;
  localparam real READY_LIMIT_NS = 10000.0;

  real INP, INN, VOCM, OUTP, OUTN;
  logic G1, G0, PD, CLK = 1'b0, READY;

  string record_path;
  int record;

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

  // Wait for READY, with a limit
  task automatic wait_ready(input int code);
    fork
      wait (READY === 1'b1);
      #(READY_LIMIT_NS);
    join_any
    disable fork;
    if (READY !== 1'b1) $fatal(1, "READY did not rise within %g ns at code %0d", READY_LIMIT_NS, code);
    $display("code %0d, READY at %0.1f ns", code, $realtime);
  endtask
