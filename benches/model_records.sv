// Model records bench
`timescale 1ns / 1fs

module model_records;

  // The model reads RANGE once at power-up: a compile-time value, set by iverilog -P
  parameter bit RANGE_BIT = 0;

  real        temp = 27.0;
  logic [2:0] cap;
  logic [8:0] ofs;
  logic [9:0] lin_pins;
  logic [6:0] cub, t0;
  logic [3:0] rdy_sel;
  logic       rst_n;
  logic       ckraw, clk_out, ready;
  real        vts, vctrl, freq_hz, envelope;
  int         cap_code, ofs_code, lin_code, cub_code, t0_code, rdy_code, temps, cap_mask;
  real        tau_multiple, sample_ns;
  string      mode;

  vanxo_model macro (
      .TEMP(temp), .RANGE(RANGE_BIT), .TRIM_CAP(cap), .TRIM_OFS(ofs), .TRIM_LIN(lin_pins),
      .TRIM_CUB(cub), .TRIM_T0(t0), .RDY_SEL(rdy_sel), .RST_N(rst_n),
      .CKRAW(ckraw), .CLK_OUT(clk_out), .READY(ready),
      .VTS(vts), .VCTRL(vctrl), .FREQ_HZ(freq_hz), .ENVELOPE(envelope)
  );

  // CKRAW cycles since power-up
  int edges = 0;
  always @(posedge ckraw) edges++;

  // READY's first rise
  realtime ready_ns = -1;
  always @(posedge ready) if (ready_ns < 0) ready_ns = $realtime;

  // Codes from the command line
  initial begin
    if (!($value$plusargs("mode=%s", mode) && $value$plusargs("cap=%d", cap_code)
          && $value$plusargs("ofs=%d", ofs_code) && $value$plusargs("lin=%d", lin_code)
          && $value$plusargs("cub=%d", cub_code) && $value$plusargs("t0=%d", t0_code)))
      $fatal(1, "model_records: give +mode +cap +ofs +lin +cub +t0");
    cap      = cap_code;
    ofs      = ofs_code;
    lin_pins = lin_code < 0 ? {1'b1, 9'(-lin_code)} : {1'b0, 9'(lin_code)};
    cub      = cub_code;
    t0       = t0_code;
    if (!$value$plusargs("rdy=%d", rdy_code)) rdy_code = 15;
    rdy_sel = rdy_code;
    wait (macro.loaded);
    if (mode == "start") start_up();
    else if (mode == "sweep") sweep();
    else $fatal(1, "model_records: +mode is start or sweep, not %0s", mode);
    $finish;
  end

  // Start-up from power-up, RST_N released at once
  task automatic start_up();
    real stop_ns;
    if (!$value$plusargs("taus=%f", tau_multiple)) tau_multiple = 30;
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 1000;
    if (macro.tau_s(RANGE_BIT) <= 0) $fatal(1, "model_records: Rn <= R1, no start-up");
    $display("tau_s %0.9e", macro.tau_s(RANGE_BIT));
    $display("t_start_s %0.9e", macro.t_start_s(RANGE_BIT));
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    stop_ns = tau_multiple * macro.tau_s(RANGE_BIT) * 1e9;
    while ($realtime < stop_ns) begin
      $display("env %0.3f %0.9e %0d %0b %0.6f", $realtime, envelope, edges, ready, freq_hz);
      #(sample_ns);
    end
    $display("ready_ns %0.3f", ready_ns);
  endtask

  // f(T) as each code sweeps its range, the others held
  task automatic sweep();
    int n;
    if (!$value$plusargs("temps=%d", temps)) temps = 14;
    if (!$value$plusargs("capmask=%d", cap_mask)) cap_mask = 1 << cap_code;
    for (int k = 0; k <= temps; k++) begin
      // the last point is 27 C
      real t = k < temps ? -40.0 + 125.0 * k / (temps - 1) : 27.0;
      for (int c = 0; c < 8; c++)
        if (cap_mask[c]) show("cap", c, t, c, ofs_code, lin_code, cub_code, t0_code);
      for (int v = 0; v < 512; v++) show("ofs", v, t, cap_code, v, lin_code, cub_code, t0_code);
      for (int v = -511; v < 512; v++) show("lin", v, t, cap_code, ofs_code, v, cub_code, t0_code);
      for (int v = 0; v < 128; v++) show("cub", v, t, cap_code, ofs_code, lin_code, v, t0_code);
      for (int v = 0; v < 128; v++) show("t0", v, t, cap_code, ofs_code, lin_code, cub_code, v);
    end
  endtask

  task automatic show(input string code, input int value, input real t, input int c, input int o,
                      input int l, input int u, input int z);
    real vc = macro.vctrl_at(t, macro.vts_at(t), o, l, u, z);
    $display("sweep %0s %0d %0.4f %0.6f %0.6f", code, value, t, vc,
             macro.f_ppm(t, RANGE_BIT, c, o, l, u, z));
  endtask

endmodule
