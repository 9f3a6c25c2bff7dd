// reset_test.sv - Icarus reset test of surfclock_logic (make reset-test): every output must be
// known (no X, no Z) after reset, from any power-up state of the inputs.
// Each pattern holds rst_n low and drives every input, the two clocks included, with X, Z, 0, 1,
// mixtures (a fixed-seed random four-state draw) or running clocks; the outputs are checked in
// reset before any clock edge (the assertion is asynchronous) and after the pattern has been
// applied for a while. Then the inputs go to legal levels, the clocks run (or fb stays dead) and
// rst_n is released; the outputs are checked on the first reference edges, and at 10, 100, 500
// and 2000 reference cycles (the wait, the band search, the closed loop). Prints each unknown
// output bit, then "unknown_outputs = N" (output bits X or Z summed over every check point) and
// exits non-zero when N > 0 or when the test does not reach its end.
`timescale 1ns / 1ps
module reset_test;
  localparam int PATTERNS = 12;

  logic        ref_clk, rst_n, fb, out_of_window;
  logic        psel, penable, pwrite;
  logic [3:0]  paddr;
  logic [31:0] pwdata;
  wire  [31:0] prdata;
  wire         pready, pslverr, pd, pfd_en, preset_en, div_rst, out_en, bypass;
  wire  [3:0]  band;
  wire  [4:0]  ndiv;
  wire         lock, lol, cal_done, cal_fail;

  surfclock_logic dut (.*);

  // all 53 output bits, one vector
  wire [52:0] outs = {prdata, pready, pslverr, pd, pfd_en, preset_en, div_rst, out_en, bypass,
                      band, ndiv, lock, lol, cal_done, cal_fail};
  // name of output bit i of outs, counted from its top
  function automatic string name_of(input int i);
    if (i < 32) return $sformatf("prdata[%0d]", 31 - i);
    case (i)
      32: return "pready";    33: return "pslverr";   34: return "pd";
      35: return "pfd_en";    36: return "preset_en"; 37: return "div_rst";
      38: return "out_en";    39: return "bypass";
      40, 41, 42, 43: return $sformatf("band[%0d]", 43 - i);
      44, 45, 46, 47, 48: return $sformatf("ndiv[%0d]", 48 - i);
      49: return "lock";      50: return "lol";       51: return "cal_done";
      default: return "cal_fail";
    endcase
  endfunction

  int unknown = 0, checks = 0;
  integer seed = 20261222;  // fixed seed of the random patterns

  task automatic check_outputs(input string where);
    checks++;
    for (int i = 0; i < 53; i++)
      if (outs[52 - i] !== 1'b0 && outs[52 - i] !== 1'b1) begin
        unknown++;
        $display("unknown: %s = %b at %s", name_of(i), outs[52 - i], where);
      end
  endtask

  // ---- clocks: free-running when enabled, else held at the level a pattern gives ---------------
  bit run_ref = 1'b0, run_fb = 1'b0;
  always #10.0  if (run_ref) ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;  // 50 MHz
  always #10.63 if (run_fb)  fb      = (fb      === 1'b1) ? 1'b0 : 1'b1;  // 47 MHz, asynchronous

  // one four-state value: 0, 1, X or Z
  function automatic logic v4(input integer r);
    case (r & 3)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // drive every input but rst_n with pattern p
  task automatic apply(input int p);
    logic v;
    run_ref = 1'b0;
    run_fb  = 1'b0;
    case (p)
      0, 1, 2, 3: begin  // all X, all Z, all 0, all 1
        v = (p == 0) ? 1'bx : (p == 1) ? 1'bz : (p == 2) ? 1'b0 : 1'b1;
        {ref_clk, fb, out_of_window, psel, penable, pwrite} = {6{v}};
        paddr = {4{v}};
        pwdata = {32{v}};
      end
      4: begin           // alternating 0 and X
        {ref_clk, fb, out_of_window, psel, penable, pwrite} = 6'b0x0x0x;
        paddr = 4'b0x0x;
        pwdata = {16{2'b0x}};
      end
      5: begin           // alternating 1 and Z
        {ref_clk, fb, out_of_window, psel, penable, pwrite} = 6'bz1z1z1;
        paddr = 4'bz1z1;
        pwdata = {16{2'bz1}};
      end
      6: begin           // clocks running, everything else X (a write to STATUS in flight)
        {out_of_window, psel, penable, pwrite} = 4'bxxxx;
        paddr = 4'hx;
        pwdata = 'x;
        ref_clk = 1'b0;
        fb = 1'b0;
        run_ref = 1'b1;
        run_fb  = 1'b1;
      end
      7: begin           // clocks running, an APB write of all ones to CTRL held
        {out_of_window, psel, penable, pwrite} = 4'b1111;
        paddr = 4'h0;
        pwdata = '1;
        ref_clk = 1'b1;
        fb = 1'b1;
        run_ref = 1'b1;
        run_fb  = 1'b1;
      end
      default: begin     // fixed-seed random four-state draws
        ref_clk = v4($random(seed));
        fb = v4($random(seed));
        out_of_window = v4($random(seed));
        psel = v4($random(seed));
        penable = v4($random(seed));
        pwrite = v4($random(seed));
        for (int i = 0; i < 4; i++) paddr[i] = v4($random(seed));
        for (int i = 0; i < 32; i++) pwdata[i] = v4($random(seed));
      end
    endcase
  endtask

  // legal levels for the release: bus idle, pwin clear, clocks running (fb dead when asked)
  task automatic legal(input bit fb_runs);
    run_ref = 1'b0;
    run_fb  = 1'b0;
    #1;
    {out_of_window, psel, penable, pwrite} = 4'b0000;
    paddr = 4'h0;
    pwdata = '0;
    ref_clk = 1'b0;
    fb = 1'b0;
    run_ref = 1'b1;
    run_fb  = fb_runs;
  endtask

  task automatic ref_cycles(input int n);
    repeat (n) @(posedge ref_clk);
    #1;
  endtask

  initial begin
    rst_n = 1'bx;               // power-up: reset unknown, every register X
    apply(0);
    #5;
    for (int p = 0; p < PATTERNS; p++) begin
      // reset asserted: the outputs must be known at once, before any clock edge
      rst_n = 1'b0;
      #0.1;
      apply(p);
      #0.1;
      check_outputs($sformatf("pattern %0d, reset asserted", p));
      #200;  // the pattern held in reset (ten reference periods)
      check_outputs($sformatf("pattern %0d, in reset after 200 ns", p));
      // release with legal inputs; fb dead in pattern 3 (a ring that does not start)
      legal(p != 3);
      ref_cycles(2);
      rst_n = 1'b1;
      for (int k = 1; k <= 3; k++) begin
        ref_cycles(1);
        check_outputs($sformatf("pattern %0d, %0d reference cycles after release", p, k));
      end
      ref_cycles(7);
      check_outputs($sformatf("pattern %0d, 10 cycles after release", p));
      ref_cycles(90);
      check_outputs($sformatf("pattern %0d, 100 cycles after release (wait)", p));
      ref_cycles(400);
      check_outputs($sformatf("pattern %0d, 500 cycles after release (search)", p));
      ref_cycles(1500);
      check_outputs($sformatf("pattern %0d, 2000 cycles after release", p));
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "reset_test: %0d output bits unknown", unknown);
    $finish;
  end

  // a test that does not reach its end fails (limit by reference cycles)
  initial begin
    #1;
    repeat (40000) @(posedge ref_clk);
    $display("reset_test did not finish within 40000 reference cycles");
    $fatal(1, "reset_test hung");
  end
endmodule
