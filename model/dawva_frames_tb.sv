// Gain-change testbench of the DAWVA model

`timescale 1ns / 1ps

module dawva_frames_tb;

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

  // Tone and frames
  parameter real TONE_HZ = 1e6;
  parameter real TONE_AMPLITUDE = 0.075;
  parameter real INPUT_COMMON_MODE = 0.65;
  parameter real OUTPUT_COMMON_MODE = 0.55;
  parameter real SETTLE_NS = 1000.0;
  parameter int FRAME_CYCLES = 8;
  parameter int POWER_DOWN_CLOCKS = 4;

  // Codes of the frames, and the pulse and change inside the last one
  localparam int FRAMES = 5;
  localparam logic [2 * FRAMES - 1:0] FRAME_CODES = {2'd3, 2'd0, 2'd1, 2'd2, 2'd3};
  localparam int PULSE_CODE = 0;
  localparam int CHANGE_CODE = 1;

  localparam real PI = 3.14159265358979;
  localparam real CLOCK_PERIOD = 50.0;
  localparam real STEP_NS = 1.0;
  localparam real READY_LIMIT_NS = 10000.0;

  // Pins move this long after a rising CLK edge, well clear of the next one
  localparam real PIN_DELAY_NS = 10.0;

  real INP, INN, VOCM, OUTP, OUTN;
  logic G1, G0, PD, CLK = 1'b0, READY;

  string record_path;
  int record;
  bit recording = 1'b0;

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

  // Write every step, half a step after the model's update
  // Sampling between the steps keeps CLK edges and output updates out of
  // a race with the record.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      if (recording) begin
        $fdisplay(record, "%.12e %.12e %.12e %0d %0d %0d %0d %0d", $realtime * 1e-9, INP - INN,
                  OUTP - OUTN, {G1, G0}, dut.code, CLK, PD, READY);
      end
      #(STEP_NS);
    end
  end

  // Set the pins a fixed delay after a rising CLK edge
  task automatic set_pins(input int code);
    @(posedge CLK);
    #(PIN_DELAY_NS);
    {G1, G0} = 2'(code);
  endtask

  // Wait for READY, then hold a frame of tone
  task automatic run_frame(input int code);
    fork
      wait (READY === 1'b1);
      #(READY_LIMIT_NS);
    join_any
    disable fork;
    if (READY !== 1'b1) begin
      $fatal(1, "dawva_frames_tb: READY did not rise within %g ns at code %0d", READY_LIMIT_NS,
             code);
    end
    $display("dawva_frames_tb: code %0d, READY at %0.1f ns", code, $realtime);
    #(SETTLE_NS + FRAME_CYCLES * 1e9 / TONE_HZ);
  endtask

  // Power down, set the next code and wake
  task automatic next_frame(input int code);
    PD = 1'b1;
    set_pins(code);
    #(POWER_DOWN_CLOCKS * CLOCK_PERIOD);
    PD = 1'b0;
    run_frame(code);
  endtask

  // Take one frame's code, first frame leftmost
  function automatic int frame_code(input int frame);
    return int'(FRAME_CODES[2 * (FRAMES - 1 - frame) +: 2]);
  endfunction

  initial begin
    if (!$value$plusargs("record=%s", record_path)) begin
      $fatal(1, "dawva_frames_tb: no +record=PATH given");
    end
    record = $fopen(record_path, "w");
    if (record == 0) begin
      $fatal(1, "dawva_frames_tb: cannot write %s", record_path);
    end
    $fdisplay(record, "time vin vout pins code clk pd ready");

    // Start in power-down
    VOCM = OUTPUT_COMMON_MODE;
    {G1, G0} = 2'(frame_code(0));
    PD = 1'b1;
    recording = 1'b1;
    #(POWER_DOWN_CLOCKS * CLOCK_PERIOD);
    PD = 1'b0;
    run_frame(frame_code(0));

    // Change the code between frames
    for (int frame = 1; frame < FRAMES; frame++) next_frame(frame_code(frame));

    // Pulse the pins for one clock period, so that one rising edge samples it
    set_pins(PULSE_CODE);
    $display("dawva_frames_tb: code %0d for one clock at %0.1f ns", PULSE_CODE, $realtime);
    #(CLOCK_PERIOD);
    {G1, G0} = 2'(frame_code(FRAMES - 1));
    #(SETTLE_NS + FRAME_CYCLES * 1e9 / TONE_HZ);

    // Change the code inside the frame and hold it past one more frame
    set_pins(CHANGE_CODE);
    $display("dawva_frames_tb: code %0d inside the frame at %0.1f ns", CHANGE_CODE, $realtime);
    #(2.0 * SETTLE_NS + FRAME_CYCLES * 1e9 / TONE_HZ);

    recording = 1'b0;
    $fclose(record);
    $display("dawva_frames_tb: wrote %s", record_path);
    $finish;
  end

endmodule
