// Clock-ready bench around the model
`timescale 1ns / 1fs

module logic_bench;

  real        temp = 27.0;
  logic       rst_n = 1'b0;
  logic [3:0] rdy_sel = 4'd0;
  logic       ckraw, clk_out, ready;
  real        vts, vctrl, freq_hz, envelope;

  int failures = 0;
  int checks = 0;

  // Macro model at mid codes
  vanxo_model macro (
      .TEMP    (temp),
      .RANGE   (1'b0),
      .TRIM_CAP(3'd3),
      .TRIM_OFS(9'd256),
      .TRIM_LIN(10'd0),
      .TRIM_CUB(7'd64),
      .TRIM_T0 (7'd64),
      .RDY_SEL (rdy_sel),
      .RST_N   (rst_n),
      .CKRAW   (ckraw),
      .CLK_OUT (clk_out),
      .READY   (ready),
      .VTS     (vts),
      .VCTRL   (vctrl),
      .FREQ_HZ (freq_hz),
      .ENVELOPE(envelope)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.1f ns: %0s", $realtime, what);
    end
  endtask

  function automatic real period_ns();
    return 1e9 / freq_hz;
  endfunction

  // Expected state at each CKRAW edge
  // Edge k after release: two synchroniser edges, then the count; the gate opens in the low
  // phase after edge 2^(RDY_SEL+4)+2, so CLK_OUT and READY first rise at edge 2^(RDY_SEL+4)+3.
  int edges = 0;
  int first_edge = 0;
  always @(negedge rst_n) edges = 0;

  always @(posedge ckraw) begin
    #1;
    if (rst_n) begin
      edges++;
      first_edge = (1 << (rdy_sel + 4)) + 3;
      if (edges < first_edge) begin
        check(clk_out === 1'b0, $sformatf("CLK_OUT high at edge %0d of %0d", edges, first_edge));
        check(ready === 1'b0, $sformatf("READY high at edge %0d of %0d", edges, first_edge));
      end else begin
        check(clk_out === 1'b1, $sformatf("CLK_OUT low at edge %0d, open from %0d", edges,
                                          first_edge));
        check(ready === 1'b1, $sformatf("READY low at edge %0d, high from %0d", edges, first_edge));
      end
    end else begin
      check(clk_out === 1'b0 && ready === 1'b0, "CLK_OUT or READY not low in reset");
    end
  end

  // Pulse widths of CLK_OUT
  // Only the pulse cut by the reset's entry may be short.
  realtime rise_at = 0;
  int pulses = 0;
  always @(posedge clk_out) rise_at = $realtime;
  always @(negedge clk_out)
    if (rst_n) begin
      pulses++;
      check($realtime - rise_at >= 0.45 * period_ns(),
            $sformatf("CLK_OUT pulse %0.2f ns of a %0.2f ns period", $realtime - rise_at,
                      period_ns()));
    end

  // Reset entry in a high phase
  // 1 ns leaves room for the cells' delay when the bench runs on a netlist.
  task automatic reset_in_high_phase();
    @(posedge ckraw);
    #(period_ns() / 4);
    rst_n = 1'b0;
    #1;
    check(clk_out === 1'b0 && ready === 1'b0, "outputs not cleared within 1 ns of RST_N");
    repeat (4) @(posedge ckraw);
  endtask

  // Release in a low phase
  task automatic release_reset(input int sel);
    rdy_sel = sel[3:0];
    @(negedge ckraw);
    #(period_ns() / 4);
    rst_n = 1'b1;
  endtask

  // One count from release
  task automatic run_count(input int sel, input int after);
    int target = (1 << (sel + 4)) + 3;
    $display("count: RDY_SEL %0d, %0d cycles to the first CLK_OUT edge", sel, target);
    release_reset(sel);
    while (edges < target + after) @(posedge ckraw);
    #2;
    check(ready === 1'b1, $sformatf("READY not high after the count, RDY_SEL %0d", sel));
    reset_in_high_phase();
  endtask

  initial begin
    $display("logic bench: waiting for the model's CKRAW");
    @(posedge ckraw);
    $display("CKRAW runs at %0.1f us, %0.6f MHz", $realtime * 1e-3, freq_hz * 1e-6);
    repeat (20) @(posedge ckraw);

    run_count(0, 40);
    run_count(1, 40);
    run_count(2, 40);
    run_count(5, 40);
    run_count(15, 40);

    // Reset in the middle of the count
    $display("reset in the middle of a count, RDY_SEL 3");
    release_reset(3);
    while (edges < 60) @(posedge ckraw);
    reset_in_high_phase();
    run_count(3, 20);

    // Reset in a low phase after READY
    $display("reset in a low phase after READY, RDY_SEL 0");
    release_reset(0);
    while (edges < 40) @(posedge ckraw);
    @(negedge ckraw);
    #(period_ns() / 4);
    rst_n = 1'b0;
    #1;
    check(clk_out === 1'b0 && ready === 1'b0,
          "outputs not cleared within 1 ns of RST_N in a low phase");
    repeat (4) @(posedge ckraw);

    check(pulses > 5 * 40, $sformatf("only %0d whole CLK_OUT pulses seen", pulses));
    $display("checks %0d, whole CLK_OUT pulses %0d", checks, pulses);
    $display("failed checks: %0d", failures);
    $finish;
  end

endmodule
