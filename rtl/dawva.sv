// DAWVA real-number model

`timescale 1ns / 1ps

// The defaults are the model bench's fit at tt to the circuits of commit
// fbc08a8. The model bench passes each corner's own fit.
module dawva #(
    // Differential gain of each code at low frequency, in V/V
    parameter real GAIN_0 = 0.98855,
    parameter real GAIN_1 = 1.5732,
    parameter real GAIN_2 = 2.5067,
    parameter real GAIN_3 = 4.0120,

    // Dominant pole of each code
    parameter real POLE_HZ_0 = 20.23e6,
    parameter real POLE_HZ_1 = 15.03e6,
    parameter real POLE_HZ_2 = 10.30e6,
    parameter real POLE_HZ_3 = 6.544e6,

    // Third-order coefficient of the input, in 1/V^2
    parameter real A3 = 0.3648,

    // Input-referred white noise density, in V/rtHz
    parameter real NOISE_DENSITY = 72.25e-9,
    parameter int NOISE_SEED = 1,

    // Output settling to 1% after reset is released, in seconds
    parameter real SETTLE_S = 109.2e-9,

    // Fixed time step of the analog path, in ns
    parameter real STEP_NS = 1.0
) (
    input  real  INP,
    input  real  INN,
    input  real  VOCM,
    output real  OUTP,
    output real  OUTN,
    input  logic G1,
    input  logic G0,
    input  logic PD,
    input  logic CLK,
    output logic READY
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_NS * 1e-9;

  logic EN, ENB, RST, S0, S1, S2;

  real gain[4] = '{GAIN_0, GAIN_1, GAIN_2, GAIN_3};
  real pole_hz[4] = '{POLE_HZ_0, POLE_HZ_1, POLE_HZ_2, POLE_HZ_3};
  real pole_step[4];
  real noise_sigma;
  real recovery_step;
  int seed = NOISE_SEED;

  real x, u, y, w;
  int code;

  // Sequencer, gain decoder and clock gate
  dawva_ctrl control (.*);

  // Draw a unit normal sample by Box-Muller
  function automatic real unit_normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Discretise the poles and the noise for the fixed step
  // A white density e sampled every STEP_S has a variance of e^2 / (2 STEP_S).
  // The reset recovery is first order and reaches 1% of final at SETTLE_S,
  // so its time constant is SETTLE_S / ln(100).
  initial begin
    for (int i = 0; i < 4; i++) pole_step[i] = 1.0 - $exp(-2.0 * PI * pole_hz[i] * STEP_S);
    noise_sigma = NOISE_DENSITY / $sqrt(2.0 * STEP_S);
    recovery_step = 1.0 - $exp(-STEP_S * $ln(100.0) / SETTLE_S);
    y = 0.0;
    w = 0.0;
  end

  // Take the code from the switch gates
  always_comb begin
    if (S0) code = 0;
    else if (S1) code = 1;
    else if (S2) code = 2;
    else code = 3;
  end

  // Step the analog path
  // out = w * H(s) * G[code] * (x - A3 x^3), with H the dominant pole and
  // w the recovery from reset. The amplifier is off while EN is low, and
  // reset holds the output at VOCM.
  always #(STEP_NS) begin
    x = INP - INN + noise_sigma * unit_normal();
    u = gain[code] * (x - A3 * x * x * x);
    if (EN !== 1'b1) y = 0.0;
    else y = y + pole_step[code] * (u - y);
    if (EN !== 1'b1 || RST !== 1'b0) w = 0.0;
    else w = w + recovery_step * (1.0 - w);
  end

  // Drive the outputs around VOCM
  // They follow VOCM at once, so they sit at VOCM from time zero.
  always_comb begin
    OUTP = VOCM + w * y / 2.0;
    OUTN = VOCM - w * y / 2.0;
  end

endmodule
