// Self-checking search bench around an offset model of the OTA and trim DAC
`timescale 1ns / 1ps

module sar_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic [5:0] trim;
  logic half, cal, ores, strobe, done;

  integer failures = 0;
  integer strobes;
  integer cycles;
  real offset_steps;

  cal_sar dut (
      .clk(clk), .en(en), .cmp(cmp), .trim(trim), .half(half),
      .cal(cal), .ores(ores), .strobe(strobe), .done(done)
  );

  always #50 clk = ~clk;

  // Trim in steps: code k steers k units against 63 - k, and the half unit adds half a step on the same side.
  function automatic real trim_steps(input logic [5:0] code, input logic half_on);
    return $itor(code) - 31.5 + (half_on ? 0.5 : 0.0);
  endfunction

  // The comparator decides on the rising strobe.
  always @(posedge strobe) begin
    cmp <= (offset_steps + trim_steps(trim, half)) > 0.0;
    strobes = strobes + 1;
  end

  // The search thresholds lie half a step off the final levels, so the kept code rounds.
  function automatic integer expected_code(input real offset);
    real ideal;
    integer code;
    ideal = 31.5 - offset;
    code  = $rtoi(ideal);
    if (ideal < 0.0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  task automatic run_search(input real offset);
    integer want;
    real residual;
    offset_steps = offset;
    strobes = 0;
    cycles = 0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #10;
    if (trim !== 6'b011111 || half !== 1'b1 || cal !== 1'b0 || done !== 1'b0) begin
      $display("FAIL offset %0.2f: reset state trim=%b half=%b cal=%b done=%b", offset, trim, half, cal, done);
      failures = failures + 1;
    end

    en = 1'b1;
    @(posedge clk);
    while (done !== 1'b1 && cycles < 80) begin
      @(posedge clk);
      #10;
      cycles = cycles + 1;
      if (done !== 1'b1 && cal !== 1'b1) begin
        $display("FAIL offset %0.2f: cal low during the search at cycle %0d", offset, cycles);
        failures = failures + 1;
      end
    end

    want = expected_code(offset);
    if (trim !== want[5:0]) begin
      $display("FAIL offset %0.2f: code %0d, expected %0d", offset, trim, want);
      failures = failures + 1;
    end
    if (cycles != 50) begin
      $display("FAIL offset %0.2f: done after %0d cycles, expected 50", offset, cycles);
      failures = failures + 1;
    end
    if (strobes != 6) begin
      $display("FAIL offset %0.2f: %0d strobes, expected 6", offset, strobes);
      failures = failures + 1;
    end
    if (half !== 1'b1 || cal !== 1'b0 || ores !== 1'b0 || strobe !== 1'b0) begin
      $display("FAIL offset %0.2f: after done half=%b cal=%b ores=%b strobe=%b", offset, half, cal, ores, strobe);
      failures = failures + 1;
    end

    // code held while en stays high
    repeat (5) @(posedge clk);
    #10;
    if (trim !== want[5:0] || done !== 1'b1) begin
      $display("FAIL offset %0.2f: code not held after done", offset);
      failures = failures + 1;
    end
    residual = offset + trim_steps(trim, half);
    if (offset > -31.0 && offset < 32.0 && (residual > 0.5 || residual < -0.5)) begin
      $display("FAIL offset %0.2f: residual %0.2f steps after done", offset, residual);
      failures = failures + 1;
    end
    $display("offset %6.2f steps: code %2d, expected %2d, residual %5.2f steps", offset, trim, want, residual);
  endtask

  initial begin
    run_search(0.0);
    run_search(0.49);
    run_search(0.51);
    run_search(-0.49);
    run_search(-0.51);
    run_search(0.3);
    run_search(-0.3);
    run_search(5.7);
    run_search(-5.7);
    run_search(17.2);
    run_search(-17.2);
    run_search(31.4);
    run_search(-30.6);
    run_search(40.0);
    run_search(-40.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
