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

  // Table look-up: linear between points, extended by the end segments
  function automatic int segment(input string axis, input int n, input real at);
    int k = 0;
    while (k < n - 2 && at > p($sformatf("%0s[%0d]", axis, k + 1))) k++;
    return k;
  endfunction

  function automatic real axis_at(input string axis, input int k);
    return p($sformatf("%0s[%0d]", axis, k));
  endfunction

  // A table on the sensor's temperature axis ts_t[i], linear between points
  function automatic real on_temperature(input string values, input real temp_c);
    int  n = int'(p("ts_n"));
    int  k = segment("ts_t", n, temp_c);
    real t0 = axis_at("ts_t", k), t1 = axis_at("ts_t", k + 1);
    real v0 = axis_at(values, k), v1 = axis_at(values, k + 1);
    return v0 + (v1 - v0) * (temp_c - t0) / (t1 - t0);
  endfunction

  // Sensor: VTS(T), table ts_v[i]
  function automatic real vts_at(input real temp_c);
    return on_temperature("ts_v", temp_c);
  endfunction

  // Generator: VCTRL = VMID(T) + K0 + K1 x + K3 x^3 / Xu^2, x = VTS - VT0
  // VMID(T) is the generator's rest level, a table on the sensor's temperature axis; lin is the
  // signed line code, whose negative half has its own step (a DAC path of its own)
  function automatic real vctrl_at(input real temp_c, input real vts, input int ofs, input int lin,
                                   input int cub, input int t0);
    real k0  = p("k0_zero") + p("k0_lsb") * ofs;
    real k1  = p("k1_zero") + (lin < 0 ? p("k1n_lsb") : p("k1_lsb")) * lin;
    real k3  = p("k3_zero") + p("k3_lsb") * cub;
    real vt0 = p("vt0_zero") + p("vt0_lsb") * t0;
    real xu  = p("xu");
    real x   = vts - vt0;
    real v   = vmid_at(temp_c) + k0 + k1 * x + k3 * x * x * x / (xu * xu);
    // output stage limits
    if (v < p("vctrl_min")) v = p("vctrl_min");
    if (v > p("vctrl_max")) v = p("vctrl_max");
    return v;
  endfunction

  function automatic real vmid_at(input real temp_c);
    return on_temperature("vm_v", temp_c);
  endfunction

  // Signed line code from the pins
  function automatic int lin_value(input logic [9:0] code);
    return code[9] ? -int'(code[8:0]) : int'(code[8:0]);
  endfunction

  // Sustaining circuit: load CL(VCTRL, T) per range and TRIM_CAP code, bilinear
  function automatic real cl_at(input real vctrl, input real temp_c, input bit range,
                                input int cap);
    string grid = $sformatf("cl_%0s_c%0d", range ? "high" : "low", cap);
    int  nv = int'(p("cl_nv")), nt = int'(p("cl_nt"));
    int  i = segment("cl_v", nv, vctrl), j = segment("cl_t", nt, temp_c);
    real u = (vctrl - axis_at("cl_v", i)) / (axis_at("cl_v", i + 1) - axis_at("cl_v", i));
    real w = (temp_c - axis_at("cl_t", j)) / (axis_at("cl_t", j + 1) - axis_at("cl_t", j));
    return (1 - u) * (1 - w) * pi2(grid, i, j) + u * (1 - w) * pi2(grid, i + 1, j)
         + (1 - u) * w * pi2(grid, i, j + 1) + u * w * pi2(grid, i + 1, j + 1);
  endfunction

  // Crystal: series resonance with the AT-cut cubic drift
  // fs0 is set so that the crystal gives fnom into cl_spec at t_ref.
  function automatic real fs_at(input real temp_c);
    real d   = temp_c - p("t_ref");
    real fs0 = p("fnom") / (1 + p("c1") / (2 * (p("c0") + p("cl_spec"))));
    return fs0 * (1 + p("a1") * d + p("a2") * d * d + p("a3") * d * d * d);
  endfunction

  // Pulling equation
  function automatic real f_hz(input real temp_c, input bit range, input int cap, input int ofs,
                               input int lin, input int cub, input int t0);
    real vc = vctrl_at(temp_c, vts_at(temp_c), ofs, lin, cub, t0);
    real cl = cl_at(vc, temp_c, range, cap);
    return fs_at(temp_c) * (1 + p("c1") / (2 * (p("c0") + cl)));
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

  // Start-up: when the envelope reaches the squarer's threshold
  function automatic real t_start_s(input bit range);
    real tau = tau_s(range);
    if (tau < 0) return -1;
    return tau * $ln(p("amp_sq") / p("amp_start"));
  endfunction

  // Required parameters, checked once
  task automatic check_params();
    string scalars[$] = '{"fnom", "c1", "c0", "cl_spec", "t_ref", "a1", "a2", "a3",
                          "r1_low", "r1_high", "rn_low", "rn_high", "amp_start", "amp_sq",
                          "amp_ss", "duty", "ts_n", "xu", "k0_zero", "k0_lsb", "k1n_lsb",
                          "k1_zero", "k1_lsb", "k3_zero", "k3_lsb", "vt0_zero", "vt0_lsb",
                          "vctrl_min", "vctrl_max", "cl_nv", "cl_nt"};
    real probe;
    foreach (scalars[i]) probe = p(scalars[i]);
    if (p("ts_n") < 2 || p("cl_nv") < 2 || p("cl_nt") < 2)
      $fatal(1, "vanxo_model: a table needs two points or more");
    for (int k = 0; k < int'(p("ts_n")); k++)
      probe = axis_at("ts_t", k) + axis_at("ts_v", k) + axis_at("vm_v", k);
    for (int k = 0; k < int'(p("cl_nv")); k++) probe = axis_at("cl_v", k);
    for (int k = 0; k < int'(p("cl_nt")); k++) probe = axis_at("cl_t", k);
    if (p("duty") <= 0 || p("duty") >= 1) $fatal(1, "vanxo_model: duty must lie in (0, 1)");
    if (p("amp_start") <= 0 || p("amp_sq") <= p("amp_start"))
      $fatal(1, "vanxo_model: need 0 < amp_start < amp_sq");
  endtask

  initial begin
    load_params();
    check_params();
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
  // The envelope grows as exp(t/tau) from power-up and is held at amp_ss by the AGC; CKRAW
  // toggles once it passes the squarer's threshold, and rests low before.
  initial begin
    real t_ns, period_ns, tau_ns, amp_start, amp_sq, amp_ss, duty;
    CKRAW    = 1'b0;
    ENVELOPE = 0.0;
    wait (loaded);
    amp_start = p("amp_start");
    amp_sq    = p("amp_sq");
    amp_ss    = p("amp_ss");
    duty      = p("duty");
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
