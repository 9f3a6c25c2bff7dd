// sc_ref_watchdog.sv - fb-clocked watchdog of the reference. The registers' clock is the
// reference, so only the fb domain can see it stop.
//   echo:    echo_req toggles; the reference domain sends it back through two flops there and
//            two here (echo_ack_s). Each completed round trip (about 3 reference plus 3 fb
//            cycles: 6 fb cycles in lock, 18 with fb at its 250 MHz limit) clears the count.
//   starved: LIMIT fb cycles without a round trip (no reference, or one slower than about
//            fb / (LIMIT - 3)). The band search saturates its window count on it (second review
//            S3: a reference too slow for any band ends in cal_fail).
//   stop:    in lock (locked_s), out_of_window on two consecutive fb edges (owin_s, through two
//            fb flops; design review F14): the reference stopped, or an edge of it missed, or
//            the loop slipped. A missing reference edge leaves DN on from the fb edge before it,
//            so pwin's flag rises within its window time (about 0.75 ns) and holds, and the ring
//            slows at once. In lock pwin's flag changes within a window time after the edges and
//            is read about a reference period later, so these flops sample it clear of its
//            changes. The trip then falls about three fb cycles after the first fb edge with no
//            reference edge before it (two of the synchroniser, one to see a second sample),
//            where the window's own rule in the reference domain (4 cycles after two flops) took
//            about six and the 32-cycle limit below 0.85 us.
//   trip:    starved while armed (closed loop, after the search), or stop: sticky, four-phase
//            handshake with the reference domain (set here, seen there, trip_ack_s back,
//            cleared here; not set again until trip_ack_s has fallen). Stays set while the
//            reference is absent, since only the reference domain can acknowledge it.
// Every output is a flop (each crosses into the reference domain or drives a pin).
`timescale 1ns / 1ps
module sc_ref_watchdog #(
  parameter int LIMIT = 32  // fb cycles without a reference round trip: "no reference"
) (
  input  logic fb,
  input  logic rst_n,       // fb domain reset
  input  logic echo_ack_s,  // echo_req returned by the reference domain, synchronised here
  input  logic armed_s,     // closed loop (reference domain), synchronised here
  input  logic trip_ack_s,  // the reference domain's acknowledgment of trip, synchronised here
  input  logic locked_s,    // the lock detector's lock flop, synchronised here
  input  logic owin_s,      // pwin's out_of_window, synchronised here
  output logic echo_req,
  output logic starved,
  output logic trip
);
  localparam int CW = $clog2(LIMIT + 1);
  localparam logic [CW-1:0] CMAX = CW'(LIMIT);

  logic [CW-1:0] cnt;       // fb cycles since the last round trip, saturating at LIMIT
  logic          echo_done;
  logic          owin_d;    // owin_s at the last fb edge
  logic          stop;

  assign echo_done = (echo_ack_s == echo_req);
  assign stop      = locked_s && owin_s && owin_d;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      echo_req <= 1'b0;
      cnt      <= '0;
      starved  <= 1'b0;
      trip     <= 1'b0;
      owin_d   <= 1'b0;
    end else begin
      owin_d <= owin_s;
      if (echo_done) begin
        echo_req <= ~echo_req;
        cnt      <= '0;
        starved  <= 1'b0;
      end else if (cnt != CMAX) begin
        cnt      <= cnt + 1'b1;
        starved  <= (cnt == CMAX - 1'b1);
      end
      if (trip) begin
        if (trip_ack_s) trip <= 1'b0;
      end else if (armed_s && !trip_ack_s && (starved || stop)) begin
        trip <= 1'b1;
      end
    end
endmodule
