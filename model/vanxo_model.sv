// vanxo real-number model
`timescale 1ns / 1fs

module vanxo_model (
    input  real               TEMP,      // die temperature, C
    input  logic              RANGE,
    input  logic [2:0]        TRIM_CAP,
    input  logic [8:0]        TRIM_OFS,
    input  logic [9:0]        TRIM_LIN,  // TRIM_LIN[9] the sign (1 negative), [8:0] the magnitude
    input  logic [6:0]        TRIM_CUB,
    input  logic [6:0]        TRIM_T0,
    input  logic [3:0]        RDY_SEL,
    input  logic              RST_N,
    output logic              CKRAW,
    output logic              CLK_OUT,
    output logic              READY,
    output real               VTS,
    output real               VCTRL,
    output real               FREQ_HZ,
    output real               ENVELOPE
);

  localparam real PI = 3.14159265358979;

  // Parameter store
  string param_name[$];
  real   param_value[$];
  bit    loaded = 0;

  function automatic bit has(input string name);
    foreach (param_name[i]) if (param_name[i] == name) return 1;
    return 0;
  endfunction

  function automatic real p(input string name);
    foreach (param_name[i]) if (param_name[i] == name) return param_value[i];
    $fatal(1, "vanxo_model: parameter %0s is missing from the parameter file", name);
    return 0.0;
  endfunction

  function automatic real pi2(input string name, input int i, input int j);
    return p($sformatf("%0s[%0d][%0d]", name, i, j));
  endfunction

  // Parameter file: lines of "name value", '#' starts a comment
  task automatic load_params();
    string path, line, name, extra;
    real   value;
    int    fd, fields, lineno;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "vanxo_model: no parameter file given (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "vanxo_model: cannot open parameter file %0s", path);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#" || line[k] == "\n" || line[k] == 8'h0d) begin
          line = line.substr(0, k - 1);
          break;
        end
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (fields != 2)
        $fatal(1, "vanxo_model: %0s line %0d is not 'name value': %0s", path, lineno, line);
      if (value != value)
        $fatal(1, "vanxo_model: %0s line %0d: %0s is not a number", path, lineno, name);
      if (has(name))
        $fatal(1, "vanxo_model: %0s line %0d: %0s given twice", path, lineno, name);
      param_name.push_back(name);
      param_value.push_back(value);
    end
    $fclose(fd);
    if (param_name.size() == 0) $fatal(1, "vanxo_model: parameter file %0s is empty", path);
    $display("vanxo_model: %0d parameters from %0s", param_name.size(), path);
  endtask

  // Tables, copied once from the parameter store into one array: a table's values in the order
  // name[0], name[1], ... or name[0][0], name[0][1], ... (the last index fastest)
  real store[$];

  function automatic int stored(input string name, input int rows, input int columns);
    int at = store.size();
    for (int i = 0; i < rows; i++)
      if (columns == 0) store.push_back(p($sformatf("%0s[%0d]", name, i)));
      else for (int j = 0; j < columns; j++) store.push_back(p($sformatf("%0s[%0d][%0d]", name, i, j)));
    return at;
  endfunction

  // Interpolation on an axis of n points from store[axis]: a cubic through the four nearest points
  // (all points of a shorter axis), so a cubic is read exactly; outside the axis, the end
  // segment's line
  function automatic bit outside(input int axis, input int n, input real x);
    return x <= store[axis] || x >= store[axis + n - 1];
  endfunction

  function automatic int points_used(input int axis, input int n, input real x);
    return outside(axis, n, x) ? 2 : n < 4 ? n : 4;
  endfunction

  function automatic int first_used(input int axis, input int n, input real x);
    int count = points_used(axis, n, x);
    int lo = 0;
    if (outside(axis, n, x)) return x <= store[axis] ? 0 : n - 2;
    while (store[axis + lo + 1] < x) lo++;
    lo = lo - (count / 2 - 1);
    if (lo < 0) lo = 0;
    if (lo > n - count) lo = n - count;
    return lo;
  endfunction

  // Lagrange weight of point lo + a
  function automatic real weight(input int axis, input int lo, input int count, input int a,
                                 input real x);
    real w = 1.0;
    for (int b = 0; b < count; b++)
      if (b != a) w = w * (x - store[axis + lo + b]) / (store[axis + lo + a] - store[axis + lo + b]);
    return w;
  endfunction

  // A table along one axis: values at store[values + k * stride]
  function automatic real on_axis(input int axis, input int n, input real x, input int values,
                                  input int stride);
    int  count = points_used(axis, n, x);
    int  lo = first_used(axis, n, x);
    real y = 0.0;
    if (n < 2) return store[values];
    for (int a = 0; a < count; a++)
      y = y + weight(axis, lo, count, a, x) * store[values + (lo + a) * stride];
    return y;
  endfunction

  // A table over two axes, values[i][j] with j on the second axis
  function automatic real on_axes(input int axis1, input int n1, input real x1, input int axis2,
                                  input int n2, input real x2, input int values);
    int  count = points_used(axis1, n1, x1);
    int  lo = first_used(axis1, n1, x1);
    real y = 0.0;
    if (n1 < 2) return on_axis(axis2, n2, x2, values, 1);
    for (int a = 0; a < count; a++)
      y = y + weight(axis1, lo, count, a, x1) * on_axis(axis2, n2, x2, values + (lo + a) * n2, 1);
    return y;
  endfunction

  // Table places in the store
  int n_ts, n_t0, n_v, n_t;
  int ts_t, ts_v, gen_t0, gen_rest, gen_line_pos, gen_line_neg, gen_cube, gen_ofs, cl_v, cl_t;
  int cl_table[16];  // per range and TRIM_CAP code, -1 where the file has none

  task automatic store_tables();
    n_ts = int'(p("ts_n"));
    n_t0 = int'(p("gen_nt0"));
    n_v  = int'(p("cl_nv"));
    n_t  = int'(p("cl_nt"));
    if (n_ts < 2 || n_t0 < 1 || n_v < 2 || n_t < 2)
      $fatal(1, "vanxo_model: a table needs two points or more (one TRIM_T0 code at least)");
    ts_t         = stored("ts_t", n_ts, 0);
    ts_v         = stored("ts_v", n_ts, 0);
    gen_t0       = stored("gen_t0", n_t0, 0);
    gen_rest     = stored("gen_rest", n_ts, n_t0);
    gen_line_pos = stored("gen_line_pos", n_ts, n_t0);
    gen_line_neg = stored("gen_line_neg", n_ts, n_t0);
    gen_cube     = stored("gen_cube", n_ts, n_t0);
    gen_ofs      = stored("gen_ofs", n_ts, 0);
    cl_v         = stored("cl_v", n_v, 0);
    cl_t         = stored("cl_t", n_t, 0);
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 8; c++) begin
        string name = $sformatf("cl_%0s_c%0d", r ? "high" : "low", c);
        cl_table[r * 8 + c] = has($sformatf("%0s[0][0]", name)) ? stored(name, n_v, n_t) : -1;
      end
    for (int k = 1; k < n_ts; k++)
      if (store[ts_v + k] <= store[ts_v + k - 1] || store[ts_t + k] <= store[ts_t + k - 1])
        $fatal(1, "vanxo_model: the sensor's table must rise in temperature and VTS");
    for (int k = 1; k < n_t0; k++)
      if (store[gen_t0 + k] <= store[gen_t0 + k - 1])
        $fatal(1, "vanxo_model: gen_t0 must rise");
    for (int k = 1; k < n_v; k++)
      if (store[cl_v + k] <= store[cl_v + k - 1]) $fatal(1, "vanxo_model: cl_v must rise");
    for (int k = 1; k < n_t; k++)
      if (store[cl_t + k] <= store[cl_t + k - 1]) $fatal(1, "vanxo_model: cl_t must rise");
  endtask

  // Sensor: VTS(T), table ts_v over ts_t
  function automatic real vts_at(input real temp_c);
    return on_axis(ts_t, n_ts, temp_c, ts_v, 1);
  endfunction

  // Generator: VCTRL = rest + K0 + K1 line(x) + K3 cube(x), x = VTS - VT0(TRIM_T0)
  // Each part is the generator's own curve over its input VTS and TRIM_T0, from block runs at the
  // characterisation codes (the V-to-I's line bends and the cube is not exactly the line's cube, so
  // neither is a fitted slope): rest at TRIM_OFS gen_ofs_base, TRIM_LIN 0, TRIM_CUB 0 (with the
  // exponential arrays' fixed units); the offset DAC's move for gen_ofs_codes codes; the line's
  // move at +-gen_lin_codes; the cube's move at gen_cub_codes. The DACs are unit arrays, so
  // K0, K1 and K3 are the codes' fractions of those steps. temp_c is the die's temperature, which
  // the generator's tables follow through VTS.
  function automatic real vctrl_at(input real temp_c, input real vts, input int ofs, input int lin,
                                   input int cub, input int t0);
    real rest = on_axes(ts_v, n_ts, vts, gen_t0, n_t0, t0, gen_rest);
    real k0   = (ofs - p("gen_ofs_base")) / p("gen_ofs_codes");
    real k1   = (lin < 0 ? -lin : lin) / p("gen_lin_codes");
    real k3   = cub / p("gen_cub_codes");
    real line = on_axes(ts_v, n_ts, vts, gen_t0, n_t0, t0, lin < 0 ? gen_line_neg : gen_line_pos);
    real cube = on_axes(ts_v, n_ts, vts, gen_t0, n_t0, t0, gen_cube);
    real v    = rest + k0 * on_axis(ts_v, n_ts, vts, gen_ofs, 1) + k1 * line + k3 * cube;
    // the generator's output span (R7), which the load tables cover
    if (v < p("vctrl_min")) v = p("vctrl_min");
    if (v > p("vctrl_max")) v = p("vctrl_max");
    return v;
  endfunction

  // Signed line code from the pins
  function automatic int lin_value(input logic [9:0] code);
    return code[9] ? -int'(code[8:0]) : int'(code[8:0]);
  endfunction

  // Sustaining circuit: load CL(VCTRL, T) per range and TRIM_CAP code, cubic in both
  function automatic real cl_at(input real vctrl, input real temp_c, input bit range,
                                input int cap);
    int at = cl_table[range * 8 + cap];
    if (at < 0)
      $fatal(1, "vanxo_model: no load table cl_%0s_c%0d in the parameter file",
             range ? "high" : "low", cap);
    return on_axes(cl_v, n_v, vctrl, cl_t, n_t, temp_c, at);
  endfunction

  // Crystal: series resonance with the AT-cut cubic drift
  // fs0 is set so that the crystal gives fnom into cl_spec at t_ref.
  function automatic real fs_at(input real temp_c);
    real d   = temp_c - p("t_ref");
    real fs0 = p("fnom") / (1 + p("c1") / (2 * (p("c0") + p("cl_spec"))));
    return fs0 * (1 + p("a1") * d + p("a2") * d * d + p("a3") * d * d * d);
  endfunction

  // Pulling equation at a given VCTRL
  function automatic real f_at_vctrl_hz(input real temp_c, input bit range, input int cap,
                                        input real vctrl);
    return fs_at(temp_c) * (1 + p("c1") / (2 * (p("c0") + cl_at(vctrl, temp_c, range, cap))));
  endfunction

  // Frequency with the codes
  function automatic real f_hz(input real temp_c, input bit range, input int cap, input int ofs,
                               input int lin, input int cub, input int t0);
    return f_at_vctrl_hz(temp_c, range, cap, vctrl_at(temp_c, vts_at(temp_c), ofs, lin, cub, t0));
  endfunction

  // Frequency error against fnom, ppm
  function automatic real f_ppm(input real temp_c, input bit range, input int cap, input int ofs,
                                input int lin, input int cub, input int t0);
    return (f_hz(temp_c, range, cap, ofs, lin, cub, t0) / p("fnom") - 1) * 1e6;
  endfunction

  // Start-up time constant tau = 2 L1 / (Rn - R1)
  function automatic real tau_s(input bit range);
    real w1 = 2 * PI * fs_at(p("t_ref"));
    real l1 = 1 / (w1 * w1 * p("c1"));
    real rn = range ? p("rn_high") : p("rn_low");
    real r1 = range ? p("r1_high") : p("r1_low");
    if (rn <= r1) return -1;
    return 2 * l1 / (rn - r1);
  endfunction

  // A parameter of each range: name_low or name_high
  function automatic real of_range(input string name, input bit range);
    return p({name, range ? "_high" : "_low"});
  endfunction

  // Start-up: when the envelope reaches the squarer's threshold
  function automatic real t_start_s(input bit range);
    real tau = tau_s(range);
    if (tau < 0) return -1;
    return tau * $ln(of_range("amp_sq", range) / p("amp_start"));
  endfunction

  // Required parameters, checked once
  task automatic check_params();
    string scalars[$] = '{"fnom", "c1", "c0", "cl_spec", "t_ref", "a1", "a2", "a3",
                          "r1_low", "r1_high", "rn_low", "rn_high", "amp_start", "ts_n", "gen_nt0", "gen_ofs_base", "gen_ofs_codes",
                          "gen_lin_codes", "gen_cub_codes", "vctrl_min", "vctrl_max", "cl_nv",
                          "cl_nt"};
    real probe;
    foreach (scalars[i]) probe = p(scalars[i]);
    if (p("gen_ofs_codes") == 0 || p("gen_lin_codes") == 0 || p("gen_cub_codes") == 0)
      $fatal(1, "vanxo_model: a characterisation step of zero codes");
    if (p("vctrl_min") >= p("vctrl_max")) $fatal(1, "vanxo_model: need vctrl_min < vctrl_max");
    for (int r = 0; r < 2; r++) begin
      if (of_range("duty", r) <= 0 || of_range("duty", r) >= 1)
        $fatal(1, "vanxo_model: duty must lie in (0, 1)");
      if (p("amp_start") <= 0 || of_range("amp_sq", r) <= p("amp_start")
          || of_range("amp_ss", r) < of_range("amp_sq", r))
        $fatal(1, "vanxo_model: need 0 < amp_start < amp_sq <= amp_ss in each range");
    end
  endtask

  initial begin
    load_params();
    check_params();
    store_tables();
    loaded = 1;
  end

  // Block outputs
  always @(TEMP or TRIM_OFS or TRIM_LIN or TRIM_CUB or TRIM_T0 or RANGE or TRIM_CAP or loaded)
    if (loaded) begin
      VTS     = vts_at(TEMP);
      VCTRL   = vctrl_at(TEMP, VTS, TRIM_OFS, lin_value(TRIM_LIN), TRIM_CUB, TRIM_T0);
      FREQ_HZ = f_hz(TEMP, RANGE, TRIM_CAP, TRIM_OFS, lin_value(TRIM_LIN), TRIM_CUB, TRIM_T0);
    end

  // Oscillator and squarer
  // The XS envelope grows as exp(t/tau) from amp_start at power-up and is held at the regulated
  // amp_ss by the AGC; CKRAW toggles once it passes the squarer's threshold amp_sq, with the
  // squarer's duty at the regulated swing, and rests low before.
  initial begin
    real t_ns, period_ns, tau_ns, amp_start, amp_sq, amp_ss, duty;
    CKRAW    = 1'b0;
    ENVELOPE = 0.0;
    wait (loaded);
    amp_start = p("amp_start");
    amp_sq    = of_range("amp_sq", RANGE);
    amp_ss    = of_range("amp_ss", RANGE);
    duty      = of_range("duty", RANGE);
    tau_ns    = tau_s(RANGE) * 1e9;
    if (tau_ns < 0) begin
      $display("vanxo_model: Rn <= R1 in this range, the crystal does not start");
    end else begin
      $display("vanxo_model: start-up tau %0.2f us, CKRAW from %0.2f us", tau_ns * 1e-3,
               t_start_s(RANGE) * 1e6);
      forever begin
        period_ns = 1e9 / FREQ_HZ;
        t_ns = $realtime;
        ENVELOPE = amp_start * $exp(t_ns / tau_ns);
        if (ENVELOPE > amp_ss) ENVELOPE = amp_ss;
        if (ENVELOPE >= amp_sq) begin
          CKRAW = 1'b1;
          #(period_ns * duty);
          CKRAW = 1'b0;
          #(period_ns * (1 - duty));
        end else begin
          #(period_ns);
        end
      end
    end
  end

  // Clock-ready logic
  clkready logic_block (
      .CKRAW  (CKRAW),
      .RST_N  (RST_N),
      .RDY_SEL(RDY_SEL),
      .CLK_OUT(CLK_OUT),
      .READY  (READY)
  );

endmodule
