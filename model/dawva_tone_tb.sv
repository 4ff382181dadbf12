// Tone testbench of the DAWVA model

`timescale 1ns / 1ps

module dawva_tone_tb;

  `include "dawva_fixture.svh"

  // Record
  parameter int CODE = 3;
  parameter int RECORD_CYCLES = 4;

  real record_end;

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
    wait_ready(CODE);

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
