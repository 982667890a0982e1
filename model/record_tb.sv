// Coherent sine record on the channel model, optionally after the start-up search through cal_sar
`timescale 1ns / 1fs

module record_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic half, cal, ores, strobe, done;
  real vin = 0.0;
  real vout;

  cal_sar logic_block (
      .clk(clk), .en(en), .cmp(cmp), .trim(trim), .half(half),
      .cal(cal), .ores(ores), .strobe(strobe), .done(done)
  );

  kethold_channel channel (
      .clk(clk), .vin(vin), .trim(trim), .half(half), .cal(cal),
      .strobe(strobe), .cmp(cmp), .vout(vout)
  );

  // run options
  integer points = 64;
  integer bin = 31;
  real amplitude_v = 0.6;
  integer noise_on = 1;
  integer search = 1;
  real start_ns = 0.0;
  reg [1023:0] out_file = "model_record.txt";

  // The input is only evaluated in a window around each falling edge, on a 1 ps grid, because a
  // continuous update would cost millions of events a sample. The sampling instant must fall inside it.
  real window_before_ns = 0.5;
  real window_after_ns = 2.0;
  real step_ns = 0.001;

  integer missing = 0;
  integer file;
  integer recorded = 0;
  real fin_hz;
  real edge_ns;
  real enable_ns;

  // clock: high is sample, edges at 0.1 ns and 50.1 ns of every period
  initial begin
    #0.1;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  function automatic real source(input real time_ns);
    return amplitude_v * $sin(2.0 * PI * fin_hz * time_ns * 1.0e-9);
  endfunction

  // Each grid point takes the source at the middle of its step, so a sample between two points is off by
  // at most half a step either way.
  initial begin : input_window
    real fall_ns;
    for (fall_ns = PERIOD_NS / 2 + 0.1; ; fall_ns = fall_ns + PERIOD_NS) begin
      #(fall_ns - window_before_ns - $realtime);
      while ($realtime < fall_ns + window_after_ns) begin
        vin = source($realtime + step_ns / 2);
        #(step_ns);
      end
    end
  end

  // model parameters, every one required
  task automatic take_real(input string name, output real target);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) target = given;
    else begin
      $display("record_tb: no +%s", name);
      missing = missing + 1;
    end
  endtask

  initial begin
    take_real("gain_db", channel.gain_db);
    take_real("beta", channel.beta);
    take_real("tau_ns", channel.tau_ns);
    take_real("hold_ns", channel.hold_ns);
    take_real("trim_step_mv", channel.trim_step_mv);
    take_real("trim_polarity", channel.trim_polarity);
    take_real("offset_mv", channel.offset_mv);
    take_real("a3", channel.a3);
    take_real("noise_uv", channel.noise_uv);
    take_real("sample_delay_ns", channel.sample_delay_ns);
    if (!$value$plusargs("seed=%d", channel.seed)) begin
      $display("record_tb: no +seed");
      missing = missing + 1;
    end

    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("amplitude_v=%f", amplitude_v));
    void'($value$plusargs("noise=%d", noise_on));
    void'($value$plusargs("search=%d", search));
    void'($value$plusargs("start_ns=%f", start_ns));
    void'($value$plusargs("out=%s", out_file));
    if (!noise_on) channel.noise_uv = 0.0;
    fin_hz = bin * 1.0e9 / (points * PERIOD_NS);

    if (missing > 0) $fatal(1, "record_tb: %0d model parameters missing", missing);
    if (channel.sample_delay_ns < -window_before_ns || channel.sample_delay_ns >= window_after_ns)
      $fatal(1, "record_tb: sample_delay_ns %g lies outside the input window", channel.sample_delay_ns);
    if (points < 8 || bin < 1 || 2 * bin >= points) $fatal(1, "record_tb: bin %0d of %0d points is no coherent tone", bin, points);
  end

  // start-up search, then the record
  initial begin
    #1;
    if (search) begin
      repeat (15) @(posedge clk);
      #10 en = 1'b1;
      enable_ns = $realtime;
      fork
        wait (done === 1'b1);
        begin
          #20000;
          $fatal(1, "record_tb: no done within 20 us of enable");
        end
      join_any
      disable fork;
      $display("search_code = %0d", trim);
      $display("search_done_us = %.4f", ($realtime - enable_ns) / 1000.0);
    end

    file = $fopen(out_file, "w");
    if (file == 0) $fatal(1, "record_tb: can't write %0s", out_file);
    $fdisplay(file, "edge_ns held_v");
    while (recorded < points) begin
      @(negedge clk);
      edge_ns = $realtime;
      @(posedge clk);
      if (edge_ns >= start_ns && !cal) begin
        $fdisplay(file, "%.6f %.12e", edge_ns, vout);
        recorded = recorded + 1;
      end
    end
    $fclose(file);
    $display("record_points = %0d", recorded);
    $display("record_fin_mhz = %.6f", fin_hz * 1.0e-6);
    $finish;
  end

endmodule
