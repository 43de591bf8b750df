//==============================================================================
// seq_cosim.sv    The sequencer wrapped for ngspice's d_cosim
//==============================================================================
`timescale 1ns / 1ps

// One input and one output vector, so the bridge's port order is their bit
// order, highest first. The deck lists [clk rst_n start win_hi win_lo] and
// [tm strobe en7 .. en0 sdo done].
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
