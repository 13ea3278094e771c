// Model bench: f(T) after trim
`timescale 1ns / 1fs

module model_curve;

  real  temp = 27.0;
  logic ckraw, clk_out, ready;
  real  vts, vctrl, freq_hz, envelope;
  int   range_bit, cap, ofs, lin, cub, t0;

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
    // 14 temperatures, -40 to 85 C, as the trim bench
    for (int k = 0; k < 14; k++) begin
      temp = -40.0 + 125.0 * k / 13;
      $display("curve %0.4f %0.6f", temp, macro.f_ppm(temp, range_bit[0], cap, ofs, lin, cub, t0));
    end
    $finish;
  end

endmodule
