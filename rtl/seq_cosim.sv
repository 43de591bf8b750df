// seq_cosim: seq for ngspice's d_cosim (Icarus through ivlng), with one input vector and one output
// vector, so the port order that the bridge sees is fixed by the bit order below.
//   din  = {clk, rst_n, start, win_hi, win_lo}                 (din[4] is the first in the list)
//   dout = {tm, strobe, en[7], ..., en[0], sdo, done}          (dout[11] is the first in the list)
// In the deck: a... [clk rst_n start win_hi win_lo] [tm strobe en7 .. en0 sdo done] model
`timescale 1ns / 1ps

module seq_cosim (
    input  wire [4:0]  din,
    output wire [11:0] dout
);
  seq u_seq (
      .clk   (din[4]),
      .rst_n (din[3]),
      .start (din[2]),
      .win_hi(din[1]),
      .win_lo(din[0]),
      .tm    (dout[11]),
      .strobe(dout[10]),
      .en    (dout[9:2]),
      .sdo   (dout[1]),
      .done  (dout[0])
  );
endmodule
