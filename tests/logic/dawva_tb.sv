// Self-checking testbench for the DAWVA model

`timescale 1ns / 1ps

module dawva_tb;

  `include "bench_common.svh"

  localparam real STEP_NS = 1.0;
  localparam int NOISE_SEED = 1;
  localparam int RELEASE_EDGES = SYNC_EDGES + RESET_CYCLES;
  localparam int READY_EDGES = RELEASE_EDGES + SETTLE_CYCLES;

  // Pins
  localparam real INPUT_COMMON_MODE = 0.65;
  localparam real INPUT_DIFFERENTIAL = 0.020;
  localparam real OUTPUT_COMMON_MODE = 0.55;

  // An output held at VOCM is exact in the model, so the tolerance only
  // absorbs rounding.
  localparam real VOCM_TOLERANCE = 1e-6;

  // Code levels
  localparam real LEVEL_WAIT_NS = 1000.0;
  localparam int LEVEL_STEPS = 2000;
  localparam real GAIN_TOLERANCE = 0.01;

  // Code changes
  // A wrong code is held by the switch-gate flip-flops for a whole CLK
  // period, so the output settles near that code's level for most of it,
  // while a direct change crosses another code's level in a few steps. The
  // dwell limit of 12 steps lies between the two. The range margin is about
  // five times the output noise at 12 dB.
  localparam int CHANGE_STEPS = 600;
  localparam int AVERAGE_STEPS = 200;
  localparam real RANGE_MARGIN = 5e-3;
  localparam real DWELL_BAND = 4e-3;
  localparam int DWELL_LIMIT = 12;

  // Settling at READY
  // At 12 dB the output noise is about 0.9 mV rms against a 1% band of
  // 0.8 mV, so a single sample at READY cannot be judged. The check takes
  // the output at READY less its final value (the mean of FINAL_STEPS steps
  // after FINAL_WAIT_NS) over WAKE_UPS wake-ups, and the mean difference must
  // lie inside the band by SETTLE_SIGMAS standard errors. The noise thus
  // narrows the band that the mean must meet instead of widening it.
  localparam real SETTLE_BAND = 0.01;
  localparam int WAKE_UPS = 128;
  localparam real FINAL_WAIT_NS = 2000.0;
  localparam int FINAL_STEPS = 1000;
  localparam real SETTLE_SIGMAS = 4.0;

  real INP = INPUT_COMMON_MODE + INPUT_DIFFERENTIAL / 2.0;
  real INN = INPUT_COMMON_MODE - INPUT_DIFFERENTIAL / 2.0;
  real VOCM = OUTPUT_COMMON_MODE;
  real OUTP, OUTN;
  wire  READY;

  int held_samples = 0;
  int held_violations = 0;
  int ready_violations = 0;
  int pd_high_steps = 0;
  int rst_high_steps = 0;
  real level[4];
  real ready_output;

  dawva #(
      .NOISE_SEED(NOISE_SEED),
      .STEP_NS(STEP_NS)
  ) dut (.*);

  // Run CLK a quarter step off the model's steps
  // The model steps on whole nanoseconds, and an edge at the same time would
  // race the step.
  initial begin
    #(STEP_NS / 4);
    forever #(CLOCK_PERIOD / 2) CLK = ~CLK;
  end

  // Capture the output as READY rises
  always @(posedge READY) ready_output = OUTP - OUTN;

  function automatic bit at_vocm();
    return $abs(OUTP - VOCM) <= VOCM_TOLERANCE && $abs(OUTN - VOCM) <= VOCM_TOLERANCE;
  endfunction

  function automatic string millivolts(input real volts);
    return $sformatf("%0.3f mV", volts * 1e3);
  endfunction

  // Check the output and READY halfway between model steps
  // PD and RST must each have been high at the previous sample too, so that
  // the model has stepped once since they rose.
  initial begin
    #(STEP_NS / 2);
    forever begin
      pd_high_steps = PD === 1'b1 ? pd_high_steps + 1 : 0;
      rst_high_steps = dut.RST === 1'b1 ? rst_high_steps + 1 : 0;
      if (pd_high_steps > 1 || rst_high_steps > 1) begin
        held_samples++;
        if (!at_vocm()) held_violations++;
      end
      if (pd_high_steps > 1 && READY !== 1'b0) ready_violations++;
      #(STEP_NS);
    end
  end

  // Average the differential output over a number of steps
  task automatic average_output(input int steps, output real mean);
    real sum;
    sum = 0.0;
    repeat (steps) begin
      #(STEP_NS);
      sum += OUTP - OUTN;
    end
    mean = sum / steps;
  endtask

  // Find the code whose level is nearest a voltage
  function automatic int nearest_code(input real volts);
    int nearest;
    nearest = 0;
    for (int code = 1; code < 4; code++)
      if ($abs(volts - level[code]) < $abs(volts - level[nearest])) nearest = code;
    return nearest;
  endfunction

  // Count edges after PD falls until READY rises
  // The edge after which the output first leaves VOCM is the release of RST.
  task automatic count_wake_up(output int ready_edges, output int release_edges);
    ready_edges = 0;
    release_edges = 0;
    while (READY !== 1'b1 && ready_edges < EDGE_LIMIT) begin
      next_edge();
      ready_edges++;
      if (release_edges == 0 && !at_vocm()) release_edges = ready_edges;
    end
  endtask

  // Check the wake-up sequence that follows a falling PD
  task automatic check_sequence(input string label);
    int ready_edges, release_edges;
    count_wake_up(ready_edges, release_edges);
    check($sformatf("%s: output leaves VOCM %0d edges after PD falls (got %0d)", label,
                    RELEASE_EDGES, release_edges), release_edges == RELEASE_EDGES);
    check($sformatf("%s: READY %0d edges after PD falls (got %0d)", label, READY_EDGES,
                    ready_edges), ready_edges == READY_EDGES);
  endtask

  // Release PD in the low CLK phase
  task automatic release_pd();
    mid_low();
    PD = 1'b0;
  endtask

  // Assert PD and check that the output returns to VOCM within one step
  task automatic power_down(input string label);
    PD = 1'b1;
    #(STEP_NS);
    check($sformatf("%s: output at VOCM and READY low one step after PD rises", label),
          at_vocm() && READY === 1'b0);
  endtask

  // Pulse PD and check the output
  task automatic pulse_pd(input string label, input real width);
    power_down(label);
    #(width - STEP_NS);
    PD = 1'b0;
  endtask

  // Set a code and wait for the output to settle
  task automatic set_code(input logic [1:0] code);
    mid_low();
    {G1, G0} = code;
    #(LEVEL_WAIT_NS);
  endtask

  // Measure the output level of each code
  // The third-order term takes 0.015% off a 20 mV input and is left out.
  task automatic measure_levels();
    real gain[4] = '{dut.GAIN_0, dut.GAIN_1, dut.GAIN_2, dut.GAIN_3};
    real mean, expected;
    for (int code = 0; code < 4; code++) begin
      set_code(2'(code));
      average_output(LEVEL_STEPS, mean);
      level[code] = mean;
      expected = gain[code] * INPUT_DIFFERENTIAL;
      check($sformatf("code %0d gives %s, within %0.0f%% of %0.4f x %s", code,
                      millivolts(level[code]), GAIN_TOLERANCE * 100, gain[code],
                      millivolts(INPUT_DIFFERENTIAL)),
            $abs(level[code] - expected) <= GAIN_TOLERANCE * expected);
    end
  endtask

  // Check a code change across a clock edge
  // The output must stay between the two levels and never dwell at another
  // code's level.
  task automatic skewed_change(input logic [1:0] from_code, input logic [1:0] to_code,
                               input bit g1_first);
    real start, finish, volts, low, high;
    int outside, longest;
    int run[4];
    set_code(from_code);
    average_output(AVERAGE_STEPS, start);

    skew_code(to_code, g1_first);

    // Follow the output through the change
    low = level[from_code] < level[to_code] ? level[from_code] : level[to_code];
    high = level[from_code] < level[to_code] ? level[to_code] : level[from_code];
    outside = 0;
    longest = 0;
    for (int code = 0; code < 4; code++) run[code] = 0;
    repeat (CHANGE_STEPS) begin
      #(STEP_NS);
      volts = OUTP - OUTN;
      if (volts < low - RANGE_MARGIN || volts > high + RANGE_MARGIN) outside++;
      for (int code = 0; code < 4; code++) begin
        if (code == from_code || code == to_code) continue;
        run[code] = $abs(volts - level[code]) < DWELL_BAND ? run[code] + 1 : 0;
        if (run[code] > longest) longest = run[code];
      end
    end
    average_output(AVERAGE_STEPS, finish);

    check($sformatf({"code %0d to %0d with %s first: from %s to %s, ",
                     "%0d steps out of range, %0d ns at another level"}, from_code, to_code,
                    g1_first ? "G1" : "G0", millivolts(start), millivolts(finish), outside,
                    longest),
          nearest_code(start) == from_code && nearest_code(finish) == to_code && outside == 0 &&
              longest < DWELL_LIMIT);
  endtask

  // Check the output at READY against its final value over many wake-ups
  task automatic check_settling();
    int ready_edges, release_edges, wrong_counts;
    real final_value, difference, sum_final, sum_difference, sum_square;
    real mean, deviation, error, band;
    wrong_counts = 0;
    sum_final = 0.0;
    sum_difference = 0.0;
    sum_square = 0.0;
    repeat (WAKE_UPS) begin
      PD = 1'b1;
      ready_output = 0.0;
      repeat (2) next_edge();
      release_pd();
      count_wake_up(ready_edges, release_edges);
      if (ready_edges != READY_EDGES || release_edges != RELEASE_EDGES) wrong_counts++;
      #(FINAL_WAIT_NS);
      average_output(FINAL_STEPS, final_value);
      difference = ready_output - final_value;
      sum_final += final_value;
      sum_difference += difference;
      sum_square += difference * difference;
    end

    mean = sum_difference / WAKE_UPS;
    deviation = $sqrt((sum_square - WAKE_UPS * mean * mean) / (WAKE_UPS - 1));
    error = deviation / $sqrt(WAKE_UPS);
    band = SETTLE_BAND * $abs(sum_final / WAKE_UPS);
    check($sformatf("%0d wake-ups: RST released after %0d and READY after %0d edges in each",
                    WAKE_UPS, RELEASE_EDGES, READY_EDGES), wrong_counts == 0);
    check($sformatf({"output at READY within 1%% of final: mean difference %s, ",
                     "standard error %s, band %s"}, millivolts(mean), millivolts(error),
                    millivolts(band)),
          $abs(mean) + SETTLE_SIGMAS * error <= band);
  endtask

  initial begin
    bit steady;

    $display("dawva_tb: start, noise %0.2f nV/rtHz with seed %0d", dut.NOISE_DENSITY * 1e9,
             NOISE_SEED);
    {G1, G0} = 2'd3;

    // Assert PD after time zero so that the reset is an event
    #5;
    PD = 1'b1;

    // Power-down
    $display("power-down with CLK running");
    repeat (3) next_edge();
    check("output at VOCM and READY low while PD is high", at_vocm() && READY === 1'b0);

    // First wake-up
    $display("wake-up from power-down");
    release_pd();
    check_sequence("first wake-up");
    steady = 1'b1;
    repeat (100) begin
      next_edge();
      if (READY !== 1'b1 || at_vocm()) steady = 1'b0;
    end
    check("READY high and output off VOCM for 100 cycles", steady);

    // Code levels
    $display("output level of each code");
    measure_levels();

    // Code changes across a clock edge
    $display("code changes across a clock edge");
    skewed_changes();

    // Settling at READY
    $display("settling at READY at code 3 over %0d wake-ups", WAKE_UPS);
    set_code(2'd3);
    check_settling();

    // PD pulse during WAKE
    $display("PD pulse during WAKE");
    mid_low();
    power_down("power-down in READY");
    release_pd();
    repeat (SYNC_EDGES + 30) next_edge();
    mid_low();
    pulse_pd("10 ns pulse 30 cycles into WAKE", 10.0);
    check_sequence("after a pulse in WAKE");

    // PD pulse during SETTLE
    $display("PD pulse during SETTLE");
    mid_low();
    power_down("power-down in READY");
    release_pd();
    repeat (RELEASE_EDGES + 1) next_edge();
    check("SETTLE has the output off VOCM and READY low", !at_vocm() && READY === 1'b0);
    mid_low();
    pulse_pd("10 ns pulse during SETTLE", 10.0);
    check_sequence("after a pulse in SETTLE");

    // PD pulse across clock edges in READY
    $display("PD pulse in READY");
    repeat (20) next_edge();
    mid_low();
    pulse_pd("pulse across two edges in READY", 2 * CLOCK_PERIOD);
    check_sequence("after a pulse in READY");

    // Invariants
    check($sformatf("output at VOCM in all %0d samples with PD or RST high (%0d violations)",
                    held_samples, held_violations), held_samples > 0 && held_violations == 0);
    check($sformatf("READY low in every sample with PD high (%0d violations)", ready_violations),
          ready_violations == 0);

    $display("RESULT dawva_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(CLOCK_PERIOD * 100000);
    $display("dawva_tb: time limit reached");
    $finish;
  end

endmodule
