// sc_reset_sync.sv - reset for one clock domain: asserted at once with rst_n, released on the
// second rising edge of clk after rst_n rises (two flops, so a release near an edge cannot leave
// half of the domain in reset). A domain whose clock does not run stays in reset.
`timescale 1ns / 1ps
module sc_reset_sync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_sync_n  // asynchronous assertion, release synchronous to clk
);
  logic meta_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta_n} <= 2'b00;
    else        {rst_sync_n, meta_n} <= {meta_n, 1'b1};
endmodule
