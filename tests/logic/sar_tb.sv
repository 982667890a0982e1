// Self-checking search bench: cal_sar against the channel's real-number model
`timescale 1ns / 1ps

module sar_tb;

  localparam integer DONE_EDGE = 53;
  localparam integer HELD_CYCLES = 20;
  localparam logic [5:0] ZERO_TRIM = 6'b011111;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic half, cal, ores, strobe, done;
  real vin = 0.0;
  real vout;

  integer failures = 0;
  integer cases = 0;

  // state of the case under way
  string label;
  integer want = 31;
  integer edges = 0;
  integer rise_edge = 0;
  integer done_edge = -1;
  integer strobes = 0;
  integer cal_rises = 0;
  logic [5:0] code_at_done;
  logic state_wrong, trial_wrong, code_moved;

  cal_sar dut (
      .clk(clk), .en(en), .cmp(cmp), .trim(trim), .half(half),
      .cal(cal), .ores(ores), .strobe(strobe), .done(done)
  );

  kethold_channel dut_channel (
      .clk(clk), .vin(vin), .trim(trim), .half(half), .cal(cal), .strobe(strobe),
      .cmp(cmp), .vout(vout)
  );

  always #50 clk = ~clk;

  // event counts
  always @(posedge clk) edges = edges + 1;

  always @(posedge en) begin
    rise_edge = edges;
    done_edge = -1;
    strobes   = 0;
    cal_rises = 0;
  end

  always @(posedge strobe) strobes = strobes + 1;
  always @(posedge cal) cal_rises = cal_rises + 1;

  always @(posedge done) begin
    if (done_edge < 0) done_edge = edges - rise_edge;
    code_at_done = trim;
  end

  // The comparator trips on the model's residual, so the kept code is the highest trial at or below zero.
  function automatic integer expected_code(input real offset_mv, input real step_mv);
    real ideal;
    ideal = $floor(31.5 - offset_mv / step_mv);
    if (ideal < 0.0) return 0;
    if (ideal > 63.0) return 63;
    return $rtoi(ideal);
  endfunction

  // Outputs {trim, half, cal, ores, strobe, done} expected between the n-th and (n+1)-th clock edge after en
  // rose. A correct search tries each bit on top of the bits of the final code above it.
  function automatic logic [10:0] expected_outputs(input integer n);
    integer slot_cycle, bit_index, phase;
    logic [5:0] code;
    if (!en || n <= 2) return {ZERO_TRIM, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
    if (n <= 4) return {ZERO_TRIM, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
    if (n < DONE_EDGE) begin
      slot_cycle = n - 5;
      bit_index = 5 - slot_cycle / 8;
      phase = slot_cycle % 8;
      code = want[5:0] & ~((6'b000001 << (bit_index + 1)) - 6'd1);
      code[bit_index] = 1'b1;
      return {code, 1'b0, 1'b1, 1'(phase < 2), 1'(phase == 7), 1'b0};
    end
    return {want[5:0], 1'b1, 1'b0, 1'b0, 1'b0, 1'b1};
  endfunction

  // cycle check, halfway between edges
  always @(negedge clk) begin
    logic [10:0] expected, actual;
    integer n;
    n = edges - rise_edge;
    expected = expected_outputs(n);
    actual = {trim, half, cal, ores, strobe, done};
    if (actual[4:0] !== expected[4:0] && !state_wrong) begin
      $display("FAIL %s: %0d edges after en rose, half cal ores strobe done = %b, expected %b", label, n,
               actual[4:0], expected[4:0]);
      state_wrong = 1'b1;
    end
    if (done !== 1'b1 && actual[10:5] !== expected[10:5] && !trial_wrong) begin
      $display("FAIL %s: %0d edges after en rose, code %b, expected %b", label, n, actual[10:5],
               expected[10:5]);
      trial_wrong = 1'b1;
    end
    if (done === 1'b1 && trim !== code_at_done && !code_moved) begin
      $display("FAIL %s: code moved from %0d to %0d after done", label, code_at_done, trim);
      code_moved = 1'b1;
    end
  end

  task automatic begin_case(input string name, input real offset_mv, input real step_mv);
    label = name;
    dut_channel.offset_mv = offset_mv;
    dut_channel.trim_step_mv = step_mv;
    dut_channel.trim_polarity = 1.0;
    want = expected_code(offset_mv, step_mv);
    state_wrong = 1'b0;
    trial_wrong = 1'b0;
    code_moved = 1'b0;
    cases = cases + 1;
  endtask

  task automatic fail(input string what);
    $display("FAIL %s: %s", label, what);
    failures = failures + 1;
  endtask

  task automatic end_case();
    failures = failures + state_wrong + trial_wrong + code_moved;
  endtask

  // reset, then en high at phase_ns after a rising clock edge
  task automatic enable_at(input real phase_ns);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(phase_ns) en = 1'b1;
  endtask

  // The search from the last rise of en: its timing, its code, and the code held with the offset moved.
  task automatic check_search(input real offset_mv, input real step_mv);
    real residual, trim_after, rounded;

    // the first edge lets the rise of en reach the event counts
    @(posedge clk);
    while (edges - rise_edge < DONE_EDGE + 1) @(posedge clk);
    #1;
    if (done_edge != DONE_EDGE) fail($sformatf("done on edge %0d after en rose, expected %0d", done_edge, DONE_EDGE));
    if (trim !== want[5:0]) fail($sformatf("code %0d, expected %0d", trim, want));
    residual = dut_channel.residual_mv();
    if (want > 0 && want < 63 && (residual > 0.5 * step_mv || residual < -0.5 * step_mv))
      fail($sformatf("residual %0.3f mV after done", residual));

    // the trim after done is the offset rounded to whole steps, with the opposite sign
    trim_after = dut_channel.trim_steps(trim, half);
    rounded = -$floor(offset_mv / step_mv + 0.5);
    if (want > 0 && want < 63 && (trim_after > rounded + 1.0e-9 || trim_after < rounded - 1.0e-9))
      fail($sformatf("trim of %0.2f steps after done, expected %0.2f", trim_after, rounded));

    dut_channel.offset_mv = -offset_mv;
    repeat (HELD_CYCLES) @(posedge clk);
    #1;
    if (strobes != 6) fail($sformatf("%0d strobes, expected 6", strobes));
    if (cal_rises != 1) fail($sformatf("cal rose %0d times, expected once", cal_rises));
  endtask

  task automatic search(input real offset_mv, input real step_mv, input real phase_ns);
    begin_case($sformatf("offset %0.3f mV, step %0.3f mV, en %0.1f ns after clk", offset_mv, step_mv, phase_ns),
               offset_mv, step_mv);
    enable_at(phase_ns);
    check_search(offset_mv, step_mv);
    end_case();
  endtask

  // A high pulse shorter than a clock must leave the block in reset.
  task automatic runt_high(input real phase_ns, input real width_ns);
    begin_case($sformatf("high runt of %0.1f ns at %0.1f ns after clk", width_ns, phase_ns), 2.0, 0.65);
    enable_at(phase_ns);
    #(width_ns) en = 1'b0;
    repeat (DONE_EDGE + 5) @(posedge clk);
    #1;
    if (strobes != 0) fail($sformatf("%0d strobes, expected none", strobes));
    if (cal_rises != 0) fail($sformatf("cal rose %0d times, expected never", cal_rises));
    if (done_edge >= 0) fail("done rose");
    end_case();
  endtask

  // A low pulse during or after a search must restart exactly one whole search.
  task automatic runt_low(input integer at_edge, input real phase_ns, input real width_ns);
    real offset_mv, step_mv;
    offset_mv = -7.3;
    step_mv = 0.547;
    begin_case($sformatf("low runt of %0.1f ns, %0.1f ns after edge %0d", width_ns, phase_ns, at_edge),
               offset_mv, step_mv);
    enable_at(1.0);
    while (edges - rise_edge < at_edge) @(posedge clk);
    #(phase_ns) en = 1'b0;
    #(width_ns) en = 1'b1;
    check_search(offset_mv, step_mv);
    end_case();
  endtask

  initial begin
    real steps[5];
    real near_zero[9];
    real offset_mv;
    integer threshold;

    // trim steps of the slow, typical and fast corners and the ends of their span
    steps = '{0.5, 0.547, 0.65, 0.765, 0.8};
    near_zero = '{0.0, 0.25, 0.49, 0.51, 0.75, 1.0, 1.49, 1.51, 2.0};

    // offsets across the trim range and past both ends
    foreach (steps[i]) begin
      for (offset_mv = -30.0; offset_mv <= 30.0; offset_mv = offset_mv + 0.61)
        search(offset_mv, steps[i], 10.0);
    end

    // just either side of every decision threshold
    foreach (steps[i]) begin
      for (threshold = -31; threshold <= 31; threshold++) begin
        search((threshold - 0.5 + 0.02) * steps[i], steps[i], 10.0);
        search((threshold - 0.5 - 0.02) * steps[i], steps[i], 10.0);
      end
    end

    // offsets of either sign around the sign change of the trim, zero among them
    foreach (steps[i]) begin
      foreach (near_zero[j]) begin
        search(near_zero[j] * steps[i], steps[i], 10.0);
        if (near_zero[j] != 0.0) search(-near_zero[j] * steps[i], steps[i], 10.0);
      end
    end

    // en at every phase of the clock
    for (int phase = 0; phase < 12; phase++) search(3.3, 0.65, 0.5 + 9.0 * phase);

    // runts
    foreach (steps[i]) begin
      runt_high(1.0 + 24.0 * i, 2.0);
      runt_high(1.0 + 24.0 * i, 45.0);
      runt_high(1.0 + 24.0 * i, 98.0);
    end
    runt_low(20, 5.0, 2.0);
    runt_low(20, 60.0, 30.0);
    runt_low(30, 70.0, 60.0);
    runt_low(DONE_EDGE + 4, 10.0, 95.0);
    runt_low(DONE_EDGE + 4, 99.0, 0.5);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
