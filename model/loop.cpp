// loop.cpp - the event loop. Between two events the pump's current i is constant, the filter is
// advanced exactly, and the output phase gains Phi(dt) = integral_0^dt f_out(v_tune(s)) ds;
// the divider's next threshold is found on Phi by Newton's method inside its interval.
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace sc {
namespace {
// numerical settings of the integration (not circuit values)
constexpr double kPanel = 2e-9;      // s: longest Gauss-Legendre panel (R3 C3 is about 6 ns)
constexpr double kPumpStep = 0.25e-9;  // s: the pump's current re-read from its table this often
constexpr double kPhaseTol = 1e-10;  // cycles: the divider's threshold is found to this
// 5-point Gauss-Legendre nodes and weights on [-1, 1]
constexpr double kGx[5] = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831, 0.9061798459386640};
constexpr double kGw[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889, 0.4786286704993665, 0.2369268850561891};
constexpr int kResetEdges = 2;       // rst_n is held low through the first two reference edges
constexpr double kLockTol = 1e-3;    // the output within 0.1 % of N fref (specification, lock row)

Filter::Values filter_values(const Params& p) {
    return {p.r1, p.c1, p.c2, p.r3, p.c3, p.preset_r_ohm, p.vtap_r_ohm};
}
}  // namespace

Loop::Loop(const Params& p, bool with_logic)
    : p_(p), with_logic_(with_logic), filter_(filter_values(p)), vco_(p), pump_(p), pfd_(p.pfd_reset_s),
      pwin_(p.pwin_tw_s, p.pfd_reset_s), div_(20, p.div_latency_s) {
    tref_ = 1 / p.fref;
    next_rise_ = tref_;
    next_fall_ = tref_ * 1.5;
    div_.start_free(0.0);
    if (with_logic_) {
        logic_ = std::make_unique<Logic>();
        logic_->set_rst_n(false);
        logic_->eval();
        lout_ = logic_->out();
        Controls c;
        c.pd = lout_.pd, c.pfd_en = lout_.pfd_en, c.preset_en = lout_.preset_en, c.div_rst = lout_.div_rst;
        c.band = lout_.band, c.ndiv = lout_.ndiv;
        ctl_ = c;
        apply(c, true);
    } else {
        Controls c;
        c.pfd_en = true, c.preset_en = false;
        ctl_ = c;
        apply(c, true);
    }
}

Loop::~Loop() = default;
Loop::Loop(Loop&&) noexcept = default;
Loop& Loop::operator=(Loop&&) noexcept = default;

void Loop::apply(const Controls& c, bool force) {
    if (force || c.pd != ctl_.pd || c.preset_en != ctl_.preset_en) {
        vco_.set_stopped(c.pd);
        filter_.set_preset(c.preset_en, c.pd ? 0.0 : p_.vtap_v);  // pd cuts the bias: the tap falls to 0 V
    }
    if (force || c.pfd_en != ctl_.pfd_en) {
        pfd_.set_enable(c.pfd_en);
        pwin_.set_enable(c.pfd_en);
        if (logic_) logic_->set_out_of_window(pwin_.out_of_window());
    }
    vco_.set_band(std::clamp(c.band, 0, kBands - 1));
    if (c.ndiv >= 2) div_.set_n(c.ndiv);
    if (c.div_rst && (force || !ctl_.div_rst)) {
        div_.hold();
        fb_q_.clear();
        if (fb_level_) fb_q_.push_back({t_, false});
        last_fb_ = -1;
        freq_miss_ = t_;
    } else if (!c.div_rst && ctl_.div_rst && !force) {
        div_.release(phi_);
    }
    ctl_ = c;
}

void Loop::read_logic() {
    lout_ = logic_->out();
    Controls c;
    c.pd = lout_.pd, c.pfd_en = lout_.pfd_en, c.preset_en = lout_.preset_en, c.div_rst = lout_.div_rst;
    c.band = lout_.band, c.ndiv = lout_.ndiv;
    apply(c, false);
    if (lout_.lock && !lock_prev_) last_lock_rise_ = t_;
    lock_prev_ = lout_.lock;
}

void Loop::pfd_set(bool ref) {
    const bool none = !pfd_.up() && !pfd_.dn();
    const bool set = ref ? pfd_.ref_edge(t_) : pfd_.fb_edge(t_);
    if (set && none) pwin_.first_rise(t_);
}

void Loop::on_ref_rise() {
    if (ref_present_) {
        ref_log_.push_back(t_);
        pfd_set(true);
        if (logic_) {
            ++ref_count_;
            logic_->set_time_ps(static_cast<uint64_t>(t_ * 1e12));
            const LogicOut pre = logic_->out();  // what the APB master samples at this edge
            logic_->set_ref_clk(true);
            if (apb_phase_ == 2 && pre.pready) {
                if (!apb_cur_.write) apb_rdata_ = pre.prdata;
                apb_done_id_ = apb_cur_.id;
                apb_done_any_ = true;
                apb_phase_ = 0;
            }
            ApbIn a;
            if (apb_phase_ == 1) {
                apb_phase_ = 2;
            } else if (apb_phase_ == 0 && !apb_q_.empty()) {
                apb_cur_ = apb_q_.front();
                apb_q_.pop_front();
                apb_phase_ = 1;
            }
            if (apb_phase_ != 0) {
                a.psel = true, a.penable = (apb_phase_ == 2), a.pwrite = apb_cur_.write;
                a.paddr = apb_cur_.addr, a.pwdata = apb_cur_.data;
            }
            logic_->set_apb(a);
            if (rst_auto_ && ref_count_ == kResetEdges) logic_->set_rst_n(true), rst_auto_ = false;
            logic_->eval();
            read_logic();
        }
        if (trace_) {
            trace_->push_back({t_, filter_.vtune(), filter_.vctrl(), vco_.f(filter_.vtune()), lout_.lock, vco_.band(),
                               lout_, logic_probe()});
        }
    }
    next_fall_ = next_rise_ + tref_ / 2;
    next_rise_ += tref_;
}

void Loop::on_ref_fall() {
    if (ref_present_ && logic_) {
        logic_->set_time_ps(static_cast<uint64_t>(t_ * 1e12));
        logic_->set_ref_clk(false);
        read_logic();
    }
    next_fall_ = Pfd::kNever;
}

void Loop::on_fb(bool rise) {
    fb_level_ = rise;
    if (rise) {
        fb_log_.push_back(t_);
        pfd_set(false);
        const double ratio = tref_ / (t_ - last_fb_);  // f_avg / (N fref) over this fb cycle
        if (last_fb_ < 0 || div_.n() != ctl_.ndiv || std::fabs(ratio - 1) > kLockTol) freq_miss_ = t_;
        last_fb_ = t_;
    }
    if (logic_) {
        logic_->set_time_ps(static_cast<uint64_t>(t_ * 1e12));
        logic_->set_fb(rise);
        read_logic();
    }
}

double Loop::phase_gain(const Filter::Trajectory& tr, double dt) const {
    if (dt <= 0 || vco_.stopped()) return 0.0;
    const int n = std::max(1, static_cast<int>(std::ceil(dt / kPanel)));
    const double h = dt / n;
    double sum = 0;
    for (int k = 0; k < n; ++k) {
        const double mid = (k + 0.5) * h;
        for (int g = 0; g < 5; ++g) sum += kGw[g] * vco_.f(tr.vtune(mid + 0.5 * h * kGx[g]));
    }
    return sum * 0.5 * h;
}

// the dt in [0, dt_max] where the phase has gained `need` cycles, or -1 if it does not
double Loop::find_crossing(const Filter::Trajectory& tr, double need, double dt_max) const {
    const double total = phase_gain(tr, dt_max);
    if (total < need) return -1;
    double lo = 0, hi = dt_max;
    const double f0 = vco_.f(tr.vtune(0));
    double dt = f0 > 0 ? std::min(need / f0, dt_max) : 0.5 * dt_max;
    for (int it = 0; it < 100; ++it) {
        const double g = phase_gain(tr, dt) - need;
        if (std::fabs(g) < kPhaseTol) return dt;
        if (g < 0) lo = dt; else hi = dt;
        const double f = vco_.f(tr.vtune(dt));
        double nx = f > 0 ? dt - g / f : 0.5 * (lo + hi);
        if (!(nx > lo && nx < hi)) nx = 0.5 * (lo + hi);
        dt = nx;
        if (hi - lo < 1e-18) return dt;
    }
    return dt;
}

void Loop::advance_to(double t_end) {
    while (t_ < t_end) {
        double te = t_end;
        te = std::min({te, next_rise_, next_fall_, pfd_.clear_at(), pwin_.sample_at()});
        if (!fb_q_.empty()) te = std::min(te, fb_q_.front().t);
        const double i = pump_.current(pfd_.up(), pfd_.dn(), filter_.vctrl(), vco_.tail(filter_.vtune()));
        if (pfd_.up() != pfd_.dn()) te = std::min(te, t_ + kPumpStep);
        const Filter::Trajectory tr = filter_.trajectory(i);
        bool crossed = false, rise = false;
        double thr = 0;
        if (!div_.held() && !vco_.stopped()) {
            thr = div_.next_threshold(rise);
            const double need = thr - phi_;
            if (need <= 0) {
                te = t_, crossed = true;
            } else {
                const double dt = find_crossing(tr, need, te - t_);
                if (dt >= 0) te = t_ + dt, crossed = true;
            }
        }
        const double dt = te - t_;
        if (dt > 0) {
            filter_.advance(dt, i);
            phi_ = crossed ? thr : phi_ + phase_gain(tr, dt);
        }
        t_ = te;
        if (crossed) {
            const bool r = div_.cross();
            fb_q_.push_back({t_ + div_.latency(), r});
        }
        if (pfd_.clear_at() <= t_) {
            pfd_.clear();
            filter_.inject(pump_.qnet());
        }
        while (!fb_q_.empty() && fb_q_.front().t <= t_) {
            const bool r = fb_q_.front().rise;
            fb_q_.pop_front();
            on_fb(r);
        }
        if (next_rise_ <= t_) on_ref_rise();
        if (next_fall_ <= t_) on_ref_fall();
        if (pwin_.sample_at() <= t_) {
            pwin_.sample(pfd_.up() || pfd_.dn());
            if (logic_) logic_->set_out_of_window(pwin_.out_of_window());
        }
    }
}

void Loop::set_reference(bool present) { ref_present_ = present; }
void Loop::set_fref(double f) {
    if (!(f > 0)) throw std::invalid_argument("set_fref: frequency must be > 0");
    next_rise_ += 1 / f - tref_;
    tref_ = 1 / f;
}
void Loop::step_reference(double dt) {
    if (next_rise_ + dt <= t_) throw std::invalid_argument("step_reference: the next edge would be in the past");
    next_rise_ += dt;
    if (next_fall_ != Pfd::kNever) next_fall_ += dt;
    ref_shift_ += dt;
}

void Loop::apb_write(uint32_t addr, uint32_t data) {
    if (!logic_) throw std::logic_error("apb_write: the loop runs without the logic");
    apb_q_.push_back({addr, data, true, ++apb_next_id_});
}

uint32_t Loop::apb_read(uint32_t addr) {
    if (!logic_) throw std::logic_error("apb_read: the loop runs without the logic");
    const uint64_t id = ++apb_next_id_;
    apb_q_.push_back({addr, 0, false, id});
    for (int k = 0; k < 256 && !(apb_done_any_ && apb_done_id_ >= id); ++k) advance_to(t_ + tref_);
    if (!(apb_done_any_ && apb_done_id_ >= id)) throw std::runtime_error("apb_read: no completion in 256 reference periods (reference missing?)");
    return apb_rdata_;
}

void Loop::set_rst_n(bool v) {
    if (!logic_) throw std::logic_error("set_rst_n: the loop runs without the logic");
    rst_auto_ = false;
    logic_->set_rst_n(v);
    logic_->eval();
    read_logic();
}

LogicOut Loop::logic_out() const { return lout_; }
LogicProbe Loop::logic_probe() const { return logic_ ? logic_->probe() : LogicProbe{}; }

void Loop::set_controls(const Controls& c) {
    if (logic_) throw std::logic_error("set_controls: the logic drives the controls");
    apply(c, false);
}

void Loop::set_filter(double vc1, double vctrl, double vtune) { filter_.set_x({vc1, vctrl, vtune}); }
void Loop::set_ring(const Params& p) { vco_.set_tables(p); }
void Loop::set_ring_scale(double s) { vco_.set_scale(s); }
void Loop::set_pump_gain(double g) { pump_.set_gain(g); }

double Loop::last_freq_miss() const {
    if (last_fb_ < 0 || t_ - last_fb_ > 2 * tref_) return t_;
    return freq_miss_;
}

LoopState Loop::state() const {
    LoopState s;
    s.t = t_;
    s.vc1 = filter_.vc1(), s.vctrl = filter_.vctrl(), s.vtune = filter_.vtune();
    s.f_out = vco_.f(filter_.vtune());
    s.phi = phi_;
    s.up = pfd_.up(), s.dn = pfd_.dn(), s.out_of_window = pwin_.out_of_window(), s.fb = fb_level_;
    s.ctl = ctl_;
    return s;
}

}  // namespace sc
