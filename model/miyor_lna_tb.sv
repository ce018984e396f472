// MIYOR model testbench

`timescale 1ps / 1ps

module miyor_lna_tb #(
  parameter real GAIN = 6.1,
  parameter real CUBIC = -45.0,
  parameter real NOISE_FIGURE_DB = 1.6,
  parameter real OFF_GAIN = 0.01,
  parameter real TONE_DBM = -40.0,   // available from 50 ohm, each tone
  parameter bit TWO_TONE = 0,
  parameter int unsigned SEED = 1
);

  // 40 GHz sampling and 100 ns records put every tone on a 10 MHz bin
  localparam int SAMPLE_PS = 25;
  localparam int RECORD_LENGTH = 4000;
  localparam real SAMPLE_RATE_HZ = 40e9;
  localparam real BIN_HZ = SAMPLE_RATE_HZ / RECORD_LENGTH;
  localparam int LOW_TONE_BIN = 244;
  localparam int HIGH_TONE_BIN = 245;
  localparam int LOW_PRODUCT_BIN = 2 * LOW_TONE_BIN - HIGH_TONE_BIN;
  localparam int HIGH_PRODUCT_BIN = 2 * HIGH_TONE_BIN - LOW_TONE_BIN;
  localparam int HARMONICS = 9;

  localparam real LOAD_OHM = 50.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real PI = 3.14159265358979;

  // Floor amplitudes at 1e-18 V so that an empty bin prints as a number
  // (-354 dBm) rather than as -inf.
  localparam real FLOOR_V = 1e-18;

  // incident amplitude of each tone
  localparam real TONE_AMPLITUDE = $sqrt(2.0 * LOAD_OHM * 1e-3 * 10.0 ** (TONE_DBM / 10.0));

  real rfin;
  real rfout;
  logic en;
  real input_samples[RECORD_LENGTH];
  real output_samples[RECORD_LENGTH];

  miyor_lna #(
    .GAIN(GAIN),
    .CUBIC(CUBIC),
    .NOISE_FIGURE_DB(NOISE_FIGURE_DB),
    .OFF_GAIN(OFF_GAIN),
    .BANDWIDTH_HZ(SAMPLE_RATE_HZ / 2.0),
    .SEED(SEED)
  ) dut (
    .rfin(rfin),
    .en(en),
    .rfout(rfout)
  );

  // Tone at an exact bin. The phase is reduced modulo the record so that
  // it comes from the sample index alone.
  function automatic real tone(input int bin, input int index);
    return TONE_AMPLITUDE * $cos(2.0 * PI * ((bin * index) % RECORD_LENGTH) / RECORD_LENGTH);
  endfunction

  // Run one record. Each output sample is read one period after its input
  // sample was applied.
  task automatic run_record(input logic enable);
    en = enable;
    for (int index = 0; index < RECORD_LENGTH; index++) begin
      rfin = tone(LOW_TONE_BIN, index) + (TWO_TONE ? tone(HIGH_TONE_BIN, index) : 0.0);
      input_samples[index] = rfin;
      #(SAMPLE_PS);
      output_samples[index] = rfout;
    end
  endtask

  // single-bin DFT, squared amplitude of one bin
  function automatic real bin_power(input bit of_output, input int bin);
    real cosine = 0.0;
    real sine = 0.0;
    real angle;
    real sample;
    for (int index = 0; index < RECORD_LENGTH; index++) begin
      angle = 2.0 * PI * ((bin * index) % RECORD_LENGTH) / RECORD_LENGTH;
      sample = of_output ? output_samples[index] : input_samples[index];
      cosine += sample * $cos(angle);
      sine += sample * $sin(angle);
    end
    return (2.0 * cosine / RECORD_LENGTH) ** 2 + (2.0 * sine / RECORD_LENGTH) ** 2;
  endfunction

  function automatic real amplitude(input bit of_output, input int bin);
    real magnitude;
    magnitude = $sqrt(bin_power(of_output, bin));
    return (magnitude > FLOOR_V) ? magnitude : FLOOR_V;
  endfunction

  function automatic real load_dbm(input int bin);
    return 10.0 * $log10(amplitude(1, bin) ** 2 / (2.0 * LOAD_OHM) / 1e-3);
  endfunction

  // Noise left after the fitted fundamental and its harmonics, referred to
  // the input through a1 and compared with the source's own noise at the
  // matched pin. The harmonics fall on distinct bins of the record, so each
  // fitted tone takes out exactly its own share of the energy.
  function automatic real noise_figure_db();
    real energy = 0.0;
    real added;
    int bin;
    foreach (output_samples[index])
      energy += output_samples[index] ** 2;
    for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
      bin = (harmonic * LOW_TONE_BIN) % RECORD_LENGTH;
      if (bin > RECORD_LENGTH / 2) bin = RECORD_LENGTH - bin;
      energy -= RECORD_LENGTH / 2.0 * bin_power(1, bin);
    end
    added = energy / RECORD_LENGTH / (GAIN * GAIN);
    return 10.0 * $log10(1.0 + added / (BOLTZMANN * T0 * LOAD_OHM * SAMPLE_RATE_HZ / 2.0));
  endfunction

  real crest_in;
  real crest_out;

  initial begin
    rfin = 0.0;
    en = 1'b0;

    if (TWO_TONE) begin
      $display("miyor_lna_tb: two tones at %.2f and %.2f GHz, %.2f dBm each",
               LOW_TONE_BIN * BIN_HZ / 1e9, HIGH_TONE_BIN * BIN_HZ / 1e9, TONE_DBM);
      run_record(1'b1);
      $display("model_p2440_dbm = %.4f", load_dbm(LOW_TONE_BIN));
      $display("model_p2450_dbm = %.4f", load_dbm(HIGH_TONE_BIN));
      $display("model_p2430_dbm = %.4f", load_dbm(LOW_PRODUCT_BIN));
      $display("model_p2460_dbm = %.4f", load_dbm(HIGH_PRODUCT_BIN));
    end else begin
      $display("miyor_lna_tb: one tone at %.2f GHz, %.2f dBm", LOW_TONE_BIN * BIN_HZ / 1e9, TONE_DBM);
      run_record(1'b1);
      crest_in = input_samples[0];
      crest_out = output_samples[0];
      foreach (input_samples[index])
        if (input_samples[index] > crest_in) begin
          crest_in = input_samples[index];
          crest_out = output_samples[index];
        end
      $display("model_gain_db = %.4f",
               20.0 * $log10(amplitude(1, LOW_TONE_BIN) / amplitude(0, LOW_TONE_BIN)));
      $display("model_nf_db = %.4f", noise_figure_db());
      $display("model_crest_out_v = %.6f", crest_out);

      $display("miyor_lna_tb: EN low");
      run_record(1'b0);
      $display("model_off_db = %.4f",
               20.0 * $log10(amplitude(1, LOW_TONE_BIN) / amplitude(0, LOW_TONE_BIN)));
    end
    $finish;
  end

endmodule
