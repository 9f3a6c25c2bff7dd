// sc_sequencer.sv - start-up sequencer on the reference clock (architecture, Logic).
//   WAIT    WAIT_CYCLES (75 = 1.5 us: bias start-up 0.5 us and the preset's 1 % settling
//           0.5 us, with margin) with out_en off (or the reference if bypass), PFD off, preset
//           closed (also the v2i's settle, second review S1), divider running (review F11).
//   SEARCH  the band search (sc_band_search.sv), preset still closed; skipped when band_ovr_en
//           is set (the override band is loaded instead).
//   DIVRST  div_rst high for DIVRST_CYCLES; then on one reference edge div_rst falls, pfd_en
//           rises and the preset opens: the divider's first fb comes N clk periods after that
//           edge, one reference period at the target, so the first phase error is small (R7).
//   CLOSED  closed loop: lock from the lock detector; out_en rises with lock. Loss of lock
//           (4 cycles out of the window, the watchdog's trip, or the acquisition limit below)
//           sets lol and restarts the sequence with auto_restart, or parks the loop in HOLD
//           without it.
//           Band check (design review F14): a loss from lock (lock still high on the loss's
//           edge: a reference gap or stop, or 4 cycles out of the window) with auto_restart and
//           no band override restarts with the band in use: WAIT of RECHECK_WAIT cycles (25 =
//           0.5 us, the preset's 1 % settling, from its bench; the bias runs), then SEARCH as
//           one window on that band (sc_band_search.sv's check); if it counts within half a band
//           step of the target, DIVRST and CLOSED on it, else the whole search follows at once.
//           4.3 to 5.0 us from a reference gap's start to lock when the band still counts
//           right (logic bench, f14_* cases), against about 11 us for a whole restart.
//           Acquisition limit (design review F12): acq counts the reference cycles in CLOSED
//           while lock is low; it is zero outside CLOSED (so it clears on every entry) and
//           whenever lock is high. Its ACQ_CYCLES-th cycle (512 = 10.24 us at 50 MHz, about
//           four times the 113 to 115 cycles a start takes from closing to lock: 64 clean
//           cycles, the lock detector's 3 of qualification and the acquisition) is a loss of
//           lock. So a loop closed on a band that cannot reach N fref (a search misled by a
//           reference gap, a band override out of reach, a drift past the band's edge before
//           the first lock) never stays closed without lock and without a flag. With
//           auto_restart and a band override that can never lock, every pass (wait, the
//           override loaded, the limit) sets lol again, every 589 reference cycles
//           (75 + 2 + 512), until the override is changed (the register map says so); out_en
//           stays low throughout. A searched end band (0 or 15) that reaches the limit cannot
//           reach N fref (design review F16: the ring weaker than the search's thresholds
//           allow): cal_fail and FAIL, with or without auto_restart, never a lol every pass.
//   HOLD    preset closed, PFD off, divider running, until a restart.
//   FAIL    the search's cal_fail: as HOLD, until a restart (never restarts by itself).
//   PDENTER on CTRL.pd: preset closed, pfd_en and out_en cleared and div_rst raised first
//           (out_en stays with bypass, which passes the reference; the divider's reset is
//           sampled on clk, which still runs), and PD_DELAY cycles later
//   PD      the pd pin rises and cuts the bias, both v2i shares and the ring (review F8, second
//           review S2); div_rst holds the divider's state. pd cleared: the pd pin falls and the
//           sequence starts again at WAIT.
// A restart (reset, restart_req, pd falling, lol with auto_restart) latches N from the register.
// Bypass: the bypass pin rises one cycle before out_en may rise on it, and falls one cycle after
// out_en has fallen (unless locked), so the output stage never passes an unlocked ring (R6).
// Every pin is a flop.
`timescale 1ns / 1ps
module sc_sequencer #(
  parameter int         WAIT_CYCLES   = 75,
  parameter int         DIVRST_CYCLES = 2,
  parameter int         PD_DELAY      = 4,
  parameter int         ACQ_CYCLES    = 512,   // closed-loop cycles without lock: loss of lock
  parameter int         RECHECK_WAIT  = 25,    // cycles at the preset before a band check
  parameter logic [4:0] N_RESET       = 5'd20
) (
  input  logic       clk,              // reference
  input  logic       rst_n,
  // registers
  input  logic       reg_pd, reg_bypass, reg_ovr_en, reg_auto_restart,
  input  logic [4:0] reg_n,
  input  logic       restart_req,
  // lock detector and watchdog
  input  logic       lock,
  input  logic       lol_event,
  input  logic       trip_s,           // the watchdog's trip, synchronised
  // band search
  input  logic       s_done, s_fail, s_near,
  input  logic       band_end,         // the band in use is 0 or 15
  output logic       s_start, s_abort, s_load, s_check,
  // pins
  output logic       pd, pfd_en, preset_en, div_rst, out_en, bypass,
  output logic [4:0] ndiv,
  output logic       cal_done, cal_fail,
  output logic       lol_set
);
  typedef enum logic [2:0] {
    S_WAIT, S_SEARCH, S_DIVRST, S_CLOSED, S_HOLD, S_FAIL, S_PDENTER, S_PD
  } state_t;

  localparam int TW = $clog2(WAIT_CYCLES + 1);
  localparam int AW = $clog2(ACQ_CYCLES + 1);

  state_t        state;
  logic [TW-1:0] cnt;
  logic [AW-1:0] acq;       // reference cycles in CLOSED with lock low (the acquisition limit)
  logic          trip_d;
  logic          chk;       // this sequence is a band check's (RECHECK_WAIT, one window)
  logic          wd_event, acq_out, loss, en_byp, in_pd, end_fail, recheck;

  assign wd_event = trip_s && !trip_d;
  assign acq_out  = (state == S_CLOSED) && !lock && (acq == AW'(ACQ_CYCLES - 1));
  assign loss     = (state == S_CLOSED) && (lol_event || wd_event || acq_out);
  assign en_byp   = reg_bypass && bypass;  // bypass requested and its pin already up
  assign in_pd    = (state == S_PDENTER) || (state == S_PD);
  // a searched end band that reached the acquisition limit cannot reach N fref
  assign end_fail = acq_out && band_end && !reg_ovr_en;
  // a loss from lock keeps the band in use when a band check finds it still right
  assign recheck  = lock && !reg_ovr_en;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= S_WAIT;
      cnt       <= '0;
      acq       <= '0;
      trip_d    <= 1'b0;
      chk       <= 1'b0;
      s_start   <= 1'b0;
      s_abort   <= 1'b0;
      s_load    <= 1'b0;
      s_check   <= 1'b0;
      pd        <= 1'b0;
      pfd_en    <= 1'b0;
      preset_en <= 1'b1;
      div_rst   <= 1'b1;
      out_en    <= 1'b0;
      bypass    <= 1'b0;
      ndiv      <= N_RESET;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
      lol_set   <= 1'b0;
    end else begin
      trip_d  <= trip_s;
      // counts in CLOSED while lock is low; zero in every other state and with lock (a loss
      // leaves CLOSED on the same edge, so acq never passes ACQ_CYCLES - 1)
      acq     <= (state == S_CLOSED && !lock && !acq_out) ? acq + 1'b1 : '0;
      s_start <= 1'b0;
      s_abort <= 1'b0;
      s_load  <= 1'b0;
      s_check <= 1'b0;
      lol_set <= loss && !end_fail;
      bypass  <= reg_bypass || (bypass && out_en && !lock);
      out_en  <= en_byp;  // every state but CLOSED; CLOSED adds lock below

      if (reg_pd && !in_pd) begin
        // power-down, step 1: open the loop, preset closed, output off (or the reference)
        state     <= S_PDENTER;
        cnt       <= '0;
        pfd_en    <= 1'b0;
        preset_en <= 1'b1;
        div_rst   <= 1'b1;  // while clk still runs: the divider's reset is sampled on clk and
                            // then holds its dynamic stages statically through pd
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        chk       <= 1'b0;
        s_abort   <= 1'b1;
      end else if (end_fail) begin
        // the searched end band cannot reach N fref: cal_fail, as the search's own
        state     <= S_FAIL;
        pfd_en    <= 1'b0;
        preset_en <= 1'b1;
        cal_fail  <= 1'b1;
      end else if ((!in_pd && restart_req) || (state == S_PDENTER && !reg_pd) ||
                   (state == S_PD && !reg_pd) || (loss && reg_auto_restart)) begin
        // restart the start-up sequence (after a loss from lock: the band check's)
        state     <= S_WAIT;
        chk       <= loss && !restart_req && recheck;
        cnt       <= '0;
        pd        <= 1'b0;
        pfd_en    <= 1'b0;
        preset_en <= 1'b1;
        div_rst   <= 1'b0;
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        ndiv      <= reg_n;
        s_abort   <= 1'b1;
      end else begin
        case (state)
          S_WAIT: begin
            div_rst <= 1'b0;
            cnt     <= cnt + 1'b1;
            if (chk && cnt == TW'(RECHECK_WAIT - 1)) begin
              cnt     <= '0;
              s_check <= 1'b1;
              state   <= S_SEARCH;
            end else if (!chk && cnt == TW'(WAIT_CYCLES - 1)) begin
              cnt <= '0;
              if (reg_ovr_en) begin
                s_load   <= 1'b1;
                cal_done <= 1'b1;
                div_rst  <= 1'b1;
                state    <= S_DIVRST;
              end else begin
                s_start <= 1'b1;
                state   <= S_SEARCH;
              end
            end
          end
          S_SEARCH: begin
            if (s_done && chk) begin
              // the band check: close on the band in use, or search them all
              chk <= 1'b0;
              if (s_near) begin
                cal_done <= 1'b1;
                cnt      <= '0;
                div_rst  <= 1'b1;
                state    <= S_DIVRST;
              end else begin
                s_start <= 1'b1;
              end
            end else if (s_done) begin
              cal_done <= 1'b1;
              if (s_fail) begin
                cal_fail <= 1'b1;
                state    <= S_FAIL;
              end else begin
                cnt     <= '0;
                div_rst <= 1'b1;
                state   <= S_DIVRST;
              end
            end
          end
          S_DIVRST: begin
            cnt <= cnt + 1'b1;
            if (cnt == TW'(DIVRST_CYCLES - 1)) begin
              // one reference edge: divider released, PFD enabled, preset opened
              div_rst   <= 1'b0;
              pfd_en    <= 1'b1;
              preset_en <= 1'b0;
              state     <= S_CLOSED;
            end
          end
          S_CLOSED: begin
            if (loss) begin  // without auto_restart (with it, restarted above)
              pfd_en    <= 1'b0;
              preset_en <= 1'b1;
              state     <= S_HOLD;
            end else begin
              out_en <= en_byp || lock;
            end
          end
          S_HOLD, S_FAIL: ;
          S_PDENTER: begin
            cnt <= cnt + 1'b1;
            if (cnt == TW'(PD_DELAY - 1)) begin
              // power-down, step 2: cut the bias, v2i and ring; the divider is held from step 1
              pd      <= 1'b1;
              state   <= S_PD;
            end
          end
          S_PD: ;
          default: state <= S_WAIT;
        endcase
      end
    end
endmodule
