// Real-number model of one kethold channel: the held differential output of each sample and the
// comparator's decision during calibration. A sample is taken t_s after the falling clock edge, and
// the output read at the end of the hold phase is
//   y = (1 - 1/(A beta)) x (1 - exp(-t_h/tau)) + a3 x^3 + v_res + n,
// where v_res is the OTA offset left after trim, referred to the output, and n the rms noise of a held sample.
// The bench sets the parameters below from block simulations of the same corner before the first clock.
`timescale 1ns / 1fs

module kethold_channel (
    input  logic       clk,
    input  real        vin,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       cal,
    input  logic       strobe,
    output logic       cmp,
    output real        vout
);

  // block-bench parameters
  real gain_db         = 88.0;   // OTA DC gain, ota_gain
  real beta            = 0.87;   // feedback factor in hold
  real tau_ns          = 1.2;    // hold-loop time constant, 1 / (2 pi f_c)
  real hold_ns         = 47.0;   // start of hold (s2 rising) to read point
  real trim_step_mv    = 0.7;    // OTA-input trim step, trim_step
  real trim_polarity   = 1.0;    // +1 when a higher code raises the OTA input offset
  real offset_mv       = 0.0;    // OTA input offset before trim
  real a3              = 0.0;    // third-order term, V/V^3
  real noise_uv        = 0.0;    // rms noise of a held sample, differential
  real sample_delay_ns = 0.13;   // sampling instant after the falling clock edge
  integer seed         = 1;

  real held_input;

  // Trim in steps, as the sign-magnitude DAC decodes it: code k steers k - 31 units to foldp from code 32 up
  // and 31 - k to foldn below, and the half unit sits on foldn while half is low.
  function automatic real trim_steps(input logic [5:0] code, input logic half_on);
    return $itor(code) - 31.5 + (half_on ? 0.5 : 0.0);
  endfunction

  function automatic real residual_mv();
    return offset_mv + trim_polarity * trim_step_mv * trim_steps(trim, half);
  endfunction

  function automatic real held_output(input real x);
    real loop_gain, settled, noise;
    loop_gain = 10.0 ** (gain_db / 20.0) * beta;
    settled   = (1.0 - 1.0 / loop_gain) * x * (1.0 - $exp(-hold_ns / tau_ns));
    noise     = noise_uv * 1.0e-6 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    return settled + a3 * x * x * x + residual_mv() * 1.0e-3 / beta + noise;
  endfunction

  // sampling and hold
  // The sampling instant can come before the falling edge (a larger Cs puts it 0.1 ns early), and a
  // negative delay cannot be waited for, so the input's recent values are kept and read back.
  localparam int HISTORY = 4096;
  real    past_v[HISTORY];
  realtime past_t[HISTORY];
  int     newest = 0;

  initial begin
    vout = 0.0;
    for (int k = 0; k < HISTORY; k++) begin
      past_v[k] = 0.0;
      past_t[k] = 0.0;
    end
  end

  always @(vin) begin
    newest = (newest + 1) % HISTORY;
    past_v[newest] = vin;
    past_t[newest] = $realtime;
  end

  function automatic real vin_at(input realtime when);
    int k;
    k = newest;
    for (int n = 0; n < HISTORY - 1 && past_t[k] > when; n++)
      k = (k + HISTORY - 1) % HISTORY;
    return past_v[k];
  endfunction

  always @(negedge clk) begin
    if (!cal) begin
      if (sample_delay_ns >= 0.0) begin
        #(sample_delay_ns) held_input = vin;
      end else begin
        held_input = vin_at($realtime + sample_delay_ns);
      end
      vout = held_output(held_input);
    end
  end

  // During calibration the OTA integrates its own offset open loop, so only the sign reaches the comparator.
  initial cmp = 1'b0;

  always @(posedge strobe) cmp <= residual_mv() > 0.0;

endmodule
