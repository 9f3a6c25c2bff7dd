// logic.hpp - the Verilated logic (rtl/*.sv, top surfclock_logic) as the loop's sequencer: a
// thin wrapper that drives its inputs and reads its outputs; the loop steps it on the reference's
// and fb's edges. Verilated code is generated into build/model/ at build time, never committed.
// Ports (fixed): ref_clk rst_n fb out_of_window psel penable pwrite paddr[3:0] pwdata[31:0] ->
// prdata[31:0] pready pslverr pd pfd_en preset_en div_rst out_en bypass band[3:0] ndiv[4:0] lock
// lol cal_done cal_fail.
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

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace sc
