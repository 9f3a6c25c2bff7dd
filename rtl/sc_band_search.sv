// sc_band_search.sv - open-loop band search at the preset: four SAR steps and one neighbour
// check, each a window of WINDOW reference cycles counting fb after SETTLE cycles of settling;
// and the band check after a loss of lock: one window on the band in use.
// At the target the ring runs at N fref, fb at fref, and the window counts WINDOW = TARGET fb
// edges (one count is 1.6 %). Band 0 is the fastest: the count falls as the band rises.
//   SAR: trial bit 3 down to bit 0; keep a trial whose count is >= TARGET (still at or above
//        the target). The result b* is the highest band counting >= TARGET (0 if none); its
//        upper neighbour b*+1 is always the last trial that counted below TARGET, so its count
//        is at hand (except when b* = 15).
//   neighbour check: a fifth window on b* itself (band 0 is never a trial; elsewhere a second,
//        later reading, with the fixed share longest settled, second review S1); the band kept
//        is whichever of b* and b*+1 counts nearest TARGET (b* on a tie).
//   cal_fail (review R1, design review F16): only when the kept band is an end band that cannot
//        reach the target anywhere in the window (0.70 to 0.90 V about the 0.80 V preset):
//          band 0 : count x f(0.90)/f(0.80) >= 64, with the least ratio measured
//                   -> BAND0_MIN = ceil(64 / least band-0 f(0.90)/f(0.80))
//          band 15: count x f(0.70)/f(0.80) <= 64, with the greatest ratio measured
//                   -> BAND15_MAX = floor(64 / greatest band-15 f(0.70)/f(0.80))
//        The ratios are the osc bench's, over the corners, the crossings and the temperature and
//        supply ends (benches/band_thresholds.py prints the parameters from those runs, with
//        where each worst fell; surfclock_logic.sv gives the values and their runs).
//   band check (check, design review F14): one window on the band in use, after SETTLE cycles,
//        at the preset. near: its count lies within half a band step of TARGET, so that a search
//        would keep it: count in CHECK_LO[b] to CHECK_HI[b], the counts halfway (in ratio) to
//        its neighbours' at the least step measured between them, CHECK_HI[b] =
//        floor(128 s / (1 + s)) with s = f(b) / f(b+1) at 0.80 V, CHECK_LO[b] =
//        ceil(128 / (1 + s')) with s' = f(b-1) / f(b); band 0's low end is BAND0_MIN and band
//        15's high end BAND15_MAX (the same script prints them). Also near: the count within one
//        of the one the last search read on the band (c_kept; one count is the window's reading
//        resolution), since then the counts that the search decided on have not moved; this
//        serves where a corner's steps are wider than the least measured (band 0 counting 69 at
//        ss_hot, N = 20, past 67). A check window that the reference left (below) is not near.
//        The check keeps the band and sets count (c_kept stays the search's).
//   Counting: fb's Gray count (sc_fb_counter.sv) arrives through two flops; each reference
//   cycle adds the difference of consecutive samples, saturating at 2^CW - 1. starved_s (the
//   watchdog's "no reference round trip for 32 fb cycles") saturates the window too, so a
//   reference too slow for any band reads every band fast and ends in cal_fail at band 15
//   (second review S3), never in a wrapped, small count.
//   A window that the reference left is counted again (design review F12's case). The
//   reference domain stops with the reference, so a window that the reference leaves for a
//   while resumes when it returns, and the gap's fb edges (or, for a gap of 32 fb cycles or
//   more, starved_s's saturation from the return on) read its trial as at or above the target:
//   2 us in the second window kept band 4 at N = 20 where a clean start keeps 2, and the loop
//   locked at vtune 0.929 V, outside the window, with no flag. So a window decides nothing
//   when, at any counting cycle, starved_s was up or one reference cycle brought more than
//   FB_STEP_MAX fb edges (fb's 250 MHz limit gives at most 5 in 20 ns: more means that the
//   reference paused, a gap too short for the watchdog): the same trial band is counted once
//   more (same step), after SETTLE_REPEAT cycles of settling. If the repeat is hit too, the
//   reference is too slow (S3): the repeat's count decides, and slow holds to the end of the
//   search, so later windows hit decide at once (a reference too slow for every band takes six
//   windows, 96 cycles more, to cal_fail at band 15, and never loops). A search without a gap
//   (every normal start) takes the same five windows of SETTLE + WINDOW cycles as before.
//   SETTLE_REPEAT = 32: after the return starved_s stays up for the echo's round trip, two
//   reference edges into the reference domain, three fb edges back and through starved's flop,
//   then two reference edges of starved_s's synchroniser: 4 reference + 3 fb cycles, at most
//   4 + 15 = 19 reference cycles with fb at 10 MHz (the range's low end, about 215 MHz, at
//   N = 20; 16 in an Icarus run of this logic with fb at 10 MHz, 6 at 29 MHz). A gap that ends
//   in a window's last cycles then leaves starved_s up in the repeat's settling, not in its
//   count (with 4 instead, a 2 us gap from 2.92 us after reset, in the first window's last
//   cycles, kept band 8 at N = 20 and ended in lol: design run of the model with the Verilated
//   logic, tt set, 2 us gaps starting every 20 ns of the search; with 32 every start kept 2).
`timescale 1ns / 1ps
module sc_band_search #(
  parameter int FBW           = 8,   // width of fb's Gray count
  parameter int CW            = 8,   // window count, saturating at 255
  parameter int SETTLE        = 4,   // reference cycles after each band change
  parameter int SETTLE_REPEAT = 32,  // before a repeat: starved_s falls after a gap (above)
  parameter int FB_STEP_MAX   = 7,   // most fb edges in one reference cycle without a gap (above)
  parameter int WINDOW        = 64,  // reference cycles counted
  parameter int TARGET        = 64,  // count at the target frequency (= WINDOW)
  parameter int BAND0_MIN     = 58,  // least band-0 count that locks (above; surfclock_logic.sv)
  parameter int BAND15_MAX    = 72,  // greatest band-15 count that locks (above)
  // the band check's counts, band b in bits [8b+7:8b] (above; surfclock_logic.sv)
  parameter logic [127:0] CHECK_LO = '0,
  parameter logic [127:0] CHECK_HI = '1
) (
  input  logic           clk,        // reference
  input  logic           rst_n,
  input  logic           start,      // begin (or begin again) a search
  input  logic           abort,      // stop a search (restart, power-down); band is kept
  input  logic           load,       // take load_band (band override), count 0
  input  logic           check,      // one window on the band in use (the band check)
  input  logic [3:0]     load_band,
  input  logic [FBW-1:0] fb_gray_s,  // fb's Gray count, synchronised
  input  logic           starved_s,  // watchdog's starved flag, synchronised
  output logic [3:0]     band,       // the band on trial, then the band kept
  output logic           done,       // one cycle at the end of a search
  output logic           fail,       // with done: the kept end band cannot reach the target
  output logic           near,       // with done after a check: the band counts within half a step
  output logic [CW-1:0]  count       // the kept band's count at the last search (0 once loaded)
);
  localparam logic [CW-1:0] CMAX = '1;
  localparam int PW = (CW > FBW ? CW : FBW) + 1;  // width of one addition before saturation

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

  phase_t         phase;
  logic [2:0]     step;     // 0 to 3: SAR bit 3 to 0; 4: the neighbour check; 5: the band check
  logic [6:0]     cyc;      // reference cycles into the phase
  logic [CW-1:0]  acc;      // the window's count so far
  logic [FBW-1:0] prev;     // last sample of fb's count (binary)
  logic [3:0]     result;   // b*: SAR result so far
  logic [CW-1:0]  c_up;     // count of b*+1 (the last trial below TARGET)
  logic           up_valid;
  logic           gap_w;    // the reference left this window so far (starved_s, or a step)
  logic           rpt;      // this window repeats one that the reference left (same band, step)
  logic           slow;     // a repeat was left too: the reference is too slow (S3)
  logic [CW-1:0]  c_kept;   // the count the last search read on the band it kept (0 if loaded)

  function automatic logic [FBW-1:0] gray2bin(input logic [FBW-1:0] g);
    logic [FBW-1:0] b;
    b[FBW-1] = g[FBW-1];
    for (int i = FBW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [CW-1:0] off_target(input logic [CW-1:0] c);
    return (c >= CW'(TARGET)) ? c - CW'(TARGET) : CW'(TARGET) - c;
  endfunction

  // this cycle's window count: previous sum plus the fb edges since the last sample
  logic [FBW-1:0] cur, delta;
  logic [PW-1:0]  sum;
  logic [CW-1:0]  acc_next;
  assign cur      = gray2bin(fb_gray_s);
  assign delta    = cur - prev;  // modulo 2^FBW: exact below 2^FBW edges a reference cycle
  assign sum      = PW'(acc) + PW'(delta);
  assign acc_next = (starved_s || sum > PW'(CMAX)) ? CMAX : sum[CW-1:0];

  // decisions at the end of a window; a window that the reference left decides nothing
  // (counted again), unless it is the repeat or the reference has proved too slow
  logic       last, keep, take_up, gap_win, redo;
  logic [3:0] result_n, chosen;
  logic [CW-1:0] c_chosen;
  assign last     = (phase == COUNTING) && (cyc == 7'(WINDOW - 1));
  assign gap_win  = gap_w || starved_s || (delta > FBW'(FB_STEP_MAX));
  assign redo     = gap_win && !rpt && !slow;
  assign keep     = (acc_next >= CW'(TARGET));                 // trial at or above the target
  assign result_n = keep ? band : result;
  assign take_up  = up_valid && (off_target(c_up) < off_target(acc_next));  // step 4: acc_next counts b*
  assign chosen   = take_up ? result + 4'd1 : result;
  assign c_chosen = take_up ? c_up : acc_next;
  logic [CW-1:0] lo_b, hi_b, d_kept;
  logic          near_n;
  assign lo_b   = CW'(CHECK_LO[8*band +: 8]);
  assign hi_b   = CW'(CHECK_HI[8*band +: 8]);
  assign d_kept = (acc_next >= c_kept) ? acc_next - c_kept : c_kept - acc_next;
  assign near_n = !gap_win && ((acc_next >= lo_b && acc_next <= hi_b) ||
                               (c_kept != '0 && d_kept <= CW'(1)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase    <= IDLE;
      step     <= '0;
      cyc      <= '0;
      acc      <= '0;
      prev     <= '0;
      result   <= '0;
      c_up     <= '0;
      up_valid <= 1'b0;
      gap_w    <= 1'b0;
      rpt      <= 1'b0;
      slow     <= 1'b0;
      band     <= 4'd8;
      done     <= 1'b0;
      fail     <= 1'b0;
      near     <= 1'b0;
      count    <= '0;
      c_kept   <= '0;
    end else begin
      prev <= cur;
      done <= 1'b0;
      if (start) begin
        phase    <= SETTLING;
        step     <= '0;
        cyc      <= '0;
        result   <= '0;
        up_valid <= 1'b0;
        rpt      <= 1'b0;
        slow     <= 1'b0;
        band     <= 4'b1000;
        fail     <= 1'b0;
        near     <= 1'b0;
        count    <= '0;
        c_kept   <= '0;
      end else if (check) begin
        // the band in use, one window; no repeat (a window that the reference left is not near)
        phase <= SETTLING;
        step  <= 3'd5;
        cyc   <= '0;
        rpt   <= 1'b0;
        slow  <= 1'b0;
        fail  <= 1'b0;
        near  <= 1'b0;
      end else if (abort || load) begin
        phase <= IDLE;
        if (load) begin
          band   <= load_band;
          count  <= '0;
          c_kept <= '0;
          fail   <= 1'b0;
        end
      end else begin
        case (phase)
          IDLE: ;
          SETTLING: begin
            cyc <= cyc + 1'b1;
            if (cyc == (rpt ? 7'(SETTLE_REPEAT - 1) : 7'(SETTLE - 1))) begin
              phase <= COUNTING;
              cyc   <= '0;
              acc   <= '0;
              gap_w <= 1'b0;
            end
          end
          COUNTING: begin
            acc   <= acc_next;
            cyc   <= cyc + 1'b1;
            gap_w <= gap_win;
            if (last) begin
              cyc <= '0;
              rpt <= redo;
              if (rpt && gap_win) slow <= 1'b1;  // hit twice: too slow, decide from now on
              if (step == 3'd5) begin
                // the band check: the band kept, its count read, near or not
                rpt   <= 1'b0;
                count <= acc_next;
                near  <= near_n;
                done  <= 1'b1;
                phase <= IDLE;
              end else if (redo) begin
                phase <= SETTLING;  // the same band and step, counted again
              end else if (step != 3'd4) begin
                result <= result_n;
                if (!keep) begin
                  c_up     <= acc_next;
                  up_valid <= 1'b1;
                end
                // next trial: the next lower bit set on the result; after bit 0, b* itself
                band  <= (step == 3'd3) ? result_n : (result_n | (4'b0100 >> step));
                step  <= step + 1'b1;
                phase <= SETTLING;
              end else begin
                band   <= chosen;
                count  <= c_chosen;
                c_kept <= c_chosen;
                fail  <= (chosen == 4'd0  && c_chosen < CW'(BAND0_MIN)) ||
                         (chosen == 4'd15 && c_chosen > CW'(BAND15_MAX));
                done  <= 1'b1;
                phase <= IDLE;
              end
            end
          end
          default: phase <= IDLE;
        endcase
      end
    end
endmodule
