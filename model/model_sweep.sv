//==============================================================================
// model_sweep.sv    Drive sweep and cell currents of the model
//==============================================================================
`timescale 1ns/1ps

module model_sweep;

  localparam real PIN_FIRST = -36.0;   // the transistor sweep's lowest plateau
  localparam real PIN_LAST  = -2.0;
  localparam real PIN_STEP  = 0.1;
  localparam real DWELL_NS  = 100.0;   // many thermal time constants of a cell

  logic       en = 1'b0, tm = 1'b0, strobe = 1'b0;
  logic [7:0] en_cell = 8'hFF;
  real        pin_dbm = PIN_FIRST;
  real        pout_dbm, iq_ma;
  logic       win_hi, win_lo;
  string      sweep_path, cells_path;
  int         sweep_file, cells_file;

  leybal_model dut (.en(en), .tm(tm), .strobe(strobe), .en_cell(en_cell), .pin_dbm(pin_dbm),
                    .pout_dbm(pout_dbm), .iq_ma(iq_ma), .win_hi(win_hi), .win_lo(win_lo));

  task automatic write_cells(input string label);
    $fwrite(cells_file, "%s", label);
    for (int k = 0; k < 8; k++) $fwrite(cells_file, " %.6f", dut.ic[k] * 1e3);
    $fwrite(cells_file, "\n");
  endtask

  initial begin
    if (!$value$plusargs("out=%s", sweep_path)) $fatal(1, "model_sweep: no +out=FILE given");
    if (!$value$plusargs("cells=%s", cells_path)) $fatal(1, "model_sweep: no +cells=FILE given");
    sweep_file = $fopen(sweep_path, "w");
    cells_file = $fopen(cells_path, "w");
    if (sweep_file == 0 || cells_file == 0) $fatal(1, "model_sweep: cannot write its tables");

    // wake-up and self-heating settled, then cell 3 10 K hotter
    #10 en = 1'b1;
    #5000;
    write_cells("cold");
    dut.set_cell(3, 1.0, 10.0);
    #1000;
    write_cells("hot");
    dut.set_cell(3, 1.0, 0.0);
    #1000;

    // drive sweep
    $fwrite(sweep_file, "# pin_dbm pout_dbm iq_ma\n");
    for (real pin = PIN_FIRST; pin <= PIN_LAST + 1e-9; pin += PIN_STEP) begin
      pin_dbm = pin;
      #(DWELL_NS);
      $fwrite(sweep_file, "%.4f %.6f %.6f\n", pin_dbm, pout_dbm, iq_ma);
    end
    $fclose(sweep_file);
    $fclose(cells_file);
    $finish;
  end

endmodule
