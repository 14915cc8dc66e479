// d_cosim boundary of the trim search, one vector each way.
`timescale 1ns / 1ps

// PIN ORDER
// An a-device's pin list fills each vector MSB first.
//
// | Vector    | Bits, MSB first                       |
// |-----------|---------------------------------------|
// | din[2:0]  | rst_n, clk, cmp                       |
// | dout[8:0] | done, round, hold, cal, trim[4] .. trim[0] |

module trim_sar_cosim (
    input  wire [2:0] din,
    output wire [8:0] dout
);

  trim_sar search (
      .clk  (din[1]),
      .rst_n(din[2]),
      .cmp  (din[0]),
      .trim (dout[4:0]),
      .cal  (dout[5]),
      .hold (dout[6]),
      .round(dout[7]),
      .done (dout[8])
  );

endmodule
