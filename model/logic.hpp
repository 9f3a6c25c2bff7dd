// logic.hpp - the Verilated logic (rtl/*.sv, top surfclock_logic) as the loop's sequencer: a
// thin wrapper that drives its inputs and reads its outputs; the loop steps it on the reference's
// and fb's edges. Verilated code is generated into build/model/ at build time, never committed.
// Ports (fixed): ref_clk rst_n fb out_of_window psel penable pwrite paddr[3:0] pwdata[31:0] ->
// prdata[31:0] pready pslverr pd pfd_en preset_en div_rst out_en bypass band[3:0] ndiv[4:0] lock
// lol cal_done cal_fail. probe() reads a few flops besides the pins (LogicProbe).
#pragma once

#include <cstdint>
#include <memory>

namespace sc {

struct LogicOut {
    bool pd = false, pfd_en = false, preset_en = false, div_rst = false, out_en = false, bypass = false;
    bool lock = false, lol = false, cal_done = false, cal_fail = false;
    int band = 0, ndiv = 0;
    uint32_t prdata = 0;
    bool pready = false, pslverr = false;
};

// flops of the logic besides its pins, read for the start-up trace; the numbers are the RTL's
// enumerations. Read from Verilator's root class under their hierarchical names (logic.cpp): a
// change of the RTL that renames or removes one fails the model's build there. (Marked public in a
// Verilator configuration file instead, they gave each model scopes whose destruction with a second
// model alive threw from VerilatedMutex::lock, Verilator 5.046, in the logic bench.)
struct LogicProbe {
    bool rst_n = false;       // the reset input as driven (an input, read back for the trace)
    bool rst_ref_n = false;   // the reference domain out of reset (sc_reset_sync's output)
    int seq_state = 0;        // sc_sequencer: 0 WAIT 1 SEARCH 2 DIVRST 3 CLOSED 4 HOLD 5 FAIL 6 PDENTER 7 PD
    int search_phase = 0;     // sc_band_search: 0 IDLE 1 SETTLING 2 COUNTING
    int search_step = 0;      // 0 to 3 the SAR's bits 3 to 0, 4 the neighbour check
    int search_count = 0;     // the window's count so far (after its last cycle: the window's count)
    bool search_rpt = false;  // the window repeats one that the reference left
    // the clock gates' latched enables (design review F15): read after a reference edge, whether
    // that edge reached the gated flops (sc_clock_gate.sv's simulation form)
    bool core_clk_en = false; // gclk_core: sequencer, search, lock detector, synchronisers
    bool regs_clk_en = false; // gclk_regs: the register file
    int seq_cnt = 0;          // sc_sequencer's cycle counter
    int lock_good = 0;        // sc_lock_detect's count of clean cycles
};

struct ApbIn {
    bool psel = false, penable = false, pwrite = false;
    uint32_t paddr = 0, pwdata = 0;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_time_ps(uint64_t t);
    void set_rst_n(bool v);
    void set_out_of_window(bool v);
    void set_apb(const ApbIn& a);
    void set_ref_clk(bool v);   // evaluates
    void set_fb(bool v);        // evaluates
    void eval();
    LogicOut out() const;
    LogicProbe probe() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace sc
