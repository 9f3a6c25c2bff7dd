// sc_clock_gate.sv - clock gate of the reference domain: gclk follows clk while en, latched
// while clk is low, was high; else gclk stays low. Synthesis (SYNTHESIS, which the flow's
// SystemVerilog frontend defines) takes the kit's integrated clock-gate cell, sg13g2_lgcp_1
// (a low-transparent latch and an AND, "latch_posedge" in its Liberty), whose gate setup and
// hold against CLK the flow times; simulation takes the same function written out.
`timescale 1ns / 1ps
module sc_clock_gate (
  input  logic clk,
  input  logic en,    // from flops of clk's domain (or quiet inputs): settles while clk is high
  output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk && en_l;
`endif
endmodule
