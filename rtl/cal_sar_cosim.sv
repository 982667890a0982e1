// One input and one output vector for d_cosim, whose Verilator wrapper reorders separate ports.
module cal_sar_cosim (
    input  logic [ 2:0] in_bits,
    output logic [11:0] out_bits
);

  logic [5:0] trim;
  logic half, cal, ores, strobe, done;

  cal_sar core (
      .clk   (in_bits[2]),
      .en    (in_bits[1]),
      .cmp   (in_bits[0]),
      .trim  (trim),
      .half  (half),
      .cal   (cal),
      .ores  (ores),
      .strobe(strobe),
      .done  (done)
  );

  assign out_bits = {trim, half, cal, ores, strobe, done, 1'b0};

endmodule
