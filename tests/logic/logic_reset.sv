// Clock-ready reset test
`timescale 1ns / 1fs

module logic_reset;

  localparam real HALF = 39.0625;  // 12.8 MHz

  // Three copies: CKRAW stopped high, stopped low, toggling
  logic       phase = 1'b1;
  logic [2:0] running = 3'b100;
  logic [2:0] rest = 3'b001;
  logic [2:0] ckraw;
  logic       rst_n = 1'b1;
  logic [3:0] rdy_sel = 4'd0;
  logic [2:0] clk_out, ready;

  always #(HALF) phase = ~phase;

  for (genvar i = 0; i < 3; i++) begin : copy
    assign ckraw[i] = running[i] ? phase : rest[i];
    clkready dut (
        .CKRAW  (ckraw[i]),
        .RST_N  (rst_n),
        .RDY_SEL(rdy_sel),
        .CLK_OUT(clk_out[i]),
        .READY  (ready[i])
    );
  end

  // Unknown outputs after the first reset assertion
  // Sampled every 0.5 ns and at every change, so a zero-width x is counted too. $isunknown
  // takes each vector alone: Icarus 13 reads a concatenation of known bits as unknown.
  bit armed = 0;
  int unknowns = 0;
  int samples = 0;
  always @(negedge rst_n) armed = 1;

  // One unknown counted, the first ten shown
  function automatic void count_unknown(input string what);
    unknowns++;
    if (unknowns <= 10) $display("unknown at %0.1f ns%0s", $realtime, what);
  endfunction

  function automatic string copies_state();
    return $sformatf(": CLK_OUT %b READY %b CKRAW %b RST_N %b", clk_out, ready, ckraw, rst_n);
  endfunction

  always #0.5
    if (armed) begin
      samples++;
      if ($isunknown(clk_out) || $isunknown(ready)) count_unknown(copies_state());
    end

  always @(clk_out or ready)
    if (armed && ($isunknown(clk_out) || $isunknown(ready))) count_unknown(copies_state());

  // A fourth copy in reset from time zero
  // RST_N is low from the start, with no edge, and CKRAW is still, as at power-up before the
  // crystal starts; its unknowns are counted from time zero.
  logic held_rst_n = 1'b0;
  logic held_running = 1'b0;
  wire  held_ckraw = held_running ? phase : 1'b0;
  logic held_clk_out, held_ready;
  clkready held (
      .CKRAW  (held_ckraw),
      .RST_N  (held_rst_n),
      .RDY_SEL(rdy_sel),
      .CLK_OUT(held_clk_out),
      .READY  (held_ready)
  );

  function automatic string held_state();
    return $sformatf(" in the copy reset from time zero: CLK_OUT %b READY %b", held_clk_out,
                     held_ready);
  endfunction

  always #0.5 begin
    samples++;
    if ($isunknown(held_clk_out) || $isunknown(held_ready)) count_unknown(held_state());
  end

  // Time zero's own deltas are left out: every net starts unknown there, before its first update.
  always @(held_clk_out or held_ready)
    if ($realtime > 0 && ($isunknown(held_clk_out) || $isunknown(held_ready)))
      count_unknown(held_state());

  // Start stopped clocks without an edge
  task automatic start_all();
    @(posedge phase);
    running[0] = 1'b1;
    @(negedge phase);
    running[1] = 1'b1;
  endtask

  // Stop copy 0 high and copy 1 low, in a high phase
  task automatic stop_two();
    @(posedge phase);
    #(HALF / 2);
    rest[0] = 1'b1;
    running[0] = 1'b0;
    @(negedge phase);
    rest[1] = 1'b0;
    running[1] = 1'b0;
  endtask

  // Value checks beside the count of unknowns
  int failures = 0;
  task automatic expect_state(input logic [2:0] want, input string when);
    if (clk_out !== 3'b000 || ready !== want) begin
      failures++;
      $display("FAIL %0s: CLK_OUT %b READY %b", when, clk_out, ready);
    end
  endtask

  // Copy in reset from time zero: still, then started, then released
  initial begin
    #1000;
    if (held_clk_out !== 1'b0 || held_ready !== 1'b0) begin
      failures++;
      $display("FAIL in reset from time zero, CKRAW still: CLK_OUT %b READY %b", held_clk_out,
               held_ready);
    end
    @(posedge phase);
    held_running = 1'b1;
    $display("copy reset from time zero: CKRAW started at %0.1f ns", $realtime);
    #400;
    @(negedge phase);
    #(HALF / 2);
    held_rst_n = 1'b1;
    $display("copy reset from time zero: released at %0.1f ns", $realtime);
    repeat (30) @(posedge phase);
    #1;
    if (held_ready !== 1'b1) begin
      failures++;
      $display("FAIL READY not high in the copy reset from time zero: %b", held_ready);
    end
  end

  initial begin
    // Power-up unknown, CKRAW stopped high (0), low (1), toggling (2)
    #20;
    $display("reset asserted at 20 ns, in a high phase of the toggling CKRAW");
    rst_n = 1'b0;
    #2000;
    expect_state(3'b000, "in reset");
    $display("CKRAW of copy 1 unknown for 200 ns, in reset");
    rest[1] = 1'bx;
    #200;
    rest[1] = 1'b0;
    #200;

    // Release, run to READY
    start_all();
    @(negedge phase);
    #(HALF / 2);
    rst_n = 1'b1;
    $display("released at %0.1f ns, RDY_SEL 0", $realtime);
    repeat (30) @(posedge phase);
    #1;
    if (ready !== 3'b111) begin
      failures++;
      $display("FAIL READY not high in all copies: %b", ready);
    end

    // Reset in a high phase with copy 0 stopped high
    stop_two();
    @(posedge phase);
    #(HALF / 2);
    $display("reset at %0.1f ns: copy 0 stopped high, copy 1 stopped low, copy 2 high", $realtime);
    rst_n = 1'b0;
    #1000;
    expect_state(3'b000, "after reset with stopped clocks");

    // Release with the clocks stopped
    rst_n = 1'b1;
    $display("released at %0.1f ns with copies 0 and 1 stopped", $realtime);
    #1000;
    expect_state(3'b000, "released with stopped clocks");
    rdy_sel = 4'd1;
    start_all();
    repeat (60) @(posedge phase);
    #1;
    if (ready !== 3'b111) begin
      failures++;
      $display("FAIL READY not high in all copies: %b", ready);
    end

    // Reset in a low phase, then release while toggling
    @(negedge phase);
    #(HALF / 2);
    rst_n = 1'b0;
    $display("reset at %0.1f ns in a low phase", $realtime);
    #500;
    expect_state(3'b000, "after reset in a low phase");
    @(posedge phase);
    #(HALF / 3);
    rst_n = 1'b1;
    $display("released at %0.1f ns in a high phase", $realtime);
    repeat (60) @(posedge phase);
    #10;

    #1;
    if (ready !== 3'b111) begin
      failures++;
      $display("FAIL READY not high after the last release: %b", ready);
    end
    $display("samples %0d", samples);
    $display("failed checks: %0d", failures);
    $display("unknown samples: %0d", unknowns);
    $finish;
  end

endmodule
