// Model bench: f(T) after trim
`timescale 1ns / 1fs

module model_curve;

  real   temp = 27.0;
  logic  ckraw, clk_out, ready;
  real   vts, vctrl, freq_hz, envelope;
  int    range_bit, cap, ofs, lin, cub, t0, fd, lineno;
  string path, line, extra;
  real   at_temp, at_vctrl;

  vanxo_model macro (
      .TEMP(temp), .RANGE(1'b0), .TRIM_CAP(3'd0), .TRIM_OFS(9'd0), .TRIM_LIN(10'd0),
      .TRIM_CUB(7'd0), .TRIM_T0(7'd0), .RDY_SEL(4'd0), .RST_N(1'b0),
      .CKRAW(ckraw), .CLK_OUT(clk_out), .READY(ready),
      .VTS(vts), .VCTRL(vctrl), .FREQ_HZ(freq_hz), .ENVELOPE(envelope)
  );

  initial begin
    if (!($value$plusargs("range=%d", range_bit) && $value$plusargs("cap=%d", cap)
          && $value$plusargs("ofs=%d", ofs) && $value$plusargs("lin=%d", lin)
          && $value$plusargs("cub=%d", cub) && $value$plusargs("t0=%d", t0)))
      $fatal(1, "model_curve: give +range +cap +ofs +lin +cub +t0");
    wait (macro.loaded);
    // 14 temperatures, -40 to 85 C, as the trim bench: f and VCTRL with the codes
    for (int k = 0; k < 14; k++) begin
      temp = -40.0 + 125.0 * k / 13;
      $display("curve %0.4f %0.6f %0.7f", temp, macro.f_ppm(temp, range_bit[0], cap, ofs, lin, cub, t0),
               macro.vctrl_at(temp, macro.vts_at(temp), ofs, lin, cub, t0));
    end
    // f at given VCTRL (lines "temperature vctrl"), the load and crystal alone
    if ($value$plusargs("vctrl_file=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "model_curve: cannot open %0s", path);
      lineno = 0;
      while ($fgets(line, fd) > 0) begin
        lineno++;
        if ($sscanf(line, "%f %f %s", at_temp, at_vctrl, extra) != 2)
          $fatal(1, "model_curve: %0s line %0d is not 'temperature vctrl'", path, lineno);
        $display("load %0.4f %0.6f", at_temp,
                 (macro.f_at_vctrl_hz(at_temp, range_bit[0], cap, at_vctrl) / macro.p("fnom") - 1) * 1e6);
      end
      $fclose(fd);
    end
    $finish;
  end

endmodule
