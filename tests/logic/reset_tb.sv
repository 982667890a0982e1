// Reset from an unknown state, then a full search, with every output checked for X and Z
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic en;
  logic cmp;
  logic [5:0] trim;
  logic half, cal, ores, strobe, done;
  logic [10:0] outputs;

  integer unknown_outputs = 0;
  logic checking = 1'b0;

  cal_sar dut (
      .clk(clk), .en(en), .cmp(cmp), .trim(trim), .half(half),
      .cal(cal), .ores(ores), .strobe(strobe), .done(done)
  );

  assign outputs = {trim, half, cal, ores, strobe, done};

  always #50 clk = ~clk;

  // count unknown bits between edges, where every registered output has settled
  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < 11; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs = unknown_outputs + 1;
      end
    end
  end

  always @(posedge clk) cmp <= $urandom_range(0, 1);

  initial begin
    en = 1'bx;
    cmp = 1'bx;
    repeat (2) @(posedge clk);
    en = 1'b0;
    @(posedge clk);
    #1 checking = 1'b1;
    repeat (3) @(posedge clk);
    en = 1'b1;
    repeat (60) @(posedge clk);
    en = 1'b0;
    repeat (3) @(posedge clk);
    en = 1'b1;
    repeat (60) @(posedge clk);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
