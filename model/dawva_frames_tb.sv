// Gain-change testbench of the DAWVA model

`timescale 1ns / 1ps

module dawva_frames_tb;

  `include "dawva_fixture.svh"

  // Frames
  parameter int FRAME_CYCLES = 8;
  parameter int POWER_DOWN_CLOCKS = 4;

  // Codes of the frames, and the pulse and change inside the last one
  localparam int FRAMES = 5;
  localparam logic [2 * FRAMES - 1:0] FRAME_CODES = {2'd3, 2'd0, 2'd1, 2'd2, 2'd3};
  localparam int PULSE_CODE = 0;
  localparam int CHANGE_CODE = 1;

  // Pins move this long after a rising CLK edge, well clear of the next one
  localparam real PIN_DELAY_NS = 10.0;

  bit recording = 1'b0;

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
    wait_ready(code);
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
