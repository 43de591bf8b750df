//==============================================================================
// model_burst.sv    Long burst from enable, model record
//==============================================================================
`timescale 1ns/1ps

module model_burst;

  localparam real BURST_NS  = 100000.0;
  localparam real SAMPLE_NS = 10.0;

  logic       en = 1'b0, tm = 1'b0, strobe = 1'b0;
  logic [7:0] en_cell = 8'hFF;
  real        pin_dbm = -60.0;
  real        pout_dbm, iq_ma, pin_burst;
  logic       win_hi, win_lo;
  string      path;
  int         file;

  leybal_model dut (.en(en), .tm(tm), .strobe(strobe), .en_cell(en_cell), .pin_dbm(pin_dbm),
                    .pout_dbm(pout_dbm), .iq_ma(iq_ma), .win_hi(win_hi), .win_lo(win_lo));

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_burst: no +out=FILE given");
    if (!$value$plusargs("pin=%f", pin_burst)) $fatal(1, "model_burst: no +pin=DBM given");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_burst: cannot write %s", path);

    // en and the burst together at 100 ns
    $fwrite(file, "# t_ns pin_dbm pout_dbm iq_ma tj0_c tj3_c\n");
    #100;
    en = 1'b1;
    pin_dbm = pin_burst;
    for (real t = 0.0; t <= BURST_NS; t += SAMPLE_NS) begin
      $fwrite(file, "%.1f %.3f %.5f %.5f %.4f %.4f\n", t, pin_dbm, pout_dbm, iq_ma,
              dut.temp_c + dut.heat[0] + dut.couple[0], dut.temp_c + dut.heat[3] + dut.couple[3]);
      #(SAMPLE_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
