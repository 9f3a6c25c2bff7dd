// sc_ref_watchdog.sv - fb-clocked watchdog of the reference. The registers' clock is the
// reference, so only the fb domain can see it stop.
//   echo:    echo_req toggles; the reference domain sends it back through two flops there and
//            two here (echo_ack_s). Each completed round trip (about 3 reference plus 3 fb
//            cycles: 6 fb cycles in lock, 18 with fb at its 250 MHz limit) clears the count.
//   starved: LIMIT fb cycles without a round trip (no reference, or one slower than about
//            fb / (LIMIT - 3)). The band search saturates its window count on it (second review
//            S3: a reference too slow for any band ends in cal_fail).
//   trip:    starved while armed (closed loop, after the search): sticky, four-phase handshake
//            with the reference domain (set here, seen there, trip_ack_s back, cleared here;
//            not set again until trip_ack_s has fallen). Stays set while the reference is
//            absent, since only the reference domain can acknowledge it.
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
  output logic echo_req,
  output logic starved,
  output logic trip
);
  localparam int CW = $clog2(LIMIT + 1);
  localparam logic [CW-1:0] CMAX = CW'(LIMIT);

  logic [CW-1:0] cnt;       // fb cycles since the last round trip, saturating at LIMIT
  logic          echo_done;

  assign echo_done = (echo_ack_s == echo_req);

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      echo_req <= 1'b0;
      cnt      <= '0;
      starved  <= 1'b0;
      trip     <= 1'b0;
    end else begin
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
      end else if (armed_s && !trip_ack_s && starved) begin
        trip <= 1'b1;
      end
    end
endmodule
