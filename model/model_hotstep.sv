//==============================================================================
// model_hotstep.sv    One cell stepped 10 K hotter, model record
//==============================================================================
`timescale 1ns/1ps

module model_hotstep;

  localparam real FINE_NS   = 0.5;      // samples up to FINE_END_NS, then COARSE_NS
  localparam real FINE_END_NS = 200.0;
  localparam real COARSE_NS = 50.0;
  localparam real RECORD_NS = 50000.0;  // several coupling time constants
  localparam real SETTLE_NS = 80000.0;

  logic       en = 1'b0, tm = 1'b0, strobe = 1'b0;
  logic [7:0] en_cell = 8'hFF;
  real        pin_dbm = -60.0;
  real        pout_dbm, iq_ma;
  logic       win_hi, win_lo;
  string      path;
  int         file;

  leybal_model #(.STEP_NS(0.5))
    dut (.en(en), .tm(tm), .strobe(strobe), .en_cell(en_cell), .pin_dbm(pin_dbm),
         .pout_dbm(pout_dbm), .iq_ma(iq_ma), .win_hi(win_hi), .win_lo(win_lo));

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_hotstep: no +out=FILE given");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_hotstep: cannot write %s", path);

    // settled in mission, then cell 3 10 K hotter at t = 0
    en = 1'b1;
    #(SETTLE_NS);
    $fwrite(file, "# t_ns ic0_ma .. ic7_ma tj2_c tj3_c tj4_c\n");
    for (real t = -20.0; t <= RECORD_NS; t += (t < FINE_END_NS) ? FINE_NS : COARSE_NS) begin
      if (t == 0.0) dut.set_cell(3, 1.0, 10.0);
      $fwrite(file, "%.1f", t);
      for (int k = 0; k < 8; k++) $fwrite(file, " %.5f", dut.ic[k] * 1e3);
      for (int k = 2; k < 5; k++)
        $fwrite(file, " %.4f", dut.temp_c + dut.dtemp[k] + dut.heat[k] + dut.couple[k]);
      $fwrite(file, "\n");
      #((t < FINE_END_NS) ? FINE_NS : COARSE_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
