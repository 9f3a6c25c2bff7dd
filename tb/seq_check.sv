// seq_check.sv - directed check of the logic's start-up sequence, in Icarus.
// Not the self-checking bench that closes the loop around the C++ model: here fb comes from a
// stand-in oscillator (below) and out_of_window is set by the cases. Cases: reset, the wait,
// five windows, the band kept, div_rst released with pfd_en, lock after 64 clean cycles, lol on
// two bad cycles in lock (one does not; design review F14: the fb domain's rule) and the band check
// that relocks on the band in use, lol on 4 bad cycles with fb stopped (the reference domain's
// rule), R1's band-0 counts, band 15's, a 1 MHz reference (second review S3), a
// reference that stops in lock, power-down with and without bypass, N writes, band override,
// APB errors, the acquisition limit (design review F12: lol 512 closed-loop cycles after a closing
// that cannot lock, then a restart or parked), a reference gap in the search (design review F12's
// case: the window counted again). Prints each failed check, then "N passed, N failed"; exits
// non-zero on a failure.
// Run: iverilog -g2012 -o build/logic/seq_check.vvp rtl/*.sv tb/seq_check.sv &&
//      vvp -n build/logic/seq_check.vvp
//
// Stand-in oscillator (bench only): ring frequency at the preset f(band) = F0 r^band, fb = f/N;
// with the loop closed (pfd_en and the preset open) fb runs at the reference's nominal 50 MHz, as
// locked; it runs whether the reference runs or not, and stops while fb_run is clear.
`timescale 1ns / 1ps
module seq_check;
  // ---- DUT -----------------------------------------------------------------------------------
  logic        ref_clk = 1'b0, rst_n = 1'b0, fb = 1'b0, out_of_window = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, pd, pfd_en, preset_en, div_rst, out_en, bypass;
  logic [3:0]  band;
  logic [4:0]  ndiv;
  logic        lock, lol, cal_done, cal_fail;

  surfclock_logic dut (.*);

  // ---- clocks ----------------------------------------------------------------------------------
  real t_ref   = 20.0;  // reference period, ns
  bit  ref_run = 1'b1;
  real f0_mhz  = 1310.0, ratio = 0.9209;  // stand-in ring: 1310 MHz in band 0, 7.9 % a band

  always begin
    #(t_ref / 2.0);
    if (ref_run) ref_clk = ~ref_clk;
  end

  function automatic real fb_half_ns();
    real f;
    if (pfd_en && !preset_en) return 10.0;              // locked: 50 MHz
    if ((^band === 1'bx) || (^ndiv === 1'bx) || ndiv == 5'd0) return 10.0;  // before reset
    f = f0_mhz * (ratio ** band);                        // MHz at the preset
    return 1.0e3 * real'(ndiv) / f / 2.0;
  endfunction

  bit fb_run = 1'b1;
  always begin
    #(fb_half_ns());
    if (fb_run) fb = ~fb;
  end

  // ---- checks ----------------------------------------------------------------------------------
  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // review R5: lock never shows while the PFD is off or the preset closed
  int r5_bad = 0;
  always @(posedge ref_clk) if (lock && (!pfd_en || preset_en)) r5_bad++;

  // lol rises (pin): none may come from the open loop
  int lol_rises = 0;
  always @(posedge lol) lol_rises++;

  // n reference edges, then 1 ns (past the flops' update)
  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
    #1;
  endtask

  // wait for an expression by reference cycles; returns the count, or -1 after limit
  `define WAIT_FOR(cond, limit, n) \
    begin n = 0; while (!(cond) && n < (limit)) begin @(posedge ref_clk); #1; n++; end \
      if (!(cond)) n = -1; end

  task automatic apb_write(input logic [3:0] a, input logic [31:0] d);
    @(posedge ref_clk); #1;
    psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d; penable = 1'b0;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [31:0] d, output logic err);
    @(posedge ref_clk); #1;
    psel = 1'b1; pwrite = 1'b0; paddr = a; penable = 1'b0;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    #1; d = prdata; err = pslverr;
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  // a write that restarts the sequence, then the restart seen (the loop open, the search
  // flags cleared)
  task automatic apb_restart(input logic [3:0] a, input logic [31:0] d);
    int k;
    apb_write(a, d);
    k = 0;
    while ((cal_done || pfd_en) && k < 4) begin @(posedge ref_clk); #1; k++; end
    check(!cal_done && !pfd_en && preset_en, $sformatf("restart seen after writing %h to %h", d, a));
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    cycles(3);
    #1 rst_n = 1'b1;
  endtask

  // record band changes during a search
  logic [3:0] seen [$];
  bit         record = 1'b0;
  always @(band) if (record) seen.push_back(band);

  // edges of the closing: the reference edge on which div_rst falls, pfd_en rises, preset opens
  realtime t_divrst_fall, t_pfd_rise, t_preset_fall;
  always @(negedge div_rst)   t_divrst_fall = $realtime;
  always @(posedge pfd_en)    t_pfd_rise    = $realtime;
  always @(negedge preset_en) t_preset_fall = $realtime;

  // reference edges (none while the reference is stopped)
  int ref_edges = 0;
  always @(posedge ref_clk) ref_edges++;

  int n, m, m0;
  logic [31:0] rd;
  logic        err;
  realtime     t0;

  initial begin
    // ==== 1. reset, wait, five windows, band kept, closing, lock ==============================
    do_reset();
    t0 = $realtime;
    record = 1'b1;
    check(preset_en && !pfd_en && !out_en && !pd && ndiv == 5'd20, "outputs out of reset");
    cycles(70);
    check(preset_en && !pfd_en && !out_en && !cal_done, "wait: preset closed, PFD and output off");
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0, "search ends (cal_done)");
    // 75 wait + 5 x (4 + 64) = 415 reference cycles from the release, plus the synchronisers
    m = int'(($realtime - t0) / t_ref);
    $display("search ends %0d reference cycles after the reset's release", m);
    check(m >= 415 && m <= 422, $sformatf("search ends %0d cycles after reset (415 to 422)", m));
    check(seen.size() == 3 && seen[0] == 4'd4 && seen[1] == 4'd2 && seen[2] == 4'd3,
          $sformatf("SAR trials 8, 4, 2, 3, then 3 again (%0d band changes seen)", seen.size()));
    check(band == 4'd3 && !cal_fail, $sformatf("band 3 kept (count 65; band 4 counts 60): %0d", band));
    check(preset_en && !pfd_en, "preset closed through the search");
    record = 1'b0;
    `WAIT_FOR(pfd_en, 10, n)
    check(n > 0, "loop closes after the search");
    check(t_divrst_fall == t_pfd_rise && t_pfd_rise == t_preset_fall,
          "div_rst falls, pfd_en rises and the preset opens on one reference edge");
    t0 = $realtime;
    `WAIT_FOR(lock, 100, n)
    m = int'(($realtime - t0) / t_ref);
    $display("lock rises %0d reference cycles after pfd_en", m);
    check(n > 0 && m >= 64 && m <= 70, $sformatf("lock %0d cycles after closing (64 to 70)", m));
    cycles(2);
    check(out_en, "out_en rises with lock");
    apb_read(4'hC, rd, err);
    check(rd[4:0] == 5'b00101 && !err, $sformatf("STATUS lock, cal_done: %b", rd[4:0]));
    apb_read(4'h8, rd, err);
    check(rd[3:0] == 4'd3 && (rd[15:8] == 8'd65 || rd[15:8] == 8'd66),
          $sformatf("BAND reads 3, count 65 or 66 (65.5): %h", rd));

    // ==== 2. in lock one bad cycle keeps lock; two drop it at once, lol, band check ===============
    @(posedge ref_clk); #2 out_of_window = 1'b1;
    cycles(1); #2 out_of_window = 1'b0;
    cycles(8);
    check(lock && !lol && out_en, "one cycle out of the window: still locked");
    @(posedge ref_clk); #2 out_of_window = 1'b1;
    t0 = $realtime;
    `WAIT_FOR(!lock, 8, n)
    m = int'(($realtime - t0) / t_ref);
    check(n >= 0 && m <= 5, $sformatf("two cycles out of the window in lock: lock falls %0d cycles after (the fb domain's stop)", m));
    check(!out_en && preset_en && !pfd_en, "stop: out_en, PFD off, preset closed");
    cycles(3); #2 out_of_window = 1'b0;
    `WAIT_FOR(lol, 6, n)
    check(n >= 0, "stop: lol");
    t0 = $realtime;
    `WAIT_FOR(lock, 700, n)
    m = int'(($realtime - t0) / t_ref);
    check(n > 0 && lol && band == 4'd3, $sformatf("auto_restart: a band check keeps band 3 and relocks %0d cycles after lol (under 250), lol stays", m));
    check(m < 250, $sformatf("the band check's relock took %0d cycles (a whole restart: over 480)", m));
    apb_write(4'hC, 32'h2);  // clear lol
    cycles(1);
    check(!lol, "lol cleared by writing 1");
    // the reference domain's rule, where the fb domain cannot see: fb stopped in lock
    cycles(20);
    check(lock, "locked again before fb stops");
    @(posedge ref_clk); #2 out_of_window = 1'b1; fb_run = 1'b0;
    cycles(3);
    check(lock, "fb stopped, three cycles out of the window: still locked (the reference domain's four)");
    `WAIT_FOR(lol, 6, n)
    check(n >= 0 && !lock && !out_en, "fb stopped, four cycles out of the window: lol, lock and out_en off");
    #2 out_of_window = 1'b0; fb_run = 1'b1;
    `WAIT_FOR(lock, 700, n)
    check(n > 0, "relock after fb returns");
    apb_write(4'hC, 32'h2);
    cycles(1);

    // ==== 3. band 0 at 58 counts must lock (R1); at 50 it is cal_fail ============================
    f0_mhz = 906.25; ratio = 0.9209;  // band 0 counts 64 x 906.25 / 1000 = 58
    apb_restart(4'h0, 32'h18);          // restart, auto_restart
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && band == 4'd0 && !cal_fail, $sformatf("band-0 count 58: band %0d, no cal_fail", band));
    `WAIT_FOR(lock, 100, n)
    check(n > 0, "band-0 count 58: locks");
    f0_mhz = 781.25;                  // 50 counts
    apb_restart(4'h0, 32'h18);
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && band == 4'd0 && cal_fail, "band-0 count 50: cal_fail");
    cycles(1000);
    check(cal_fail && preset_en && !pfd_en && !lock && !lol && !out_en,
          "cal_fail holds: preset closed, PFD off, no lock, no lol, no restart");

    // ==== 4. band 15 at 72 counts locks, at 80 it is cal_fail =====================================
    f0_mhz = 1125.0 / (0.9209 ** 15);  // band 15 counts 72
    apb_restart(4'h0, 32'h18);
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && band == 4'd15 && !cal_fail, $sformatf("band-15 count 72: band %0d, no cal_fail", band));
    f0_mhz = 1250.0 / (0.9209 ** 15);  // 80
    apb_restart(4'h0, 32'h18);
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && band == 4'd15 && cal_fail, "band-15 count 80: cal_fail");

    // ==== 5. power-down, without and with bypass ===================================================
    f0_mhz = 1310.0;
    apb_restart(4'h0, 32'h18);
    `WAIT_FOR(lock, 700, n)
    check(n > 0, "relock before power-down");
    apb_write(4'h0, 32'h09);          // pd
    `WAIT_FOR(!pfd_en, 4, n)
    check(n >= 0 && preset_en && !pd, "pd: PFD off and preset closed first");
    cycles(2);
    check(!out_en && !pd, "pd: out_en off before the pd pin");
    `WAIT_FOR(pd, 8, n)
    check(n > 0 && div_rst, "pd pin a few cycles later, divider held");
    apb_write(4'h0, 32'h08);          // pd off
    `WAIT_FOR(!pd, 4, n)
    check(n >= 0 && preset_en && !pfd_en, "pd off: pd falls, sequence starts with the preset closed");
    `WAIT_FOR(lock, 700, n)
    check(n > 0, "relock after power-down");
    apb_write(4'h0, 32'h0A);          // bypass on
    cycles(2);
    check(bypass && out_en, "bypass: mux and gate open");
    apb_write(4'h0, 32'h0B);          // pd with bypass
    `WAIT_FOR(pd, 12, n)
    check(n > 0 && bypass && out_en && !pfd_en && preset_en, "pd with bypass: the reference passes");
    apb_write(4'h0, 32'h0A);          // pd off, bypass still on
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && out_en && bypass, "bypass passes the reference through the search");
    apb_write(4'h0, 32'h08);          // bypass off while searching or closing: gate first
    cycles(1); #1;
    check(!out_en || lock, "bypass off: out_en falls (unless locked)");
    check(bypass || lock, "bypass off: the mux follows a cycle after the gate");
    `WAIT_FOR(lock, 700, n)
    check(n > 0, "lock after bypass off");

    // ==== 6. reference stops in lock, then returns =================================================
    ref_run = 1'b0;
    #(40 * 20.0);                      // 40 fb cycles at 50 MHz
    check(!lock && lol && !out_en && preset_en && !pfd_en,
          "reference stopped: the watchdog drops lock and out_en, shows lol, presets, PFD off");
    #(10000.0);
    ref_run = 1'b1;
    `WAIT_FOR(lock, 900, n)
    check(n > 0, "reference back: restart and relock");
    apb_read(4'hC, rd, err);
    check(rd[1], "STATUS.lol sticky after the reference loss");
    apb_write(4'hC, 32'h2);

    // ==== 7. N writes, band override, APB errors =====================================================
    apb_write(4'h4, 32'd25);
    cycles(2);
    apb_read(4'hC, rd, err);
    check(rd[4] && lock && pfd_en && ndiv == 5'd20, "N = 25 ignored, n_err set, loop untouched");
    apb_read(4'h4, rd, err);
    check(rd == 32'd20, "NDIV still reads 20");
    apb_write(4'hC, 32'h10);
    apb_read(4'hC, rd, err);
    check(!rd[4], "n_err cleared by writing 1");
    apb_write(4'h4, 32'd16);
    cycles(2);
    check(ndiv == 5'd16 && preset_en && !pfd_en && !lock, "N = 16: restart with the preset closed");
    `WAIT_FOR(lock, 700, n)
    check(n > 0 && band == 4'd6, $sformatf("N = 16 locks, band %0d (6: 799 MHz, count 63.9)", band));
    apb_write(4'h8, 32'd9);
    cycles(3);
    check(!preset_en && lock, "BAND written without override: no restart");
    t0 = $realtime;
    apb_restart(4'h0, 32'h0C);         // override on: restart
    `WAIT_FOR(pfd_en, 120, n)
    m = int'(($realtime - t0) / t_ref);
    $display("band override: pfd_en rises %0d reference cycles after the CTRL write", m);
    check(n > 0 && band == 4'd9 && cal_done && m <= 82,
          $sformatf("override: band 9, no search, closed %0d cycles after the write", m));
    apb_read(4'h1, rd, err);
    check(err && rd == 32'd0, "pslverr on 0x1");
    apb_restart(4'h0, 32'h08);
    `WAIT_FOR(lock, 700, n)
    check(n > 0 && band == 4'd6, "override off: search again, band 6, lock");

    // ==== 8. acquisition limit (design review F12): a closed loop that never locks ==================
    // out_of_window held high from before the closing, so lock can never rise: at 512 closed-loop
    // reference cycles lol, then a restart (auto_restart) that closes again and sets lol again;
    // without auto_restart the loop is parked open until CTRL.restart
    apb_write(4'hC, 32'h2);            // lol clear
    out_of_window = 1'b1;
    apb_restart(4'h0, 32'h18);         // restart, auto_restart
    `WAIT_FOR(pfd_en, 700, n)
    check(n > 0, "limit: the loop closes");
    t0 = $realtime;
    `WAIT_FOR(lol, 600, n)
    m = int'(($realtime - t0) / t_ref);
    $display("acquisition limit: lol %0d reference cycles after the loop closed", m);
    check(n > 0 && m >= 512 && m <= 514, $sformatf("limit: lol 512 to 514 cycles after closing (%0d)", m));
    check(!lock && !out_en && preset_en && !pfd_en, "limit: no lock, no out_en, the loop opened with lol");
    apb_write(4'hC, 32'h2);
    `WAIT_FOR(pfd_en, 700, n)
    check(n > 0 && !lol, "limit, auto_restart: a restart closes the loop again (lol cleared)");
    `WAIT_FOR(lol, 600, n)
    check(n > 0 && !pfd_en && preset_en, "limit, auto_restart: lol again on the next pass");
    apb_write(4'h0, 32'h10);           // restart without auto_restart
    `WAIT_FOR(pfd_en, 700, n)
    check(n > 0, "limit, no auto_restart: the loop closes");
    `WAIT_FOR(!pfd_en, 600, n)
    m = lol_rises;
    cycles(600);
    check(n > 0 && lol && !lock && !out_en && !pfd_en && preset_en && cal_done && lol_rises == m,
          "limit, no auto_restart: lol, parked open 600 cycles (no restart)");
    out_of_window = 1'b0;
    apb_restart(4'h0, 32'h18);         // CTRL.restart (auto_restart back on)
    `WAIT_FOR(lock, 700, n)
    check(n > 0 && lol, "limit: CTRL.restart with the window clear: lock, lol sticky");
    apb_write(4'hC, 32'h2);

    // ==== 9. a reference gap in the search (design review F12's case) ===============================
    // at N = 20, a clean restart's search, in reference edges from the restart to cal_done; then the
    // reference stopped 30 cycles into the second window (band 4 on trial, fb 47 MHz) for 2 us
    // (starved) and for 0.4 us (19 fb cycles, under the watchdog's 32: the gap's fb edges mark the
    // window): the search counts that window again, 32 + 64 edges more, and keeps band 3 as the clean
    // search does
    apb_restart(4'h4, 32'd20);
    m0 = ref_edges;
    `WAIT_FOR(cal_done, 700, n)
    m0 = ref_edges - m0;
    check(n > 0 && band == 4'd3, $sformatf("gap: a clean restart's search keeps band 3 (%0d)", band));
    $display("reference gap: a clean restart's search ends %0d reference edges after the restart", m0);
    `WAIT_FOR(lock, 200, n)
    apb_restart(4'h0, 32'h18);
    m = ref_edges;
    cycles(75 + 68 + 30);
    check(!cal_done && band == 4'd4, $sformatf("gap: band 4 on trial when the reference stops (%0d)", band));
    ref_run = 1'b0;
    #(2000.0);
    ref_run = 1'b1;
    `WAIT_FOR(cal_done, 700, n)
    m = ref_edges - m;
    $display("reference gap of 2 us in the second window: the search ends %0d reference edges after the restart", m);
    check(n > 0 && m == m0 + 96 && band == 4'd3 && !cal_fail,
          $sformatf("gap of 2 us: the window counted again (%0d edges, %0d more) and band 3 kept (%0d)", m, m - m0, band));
    `WAIT_FOR(lock, 200, n)
    check(n > 0, "gap of 2 us: lock after the search");
    apb_restart(4'h0, 32'h18);
    m = ref_edges;
    cycles(75 + 68 + 30);
    ref_run = 1'b0;
    #(400.0);
    ref_run = 1'b1;
    `WAIT_FOR(cal_done, 700, n)
    m = ref_edges - m;
    check(n > 0 && m == m0 + 96 && band == 4'd3 && !cal_fail,
          $sformatf("gap of 0.4 us: the window counted again (%0d edges, %0d more) and band 3 kept (%0d)", m, m - m0, band));
    `WAIT_FOR(lock, 200, n)
    check(n > 0 && !lol, "gap of 0.4 us: lock after the search, no lol");
    apb_write(4'hC, 32'h2);            // lol from the 2 us gap's closed-loop trip, if any

    // ==== 10. 1 MHz reference: cal_fail, never an endless restart (S3) ============================
    t_ref = 1000.0;
    apb_restart(4'h4, 32'd20);
    `WAIT_FOR(cal_done, 600, n)
    check(n > 0 && cal_fail && band == 4'd15, $sformatf("1 MHz reference: cal_fail at band %0d", band));
    apb_write(4'hC, 32'h2);            // lol from the reference slowing under the closed loop
    m = lol_rises;
    cycles(200);
    check(cal_fail && preset_en && !pfd_en && !lol && lol_rises == m, $sformatf("1 MHz reference: stays in cal_fail (%b%b%b%b)", cal_fail, preset_en, pfd_en, lol));
    // 100 kHz, every band at 257 fb edges a reference cycle: the 8-bit count alone would read 1
    // a cycle (64 a window, on target); the watchdog's starved flag must saturate it
    t_ref = 10000.0; f0_mhz = 514.0; ratio = 1.0;
    m = lol_rises;
    apb_restart(4'h4, 32'd20);
    `WAIT_FOR(cal_done, 600, n)
    check(lol_rises == m && !lol, "100 kHz reference: no lol from the open loop");
    check(n > 0 && cal_fail && band == 4'd15,
          $sformatf("100 kHz reference, 257 fb edges a cycle: cal_fail at band %0d", band));

    check(r5_bad == 0, $sformatf("R5: lock never with the PFD off or the preset closed (%0d)", r5_bad));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "seq_check failed");
    $finish;
  end

  // a hang is a failure: limit by reference cycles
  initial begin
    repeat (40000) @(posedge ref_clk);
    $display("FAIL: seq_check did not finish within 40000 reference cycles");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "seq_check hung");
  end
endmodule
