// sc_fb_counter.sv - free-running count of fb edges, Gray coded for the reference domain.
// The reference domain samples gray through two flops every reference cycle and sums the
// differences of consecutive samples (sc_band_search.sv): exact while fewer than 2^W fb edges
// fall in one reference cycle (255 at W = 8: a reference down to 1 MHz with fb at its 250 MHz
// limit); below that the watchdog's starved flag saturates the window count instead.
// fb domain: constrained at 4 ns, so this is the one W-bit incrementer of the domain.
`timescale 1ns / 1ps
module sc_fb_counter #(
  parameter int W = 8
) (
  input  logic         fb,
  input  logic         rst_n,  // fb domain reset (released on fb)
  output logic [W-1:0] gray    // registered: one bit changes per fb edge
);
  logic [W-1:0] bin, bin_next;

  assign bin_next = bin + 1'b1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);
    end
endmodule
