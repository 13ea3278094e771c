// Model test bench
`timescale 1ns / 1fs

module model_tb;

  real        temp = 27.0;
  logic       ckraw, clk_out, ready;
  real        vts, vctrl, freq_hz, envelope;

  // Codes that use every generator term, TRIM_LIN negative
  vanxo_model macro (
      .TEMP    (temp),
      .RANGE   (1'b0),
      .TRIM_CAP(3'd0),
      .TRIM_OFS(9'd350),
      .TRIM_LIN({1'b1, 9'd100}),
      .TRIM_CUB(7'd40),
      .TRIM_T0 (7'd20),
      .RDY_SEL (4'd0),
      .RST_N   (1'b0),
      .CKRAW   (ckraw),
      .CLK_OUT (clk_out),
      .READY   (ready),
      .VTS     (vts),
      .VCTRL   (vctrl),
      .FREQ_HZ (freq_hz),
      .ENVELOPE(envelope)
  );

  real temps[5] = '{-40.0, -10.0, 25.0, 60.0, 85.0};
  realtime first, rise, fall, last;

  initial begin
    #1;
    // f(T) through the function, and the block outputs
    foreach (temps[k]) begin
      temp = temps[k];
      #1;
      $display("point %0.1f vts %0.9f vctrl %0.9f f_ppm %0.6f", temp, vts, vctrl,
               macro.f_ppm(temp, 1'b0, 0, 350, -100, 40, 20));
    end
    temp = 27.0;
    $display("high t_start_us %0.6f", macro.t_start_s(1'b1) * 1e6);

    // Start-up and CKRAW
    @(posedge ckraw);
    first = $realtime;
    @(negedge ckraw);
    fall = $realtime;
    repeat (999) @(posedge ckraw);
    @(posedge ckraw);
    last = $realtime;
    $display("ckraw start_us %0.6f period_ns %0.9f high_ns %0.9f f_hz %0.6f", first * 1e-3,
             (last - first) / 1000, fall - first, freq_hz);
    $finish;
  end

endmodule
