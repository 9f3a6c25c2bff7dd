// logic.cpp - the wrapper's only contact with Verilator's generated class.
#include "logic.hpp"

#include "Vsurfclock_logic.h"
#include "Vsurfclock_logic___024root.h"  // the flops that probe() reads (Verilator's root class)
#include "verilated.h"

namespace sc {

struct Logic::Impl {
    VerilatedContext ctx;
    Vsurfclock_logic top{&ctx, "surfclock_logic"};
};

Logic::Logic() : impl_(std::make_unique<Impl>()) {
    auto& t = impl_->top;
    t.ref_clk = 0;
    t.fb = 0;
    t.rst_n = 0;
    t.out_of_window = 0;
    t.psel = 0;
    t.penable = 0;
    t.pwrite = 0;
    t.paddr = 0;
    t.pwdata = 0;
    t.eval();
}

Logic::~Logic() { impl_->top.final(); }

void Logic::set_time_ps(uint64_t t) { impl_->ctx.time(t); }
void Logic::set_rst_n(bool v) { impl_->top.rst_n = v; }
void Logic::set_out_of_window(bool v) { impl_->top.out_of_window = v; }
void Logic::set_apb(const ApbIn& a) {
    auto& t = impl_->top;
    t.psel = a.psel;
    t.penable = a.penable;
    t.pwrite = a.pwrite;
    t.paddr = a.paddr & 0xF;
    t.pwdata = a.pwdata;
}
void Logic::set_ref_clk(bool v) { impl_->top.ref_clk = v; impl_->top.eval(); }
void Logic::set_fb(bool v) { impl_->top.fb = v; impl_->top.eval(); }
void Logic::eval() { impl_->top.eval(); }

LogicOut Logic::out() const {
    const auto& t = impl_->top;
    LogicOut o;
    o.pd = t.pd;
    o.pfd_en = t.pfd_en;
    o.preset_en = t.preset_en;
    o.div_rst = t.div_rst;
    o.out_en = t.out_en;
    o.bypass = t.bypass;
    o.lock = t.lock;
    o.lol = t.lol;
    o.cal_done = t.cal_done;
    o.cal_fail = t.cal_fail;
    o.band = t.band & 0xF;
    o.ndiv = t.ndiv & 0x1F;
    o.prdata = t.prdata;
    o.pready = t.pready;
    o.pslverr = t.pslverr;
    return o;
}

// the flops by their names in Verilator's root class (surfclock_logic__DOT__<instance>__DOT__<flop>)
LogicProbe Logic::probe() const {
    const auto* r = impl_->top.rootp;
    LogicProbe p;
    p.rst_n = impl_->top.rst_n;
    p.rst_ref_n = r->surfclock_logic__DOT__rst_ref_n;
    p.seq_state = r->surfclock_logic__DOT__u_seq__DOT__state & 0x7;
    p.search_phase = r->surfclock_logic__DOT__u_search__DOT__phase & 0x3;
    p.search_step = r->surfclock_logic__DOT__u_search__DOT__step & 0x7;
    p.search_count = r->surfclock_logic__DOT__u_search__DOT__acc & 0xFF;
    p.search_rpt = r->surfclock_logic__DOT__u_search__DOT__rpt;
    p.core_clk_en = r->surfclock_logic__DOT__u_cg_core__DOT__en_l;
    p.regs_clk_en = r->surfclock_logic__DOT__u_cg_regs__DOT__en_l;
    p.seq_cnt = r->surfclock_logic__DOT__u_seq__DOT__cnt;
    p.lock_good = r->surfclock_logic__DOT__u_lock__DOT__good;
    return p;
}

}  // namespace sc
