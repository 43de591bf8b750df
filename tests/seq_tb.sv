//==============================================================================
// seq_tb.sv    Self-checking bench of the sequencer around the model
//==============================================================================
`timescale 1ns / 1ps

module seq_tb;

  //----------------------------------------------------------------------------
  // Clock, limits and cases
  //----------------------------------------------------------------------------
  localparam real PERIOD      = 100.0;   // 10 MHz, as in the transistor bench
  localparam int  WAKE_CLOCKS = 60;      // bias loop settled after en
  localparam int  RUN_CLOCKS  = 300;     // one test takes 208
  localparam int  HOLD_CLOCKS = 300;
  localparam int  MAX_CLOCKS  = 200000;  // whole bench
  localparam int  BISECTIONS  = 10;

  localparam int  S_IDLE  = 0;
  localparam int  S_SHIFT = 5;

  logic       clk    = 1'b0;
  logic       rst_n;
  logic       start  = 1'b0;
  logic       en     = 1'b0;
  real        pin_dbm = -60.0;

  logic       tm, strobe, sdo, done, win_hi, win_lo;
  logic [7:0] en_cell;
  real        pout_dbm, iq_ma;

  always #(PERIOD / 2) clk = ~clk;

  //----------------------------------------------------------------------------
  // Sequencer and driver model
  //----------------------------------------------------------------------------
  seq u_seq (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .win_hi(win_hi),
      .win_lo(win_lo),
      .tm    (tm),
      .strobe(strobe),
      .en    (en_cell),
      .sdo   (sdo),
      .done  (done)
  );

  // 5 ns steps: a tenth of the clock's half period and a fifth of the sensed rail's 24.6 ns time
  // constant; the bench's words and both window edges came out as with 1 ns steps, in a quarter
  // of the time (Leybal design failures, entry 63)
  leybal_model #(.STEP_NS(5.0)) u_model (
      .en      (en),
      .tm      (tm),
      .strobe  (strobe),
      .en_cell (en_cell),
      .pin_dbm (pin_dbm),
      .pout_dbm(pout_dbm),
      .iq_ma   (iq_ma),
      .win_hi  (win_hi),
      .win_lo  (win_lo)
  );

  //----------------------------------------------------------------------------
  // Checks and clock count
  //----------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;
  int clocks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (clock %0d)", what, clocks);
    end
  endtask

  task automatic timeout(input string what);
    $display("seq_tb: timeout waiting for %s at clock %0d", what, clocks);
    $fatal(1);
  endtask

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) timeout("the end of the bench");
  end

  //----------------------------------------------------------------------------
  // Scoreboard
  //----------------------------------------------------------------------------
  // A cell passes when both of its samples lie inside the window. Each sample
  // is read two falling clock edges after its strobe.
  int seen     [8];
  bit in_window[8];
  bit first_in [8];
  bit second_in[8];
  bit bad_strobe;

  function automatic int onehot_index(input logic [7:0] value);
    int found = -1;
    for (int i = 0; i < 8; i++) begin
      if (value[i] === 1'b1) begin
        if (found >= 0) return -1;
        found = i;
      end else if (value[i] !== 1'b0) begin
        return -1;
      end
    end
    return found;
  endfunction

  task automatic clear_scoreboard;
    for (int i = 0; i < 8; i++) begin
      seen[i]      = 0;
      in_window[i] = 1'b1;
      first_in[i]  = 1'b0;
      second_in[i] = 1'b0;
    end
    bad_strobe = 1'b0;
  endtask

  function automatic logic [7:0] scoreboard_word;
    logic [7:0] passed;
    for (int i = 0; i < 8; i++) passed[i] = (seen[i] == 2) && in_window[i];
    return passed;
  endfunction

  always @(posedge strobe) begin : score
    int cell_index;
    bit reading;
    cell_index = onehot_index(en_cell);
    if (cell_index < 0 || tm !== 1'b1) begin
      bad_strobe = 1'b1;
    end else begin
      repeat (2) @(negedge clk);
      reading = (win_lo === 1'b1) && (win_hi === 1'b0);
      if (seen[cell_index] == 0) first_in[cell_index] = reading;
      else second_in[cell_index] = reading;
      seen[cell_index]++;
      in_window[cell_index] &= reading;
    end
  end

  //----------------------------------------------------------------------------
  // Cell changed between its two samples
  //----------------------------------------------------------------------------
  int  change_cell = -1;
  real change_scale;

  always @(posedge strobe) begin
    if (change_cell >= 0 && en_cell === 8'h01 << change_cell && seen[change_cell] == 0) begin
      #1 u_model.set_cell(change_cell, change_scale, 0.0);
      change_cell = -1;
    end
  end

  task automatic changed_cell(input int cell_index, input real first_scale, input real second_scale,
                              input string name);
    u_model.set_cell(cell_index, first_scale, 0.0);
    change_cell  = cell_index;
    change_scale = second_scale;
    run_case(name, 8'hFF & ~(8'h01 << cell_index));
    check(seen[cell_index] == 2 && first_in[cell_index] != second_in[cell_index],
          $sformatf("%s: the two samples differ", name));
    u_model.set_cell(cell_index, 1.0, 0.0);
  endtask

  //----------------------------------------------------------------------------
  // One test
  //----------------------------------------------------------------------------
  logic [7:0] word;
  bit         frame_ok;
  int         run_clocks;
  int         interrupt_at = -1;  // en value at which a second start is given
  bit         hold_start   = 1'b0;

  task automatic run_test;
    logic [7:0] data;
    logic       parity, stop, done_at_stop;
    logic [8:0] bits;
    int         n;

    clear_scoreboard();
    @(negedge clk) start = 1'b1;
    n = 0;
    while (tm !== 1'b1) begin
      @(negedge clk);
      if (++n > 8) timeout("test mode after start");
    end
    if (!hold_start) start = 1'b0;

    run_clocks = 0;
    while (tm !== 1'b0) begin
      @(negedge clk);
      if (interrupt_at >= 0 && en_cell === 8'(interrupt_at)) begin
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        run_clocks += 3;
        interrupt_at = -1;
      end
      if (++run_clocks > RUN_CLOCKS) timeout("the end of test mode");
    end

    n = 0;
    while (sdo !== 1'b1) begin
      @(negedge clk);
      if (++n > 4) timeout("the start bit");
    end
    for (int i = 0; i < 8; i++) begin
      @(negedge clk);
      data[i] = sdo;
    end
    @(negedge clk) parity = sdo;
    @(negedge clk) begin
      stop         = sdo;
      done_at_stop = done;
    end
    word     = data;
    bits     = {data, parity};
    frame_ok = $isunknown(bits) == 1'b0 && (^bits === 1'b1)
               && stop === 1'b0 && done_at_stop === 1'b1;
  endtask

  task automatic run_case(input string name, input logic [7:0] expected);
    run_test();
    check(word === expected,
          $sformatf("%s: word %0d, expected %0d", name, word, expected));
    check(word === scoreboard_word(),
          $sformatf("%s: word %0d, comparators read %0d", name, word, scoreboard_word()));
    check(frame_ok, $sformatf("%s: frame (start, odd parity, stop, done)", name));
    check(!bad_strobe, $sformatf("%s: strobe outside test mode or with en not one-hot", name));
  endtask

  //----------------------------------------------------------------------------
  // Outputs at rest
  //----------------------------------------------------------------------------
  // Icarus 13 misreads $isunknown of a concatenation in a task or function,
  // so the bits are gathered into one vector first
  function automatic bit outputs_known;
    logic [11:0] outputs;
    outputs = {tm, strobe, en_cell, sdo, done};
    return $isunknown(outputs) == 1'b0;
  endfunction

  function automatic bit outputs_idle;
    return outputs_known() && tm === 1'b0 && strobe === 1'b0 && en_cell === 8'hFF
           && sdo === 1'b0 && done === 1'b0;
  endfunction

  task automatic expect_idle(input int count, input string what);
    bit ok = 1'b1;
    repeat (count) begin
      @(negedge clk);
      ok &= outputs_idle();
    end
    check(ok, what);
  endtask

  task automatic expect_done(input int count, input string what);
    bit ok = 1'b1;
    repeat (count) begin
      @(negedge clk);
      ok &= tm === 1'b0 && done === 1'b1;
    end
    check(ok, what);
  endtask

  //----------------------------------------------------------------------------
  // Window edges
  //----------------------------------------------------------------------------
  // Finds by bisection the emitter scale at which a cell's comparators flip,
  // from the scoreboard alone, then runs the cell just inside and just outside
  task automatic window_edge(input int cell_index, input real out_scale, input real in_scale,
                             input string name);
    real outside_scale = out_scale, inside_scale = in_scale, middle, step;
    logic [7:0] seen_word;
    logic [7:0] healthy = 8'hFF;
    logic [7:0] missing = 8'hFF & ~(8'h01 << cell_index);

    u_model.set_cell(cell_index, outside_scale, 0.0);
    run_test();
    check(scoreboard_word() === missing, $sformatf("%s: cell %0d fails at scale %0.2f", name, cell_index, outside_scale));
    u_model.set_cell(cell_index, inside_scale, 0.0);
    run_test();
    check(scoreboard_word() === healthy, $sformatf("%s: cell %0d passes at scale %0.2f", name, cell_index, inside_scale));

    repeat (BISECTIONS) begin
      middle = 0.5 * (outside_scale + inside_scale);
      u_model.set_cell(cell_index, middle, 0.0);
      run_test();
      seen_word = scoreboard_word();
      if (seen_word[cell_index]) inside_scale = middle;
      else outside_scale = middle;
    end
    step = inside_scale - outside_scale;
    $display("note: %s edge of cell %0d at emitter scale %0.4f", name, cell_index,
             0.5 * (outside_scale + inside_scale));

    u_model.set_cell(cell_index, inside_scale + step, 0.0);
    run_case($sformatf("%s edge, just inside", name), healthy);
    u_model.set_cell(cell_index, outside_scale - step, 0.0);
    run_case($sformatf("%s edge, just outside", name), missing);
    u_model.set_cell(cell_index, 1.0, 0.0);
  endtask

  //----------------------------------------------------------------------------
  // Reset in one state
  //----------------------------------------------------------------------------
  task automatic reset_in_state(input int target);
    bit ok;
    int n = 0;

    if (target != S_IDLE) begin
      @(negedge clk) start = 1'b1;
      while (int'(u_seq.state) != target) begin
        @(negedge clk);
        if (n == 3) start = 1'b0;
        if (++n > RUN_CLOCKS) timeout($sformatf("state %0d", target));
      end
      start = 1'b0;
    end

    #(PERIOD / 4) rst_n = 1'b0;
    #1 ok = outputs_idle();
    repeat (2) @(posedge clk);
    #1 ok &= outputs_idle();
    @(negedge clk) rst_n = 1'b1;
    check(ok, $sformatf("reset in state %0d: outputs known and at rest", target));
    expect_idle(10, $sformatf("reset in state %0d: at rest after release", target));
  endtask

  //----------------------------------------------------------------------------
  // Cases
  //----------------------------------------------------------------------------
  int healthy_clocks;
  bit steady;

  initial begin
    // power-up reset
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(outputs_idle(), "power-up reset: outputs known and at rest");
    @(negedge clk) rst_n = 1'b1;
    expect_idle(5, "power-up reset: at rest after release");

    // wake-up
    en = 1'b1;
    repeat (WAKE_CLOCKS) @(negedge clk);

    // healthy, shorted and doubled cells
    run_case("healthy", 8'd255);
    healthy_clocks = run_clocks;

    u_model.set_cell(2, 0.0, 0.0);
    run_case("cell 2 shorted", 8'd251);
    u_model.set_cell(2, 1.0, 0.0);

    u_model.set_cell(5, 2.0, 0.0);
    run_case("cell 5 doubled", 8'd223);
    u_model.set_cell(5, 1.0, 0.0);

    // samples that disagree
    changed_cell(4, 1.0, 0.0, "cell 4 shorted after its first sample");
    changed_cell(6, 2.0, 1.0, "cell 6 mended after its first sample");

    // window edges
    window_edge(0, 0.0, 1.0, "upper");
    window_edge(7, 2.0, 1.0, "lower");

    // second start at cell 3
    interrupt_at = 8'h08;
    run_case("start during a test", 8'd255);
    check(interrupt_at == -1, "start during a test: the second start was given");
    check(run_clocks == healthy_clocks,
          $sformatf("start during a test: %0d clocks in test mode, %0d undisturbed",
                    run_clocks, healthy_clocks));
    expect_done(20, "start during a test: no second test follows");

    // start held high
    hold_start = 1'b1;
    run_case("start held high through a test", 8'd255);
    expect_done(20, "start held high: no second test follows");
    start      = 1'b0;
    hold_start = 1'b0;

    // done's hold
    steady = 1'b1;
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      steady &= done === 1'b1 && tm === 1'b0 && sdo === 1'b0 && en_cell === 8'hFF;
    end
    check(steady, $sformatf("done held for %0d clocks", HOLD_CLOCKS));
    fork
      run_case("after done's hold", 8'd255);
      begin : done_cleared
        @(posedge tm);
        #1 check(done === 1'b0, "done cleared by the next start");
      end
    join

    // reset in every state
    for (int state = S_IDLE; state <= S_SHIFT; state++) reset_in_state(state);
    run_case("healthy after the resets", 8'd255);

    // figures
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("seq_tb: end");
    $finish;
  end

endmodule
