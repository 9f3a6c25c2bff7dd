// sc_lock_detect.sv - lock and loss of lock from pwin's flag, on the reference clock.
//   lock:      LOCK_CYCLES consecutive closed-loop reference cycles with out_of_window clear.
//   lol_event: once locked, LOL_CYCLES consecutive cycles out of the window (one cycle, with
//              lock falling on the same edge).
// Review R5: the counters are held clear, and lock low, whenever the loop is not closed (PFD off
// or preset closed: the PFD then gives no UP or DN, so pwin reads clear). closed must also have
// held for QUAL cycles, since owin_s comes through two flops and pwin's first sample follows the
// first reference edge after pfd_en rises: the cycles before carry no phase information.
`timescale 1ns / 1ps
module sc_lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOL_CYCLES  = 4,
  parameter int QUAL        = 3
) (
  input  logic clk,        // reference
  input  logic rst_n,
  input  logic closed,     // pfd_en = 1 and preset open (the sequencer's closed-loop state)
  input  logic owin_s,     // out_of_window, synchronised
  output logic lock,
  output logic lol_event
);
  localparam int GW = $clog2(LOCK_CYCLES + 1);
  localparam int BW = $clog2(LOL_CYCLES + 1);

  logic [QUAL-1:0] qual;  // closed, delayed
  logic [GW-1:0]   good;  // consecutive clean cycles
  logic [BW-1:0]   bad;   // consecutive cycles out of the window
  logic            counting;

  assign counting  = closed && (&qual);
  assign lol_event = counting && lock && owin_s && (bad == BW'(LOL_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      qual <= '0;
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
    end else begin
      qual <= {qual[QUAL-2:0], closed};
      if (!counting) begin
        good <= '0;
        bad  <= '0;
        lock <= 1'b0;
      end else if (owin_s) begin
        good <= '0;
        if (bad != BW'(LOL_CYCLES)) bad <= bad + 1'b1;
        if (lol_event) lock <= 1'b0;
      end else begin
        bad <= '0;
        if (good != GW'(LOCK_CYCLES)) good <= good + 1'b1;
        if (good == GW'(LOCK_CYCLES - 1)) lock <= 1'b1;
      end
    end
endmodule
