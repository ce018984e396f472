// MIYOR low-noise amplifier model

`timescale 1ps / 1ps

module miyor_lna #(
  parameter real GAIN = 1.0,          // a1: volts at RFOUT's 50 ohm load per volt of incident wave at RFIN
  parameter real CUBIC = 0.0,         // a3, per V^2
  parameter real NOISE_FIGURE_DB = 0.0,
  parameter real OFF_GAIN = 0.0,      // |S21| with EN low, V/V
  parameter real BANDWIDTH_HZ = 20e9, // half the rate at which rfin is updated
  parameter int unsigned SEED = 1
) (
  input  real  rfin,
  input  logic en,
  output real  rfout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real SOURCE_OHM = 50.0;
  localparam real PI = 3.14159265358979;

  // added noise at the matched pin
  localparam real NOISE_FACTOR = 10.0 ** (NOISE_FIGURE_DB / 10.0);
  localparam real NOISE_SIGMA = $sqrt(BOLTZMANN * T0 * SOURCE_OHM * (NOISE_FACTOR - 1.0) * BANDWIDTH_HZ);

  // peak of the cubic, held beyond it
  localparam bit CLIPS = GAIN * CUBIC < 0.0;
  localparam real PEAK_IN = $sqrt(CLIPS ? -GAIN / (3.0 * CUBIC) : 0.0);
  localparam real PEAK_OUT = 2.0 / 3.0 * GAIN * PEAK_IN;

  // xorshift32, which never leaves or reaches zero
  function automatic bit [31:0] xorshift(input bit [31:0] value);
    bit [31:0] next;
    next = value ^ (value << 13);
    next = next ^ (next >> 17);
    next = next ^ (next << 5);
    return next;
  endfunction

  // uniform in (0, 1) from the upper 24 bits
  function automatic real uniform(input bit [23:0] bits);
    return (real'(bits) + 0.5) / 16777216.0;
  endfunction

  localparam bit [31:0] SEED_STATE = (SEED == 0) ? 32'h2545f491 : SEED;

  bit [31:0] state;
  real first;
  real second;
  real noise;
  real x;

  initial begin
    if (NOISE_FIGURE_DB < 0.0) $fatal(1, "miyor_lna: NOISE_FIGURE_DB = %f is below 0 dB", NOISE_FIGURE_DB);
  end

  always @(rfin, en) begin
    // Seed on the first event. A 2-state zero marks the unseeded generator,
    // because xorshift32 never returns to zero.
    if (state == 0) state = SEED_STATE;

    // draw one Gaussian sample by Box-Muller
    state = xorshift(state);
    first = uniform(state[31:8]);
    state = xorshift(state);
    second = uniform(state[31:8]);
    noise = NOISE_SIGMA * $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);

    if (en) begin
      x = rfin + noise;
      if (CLIPS && (x > PEAK_IN || x < -PEAK_IN))
        rfout = (x > 0.0) ? PEAK_OUT : -PEAK_OUT;
      else
        rfout = GAIN * x + CUBIC * x * x * x;
    end else begin
      rfout = OFF_GAIN * rfin;
    end
  end

endmodule
