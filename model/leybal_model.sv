//==============================================================================
// leybal_model.sv    Timed real-number model of the Leybal driver
//==============================================================================
`timescale 1ns/1ps

module leybal_model #(parameter real STEP_NS = 1.0)
                     (input logic en, tm, strobe, input logic [7:0] en_cell,
                      input real pin_dbm, output real pout_dbm, output real iq_ma,
                      output logic win_hi, win_lo);

  //----------------------------------------------------------------------------
  // Parameters, read from +params=FILE at time 0
  //----------------------------------------------------------------------------
  localparam int NPAR = 25;
  string names [0:NPAR-1] = '{
    "temp_c",                                       // ambient
    "g0_db", "psat_dbm", "knee",                    // AM-AM of the whole driver
    "rect",                                         // array DC rise at full swing
    "wake_delay_ns", "wake_fn_mhz", "wake_zeta",    // bias loop step
    "vb_v", "vcol_v",                               // shared bias, collector bus
    "re_ohm", "rb_ohm", "beta",                     // ballast
    "ic0_ma", "vce0_v", "vbe0_v", "nvt_mv",         // one npn13G2 Nx 4
    "dvbe_dt_mv_k",
    "rth_k_w", "cth_pj_k",                          // kit self-heating, one device
    "couple_k_w", "couple_tau_ns",                  // neighbour cells
    "win_lo_ma", "win_hi_ma", "rail_tau_ns"         // test mode
  };
  real temp_c, g0_db, psat_dbm, knee, rect, wake_delay_ns,
       wake_fn_mhz, wake_zeta, vb_v, vcol_v, re_ohm, rb_ohm, beta, ic0_ma, vce0_v, vbe0_v, nvt_mv,
       dvbe_dt_mv_k, rth_k_w, cth_pj_k, couple_k_w, couple_tau_ns, win_lo_ma, win_hi_ma, rail_tau_ns;
  real value [0:NPAR-1];
  bit  given [0:NPAR-1];

  function automatic int index_of(input string name);
    for (int i = 0; i < NPAR; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    int i;
    i = index_of(name);
    if (i < 0) $fatal(1, "leybal_model: no parameter %s", name);
    return value[i];
  endfunction

  task automatic read_params;
    string path, line, name, rest;
    int fd, count, i, number;
    real x;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "leybal_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "leybal_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      name = "";
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      rest = "";
      count = $sscanf(line, "%s %f %s", name, x, rest);
      if (count < 2 || (count == 3 && rest.substr(0, 0) != "#"))
        $fatal(1, "leybal_model: %s line %0d garbled: %s", path, number, line);
      if (x != x) $fatal(1, "leybal_model: %s line %0d is not a number", path, number);
      i = index_of(name);
      if (i < 0) $fatal(1, "leybal_model: %s line %0d names unknown %s", path, number, name);
      value[i] = x;
      given[i] = 1;
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i++)
      if (!given[i]) $fatal(1, "leybal_model: %s lacks %s", path, names[i]);
    temp_c         = p("temp_c");
    g0_db          = p("g0_db");
    psat_dbm       = p("psat_dbm");
    knee           = p("knee");
    rect           = p("rect");
    wake_delay_ns  = p("wake_delay_ns");
    wake_fn_mhz    = p("wake_fn_mhz");
    wake_zeta      = p("wake_zeta");
    vb_v           = p("vb_v");
    vcol_v         = p("vcol_v");
    re_ohm         = p("re_ohm");
    rb_ohm         = p("rb_ohm");
    beta           = p("beta");
    ic0_ma         = p("ic0_ma");
    vce0_v         = p("vce0_v");
    vbe0_v         = p("vbe0_v");
    nvt_mv         = p("nvt_mv");
    dvbe_dt_mv_k   = p("dvbe_dt_mv_k");
    rth_k_w        = p("rth_k_w");
    cth_pj_k       = p("cth_pj_k");
    couple_k_w     = p("couple_k_w");
    couple_tau_ns  = p("couple_tau_ns");
    win_lo_ma      = p("win_lo_ma");
    win_hi_ma      = p("win_hi_ma");
    rail_tau_ns    = p("rail_tau_ns");
  endtask

  //----------------------------------------------------------------------------
  // State
  //----------------------------------------------------------------------------
  real re_scale [0:7] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
  real dtemp    [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real ic       [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // static, A
  real idc      [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // with RF rectification, A
  real heat     [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // self-heating rise, K
  real couple   [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // neighbours' rise, K
  real power    [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // dissipation, W
  real rest     [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // at rest, no RF, A
  real wake, wake_rate;  // bias fraction and its slope
  real sense;            // rail current seen by the window, A
  real ic_ref;           // healthy cell at rest, A
  real rest_ratio;       // array at rest over the healthy array
  real gain, vsat;       // Rapp's gain (rfout over EMF) and saturation, V
  real vout;             // rfout amplitude, V
  real t_en;             // en's last rise, ns
  bit  awake, ready, stale;

  task automatic set_cell(input int k, input real re_scale_k, input real dtemp_k);
    if (k < 0 || k > 7) $fatal(1, "leybal_model: set_cell(%0d) out of range", k);
    re_scale[k] = re_scale_k;
    dtemp[k]    = dtemp_k;
    stale       = 1;
  endtask

  //----------------------------------------------------------------------------
  // Ballast equation of one cell
  //----------------------------------------------------------------------------
  // vb = Vbe(Ic/2, Tj) + Ic (1 + 1/beta) R_E + Ic R_B / beta, solved for Ic by Newton.
  // Vbe is one device's: the kit's value at ic0 and at its own self-heated
  // junction, moved by n VT ln and by dVbe/dT at fixed current.
  // Above the kit's range (3 mA x Nx a device) the current is held at its edge,
  // as with a shorted R_E, where the equation alone would run away.
  localparam real I_MAX = 2 * 3e-3 * 4;
  function automatic real cell_current(input real re, input real tj, input real guess);
    real i0, nvt, slope, tj0, current, f, df, step;
    i0    = ic0_ma * 1e-3;
    nvt   = nvt_mv * 1e-3;
    slope = dvbe_dt_mv_k * 1e-3;
    tj0   = rth_k_w * i0 * vce0_v;
    current = (guess > 1e-9) ? guess : i0 * 2.0;
    for (int n = 0; n < 40; n++) begin
      f  = vbe0_v + nvt * $ln(current / 2.0 / i0) + slope * (tj - tj0)
           + current * (1.0 + 1.0 / beta) * re + current * rb_ohm / beta - vb_v;
      df = nvt / current + (1.0 + 1.0 / beta) * re + rb_ohm / beta;
      step = f / df;
      if (current - step < 0.1 * current) current = 0.1 * current;
      else current = current - step;
      if (step < 1e-12 && step > -1e-12) break;
    end
    return (current < I_MAX) ? current : I_MAX;
  endfunction

  // every cell at rest with no RF, heated by itself and its neighbours
  task automatic solve_rest(input bit healthy);
    real rise  [0:7];
    real watts [0:7];
    real re, vce, left, right;
    for (int k = 0; k < 8; k++) begin
      rest[k] = 0.0;
      rise[k] = 0.0;
    end
    for (int n = 0; n < 30; n++) begin
      for (int k = 0; k < 8; k++) begin
        re = healthy ? re_ohm : re_ohm * re_scale[k];
        rest[k]  = cell_current(re, (healthy ? 0.0 : dtemp[k]) + rise[k], rest[k]);
        vce      = vcol_v - rest[k] * (1.0 + 1.0 / beta) * re;
        watts[k] = rest[k] * vce;
      end
      for (int k = 0; k < 8; k++) begin
        left    = (k > 0) ? watts[k - 1] : 0.0;
        right   = (k < 7) ? watts[k + 1] : 0.0;
        rise[k] = watts[k] / 2.0 * rth_k_w + couple_k_w * (left + right);
      end
    end
  endtask

  //----------------------------------------------------------------------------
  // AM-AM, Rapp: EMF amplitude of a 50 ohm source in, rfout amplitude out
  //----------------------------------------------------------------------------
  function automatic real rapp(input real vin, input real g, input real limit, input real p);
    real v;
    v = g * vin;
    return v / (1.0 + (v / limit) ** (2.0 * p)) ** (1.0 / (2.0 * p));
  endfunction

  function automatic real dbm_of(input real amplitude);
    real watts;
    watts = amplitude * amplitude / 100.0;
    return (watts > 1e-13) ? 10.0 * $log10(watts / 1e-3) : -100.0;
  endfunction

  //----------------------------------------------------------------------------
  // One time step
  //----------------------------------------------------------------------------
  task automatic update(input real dt);
    real wn, zeta, u, bias, vemf, ratio, fill, fill_c, vce, tj, sum, on;
    real rth, tau_self, tau_couple, left, right;

    // bias loop wake-up, second order after a delay; off at once (vb grounded)
    wn   = 2.0 * 3.14159265358979 * wake_fn_mhz * 1e-3;
    zeta = wake_zeta;
    if (!en) begin
      wake = 0.0;
      wake_rate = 0.0;
      awake = 0;
    end else begin
      if (!awake) begin
        t_en = $realtime;
        awake = 1;
      end
      u = ($realtime - t_en >= wake_delay_ns) ? 1.0 : 0.0;
      wake_rate = wake_rate + dt * (wn * wn * (u - wake) - 2.0 * zeta * wn * wake_rate);
      wake = wake + dt * wake_rate;
    end
    bias = (wake > 0.0) ? wake : 0.0;

    // cells
    rth        = rth_k_w;
    tau_self   = rth * cth_pj_k * 1e-3;
    tau_couple = couple_tau_ns;
    sum = 0.0;
    for (int k = 0; k < 8; k++) begin
      on = (tm && !en_cell[k]) ? 0.0 : 1.0;
      tj = dtemp[k] + heat[k] + couple[k];
      ic[k] = cell_current(re_ohm * re_scale[k], tj, ic[k]);
      sum += on * ic[k];
    end

    // RF path, scaled by the bias and by the array's current at rest. The fit
    // already holds each drive level's own self-heating, so the heating that
    // the drive moves below does not scale the gain again.
    if (stale) begin
      solve_rest(0);
      rest_ratio = 0.0;
      for (int k = 0; k < 8; k++) rest_ratio += rest[k] / (8.0 * ic_ref);
      stale = 0;
    end
    ratio = tm ? 0.0 : bias * rest_ratio;
    vemf = $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (pin_dbm / 10.0));
    vout = rapp(vemf, gain * ratio, vsat * ratio + 1e-12, knee);
    pout_dbm = dbm_of(vout);

    // dissipation and temperatures
    fill   = 1.0 - $exp(-dt / tau_self);
    fill_c = 1.0 - $exp(-dt / tau_couple);
    for (int k = 0; k < 8; k++) begin
      on = (tm && !en_cell[k]) ? 0.0 : 1.0;
      idc[k] = on * bias * ic[k] * (1.0 + rect * (vout / vsat) ** 2);
      vce = vcol_v - idc[k] * (1.0 + 1.0 / beta) * re_ohm * re_scale[k];
      power[k] = idc[k] * vce - (tm ? 0.0 : vout * vout / 100.0 / 8.0);
      if (power[k] < 0.0) power[k] = 0.0;
    end
    for (int k = 0; k < 8; k++) begin
      left  = (k > 0) ? power[k - 1] : 0.0;
      right = (k < 7) ? power[k + 1] : 0.0;
      heat[k]   = heat[k] + fill * (power[k] / 2.0 * rth - heat[k]);
      couple[k] = couple[k] + fill_c * (couple_k_w * (left + right) - couple[k]);
    end
    sum = 0.0;
    for (int k = 0; k < 8; k++) sum += idc[k];
    iq_ma = sum * 1e3;

    // rail current through R_S in test mode
    if (tm) sense = sense + (1.0 - $exp(-dt / rail_tau_ns)) * (sum - sense);
    else sense = 0.0;
  endtask

  //----------------------------------------------------------------------------
  // Start, steps, test-mode latches
  //----------------------------------------------------------------------------
  initial begin
    read_params();
    wake = 0.0;
    wake_rate = 0.0;
    sense = 0.0;
    t_en = 0.0;
    awake = 0;
    gain = 10.0 ** (g0_db / 20.0) / 2.0;
    vsat = $sqrt(100.0 * 1e-3 * 10.0 ** (psat_dbm / 10.0));
    solve_rest(1);
    ic_ref = 0.0;
    for (int k = 0; k < 8; k++) ic_ref += rest[k] / 8.0;
    stale = 1;
    pout_dbm = -100.0;
    iq_ma = 0.0;
    win_hi = 1'b0;
    win_lo = 1'b0;
    ready = 1;
  end

  always begin
    #(STEP_NS);
    if (ready) update(STEP_NS);
  end

  // latched on strobe's rising edge, held reset while tm is low
  always @(posedge strobe or negedge tm) begin
    if (!tm) begin
      win_hi <= 1'b0;
      win_lo <= 1'b0;
    end else begin
      win_lo <= (sense > win_lo_ma * 1e-3);
      win_hi <= (sense > win_hi_ma * 1e-3);
    end
  end

endmodule
