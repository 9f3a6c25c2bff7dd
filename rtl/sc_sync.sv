// sc_sync.sv - two-flop synchroniser into the domain of clk. For a bus (W > 1) the source must
// change at most one bit at a time (a Gray count), and its bits must reach the first flops within
// one source period of each other (a max-delay constraint in the flow).
`timescale 1ns / 1ps
module sc_sync #(
  parameter int       W     = 1,
  parameter bit [W-1:0] RESET = '0
) (
  input  logic         clk,
  input  logic         rst_n,  // this domain's reset
  input  logic [W-1:0] d,      // from another domain
  output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RESET;
      q    <= RESET;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
