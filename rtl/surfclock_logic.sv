// surfclock_logic.sv - surf-clock's logic: registers, start-up sequencer, band search and lock
// detector on the reference clock; fb's Gray counter and the reference watchdog on fb.
// Clock domains and their crossings (each a two-flop synchroniser, sc_sync.sv):
//   rst_n     : asserted at once in both domains, released on each domain's clock (sc_reset_sync)
//   ref -> fb : armed (closed loop), locked (the lock detector's flop), the echo of the
//               watchdog's request, the acknowledgment of its trip
//   pwin -> fb: out_of_window (the watchdog's stop in lock)
//   fb -> ref : fb's Gray count, the watchdog's request, starved and trip
//   pwin -> ref: out_of_window (asynchronous level)
// fb is constrained at 4 ns: its domain is an 8-bit counter, the watchdog, five synchronisers and
// its reset synchroniser (38 flops).
// When the reference stops, the reference domain stops with it; the watchdog's trip (an fb flop)
// then drops lock and out_en, shows lol, closes the preset and turns the PFD off on its own, so
// that vctrl waits at the preset rather than at a rail (review R7). In lock the trip follows
// out_of_window on two consecutive fb edges (design review F14), else 32 fb cycles without the
// watchdog's echo. When the reference returns, the sequencer sees the trip, sets the sticky lol
// and restarts (auto_restart: from lock, with a band check of the band in use) or parks.
// Clock gates (design review F15): the reference domain runs on two gated copies of ref_clk
// (sc_clock_gate.sv, the kit's clock-gate cell in synthesis). gclk_core (sequencer, search, lock
// detector, synchronisers, reset synchroniser) stops in power-down:
// its enable is low while the pd pin is up and CTRL.pd is still set, so writing pd = 0 wakes it
// on the next edge. gclk_regs (the register file) runs outside power-down, and in it only while
// psel is high (an APB access, reads and writes) or a restart request is still to be cleared.
// Every flop of the reference domain is on one of the two, so that no flop's data races a gated
// clock in simulation.
// A closed loop that has not locked within ACQ_CYCLES reference cycles is a loss of lock too
// (sc_sequencer.sv, design review F12): lol, then the same restart or park.
`timescale 1ns / 1ps
module surfclock_logic #(
  parameter int WAIT_CYCLES   = 75,   // reference cycles with the preset closed before the search
  parameter int SETTLE        = 4,    // reference cycles after each band change in the search
  parameter int WINDOW        = 64,   // reference cycles a search window counts fb over
  // The search's end thresholds and the band check's counts (sc_band_search.sv), from the osc
  // bench's runs (schematic) at the corners, the crossings and the temperature and supply ends,
  // as printed by benches/band_thresholds.py on doc/results/osc-*.txt (design review F16):
  // band 0's least f(0.90)/f(0.80) 1.1079 (x_ss_bcs), band 15's greatest f(0.70)/f(0.80)
  // 0.8816 (x_ff_hot); the least steps between bands 1.0478 (bands 14|15, ff_cold) to 1.1259
  // (0|1, x_ff_hot).
  parameter int BAND0_MIN     = 58,   // least band-0 count that locks: ceil(64 / 1.1079)
  parameter int BAND15_MAX    = 72,   // greatest band-15 count that locks: floor(64 / 0.8816)
  parameter logic [127:0] CHECK_LO = {8'd63, 8'd63, 8'd63, 8'd63, 8'd63, 8'd62, 8'd62, 8'd62,
                                      8'd62, 8'd62, 8'd62, 8'd61, 8'd61, 8'd61, 8'd61, 8'd58},
  parameter logic [127:0] CHECK_HI = {8'd72, 8'd65, 8'd65, 8'd65, 8'd65, 8'd65, 8'd66, 8'd66,
                                      8'd66, 8'd66, 8'd66, 8'd66, 8'd67, 8'd67, 8'd67, 8'd67},
  parameter int LOCK_CYCLES   = 64,   // consecutive clean closed-loop cycles for lock
  parameter int LOL_CYCLES    = 4,    // consecutive cycles out of the window for loss of lock
  parameter int WD_LIMIT      = 32,   // fb cycles without the reference: loss of lock
  parameter int ACQ_CYCLES    = 512,  // closed-loop cycles without lock: loss of lock (review F12)
  parameter int RECHECK_WAIT  = 25,   // reference cycles at the preset before a band check (F14)
  parameter int PD_DELAY      = 4,    // reference cycles from opening the loop to the pd pin
  parameter int DIVRST_CYCLES = 2     // reference cycles of div_rst before the aligned release
) (
  input  logic        ref_clk,        // 50 MHz reference: registers, sequencer, search, lock detector
  input  logic        rst_n,          // asynchronous reset, active low (released synchronously inside)
  input  logic        fb,             // divided clock from the divider (its own clock domain)
  input  logic        out_of_window,  // pwin's level: set at its sample, held to the next cycle's; asynchronous
  input  logic        psel, penable, pwrite,   // APB slave on ref_clk
  input  logic [3:0]  paddr,          // byte address: 0x0 CTRL, 0x4 NDIV, 0x8 BAND, 0xC STATUS
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  output logic        pd, pfd_en, preset_en, div_rst, out_en, bypass,   // to blocks/pll.sp
  output logic [3:0]  band,           // band in use (0 fastest)
  output logic [4:0]  ndiv,           // N to the divider, 10 to 20
  output logic        lock, lol, cal_done, cal_fail                     // status pins (also in STATUS)
);
  localparam int FBW = 8;  // fb count width: exact below 256 fb edges a reference cycle

  // ---- clock gates and resets ----------------------------------------------------------------
  logic gclk_core, gclk_regs, en_core, en_regs;
  logic reg_pd, restart_req;
  sc_clock_gate u_cg_core (.clk(ref_clk), .en(en_core), .gclk(gclk_core));
  sc_clock_gate u_cg_regs (.clk(ref_clk), .en(en_regs), .gclk(gclk_regs));
  assign en_core = !(pd && reg_pd);
  assign en_regs = !pd || psel || restart_req;

  logic rst_ref_n, rst_fb_n;
  sc_reset_sync u_rst_ref (.clk(gclk_core), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  sc_reset_sync u_rst_fb  (.clk(fb),        .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // ---- fb domain -----------------------------------------------------------------------------
  logic [FBW-1:0] fb_gray;
  logic           echo_req, starved, trip;
  logic           echo_ack_s, armed_s, trip_ack_s, locked_s, owin_fb_s;
  logic           echo_ref, trip_s, closed_q, locked_q;  // reference-domain ends of the handshakes

  sc_fb_counter #(.W(FBW)) u_fbcnt (.fb(fb), .rst_n(rst_fb_n), .gray(fb_gray));

  sc_ref_watchdog #(.LIMIT(WD_LIMIT)) u_wd (
    .fb(fb), .rst_n(rst_fb_n), .echo_ack_s(echo_ack_s), .armed_s(armed_s),
    .trip_ack_s(trip_ack_s), .locked_s(locked_s), .owin_s(owin_fb_s),
    .echo_req(echo_req), .starved(starved), .trip(trip));

  sc_sync u_sy_echo_fb  (.clk(fb), .rst_n(rst_fb_n), .d(echo_ref), .q(echo_ack_s));
  sc_sync u_sy_armed_fb (.clk(fb), .rst_n(rst_fb_n), .d(closed_q), .q(armed_s));
  sc_sync u_sy_lock_fb  (.clk(fb), .rst_n(rst_fb_n), .d(locked_q), .q(locked_s));
  sc_sync u_sy_ack_fb   (.clk(fb), .rst_n(rst_fb_n), .d(trip_s),   .q(trip_ack_s));
  sc_sync u_sy_owin_fb  (.clk(fb), .rst_n(rst_fb_n), .d(out_of_window), .q(owin_fb_s));

  // ---- fb and pwin into the reference domain --------------------------------------------------
  logic [FBW-1:0] fb_gray_s;
  logic           starved_s, owin_s;
  sc_sync #(.W(FBW)) u_sy_gray (.clk(gclk_core), .rst_n(rst_ref_n), .d(fb_gray), .q(fb_gray_s));
  sc_sync u_sy_echo_ref (.clk(gclk_core), .rst_n(rst_ref_n), .d(echo_req),      .q(echo_ref));
  sc_sync u_sy_starved  (.clk(gclk_core), .rst_n(rst_ref_n), .d(starved),       .q(starved_s));
  sc_sync u_sy_trip     (.clk(gclk_core), .rst_n(rst_ref_n), .d(trip),          .q(trip_s));
  sc_sync u_sy_owin     (.clk(gclk_core), .rst_n(rst_ref_n), .d(out_of_window), .q(owin_s));

  // ---- reference domain -------------------------------------------------------------------------
  logic       reg_bypass, reg_ovr_en, reg_auto_restart;
  logic [4:0] reg_n;
  logic [3:0] reg_band;
  logic       lock_q, lol_event, lol_q, lol_set;
  logic       s_start, s_abort, s_load, s_check, s_done, s_fail, s_near;
  logic [7:0] s_count;
  logic       pfd_en_q, preset_en_q, out_en_q;

  sc_apb_regs u_regs (
    .clk(gclk_regs), .rst_n(rst_ref_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .lock(lock_q && pfd_en_q), .cal_done(cal_done), .cal_fail(cal_fail), .band_in_use(band),
    .band_count(s_count), .lol_set(lol_set),
    .reg_pd(reg_pd), .reg_bypass(reg_bypass), .reg_ovr_en(reg_ovr_en),
    .reg_auto_restart(reg_auto_restart), .reg_n(reg_n), .reg_band(reg_band),
    .restart_req(restart_req), .lol(lol_q));

  sc_band_search #(
    .FBW(FBW), .CW(8), .SETTLE(SETTLE), .WINDOW(WINDOW), .TARGET(WINDOW),
    .BAND0_MIN(BAND0_MIN), .BAND15_MAX(BAND15_MAX), .CHECK_LO(CHECK_LO), .CHECK_HI(CHECK_HI)
  ) u_search (
    .clk(gclk_core), .rst_n(rst_ref_n), .start(s_start), .abort(s_abort),
    .load(s_load), .load_band(reg_band), .check(s_check), .fb_gray_s(fb_gray_s),
    .starved_s(starved_s), .band(band), .done(s_done), .fail(s_fail), .near(s_near),
    .count(s_count));

  sc_lock_detect #(.LOCK_CYCLES(LOCK_CYCLES), .LOL_CYCLES(LOL_CYCLES)) u_lock (
    .clk(gclk_core), .rst_n(rst_ref_n), .closed(pfd_en_q), .owin_s(owin_s),
    .lock(lock_q), .lol_event(lol_event));

  sc_sequencer #(
    .WAIT_CYCLES(WAIT_CYCLES), .DIVRST_CYCLES(DIVRST_CYCLES), .PD_DELAY(PD_DELAY),
    .ACQ_CYCLES(ACQ_CYCLES), .RECHECK_WAIT(RECHECK_WAIT)
  ) u_seq (
    .clk(gclk_core), .rst_n(rst_ref_n),
    .reg_pd(reg_pd), .reg_bypass(reg_bypass), .reg_ovr_en(reg_ovr_en),
    .reg_auto_restart(reg_auto_restart), .reg_n(reg_n),
    .restart_req(restart_req), .lock(lock_q), .lol_event(lol_event), .trip_s(trip_s),
    .s_done(s_done), .s_fail(s_fail), .s_near(s_near), .band_end(band == 4'd0 || band == 4'd15),
    .s_start(s_start), .s_abort(s_abort), .s_load(s_load), .s_check(s_check),
    .pd(pd), .pfd_en(pfd_en_q), .preset_en(preset_en_q), .div_rst(div_rst), .out_en(out_en_q),
    .bypass(bypass), .ndiv(ndiv), .cal_done(cal_done), .cal_fail(cal_fail), .lol_set(lol_set));

  // the loop is closed exactly while the sequencer's pfd_en is set (preset open with it)
  assign closed_q = pfd_en_q;
  // the lock detector's flop into the fb domain (it falls one edge after the loop opens)
  assign locked_q = lock_q;

  // ---- pins: the sequencer's flops, overridden by the watchdog's trip (an fb flop) ------------
  assign pfd_en    = pfd_en_q && !trip;
  assign preset_en = preset_en_q || trip;
  assign out_en    = out_en_q && (bypass || !trip);
  assign lock      = lock_q && pfd_en_q && !trip;  // falls with the loop's opening (R5)
  assign lol       = lol_q || trip;
endmodule
