// Clock-ready gate
`timescale 1ns / 1ps
module clkready (
    input  logic       CKRAW,
    input  logic       RST_N,
    input  logic [3:0] RDY_SEL,
    output logic       CLK_OUT,
    output logic       READY
);

  // Reset for the flops
  // A reset already low at time zero gives RST_N no edge. always_comb runs once at time zero, so
  // reset_n falls from unknown then and clears the flops; synthesis keeps it a wire.
  logic reset_n;
  always_comb reset_n = RST_N;

  // Release synchroniser
  logic [1:0] sync;
  always_ff @(posedge CKRAW or negedge reset_n)
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  wire running = sync[1];

  // Cycle count: bit RDY_SEL+4 sets after 2^(RDY_SEL+4) cycles
  logic [19:0] count;
  logic        enable;
  wire  [19:0] count_next = count + 20'd1;
  wire  [4:0]  done_bit   = {1'b0, RDY_SEL} + 5'd4;

  always_ff @(posedge CKRAW or negedge reset_n)
    if (!reset_n)                count <= '0;
    else if (running && !enable) count <= count_next;

  always_ff @(posedge CKRAW or negedge reset_n)
    if (!reset_n)                enable <= 1'b0;
    else if (running && !enable) enable <= count_next[done_bit];

  // Gate latch, open while CKRAW is low
  // The clear keeps it known when CKRAW is stopped high. Synthesis folds the clear of an
  // inferred latch into its enable, which gates CKRAW with RST_N; the kit's latch with a
  // reset pin keeps the clear off the clock.
  logic gate;
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlrtn_1 gate_latch (
      .D      (enable),
      .GATE_N (CKRAW),
      .RESET_B(RST_N),
      .Q      (gate)
  );
`else
  always_latch
    if (!RST_N)      gate <= 1'b0;
    else if (!CKRAW) gate <= enable;
`endif

  assign CLK_OUT = CKRAW & gate;

  // Ready at the first gated edge
  always_ff @(posedge CKRAW or negedge reset_n)
    if (!reset_n) READY <= 1'b0;
    else          READY <= gate;

endmodule
