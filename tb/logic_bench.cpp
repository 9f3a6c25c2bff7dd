// logic_bench.cpp - the logic's self-checking bench (signoff bench `logic`): surfclock_logic,
// Verilated from rtl/ as it stands, closes its loops around the C++ loop model (model/: the
// event-driven PFD, pump, filter, ring, divider and pwin, with the parameter set that the model
// bench writes at tt). The bench drives only what the SoC drives (reset, APB, the reference) and
// moves what the world moves (the ring's table, the reference's frequency or presence); every
// pin the logic drives acts on the model, and every flag it reads comes from the model.
//
//   logic_bench TT.params COLD.params HOT.params [CASE ...]
//       TT: the model bench's set at tt; COLD and HOT: the same bench at tt, -40 C and 125 C;
//       CASE: run those cases alone (design runs; the bench's figure is the whole list's).
//
// Cases (each prints what it saw, then its checks; a wrong outcome is a failed check):
//   start_n20, start_n15, start_n10   from reset (N written after the release when not 20):
//                                     cal_done without cal_fail, lock within 15 us, the output
//                                     at N fref, vtune at lock inside 0.70 to 0.90 V
//   band_override                     the BAND write alone restarts nothing; band_ovr_en: no
//                                     search, the override band, lock; off again: a search
//   bypass                            the reference at the output in lock, through an N write's
//                                     restart and search, and back to the ring once locked
//   pd                                power-down mid-lock (the logic's order: preset closed,
//                                     pfd_en and out_en cleared before pd rises), the ring
//                                     stopped, the output quiet; pd cleared: relock; pd with
//                                     bypass: the reference at the output
//   n_write_mid_lock                  N 20 -> 12 in lock: the loop opens at once, no lol, relock
//   writes_during_search              NDIV, BAND (no override), STATUS, CTRL.restart and an
//                                     out-of-range NDIV written while the search runs
//   cal_fail_slow_ref                 a reference too slow for any band: cal_fail at band 15,
//                                     the loop stays open, no lock, no lol, no restart
//   cal_fail_fast_ref                 one too fast for any band: the same at band 0
//   ref_1mhz                          a 1 MHz reference (design review S3): cal_fail, and no
//                                     endless restart over 1000 more reference cycles
//   ref_loss, ref_loss_no_auto        the reference removed 10 us after lock: the watchdog drops
//                                     lock and out_en and shows lol; back: relock within 15 us
//                                     (auto_restart), or parked until CTRL.restart (without it)
//   r1_band0_count_58, _62            the ring scaled so band 0 counts 58 (62) of 64 at the
//                                     preset (design review R1): band 0 kept, no cal_fail, lock
//   r4_drift_n20, _n10                locked with the -40 C set, the ring's and tail's tables
//                                     then moved to the 125 C set's in 50 steps over 100 us
//                                     (design review R4): locked at N fref at the end (after a
//                                     lol only by auto_restart's relock), vtune within 0.93 V
//   ref_gap_search_w1, _w1_no_auto    design review F12: the reference removed for 2 us during the
//   ref_gap_search_w2, _w2_no_auto    search, from 2.0 us after reset (its first window, band 8 on
//   ref_gap_search_w3, _w3_no_auto    trial), 3.3 us (second, band 4 at N = 20) or 4.9 us (third,
//                                     band 2); the watchdog's starved flag saturates that window's
//                                     count. The search counts that window again (six windows, 96
//                                     reference cycles more than a clean start's), keeps the clean
//                                     start's band or its neighbour, and the loop locks on the first
//                                     closing inside 0.70 to 0.90 V, with no lol, within 15 us of
//                                     the reference's return
//   ref_gap_short_w2                  the same with a 0.4 us gap from 3.3 us, under the watchdog's
//                                     32 fb cycles: the gap's fb edges, more in one reference cycle
//                                     than fb can bring, mark the window (a search without the
//                                     repeat kept band 4 here, locked at vtune 0.929 V)
//   band_ovr_unreachable, _no_auto    design review F12: band 15 by override at N = 20 (out of
//                                     reach): lol by the limit on every closing; with auto_restart
//                                     a restart on the override, which sets lol again; without it
//                                     parked until CTRL.restart (the same again); band_ovr_en
//                                     cleared: a search and lock within 30 us of the clear
//   (each of the F12 cases: never a closed loop without lock for more than 512 reference edges;
//   the override's: lol sticky until written 1, out_en low until lock)
// and in every case, at every reference edge (design reviews R5, R6):
//   lock never while the PFD is off or the preset closed, nor before 64 closed-loop cycles; lol
//   rises only from closed loop; lock and lol never rise in cal_fail; out_en only with lock or
//   bypass, the ring's clock at the output only in lock; the pd pin only with the loop already
//   open; and at the
//   output stage (tb/outstage.hpp, the rules of blocks/outbuf.sp on the model's ring clock and
//   the reference): no pulse under 0.4 ns and no period shorter than 1 GHz's less 1 %.
// Some cases also print measured times for the record (the bypass hand-over, the relock from the
// pd pin's fall, cal_done's time with cal_fail); no check reads them.
// Prints each case's result, then `checks = N` and `failures = N`. A case that stops (an exception
// from the model, a missing -40 C or 125 C set for the drift cases) is a failed check that says
// why. Exit status 0 when the bench ran (the figure is judged by signoff), 1 when it could not (the
// tt set missing or garbled, a usage error).
// The bench samples the model every 2 ns, so that each reference and fb edge's effect on the pins
// is seen alone; an APB read is the model's own (it advances three reference edges by itself), and
// those edges are checked on the pins at the read's end.
#include "outstage.hpp"

#include "loop.hpp"
#include "params.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// ---- limits of the checks, each from the document that sets it ---------------------------------
constexpr long kLockCycles = 64;        // closed-loop reference cycles before lock (specification: 64)
constexpr double kLockUs = 15.0;         // lock within 15 us of reset or restart (specification, lock row)
constexpr double kVtuneLo = 0.70, kVtuneHi = 0.90;  // the control window (specification)
constexpr double kVtunePump = 0.93;      // V: beyond the window the pump degrades up to here (architecture)
constexpr double kMinPulse = 0.4e-9;     // s: the output stage's shortest pulse (architecture, outbuf)
constexpr double kFoutMax = 1.0e9 * 1.01;  // Hz: the top of the output range, 1 % for the loop's ripple
constexpr double kDead = 5.7e-9;         // s: the stage's stopped-clk detector at tt (blocks/outbuf.sp)
constexpr double kStep = 2e-9;           // s: the bench's sampling step (every edge's effect seen alone)
constexpr double kFreqTol = 0.01;        // lock's claim: the output within 1 % of N fref (design review F14)
constexpr double kLockOffMax = 100e-9;   // s: lock falls within 100 ns of the output leaving 1 % (F14)
constexpr long kRepeatCycles = 32 + 64;  // a window of the band search counted again after a reference gap:
                                         // settling and counting (sc_band_search.sv, design review F12)
constexpr long kAcqCycles = 512;        // closed-loop reference cycles without lock: loss of lock (architecture,
                                         // Logic; design review F12)
constexpr int kBand0Min = 58, kBand15Max = 72;  // the search's end thresholds (surfclock_logic.sv, design review F16)
constexpr long kCheckCloseCycles = 110;  // a band check closes the loop within 110 reference cycles of the return:
                                         // the trip's handshake (4), the wait (25), a window (4 + 64), div_rst (2),
                                         // with margin; a whole restart takes 75 + 5 x 68 + 2 = 417
constexpr unsigned kCtrl = 0x0, kNdiv = 0x4, kBand = 0x8, kStatus = 0xC;
constexpr unsigned kPd = 1, kBypass = 2, kOvr = 4, kAuto = 8, kRestart = 16;

std::string f2s(const char* fmt, double a) {
    char b[64];
    std::snprintf(b, sizeof b, fmt, a);
    return b;
}

// ---- one case: its checks and its lines ------------------------------------------------------------
struct Case {
    std::string name;
    std::vector<std::string> saw;
    int checks = 0, failed = 0;
    std::vector<std::string> lines;
    void check(bool ok, const std::string& what) {
        ++checks;
        if (!ok) ++failed;
        lines.push_back(std::string(ok ? "  ok   " : "  FAIL ") + what);
    }
    void note(const std::string& s) { saw.push_back(s); }
};

// ---- the loop model with the logic, its output stage and the monitors -----------------------------
class Sim {
public:
    explicit Sim(const sc::Params& p) : loop_(p, true), os_(kDead), fref_(p.fref) {
        lo_ = loop_.logic_out();
        last_ = lo_;
    }

    sc::Loop& loop() { return loop_; }
    const sc::LogicOut& pins() const { return lo_; }
    double t() const { return loop_.time(); }
    double tref() const { return 1 / fref_; }
    tb::OutStage& stage() { return os_; }

    void set_fref(double f) { fref_ = f, loop_.set_fref(f); }

    // advance to t_end in steps of kStep, feeding the output stage and checking every reference edge
    void run_to(double t_end) {
        while (loop_.time() < t_end) {
            const double t0 = loop_.time(), t1 = std::min(t_end, t0 + kStep);
            const sc::LoopState s0 = loop_.state();
            os_.set_pins(lo_.out_en, lo_.bypass);
            loop_.advance_to(t1);
            const sc::LoopState s1 = loop_.state();
            feed_stage(t0, s0, t1, s1);
            lo_ = loop_.logic_out();
            sync_edges();  // one reference edge at most in a 2 ns step
            last_ = lo_;
            watch_freq(s1);
        }
    }
    // run until pred() holds (checked every step) or limit_s from now; the time it held, or -1
    double wait_for(const std::function<bool()>& pred, double limit_s) {
        const double end = t() + limit_s;
        while (t() < end) {
            if (pred()) return t();
            run_to(std::min(end, t() + kStep));
        }
        return pred() ? t() : -1;
    }
    void write(unsigned a, unsigned d) {
        loop_.apb_write(a, d);
        while (!loop_.apb_idle()) run_to(t() + kStep);
    }
    // an APB read: the model carries it out over the next reference edges (three) by itself; the
    // output stage is then fed over that span and those edges are checked on the pins at its end
    unsigned read(unsigned a) {
        const double t0 = t();
        const sc::LoopState s0 = loop_.state();
        os_.set_pins(lo_.out_en, lo_.bypass);
        const unsigned d = loop_.apb_read(a);
        feed_stage(t0, s0, t(), loop_.state());
        lo_ = loop_.logic_out();
        sync_edges();
        last_ = lo_;
        watch_freq(loop_.state());
        return d;
    }

    // monitors
    long ref_edges_seen() const { return ref_seen_; }
    long r5_bad() const { return r5_bad_; }
    long r5_calfail_bad() const { return calfail_bad_; }
    long r5_lol_bad() const { return r5_lol_bad_; }
    long r6_bad() const { return r6_bad_; }
    long pd_order_bad() const { return pd_bad_; }
    long lol_rises() const { return lol_rises_; }
    long restarts() const { return restarts_; }   // cal_done or pfd_en taken down by a restart
    long band_changes() const { return band_changes_; }
    // the longest run of reference edges with the loop closed (PFD on, preset open) and lock low
    long closed_unlocked_max() const { return closed_nolock_max_; }
    double min_pulse() const { return os_.min_pulse(); }
    double min_period() const { return os_.min_period(); }
    // F14: the longest time that lock was high with the ring more than 1 % off N fref since it
    // left (0: never), where it was seen, and when the ring last left 1 % (-1: in 1 % now)
    double lock_off_max() const { return lock_off_max_; }
    double lock_off_max_at() const { return lock_off_at_; }
    double off_since() const { return off_since_; }
    // F15: reference edges with the pd pin high on the edge before and after, and of those the
    // edges that reached gclk_core and gclk_regs, and those after which a flop of the sequencer,
    // the search or the lock detector that the probe reads had changed
    long pd_edges() const { return pd_edges_; }
    long pd_core_edges() const { return pd_core_edges_; }
    long pd_regs_edges() const { return pd_regs_edges_; }
    long pd_moves() const { return pd_moves_; }

    // vtune's mean and the output stage's rises over the next `dur` seconds
    void measure(double dur, double& vtune_mean, double& fout_hz) {
        const long r0 = os_.rises();
        const double t0 = t();
        double sum = 0;
        int n = 0;
        while (t() < t0 + dur - 1e-15) {
            run_to(std::min(t0 + dur, t() + kStep));
            sum += loop_.state().vtune;
            ++n;
        }
        vtune_mean = n ? sum / n : 0;
        fout_hz = (os_.rises() - r0) / dur;
    }
    // lock held from its last rise, and the output within 0.1 % of N fref since then (model's monitor)
    bool locked_right() const {
        return lo_.lock && loop_.last_lock_rise() >= 0 && loop_.last_freq_miss() < loop_.last_lock_rise();
    }

private:
    void feed_stage(double t0, const sc::LoopState& s0, double t1, const sc::LoopState& s1) {
        struct Ev { double t; int kind; bool level; };  // kind 0 clk, 1 ref
        std::vector<Ev> ev;
        if (s1.f_out <= 0) {  // the ring stopped: the d2s settles low
            if (os_clk_) ev.push_back({t0, 0, false}), os_clk_ = false;
        } else if (s1.phi > s0.phi) {
            const double a = 2 * s0.phi, b = 2 * s1.phi;
            for (double m = std::floor(a) + 1; m <= b; m += 1) {
                const double te = t0 + (m - a) / (b - a) * (t1 - t0);
                const bool level = std::fmod(m, 2.0) == 0.0;
                ev.push_back({te, 0, level});
                os_clk_ = level;
            }
        }
        const auto& re = loop_.ref_edges();
        for (size_t k = ref_fed_; k < re.size(); ++k) {
            ev.push_back({re[k], 1, true});
            ref_falls_.push_back(re[k] + tref() / 2);
        }
        ref_fed_ = re.size();
        while (!ref_falls_.empty() && ref_falls_.front() <= t1) {
            ev.push_back({ref_falls_.front(), 1, false});
            ref_falls_.erase(ref_falls_.begin());
        }
        std::stable_sort(ev.begin(), ev.end(), [](const Ev& x, const Ev& y) { return x.t < y.t; });
        for (const Ev& e : ev) {
            if (e.kind == 0) os_.clk_edge(e.t, e.level);
            else os_.ref_edge(e.t, e.level);
        }
        os_.idle(t1);
    }

    // the ring against N fref at every step (the instantaneous frequency, on the bench's 2 ns
    // steps; an APB read's three edges are one step)
    void watch_freq(const sc::LoopState& st) {
        const double target = lo_.ndiv * fref_;
        const bool off = !(std::fabs(st.f_out - target) <= kFreqTol * target);
        if (!off) off_since_ = -1;
        else if (off_since_ < 0) off_since_ = loop_.time();
        if (lo_.lock && off_since_ >= 0 && loop_.time() - off_since_ > lock_off_max_) {
            lock_off_max_ = loop_.time() - off_since_;
            lock_off_at_ = loop_.time();
        }
    }

    void sync_edges() {
        const size_t nref = loop_.ref_edges().size();
        for (; nref_ < nref; ++nref_) on_ref_edge(), last_ = lo_;
    }

    void on_ref_edge() {
        ++ref_seen_;
        const sc::LogicOut& o = lo_;
        // R5: lock never while the PFD is off or the preset closed, and only after LOCK_CYCLES
        // closed-loop cycles (the counter counts closed-loop cycles alone)
        closed_run_ = (o.pfd_en && !o.preset_en) ? closed_run_ + 1 : 0;
        if (o.lock && (!o.pfd_en || o.preset_en || closed_run_ < kLockCycles)) ++r5_bad_;
        // R5: lol only from closed loop: the loop closed on one of the two edges before the one
        // it rises on (the loss opens the loop on one edge, the sticky flag follows on the next)
        if (o.lol && !last_.lol && !last_.pfd_en && !pfd_en_2_) ++r5_lol_bad_;
        pfd_en_2_ = last_.pfd_en;
        // R5: in cal_fail, lock stays 0 and lol does not rise
        if (o.cal_fail && last_.cal_fail && (o.lock || (o.lol && !last_.lol))) ++calfail_bad_;
        // R6: out_en only with lock or bypass; the ring's clock at the output only in lock (the
        // stage's clk enable follows out_en within two ring cycles, far inside one reference edge)
        if (o.out_en && !(o.lock || o.bypass)) ++r6_bad_;
        if (os_.clk_passes() && !o.lock && !last_.lock) ++r6_bad_;
        // power-down order: the pd pin only with the loop already open on the edge before
        if (o.pd && !last_.pd && (last_.pfd_en || !last_.preset_en || (last_.out_en && !last_.bypass))) ++pd_bad_;
        if (o.pd && (o.pfd_en || !o.preset_en || (o.out_en && !o.bypass))) ++pd_bad_;
        if (o.lol && !last_.lol) ++lol_rises_;
        if ((last_.cal_done && !o.cal_done) || (last_.pfd_en && !o.pfd_en)) ++restarts_;
        if (o.band != last_.band) ++band_changes_;
        closed_nolock_ = (o.pfd_en && !o.preset_en && !o.lock) ? closed_nolock_ + 1 : 0;
        closed_nolock_max_ = std::max(closed_nolock_max_, closed_nolock_);
        // F15: in pd (the pin up before and after the edge) the gated clocks
        const sc::LogicProbe pr = loop_.logic_probe();
        if (o.pd && last_.pd) {
            ++pd_edges_;
            if (pr.core_clk_en) ++pd_core_edges_;
            if (pr.regs_clk_en) ++pd_regs_edges_;
            if (pr.seq_state != pr_last_.seq_state || pr.seq_cnt != pr_last_.seq_cnt || pr.lock_good != pr_last_.lock_good ||
                pr.search_phase != pr_last_.search_phase || pr.search_count != pr_last_.search_count) ++pd_moves_;
        }
        pr_last_ = pr;
    }

    sc::Loop loop_;
    tb::OutStage os_;
    double fref_;
    sc::LogicOut lo_, last_;
    size_t nref_ = 0, ref_fed_ = 0;
    std::vector<double> ref_falls_;
    bool os_clk_ = false;
    long ref_seen_ = 0, r5_bad_ = 0, calfail_bad_ = 0, r6_bad_ = 0, pd_bad_ = 0, lol_rises_ = 0;
    long restarts_ = 0, band_changes_ = 0, closed_run_ = 0, r5_lol_bad_ = 0;
    long closed_nolock_ = 0, closed_nolock_max_ = 0;
    bool pfd_en_2_ = false;  // pfd_en two reference edges back
    double off_since_ = -1, lock_off_max_ = 0, lock_off_at_ = -1;
    long pd_edges_ = 0, pd_core_edges_ = 0, pd_regs_edges_ = 0, pd_moves_ = 0;
    sc::LogicProbe pr_last_;
};

}  // namespace

namespace {

// ---- shared steps ---------------------------------------------------------------------------------
const sc::Params* g_tt = nullptr;
const sc::Params* g_cold = nullptr;
const sc::Params* g_hot = nullptr;
const sc::Params* g_ss = nullptr;
std::string g_sets_err;  // why the -40 C or 125 C set could not be read
std::string g_ss_err;    // why the ss_hot set could not be read

std::string us(double t_s) { return f2s("%.2f us", t_s * 1e6); }
// a time after t0 in ns (a measured time printed for the record; "never" when it did not happen)
std::string ns_after(double t, double t0) { return t < 0 ? std::string("never") : f2s("%.0f ns", (t - t0) * 1e9); }
std::string mhz(double f) { return f2s("%.1f MHz", f * 1e-6); }

// the invariants held at every reference edge of the case (design reviews R5, R6), and the output
// stage's pulses over the whole case
void invariants(Case& c, Sim& s) {
    c.check(s.r5_bad() == 0, "R5: lock never with the PFD off or the preset closed, nor before 64 closed-loop cycles (" +
            std::to_string(s.ref_edges_seen()) + " reference edges; " + std::to_string(s.r5_bad()) + " bad)");
    c.check(s.r5_lol_bad() == 0, "R5: lol rises only from closed loop (" + std::to_string(s.r5_lol_bad()) + " bad edges)");
    c.check(s.r5_calfail_bad() == 0, "R5: in cal_fail lock stays 0 and lol does not rise (" +
            std::to_string(s.r5_calfail_bad()) + " bad edges)");
    c.check(s.r6_bad() == 0, "R6: out_en only with lock or bypass; the ring at clk_out only in lock (" +
            std::to_string(s.r6_bad()) + " bad edges)");
    c.check(s.pd_order_bad() == 0, "pd pin only with the loop already open (" + std::to_string(s.pd_order_bad()) + " bad edges)");
    c.check(s.lock_off_max() <= kLockOffMax, "F14: lock high with the output more than 1 % off N fref for at most 100 ns (longest " +
            f2s("%.0f ns", s.lock_off_max() * 1e9) + (s.lock_off_max() > 0 ? " at " + us(s.lock_off_max_at()) : std::string()) + ")");
    const double mp = s.min_pulse(), pe = s.min_period();
    c.check(!(mp < kMinPulse), "R6: clk_out's shortest pulse " + (std::isinf(mp) ? std::string("(none)") : f2s("%.3f ns", mp * 1e9)) +
            " (output stage's 0.4 ns)");
    c.check(!(pe < 1 / kFoutMax), "R6: clk_out's shortest period " + (std::isinf(pe) ? std::string("(none)") : f2s("%.4f ns", pe * 1e9)) +
            " (1.0 GHz less 1 %: 0.9901 ns)");
}

// wait for lock (limit from now); returns the time lock rose or -1
double await_lock(Sim& s, double limit_s) { return s.wait_for([&] { return s.pins().lock; }, limit_s); }

// a write from closed loop restarts the sequence: cal_done or pfd_en fall within four reference edges
bool await_restart(Sim& s, long r0) { return s.wait_for([&] { return s.restarts() > r0; }, 4 * s.tref()) > 0; }

// the output's frequency over dur against f (0.1 %, plus one edge of the count)
bool fout_near(double fout, double f, double dur) { return std::fabs(fout - f) * dur <= 1e-3 * f * dur + 1.0; }

// after a lock: hold 2 us, then read vtune and clk_out over 2 us, and the usual checks
void locked_checks(Case& c, Sim& s, int n, double t_from, const std::string& from_what, bool window = true) {
    const double fref = 1 / s.tref();
    const double rise = s.loop().last_lock_rise();
    s.run_to(s.t() + 2e-6);
    double vt = 0, fo = 0;
    s.measure(2e-6, vt, fo);
    const auto& o = s.pins();
    c.note("lock " + us(rise - t_from) + " after " + from_what + ", band " + std::to_string(o.band) +
           ", vtune " + f2s("%.3f V", vt) + ", clk_out " + mhz(fo));
    c.check(o.cal_done && !o.cal_fail, "cal_done without cal_fail");
    c.check(rise >= 0 && rise - t_from <= kLockUs * 1e-6, "lock within 15 us of " + from_what + " (" + us(rise - t_from) + ")");
    c.check(s.locked_right(), "lock held, the output within 0.1 % of N fref since lock rose (model's monitor)");
    c.check(o.out_en && o.ndiv == n, "out_en with lock, ndiv = " + std::to_string(o.ndiv) + " (" + std::to_string(n) + ")");
    c.check(fout_near(fo, n * fref, 2e-6), "clk_out at N fref: " + mhz(fo) + " (" + mhz(n * fref) + ")");
    if (window) c.check(vt >= kVtuneLo && vt <= kVtuneHi, "vtune at lock inside 0.70 to 0.90 V (" + f2s("%.3f V", vt) + ")");
}

double ring_at_preset(const sc::Params& p, int band) { return sc::Vco(p).f(p.vtap_v, band); }

// ---- the cases --------------------------------------------------------------------------------------
void start_n(Case& c, int n) {
    Sim s(*g_tt);
    double t0 = 0;
    if (n != 20) {
        s.run_to(3 * s.tref());
        t0 = s.t();
        s.write(kNdiv, n);
    }
    const double tl = await_lock(s, 30e-6);
    c.check(tl > 0, "lock rises (" + (tl > 0 ? us(tl) : std::string("never in 30 us")) + " from reset)");
    locked_checks(c, s, n, t0, n == 20 ? "reset" : "the NDIV write after reset");
    const unsigned st = s.read(kStatus), bd = s.read(kBand);
    const int cnt = (bd >> 8) & 0xFF;
    char sts[16];
    std::snprintf(sts, sizeof sts, "0x%02x", st & 0x1F);
    c.note("STATUS " + std::string(sts) + ", BAND reads band " + std::to_string(bd & 0xF) + " count " + std::to_string(cnt));
    c.check((st & 0x1F) == 0x05, "STATUS reads lock and cal_done alone");
    c.check(int(bd & 0xF) == s.pins().band && cnt >= 56 && cnt <= 73, "BAND reads the band in use and a count that locks (58 to 72)");
    c.check(s.lol_rises() == 0, "no lol");
    invariants(c, s);
}

void band_override(Case& c) {
    Sim s(*g_tt);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    s.run_to(s.t() + 1e-6);
    const int b = s.pins().band, b2 = b < 15 ? b + 1 : b - 1;
    long r0 = s.restarts();
    s.write(kBand, b);
    s.run_to(s.t() + 20 * s.tref());
    c.check(s.restarts() == r0 && s.pins().lock, "BAND written with band_ovr_en clear: no restart, lock held");
    // override on: the sequence restarts and skips the search
    const double tw = s.t();
    s.write(kCtrl, kAuto | kOvr);
    c.check(await_restart(s, r0), "band_ovr_en set: restart");
    const long bc = s.band_changes();
    const double tc = s.wait_for([&] { return s.pins().pfd_en && s.pins().cal_done; }, 200 * s.tref());
    const int cyc = tc > 0 ? int(std::lround((tc - tw) / s.tref())) : -1;
    c.note("override " + std::to_string(b) + ": loop closed " + std::to_string(cyc) + " reference cycles after the CTRL write");
    c.check(tc > 0 && cyc <= 85, "no search: the loop closes within 85 reference cycles of the write (" + std::to_string(cyc) + ")");
    c.check(s.band_changes() == bc && s.pins().band == b, "the band pin held at the override band through the restart");
    c.check(await_lock(s, 20e-6) > 0, "lock on the override band");
    locked_checks(c, s, 20, tw, "the CTRL write", false);
    const unsigned bd = s.read(kBand);
    c.check((bd & 0xF) == unsigned(b) && ((bd >> 8) & 0xFF) == 0, "BAND reads the override band, count 0");
    // another override band while overridden: restart on the BAND write
    const double tw2 = s.t();
    r0 = s.restarts();
    s.write(kBand, b2);
    c.check(await_restart(s, r0), "BAND written with band_ovr_en set: restart");
    c.check(await_lock(s, 20e-6) > 0 && s.pins().band == b2, "lock on band " + std::to_string(b2) + " (band pin " + std::to_string(s.pins().band) + ")");
    locked_checks(c, s, 20, tw2, "the BAND write", false);
    // override off: a search again, the same band as from reset
    const double tw3 = s.t();
    r0 = s.restarts();
    s.write(kCtrl, kAuto);
    c.check(await_restart(s, r0), "band_ovr_en cleared: restart");
    c.check(await_lock(s, 20e-6) > 0 && s.pins().band == b, "override cleared: the search keeps band " + std::to_string(s.pins().band) + " (" + std::to_string(b) + ")");
    locked_checks(c, s, 20, tw3, "the CTRL write");
    invariants(c, s);
}

void bypass(Case& c) {
    Sim s(*g_tt);
    const double fref = 1 / s.tref();
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    s.run_to(s.t() + 1e-6);
    // the hand-over times below are read on the bench's 2 ns steps, from the write's start
    const double tw_on = s.t();
    s.write(kCtrl, kAuto | kBypass);
    double t_byp = -1, t_clk_off = -1, t_ref_on = -1;
    const auto handover_on = [&] {
        if (t_byp < 0 && s.pins().bypass) t_byp = s.t();
        if (t_clk_off < 0 && !s.stage().clk_passes()) t_clk_off = s.t();
        if (t_ref_on < 0 && s.stage().ref_passes()) t_ref_on = s.t();
        return t_byp >= 0 && t_clk_off >= 0 && t_ref_on >= 0;
    };
    const double t_on_end = s.t() + 0.5e-6;
    s.wait_for(handover_on, 0.5e-6);  // watched on the case's own 0.5 us wait, then the rest of it
    s.run_to(t_on_end);
    double vt, fo;
    s.measure(2e-6, vt, fo);
    c.note("bypass set in lock: the bypass pin rose " + ns_after(t_byp, tw_on) + ", the ring off clk_out " + ns_after(t_clk_off, tw_on) +
           ", the reference at clk_out " + ns_after(t_ref_on, tw_on) + " after the CTRL write's start");
    c.note("bypass in lock: clk_out " + mhz(fo));
    c.check(s.pins().bypass && s.pins().out_en && s.stage().ref_passes() && !s.stage().clk_passes(), "bypass in lock: the reference passes, the ring does not");
    c.check(fout_near(fo, fref, 2e-6), "clk_out at the reference: " + mhz(fo));
    // N written with bypass: the output stays the reference through the restart and the search
    const double tw = s.t();
    const long rs0 = s.restarts();
    s.write(kNdiv, 16);
    c.check(await_restart(s, rs0), "N written with bypass: restart");
    long ring_seen = 0;
    const long r0 = s.stage().rises();
    const double tr = s.t();
    const double tl = s.wait_for([&] { if (s.stage().clk_passes()) ++ring_seen; return s.pins().lock; }, 20e-6);
    const double f_search = (s.stage().rises() - r0) / (s.t() - tr);
    c.note("restart with bypass: clk_out " + mhz(f_search) + " until lock at " + us(tl - tw));
    c.check(ring_seen == 0, "the ring never at clk_out while the sequence runs with bypass");
    c.check(std::fabs(f_search - fref) <= 1e-3 * fref + 1 / (s.t() - tr), "clk_out the reference through the search (" + mhz(f_search) + ")");
    c.check(tl > 0 && s.pins().out_en && s.pins().bypass, "lock at N = 16 with bypass held");
    // bypass cleared in lock: the ring's clock takes over
    const double tw_off = s.t();
    s.write(kCtrl, kAuto);
    double t_nobyp = -1, t_ref_off = -1, t_clk_on = -1;
    const auto handover_off = [&] {
        if (t_nobyp < 0 && !s.pins().bypass) t_nobyp = s.t();
        if (t_ref_off < 0 && !s.stage().ref_passes()) t_ref_off = s.t();
        if (t_clk_on < 0 && s.stage().clk_passes()) t_clk_on = s.t();
        return t_nobyp >= 0 && t_ref_off >= 0 && t_clk_on >= 0;
    };
    const double t_off_end = s.t() + 0.5e-6;
    s.wait_for(handover_off, 0.5e-6);
    s.run_to(t_off_end);
    s.measure(2e-6, vt, fo);
    c.note("bypass cleared in lock: the bypass pin falls " + ns_after(t_nobyp, tw_off) + ", the reference off clk_out " +
           ns_after(t_ref_off, tw_off) + ", the ring at clk_out " + ns_after(t_clk_on, tw_off) + " after the CTRL write's start");
    c.note("bypass cleared in lock: clk_out " + mhz(fo));
    c.check(!s.pins().bypass && s.stage().clk_passes() && !s.stage().ref_passes(), "bypass cleared: the ring passes, the reference does not");
    c.check(fout_near(fo, 16 * fref, 2e-6), "clk_out at 16 fref: " + mhz(fo));
    invariants(c, s);
}

void power_down(Case& c) {
    Sim s(*g_tt);
    const double fref = 1 / s.tref();
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    const double t_lock_reset = s.loop().last_lock_rise();
    s.run_to(s.t() + 1e-6);
    double t_open = -1, t_pd = -1, t_oe = -1;
    s.write(kCtrl, kAuto | kPd);
    s.wait_for([&] {
        if (t_open < 0 && !s.pins().pfd_en && s.pins().preset_en) t_open = s.t();
        if (t_oe < 0 && !s.pins().out_en) t_oe = s.t();
        if (t_pd < 0 && s.pins().pd) t_pd = s.t();
        return t_pd > 0;
    }, 20 * s.tref());
    c.note("pd: loop open and out_en off, then the pd pin " + f2s("%.0f", (t_pd - t_open) / s.tref()) + " reference cycles later");
    c.check(t_open > 0 && t_oe > 0 && t_pd > 0, "pd: the loop opens, out_en falls, the pd pin rises");
    c.check(t_pd - std::max(t_open, t_oe) >= 0.99 * s.tref(), "preset closed, pfd_en and out_en cleared at least one reference edge before pd rises");
    const long r0 = s.stage().rises();
    s.run_to(s.t() + 2e-6);
    const auto& o = s.pins();
    c.check(o.pd && o.div_rst && !o.lock && !o.out_en && !o.cal_done && s.loop().state().f_out == 0,
            "in pd: the ring stopped, divider held, no lock, no out_en, cal_done clear");
    c.check(s.stage().rises() == r0, "clk_out quiet in pd without bypass (" + std::to_string(s.stage().rises() - r0) + " rises in 2 us)");
    // design review F15: the gated clocks in pd, idle and through APB accesses
    const long e_idle = s.pd_edges(), core_idle = s.pd_core_edges(), regs_idle = s.pd_regs_edges();
    c.note("pd, 2 us idle: " + std::to_string(e_idle) + " reference edges, gclk_core on " + std::to_string(core_idle) +
           ", gclk_regs on " + std::to_string(regs_idle));
    c.check(e_idle >= 90 && core_idle == 0 && regs_idle == 0,
            "in pd (no access) no reference edge reaches the gated flops (" + std::to_string(e_idle) + " edges)");
    s.write(kNdiv, 16);
    const unsigned n16 = s.read(kNdiv);
    s.write(kNdiv, 20);
    const unsigned n20 = s.read(kNdiv), ctrl = s.read(kCtrl), st = s.read(kStatus);
    s.run_to(s.t() + 20 * s.tref());
    const long regs_acc = s.pd_regs_edges() - regs_idle;
    c.note("pd, two NDIV writes and four reads: gclk_regs on " + std::to_string(regs_acc) + " edges, gclk_core on " +
           std::to_string(s.pd_core_edges() - core_idle) + " of " + std::to_string(s.pd_edges() - e_idle));
    c.check(n16 == 16 && n20 == 20 && (ctrl & 0x1F) == (kAuto | kPd) && (st & 0x0D) == 0,
            "registers write and read in pd (NDIV 16 then 20, CTRL pd and auto_restart, STATUS no lock, no cal_done)");
    c.check(regs_acc > 0 && regs_acc <= 20 && s.pd_core_edges() == core_idle,
            "in pd the register file's clock runs for the accesses alone, gclk_core not at all");
    c.check(s.pd_moves() == 0, "in pd the sequencer's, search's and lock detector's flops hold still (" +
            std::to_string(s.pd_moves()) + " edges with a change)");
    c.check(s.pins().pd && s.pins().ndiv == 20 && !s.pins().pfd_en, "pd held through the accesses");
    // back
    const double tw = s.t();
    s.write(kCtrl, kAuto);
    const double t_pd_fell = s.wait_for([&] { return !s.pins().pd; }, 3 * s.tref());
    c.check(t_pd_fell > 0 && s.pins().preset_en && !s.pins().pfd_en,
            "pd cleared: the pd pin falls and the sequence starts with the preset closed");
    c.check(await_lock(s, 20e-6) > 0, "relock after pd");
    const double t_relock = s.loop().last_lock_rise();
    locked_checks(c, s, 20, tw, "pd cleared");
    c.note("the pd pin fell " + ns_after(t_pd_fell, tw) + " after the CTRL write's start (read on 2 ns steps); lock " +
           (t_pd_fell > 0 && t_relock > t_pd_fell ? us(t_relock - t_pd_fell) + " after the pd pin fell" : std::string("never after it")));
    c.check(t_pd_fell > 0 && t_pd_fell - tw <= 5 * s.tref(), "the pd pin falls within five reference cycles of the write's start (" +
            ns_after(t_pd_fell, tw) + ")");
    c.check(t_pd_fell > 0 && std::fabs((t_relock - t_pd_fell) - (t_lock_reset - 4 * s.tref())) <= 2 * s.tref(),
            "the wake-up as a start from reset: lock " + us(t_relock - t_pd_fell) + " after the pd pin fell against " +
            us(t_lock_reset - 4 * s.tref()) + " (lock from reset less the reset's release and synchroniser, four cycles), within two cycles");
    // pd with bypass: the reference at the output through the power-down
    s.write(kCtrl, kAuto | kBypass);
    s.run_to(s.t() + 0.5e-6);
    s.write(kCtrl, kAuto | kBypass | kPd);
    s.run_to(s.t() + 1e-6);
    double vt, fo;
    s.measure(2e-6, vt, fo);
    c.note("pd with bypass: clk_out " + mhz(fo));
    c.check(s.pins().pd && s.pins().bypass && s.loop().state().f_out == 0, "pd with bypass: the ring stopped, bypass held");
    c.check(fout_near(fo, fref, 2e-6), "pd with bypass: clk_out the reference (" + mhz(fo) + ")");
    const double tw2 = s.t();
    s.write(kCtrl, kAuto | kBypass);
    c.check(await_lock(s, 20e-6) > 0, "relock after pd with bypass");
    s.write(kCtrl, kAuto);
    locked_checks(c, s, 20, tw2, "pd cleared");
    c.check(s.lol_rises() == 0, "no lol from power-down");
    invariants(c, s);
}

void n_write_mid_lock(Case& c) {
    Sim s(*g_tt);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset at N = 20");
    s.run_to(s.t() + 2e-6);
    const double tw = s.t();
    s.write(kNdiv, 12);
    s.run_to(s.t() + 2 * s.tref());
    const auto o = s.pins();
    c.check(o.ndiv == 12 && !o.pfd_en && o.preset_en && !o.lock && !o.out_en && !o.cal_done,
            "N written: ndiv 12, the loop open, preset closed, lock and out_en off within two reference edges");
    c.check(await_lock(s, 20e-6) > 0, "relock at N = 12");
    locked_checks(c, s, 12, tw, "the NDIV write");
    c.check(s.lol_rises() == 0 && !(s.read(kStatus) & 2), "no lol from the change of N");
    invariants(c, s);
}

// the band a clean start at N keeps (a start from reset), and the count BAND reads for it
int band_for(int n, int& count) {
    Sim s(*g_tt);
    if (n != 20) s.run_to(3 * s.tref()), s.write(kNdiv, n);
    s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    count = s.pins().cal_done ? int((s.read(kBand) >> 8) & 0xFF) : -1;
    return s.pins().cal_done ? s.pins().band : -1;
}

// the band kept after a disturbed search against a clean start's: the same band, or its neighbour
// when the two counts lie equally near 64 within the one count by which a window's reading moves
// with fb's phase against the reference (the search keeps the count nearest 64)
bool same_search(int band, int count, int band0, int count0) {
    if (band == band0) return true;
    return std::abs(band - band0) == 1 && std::abs(std::abs(count - 64) - std::abs(count0 - 64)) <= 1;
}

void writes_during_search(Case& c) {
    Sim s(*g_tt);
    s.run_to(3e-6);  // into the search (the wait ends at 1.5 us)
    c.check(!s.pins().cal_done && s.pins().preset_en && !s.pins().pfd_en, "3 us after reset: searching");
    const double ta = s.t();
    s.write(kNdiv, 16);                     // restarts
    s.run_to(s.t() + 2e-6);
    s.write(kBand, 3);                      // no override: no restart
    const unsigned nd = s.read(kNdiv);
    s.run_to(s.t() + 1e-6);
    s.write(kStatus, 0x12);                 // W1C of lol and n_err, both clear: nothing
    const unsigned bd = s.read(kBand);
    const int band_then = s.pins().band;
    s.run_to(s.t() + 1e-6);
    s.write(kNdiv, 25);                     // out of range: ignored, n_err
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const int cyc = td > 0 ? int(std::lround((td - ta) / s.tref())) : -1;
    c.note("NDIV 16 written 3 us after reset; the search ended " + std::to_string(cyc) + " reference cycles later (BAND, STATUS and NDIV = 25 written, NDIV and BAND read, during it)");
    c.check(nd == 16, "NDIV reads 16 during the search (" + std::to_string(nd) + ")");
    c.check(int(bd & 0xF) == band_then && ((bd >> 8) & 0xFF) == 0, "BAND reads the trial band (" + std::to_string(bd & 0xF) + "), count 0 during the search");
    c.check(cyc >= 415 && cyc <= 425, "only the NDIV write restarted: the search ended 415 to 425 cycles after it (" + std::to_string(cyc) + ")");
    int k16 = 0, k = int((s.read(kBand) >> 8) & 0xFF);
    const int b16 = band_for(16, k16);
    c.check(same_search(s.pins().band, k, b16, k16) && !s.pins().cal_fail && s.pins().ndiv == 16,
            "band " + std::to_string(s.pins().band) + ", count " + std::to_string(k) + ", as a clean start at N = 16 (band " +
            std::to_string(b16) + ", count " + std::to_string(k16) + ")");
    c.check(await_lock(s, 10e-6) > 0, "lock at N = 16");
    locked_checks(c, s, 16, ta, "the NDIV write");
    const unsigned st = s.read(kStatus);
    c.check((st & 0x10) && !(st & 2), "STATUS: n_err set by NDIV = 25, no lol");
    // a second search broken twice: NDIV 14 mid-search, then CTRL.restart
    s.write(kCtrl, kAuto | kRestart);
    s.run_to(s.t() + 4e-6);
    s.write(kNdiv, 14);
    s.run_to(s.t() + 3e-6);
    const double tr = s.t();
    s.write(kCtrl, kAuto | kRestart);
    const double td2 = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const int cyc2 = td2 > 0 ? int(std::lround((td2 - tr) / s.tref())) : -1;
    int k14 = 0;
    const int b14 = band_for(14, k14);
    k = int((s.read(kBand) >> 8) & 0xFF);
    c.note("NDIV 14 and CTRL.restart written during a search: it ended " + std::to_string(cyc2) + " cycles after the restart, band " + std::to_string(s.pins().band));
    c.check(cyc2 >= 415 && cyc2 <= 425, "CTRL.restart during a search restarts it (search ended " + std::to_string(cyc2) + " cycles after)");
    c.check(same_search(s.pins().band, k, b14, k14) && s.pins().ndiv == 14,
            "band " + std::to_string(s.pins().band) + ", count " + std::to_string(k) + ", as a clean start at N = 14 (band " +
            std::to_string(b14) + ", count " + std::to_string(k14) + ")");
    c.check(await_lock(s, 10e-6) > 0, "lock at N = 14");
    locked_checks(c, s, 14, tr, "CTRL.restart");
    c.check(s.lol_rises() == 0, "no lol");
    invariants(c, s);
}

// a reference too slow for every band (every window counts above the band-15 limit), or too fast
// (below the band-0 limit): cal_fail at the end band, and the loop left open
void cal_fail_ref(Case& c, double fref, const std::string& what, int end_band) {
    Sim s(*g_tt);
    s.set_fref(fref);
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 600 * s.tref());
    const bool fail_at_done = s.pins().cal_fail;  // cal_fail as cal_done rose
    const unsigned bd = td > 0 ? s.read(kBand) : 0;
    const int cnt = (bd >> 8) & 0xFF;
    c.note(what + ": search ended " + (td > 0 ? f2s("%.0f", td / s.tref()) + " reference cycles after reset" : std::string("never")) +
           ", band " + std::to_string(s.pins().band) + ", count " + std::to_string(cnt) +
           ", cal_fail " + std::to_string(s.pins().cal_fail));
    c.note(td > 0 ? "cal_done " + std::string(fail_at_done ? "with cal_fail " : "without cal_fail ") + us(td) +
                    " after reset (read on 2 ns steps)" : std::string("cal_done never rose"));
    c.check(td > 0 && s.pins().cal_fail && s.pins().band == end_band, "cal_fail at band " + std::to_string(end_band));
    if (end_band == 15) c.check(cnt > kBand15Max, "band 15's count above 72 (it cannot reach the target)");
    else c.check(cnt < kBand0Min, "band 0's count below 58 (it cannot reach the target)");
    const long r0 = s.restarts(), b0 = s.band_changes(), l0 = s.lol_rises();
    s.run_to(s.t() + 1000 * s.tref());
    const auto& o = s.pins();
    c.check(o.cal_fail && o.cal_done && s.restarts() == r0 && s.band_changes() == b0,
            "no restart over 1000 more reference cycles (cal_fail and the end band held)");
    c.check(!o.pfd_en && o.preset_en && !o.lock && !o.out_en && !o.lol && s.lol_rises() == l0,
            "the loop stays open: PFD off, preset closed, no lock, no out_en, no lol");
    c.check((s.read(kStatus) & 0x0F) == 0x0C, "STATUS reads cal_done and cal_fail, no lock, no lol");
    invariants(c, s);
}

void ref_loss(Case& c, bool autor) {
    Sim s(*g_tt);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    if (!autor) s.write(kCtrl, 0);
    s.run_to(s.t() + 2e-6);
    const double toff = s.t();
    s.loop().set_reference(false);
    const double tl = s.wait_for([&] { return s.pins().lol && !s.pins().lock; }, 3e-6);
    c.note("reference removed: lol " + (tl > 0 ? us(tl - toff) : std::string("never")) + " later");
    c.check(tl > 0 && tl - toff <= 1.5e-6, "the watchdog drops lock and shows lol within 1.5 us");
    s.run_to(toff + 10e-6);
    const auto o = s.pins();
    c.check(!o.lock && o.lol && !o.out_en && !o.pfd_en && o.preset_en, "reference absent 10 us: lock and out_en off, lol, PFD off, preset closed");
    const double ton = s.t();
    s.loop().set_reference(true);
    if (autor) {
        c.check(await_lock(s, 20e-6) > 0, "reference back: relock (auto_restart)");
        locked_checks(c, s, 20, ton, "the reference's return");
    } else {
        s.run_to(s.t() + 200 * s.tref());
        const auto h = s.pins();
        c.check(!h.lock && !h.pfd_en && h.preset_en && h.lol && !h.out_en, "reference back without auto_restart: parked open, no relock, lol");
        const double tw = s.t();
        s.write(kCtrl, kRestart);
        c.check(await_lock(s, 20e-6) > 0, "CTRL.restart: relock");
        locked_checks(c, s, 20, tw, "CTRL.restart");
    }
    c.check(s.read(kStatus) & 2, "STATUS.lol sticky after the loss");
    s.write(kStatus, 2);
    c.check(!s.pins().lol && !(s.read(kStatus) & 2), "lol cleared by writing 1");
    invariants(c, s);
}

// ---- design review F12: the acquisition limit --------------------------------------------------------
// One closing of the loop (the loop open, then pfd_en up with the preset open, within wait_close_s),
// watched to the first of lock or a lol rise (the acquisition limit's loss of lock), at most
// kAcqCycles + 20 reference cycles; vtune and the ring's frequency where the watch ends.
struct Closing {
    double t_closed = -1, t_end = -1;  // the loop closed; lock or lol rose (-1: never)
    bool locked = false, lol = false, out_en = false;  // at the end; out_en: ever high on the way
    int band = -1;                     // the band it closed on
    long cycles = -1;                  // reference cycles from closing to the end
    double vtune = 0, f_ring = 0;      // where the watch ended
};

Closing watch_closing(Sim& s, double wait_close_s) {
    Closing k;
    const auto closed = [&] { return s.pins().pfd_en && !s.pins().preset_en; };
    const double end = s.t() + wait_close_s;
    if (s.wait_for([&] { return !closed(); }, wait_close_s) < 0) return k;
    k.t_closed = s.wait_for(closed, std::max(0.0, end - s.t()));
    if (k.t_closed < 0) return k;
    k.band = s.pins().band;
    const long l0 = s.lol_rises();
    k.t_end = s.wait_for([&] {
        if (s.pins().out_en) k.out_en = true;
        return s.pins().lock || s.lol_rises() > l0;
    }, (kAcqCycles + 20) * s.tref());
    k.vtune = s.loop().state().vtune;
    k.f_ring = s.loop().state().f_out;
    if (k.t_end < 0) return k;
    k.locked = s.pins().lock;
    k.lol = s.lol_rises() > l0;
    k.cycles = std::lround((k.t_end - k.t_closed) / s.tref());
    return k;
}

std::string closing_note(const Closing& k, double t0) {
    if (k.t_closed < 0) return "the loop never closed";
    return "closed on band " + std::to_string(k.band) + " at " + us(k.t_closed - t0) + ", then " +
           (k.t_end < 0 ? "neither lock nor lol in " + std::to_string(kAcqCycles + 20) + " reference cycles"
                        : (k.locked ? "lock" : "lol") + std::string(" after ") + std::to_string(k.cycles) + " reference cycles") +
           " (vtune " + f2s("%.3f V", k.vtune) + ", ring " + mhz(k.f_ring) + ")";
}

// the checks of a closing that cannot lock: lol by the limit, out_en low, the loop opened with it
void check_limit_lol(Case& c, Sim& s, const Closing& k, const std::string& which) {
    c.check(k.t_end > 0 && k.lol && !k.locked && k.cycles <= kAcqCycles + 4,
            which + ": lol within " + std::to_string(kAcqCycles) + " closed-loop cycles (+4 for the flops), no lock (" +
            (k.t_end > 0 ? std::to_string(k.cycles) + " cycles, " + (k.locked ? "lock" : "lol") : std::string("neither")) + ")");
    c.check(!k.out_en && !s.pins().out_en, which + ": out_en low through the closed loop and at lol");
    c.check(!s.pins().pfd_en && s.pins().preset_en && !s.pins().lock, which + ": the loop opened with lol (PFD off, preset closed, no lock)");
}

// parked after a loss without auto_restart: nothing moves for `cycles` reference cycles
void check_parked(Case& c, Sim& s, long cycles, const std::string& which) {
    const long r0 = s.restarts(), b0 = s.band_changes(), l0 = s.lol_rises();
    long closings = 0;
    bool was_closed = false;
    const double te = s.t() + cycles * s.tref();
    while (s.t() < te) {
        s.run_to(std::min(te, s.t() + 20e-9));
        const bool closed = s.pins().pfd_en && !s.pins().preset_en;
        if (closed && !was_closed) ++closings;
        was_closed = closed;
    }
    const auto& o = s.pins();
    c.check(s.restarts() == r0 && s.band_changes() == b0 && closings == 0 && s.lol_rises() == l0,
            which + ": parked " + std::to_string(cycles) + " reference cycles: no restart, no closing, the band held");
    c.check(!o.pfd_en && o.preset_en && !o.lock && !o.out_en && o.lol, which + ": loop open (PFD off, preset closed), no lock, no out_en, lol held");
}

// lol sticky in lock until written 1
void check_lol_sticky(Case& c, Sim& s) {
    const unsigned st = s.read(kStatus);
    char sts[16];
    std::snprintf(sts, sizeof sts, "0x%02x", st & 0x1F);
    c.check((st & 0x0F) == 0x07, "STATUS reads lock, lol and cal_done in lock (" + std::string(sts) + ")");
    s.write(kStatus, 2);
    const unsigned st2 = s.read(kStatus);
    c.check(!s.pins().lol && (st2 & 0x0F) == 0x05 && s.pins().lock, "lol cleared by writing 1, lock held");
}

// a clean start from reset, with auto_restart as given (CTRL written 3 reference cycles after the
// reset without it, as the gap cases do): the band it keeps, BAND's count, the reference edges from
// reset to cal_done
int clean_search(bool autor, int& count, long& edges) {
    Sim s(*g_tt);
    if (!autor) s.run_to(3 * s.tref()), s.write(kCtrl, 0);
    s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    edges = s.pins().cal_done ? s.ref_edges_seen() : -1;
    count = s.pins().cal_done ? int((s.read(kBand) >> 8) & 0xFF) : -1;
    return s.pins().cal_done ? s.pins().band : -1;
}

// the reference removed for len (2 us) during the band search (design review F12's case), from t_off
// after reset: 2.0 us falls in the search's first window (band 8 on trial), 3.3 us in its second
// (band 4 at N = 20), 4.9 us in its third (band 2). The reference domain stops with the reference,
// so the window it left resumes when it returns, with the gap's fb edges in it; a gap of 32 fb
// cycles or more also raises the watchdog's starved flag, which saturates that window's count.
// What a PLL user expects: the search counts that window again on the same trial band (six windows
// where a clean start takes five: the repeat's 32 + 64 reference cycles more), keeps the band a
// clean start keeps (or its neighbour, locked inside the window), and the loop locks on its first
// closing with no lol, vtune at lock inside 0.70 to 0.90 V, within 15 us of the reference's return.
void ref_gap_search(Case& c, double t_off, bool autor, double len = 2e-6) {
    int k0 = 0;
    long e0 = 0;
    const int b0 = clean_search(autor, k0, e0);
    Sim s(*g_tt);
    if (!autor) s.run_to(3 * s.tref()), s.write(kCtrl, 0);
    s.run_to(t_off);
    const int b_gap = s.pins().band;
    c.check(!s.pins().cal_done && s.pins().preset_en && !s.pins().pfd_en, "searching when the reference is removed (band " +
            std::to_string(b_gap) + " on trial)");
    s.loop().set_reference(false);
    s.run_to(t_off + len);
    const double ton = s.t();
    s.loop().set_reference(true);
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const long e = td > 0 ? s.ref_edges_seen() : -1;
    const bool cal_fail = s.pins().cal_fail;
    const Closing k = watch_closing(s, 20 * s.tref());  // BAND is read after it (a read takes three edges)
    const unsigned bd = td > 0 ? s.read(kBand) : 0;
    const int band = k.band, cnt = int((bd >> 8) & 0xFF);
    // the search's windows: a clean start's five, and one more for each repeat (32 + 64 reference
    // edges) it took beyond a clean start's (no reference edge arrives in the gap, so the logic
    // sees the same edges)
    const long extra = (e >= 0 && e0 >= 0) ? e - e0 : -1;
    const long windows = extra >= 0 && extra % kRepeatCycles == 0 ? 5 + extra / kRepeatCycles : -1;
    c.note("reference removed " + us(t_off) + " to " + us(ton) + " after reset (band " + std::to_string(b_gap) +
           " on trial); the search kept band " + std::to_string(band) + ", count " + std::to_string(cnt) +
           " (a clean start: band " + std::to_string(b0) + ", count " + std::to_string(k0) + ")");
    c.note("search windows: " + (windows > 0 ? std::to_string(windows) : std::string("not a whole number")) + " (cal_done " +
           std::to_string(e) + " reference edges after reset, a clean start's " + std::to_string(e0) + ": five windows)");
    c.note("first closing: " + closing_note(k, 0));
    c.check(td > 0 && !cal_fail, "the search ends without cal_fail");
    c.check(windows == 6, "the search counts the window the reference left again: six windows, 96 reference cycles more than a clean start (" +
            (windows > 0 ? std::to_string(windows) + " windows" : std::to_string(extra) + " edges more") + ")");
    c.check(td > 0 && std::abs(band - b0) <= 1, "the band a clean start keeps, or its neighbour (band " + std::to_string(band) +
            ", a clean start's " + std::to_string(b0) + ")");
    c.check(k.t_closed > 0 && k.locked && !k.lol && s.lol_rises() == 0, "lock on the first closing, no lol");
    locked_checks(c, s, 20, ton, "the reference's return");
    c.check(!(s.read(kStatus) & 2), "STATUS: no lol");
    c.check(s.closed_unlocked_max() <= kAcqCycles, "never a closed loop without lock longer than the limit (longest " +
            std::to_string(s.closed_unlocked_max()) + " reference cycles, limit " + std::to_string(kAcqCycles) + ")");
    invariants(c, s);
}

// a band override that cannot reach N fref (band 15 at N = 20 on the tt set: 944 MHz at vdd is band
// 8's, so band 15 is far below 1 GHz anywhere): every closing ends in lol by the acquisition limit.
// With auto_restart the sequence restarts and closes on the override again, each pass setting lol
// again (cleared between passes here to see it); without it, parked until CTRL.restart (which closes
// on the override again) or the override's clear. Clearing band_ovr_en restarts with a search: lock
// within 30 us of the clear.
void ovr_unreachable(Case& c, bool autor) {
    const unsigned au = autor ? kAuto : 0;
    Sim s(*g_tt);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    s.run_to(s.t() + 1e-6);
    const int b0 = s.pins().band;
    const int k0 = int((s.read(kBand) >> 8) & 0xFF);
    s.write(kBand, 15);
    s.write(kCtrl, au);
    const long r0 = s.restarts();
    const double tw = s.t();
    s.write(kCtrl, au | kOvr);
    c.check(await_restart(s, r0), "band_ovr_en set with band 15: restart");
    const Closing k1 = watch_closing(s, 100 * s.tref());
    c.note("override 15: " + closing_note(k1, tw) + " (from the CTRL write)");
    c.check(k1.t_closed > 0 && k1.band == 15, "the loop closes on band 15");
    check_limit_lol(c, s, k1, "first pass");
    Closing k2;
    if (autor) {
        s.write(kStatus, 2);  // clear lol, to see the next pass set it again
        c.check(!s.pins().lol, "lol cleared by writing 1");
        k2 = watch_closing(s, 100 * s.tref());
        const long period = k2.t_closed > 0 ? std::lround((k2.t_closed - k1.t_closed) / s.tref()) : -1;
        c.note("auto_restart: closed again " + std::to_string(period) + " reference cycles after the first closing; " + closing_note(k2, tw));
        c.check(k2.t_closed > 0 && k2.band == 15 && period <= 75 + 2 + kAcqCycles + 10,
                "auto_restart: a restart with the override, closed on band 15 again within 600 cycles (" + std::to_string(period) + ")");
        check_limit_lol(c, s, k2, "second pass");
        c.check(s.pins().lol, "each pass sets lol (set again after its clear)");
    } else {
        check_parked(c, s, 1000, "first pass, without auto_restart");
        s.write(kStatus, 2);  // clear lol, to see the next pass set it again
        c.check(!s.pins().lol, "lol cleared by writing 1");
        s.write(kCtrl, kOvr | kRestart);
        k2 = watch_closing(s, 100 * s.tref());
        c.note("CTRL.restart with the override held: " + closing_note(k2, tw));
        c.check(k2.t_closed > 0 && k2.band == 15, "CTRL.restart: the loop closes on band 15 again");
        check_limit_lol(c, s, k2, "CTRL.restart's pass");
        c.check(s.pins().lol, "each pass sets lol (set again after its clear)");
        check_parked(c, s, 200, "CTRL.restart's pass, without auto_restart");
    }
    // the override cleared: a restart with a search
    // (with auto_restart the sequence is already in its wait here: the clear restarts it there)
    const double tc = s.t();
    s.write(kCtrl, au);
    const double tl = await_lock(s, 30e-6);
    const unsigned bd = s.read(kBand);
    const int kc = int((bd >> 8) & 0xFF);
    c.note("override cleared: lock " + (tl > 0 ? us(tl - tc) : std::string("never")) + " after, band " +
           std::to_string(s.pins().band) + ", count " + std::to_string(kc));
    c.check(tl > 0 && tl - tc <= 30e-6, "lock within 30 us of the override's clear");
    c.check(kc > 0 && same_search(s.pins().band, kc, b0, k0),
            "a search ran (BAND's count nonzero) and kept the clean start's band (" + std::to_string(s.pins().band) + ", " +
            std::to_string(b0) + " from reset)");
    locked_checks(c, s, 20, tc, "the override's clear");
    check_lol_sticky(c, s);
    c.check(s.closed_unlocked_max() <= kAcqCycles, "never a closed loop without lock longer than the limit (longest " +
            std::to_string(s.closed_unlocked_max()) + " reference cycles, limit " + std::to_string(kAcqCycles) + ")");
    invariants(c, s);
}

void r1_band0(Case& c, int count) {
    Sim s(*g_tt);
    const double f0 = ring_at_preset(*g_tt, 0), scale = count / 64.0 * 20 * g_tt->fref / f0;
    s.loop().set_ring_scale(scale);
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const unsigned bd = td > 0 ? s.read(kBand) : 0;
    const int cnt = (bd >> 8) & 0xFF;
    c.note("ring x " + f2s("%.4f", scale) + " (band 0 at the preset " + mhz(f0 * scale) + "): band " +
           std::to_string(s.pins().band) + ", count " + std::to_string(cnt) + ", cal_fail " + std::to_string(s.pins().cal_fail));
    c.check(td > 0 && s.pins().band == 0 && !s.pins().cal_fail, "band 0 kept, no cal_fail");
    c.check(cnt >= 57 && cnt <= 63, "band 0 counted 57 to 63 (" + std::to_string(cnt) + ")");
    c.check(await_lock(s, 20e-6) > 0, "lock on band 0");
    locked_checks(c, s, 20, 0, "reset");
    invariants(c, s);
}

// the ring's and tail's tables moved from the -40 C set to the 125 C set in 50 steps over 100 us
sc::Params blend(const sc::Params& a, const sc::Params& b, double w) {
    sc::Params q = a;
    for (int k = 0; k < sc::kBands; ++k) {
        const sc::Pchip fb(b.ring_v, b.ring_f[k]);
        for (size_t i = 0; i < q.ring_v.size(); ++i) q.ring_f[k][i] = (1 - w) * a.ring_f[k][i] + w * fb(a.ring_v[i]);
    }
    const sc::Linear tb_(b.tail_v, b.tail_i_a);
    for (size_t i = 0; i < q.tail_v.size(); ++i) q.tail_i_a[i] = (1 - w) * a.tail_i_a[i] + w * tb_(a.tail_v[i]);
    return q;
}

void r4_drift(Case& c, int n) {
    if (!g_cold || !g_hot) throw std::runtime_error("the -40 C or 125 C parameter set cannot be read: " + g_sets_err);
    Sim s(*g_cold);
    double t0 = 0;
    if (n != 20) s.run_to(3 * s.tref()), t0 = s.t(), s.write(kNdiv, n);
    c.check(await_lock(s, 30e-6) > 0, "lock at -40 C");
    locked_checks(c, s, n, t0, "reset");
    const double vt_cold = s.loop().state().vtune;
    const int band = s.pins().band;
    double vmin = 9, vmax = -9;
    const long l0 = s.lol_rises();
    for (int k = 1; k <= 50; ++k) {
        s.loop().set_ring(blend(*g_cold, *g_hot, k / 50.0));
        const double te = s.t() + 2e-6;
        while (s.t() < te) {
            s.run_to(std::min(te, s.t() + 20e-9));
            const double v = s.loop().state().vtune;
            vmin = std::min(vmin, v), vmax = std::max(vmax, v);
        }
    }
    s.run_to(s.t() + 10e-6);
    double vt, fo;
    s.measure(2e-6, vt, fo);
    c.note("band " + std::to_string(band) + ": vtune " + f2s("%.3f V", vt_cold) + " at -40 C, " + f2s("%.3f V", vt) +
           " at 125 C (" + f2s("%.3f", vmin) + " to " + f2s("%.3f V", vmax) + " on the way), " +
           std::to_string(s.lol_rises() - l0) + " lol, band " + std::to_string(s.pins().band) + " at the end, clk_out " + mhz(fo));
    c.check(s.locked_right() && s.pins().out_en, "locked at 125 C, the output within 0.1 % of N fref");
    c.check(fout_near(fo, n * g_cold->fref, 2e-6), "clk_out at N fref (" + mhz(fo) + ")");
    c.check(s.lol_rises() == l0 || s.pins().lock, "no lol, or relocked after it (auto_restart)");
    c.check(vt >= kVtuneLo && vt <= kVtunePump, "vtune at 125 C within 0.70 to 0.93 V, the pump's reach (" + f2s("%.3f V", vt) + ")");
    invariants(c, s);
}

// ---- design review F14: the reference lost in lock --------------------------------------------------
// Locked at N = 20 on a set; the reference removed halfway between two of its edges for `cycles`
// reference cycles (0: for good, 20 us here). Lock and out_en must fall within 100 ns of the ring
// leaving 1 % of N fref (also the invariant of every case). A gap: lol, then with auto_restart a
// band check: the loop closes on the band in use within kCheckCloseCycles of the return and locks
// inside the window (the band still counts right: nothing moved in the gap); the outage from the
// gap's start to lock is printed. A stop: lock, out_en and the PFD off, the preset closed, lol up.
void ref_gap_lock(Case& c, const sc::Params* set, const std::string& set_name, int cycles) {
    if (!set) throw std::runtime_error("the " + set_name + " parameter set cannot be read: " + g_sets_err);
    Sim s(*set);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset (" + set_name + ")");
    s.run_to(s.t() + 2e-6);
    const int b0 = s.pins().band;
    const int k0 = int((s.read(kBand) >> 8) & 0xFF);
    // halfway between two reference edges
    const double last_edge = s.loop().ref_edges().back();
    s.run_to(last_edge + 1.5 * s.tref());
    const double t_off = s.t();
    s.loop().set_reference(false);
    const double t_on = cycles > 0 ? t_off + cycles * s.tref() : t_off + 20e-6;
    double t_leave = -1, t_lock = -1, t_oe = -1;
    while (s.t() < t_on) {
        s.run_to(std::min(t_on, s.t() + kStep));
        if (t_leave < 0 && s.off_since() >= t_off) t_leave = s.off_since();
        if (t_lock < 0 && !s.pins().lock) t_lock = s.t();
        if (t_oe < 0 && !s.pins().out_en) t_oe = s.t();
    }
    const std::string what = cycles > 0 ? "a gap of " + std::to_string(cycles) + " reference cycles" : "the reference stopped";
    if (cycles > 0) s.loop().set_reference(true);
    // a short gap: lock may fall after the return (the window's rule)
    const double t_more = s.t() + 1e-6;
    while (s.t() < t_more && (t_leave < 0 || t_lock < 0 || t_oe < 0)) {
        s.run_to(s.t() + kStep);
        if (t_leave < 0 && s.off_since() >= t_off) t_leave = s.off_since();
        if (t_lock < 0 && !s.pins().lock) t_lock = s.t();
        if (t_oe < 0 && !s.pins().out_en) t_oe = s.t();
    }
    c.note(what + " (" + set_name + ", band " + std::to_string(b0) + " count " + std::to_string(k0) + "): the ring left 1 % " +
           ns_after(t_leave, t_off) + ", lock fell " + ns_after(t_lock, t_off) + ", out_en " + ns_after(t_oe, t_off) +
           " after the last edge's half period");
    c.check(t_leave >= 0 && t_lock >= 0 && t_lock - t_leave <= kLockOffMax,
            "lock falls within 100 ns of the ring leaving 1 % of N fref (" + (t_leave >= 0 && t_lock >= 0 ? ns_after(t_lock, t_leave) : std::string("not seen")) + ")");
    c.check(t_leave >= 0 && t_oe >= 0 && t_oe - t_leave <= kLockOffMax,
            "out_en falls within 100 ns of the ring leaving 1 % (" + (t_leave >= 0 && t_oe >= 0 ? ns_after(t_oe, t_leave) : std::string("not seen")) + ")");
    if (cycles == 0) {
        const auto o = s.pins();
        c.check(!o.lock && !o.out_en && o.lol && !o.pfd_en && o.preset_en,
                "reference stopped 20 us: lock and out_en off, lol, PFD off, preset closed");
        invariants(c, s);
        return;
    }
    const Closing k = watch_closing(s, 600 * s.tref());
    const long close_cyc = k.t_closed > 0 ? std::lround((k.t_closed - t_on) / s.tref()) : -1;
    c.note("the loop closed " + std::to_string(close_cyc) + " reference cycles after the return on band " + std::to_string(k.band) +
           "; lock " + (k.locked ? us(k.t_end - t_off) : std::string("never")) + " after the gap's start (the outage)");
    c.check(k.t_closed > 0 && k.band == b0 && close_cyc <= kCheckCloseCycles,
            "a band check kept band " + std::to_string(b0) + " and closed within 110 reference cycles of the return (" + std::to_string(close_cyc) + ")");
    c.check(k.locked, "relock on the band in use");
    locked_checks(c, s, 20, t_on, "the reference's return");
    c.check(s.read(kStatus) & 2, "STATUS.lol set by the loss");
    invariants(c, s);
}

// a gap in which the ring moves by more than half a band step (scaled by `scale`, as by a step of
// temperature): the band check finds the band in use no longer right and the whole search follows
void ref_gap_band_moved(Case& c, double scale) {
    Sim s(*g_tt);
    c.check(await_lock(s, 30e-6) > 0, "lock from reset");
    s.run_to(s.t() + 2e-6);
    const int b0 = s.pins().band;
    const double t_off = s.t();
    s.loop().set_reference(false);
    s.run_to(t_off + 10 * s.tref());  // the loop open by now (lock fell within 100 ns)
    s.loop().set_ring_scale(scale);
    s.run_to(t_off + 25 * s.tref());
    const double t_on = s.t();
    s.loop().set_reference(true);
    const Closing k = watch_closing(s, 800 * s.tref());
    const long close_cyc = k.t_closed > 0 ? std::lround((k.t_closed - t_on) / s.tref()) : -1;
    const unsigned bd = s.read(kBand);
    c.note("ring x " + f2s("%.3f", scale) + " in a 25-cycle gap: closed " + std::to_string(close_cyc) + " cycles after the return on band " +
           std::to_string(k.band) + " (band " + std::to_string(b0) + " before), count " + std::to_string((bd >> 8) & 0xFF) +
           "; lock " + (k.locked ? us(k.t_end - t_off) : std::string("never")) + " after the gap's start");
    c.check(k.t_closed > 0 && close_cyc > 400, "the band check found band " + std::to_string(b0) + " off: the whole search ran (closed " +
            std::to_string(close_cyc) + " cycles after the return)");
    c.check(k.locked, "lock after the search");
    locked_checks(c, s, 20, t_on, "the reference's return");
    invariants(c, s);
}

// ---- design review F16: band 0 near the search's threshold at ss_hot --------------------------------
// N = 20 on the ss_hot set with the ring scaled so that band 0 counts `count` at the preset: lock
// inside 0.70 to 0.90 V, or cal_fail (with the loop left open, no lock, no lol).
void f16_band0(Case& c, int count) {
    if (!g_ss) throw std::runtime_error("the ss_hot parameter set cannot be read: " + g_ss_err);
    Sim s(*g_ss);
    const double f0 = ring_at_preset(*g_ss, 0), scale = count / 64.0 * 20 * g_ss->fref / f0;
    s.loop().set_ring_scale(scale);
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const unsigned bd = td > 0 ? s.read(kBand) : 0;
    const int cnt = (bd >> 8) & 0xFF;
    const bool fail = s.pins().cal_fail;
    c.note("ss_hot, ring x " + f2s("%.4f", scale) + " (band 0 at the preset " + mhz(f0 * scale) + "): band " +
           std::to_string(s.pins().band) + ", count " + std::to_string(cnt) + ", cal_fail " + std::to_string(fail));
    c.check(td > 0 && s.pins().band == 0, "the search keeps band 0");
    c.check(std::abs(cnt - count) <= 1, "band 0 counts " + std::to_string(count) + " within one (" + std::to_string(cnt) + ")");
    if (fail) {
        s.run_to(s.t() + 600 * s.tref());
        const auto& o = s.pins();
        c.note("cal_fail: the search's threshold (" + std::to_string(kBand0Min) + ")");
        c.check(cnt < kBand0Min, "cal_fail only below 58 counts");
        c.check(!o.pfd_en && o.preset_en && !o.lock && !o.lol && s.lol_rises() == 0, "cal_fail: the loop open, no lock, no lol");
    } else {
        c.check(await_lock(s, 20e-6) > 0, "lock on band 0");
        locked_checks(c, s, 20, 0, "reset");
        c.check(s.lol_rises() == 0, "no lol");
    }
    invariants(c, s);
}

// a ring weaker than any the thresholds were measured on: band 0 counts 60 at the preset but its
// table is flat above 0.80 V, so it cannot reach N fref at any vtune. The search keeps band 0
// without cal_fail; the closed loop cannot lock, and the acquisition limit ends the sequence in
// cal_fail (never a lol every pass), with auto_restart set.
void f16_band0_unreachable(Case& c) {
    if (!g_ss) throw std::runtime_error("the ss_hot parameter set cannot be read: " + g_ss_err);
    sc::Params q = *g_ss;
    const sc::Pchip f0(q.ring_v, q.ring_f[0]);
    const double at_preset = f0(q.vtap_v);
    for (size_t i = 0; i < q.ring_v.size(); ++i)
        if (q.ring_v[i] > q.vtap_v) q.ring_f[0][i] = at_preset * (1 + 1e-3 * (q.ring_v[i] - q.vtap_v));
    Sim s(q);
    const double scale = 60 / 64.0 * 20 * q.fref / ring_at_preset(q, 0);
    s.loop().set_ring_scale(scale);
    const double td = s.wait_for([&] { return s.pins().cal_done; }, 30e-6);
    const bool fail_at_search = s.pins().cal_fail;
    const Closing k = watch_closing(s, 100 * s.tref());
    s.run_to(s.t() + 100 * s.tref());
    const long r1 = s.restarts(), b1 = s.band_changes();
    s.run_to(s.t() + 1000 * s.tref());
    const auto& o = s.pins();
    c.note("band 0 flat above the preset, counting 60: search " + std::string(td > 0 ? "ended" : "never ended") + " with cal_fail " +
           std::to_string(fail_at_search) + "; " + closing_note(k, 0) + "; then cal_fail " + std::to_string(o.cal_fail) +
           ", " + std::to_string(s.lol_rises()) + " lol");
    c.check(td > 0 && !fail_at_search && o.band == 0, "the search keeps band 0 without cal_fail (60 counts, over 58)");
    c.check(k.t_closed > 0 && !k.locked, "the loop closes and does not lock");
    c.check(o.cal_fail && !o.pfd_en && o.preset_en && !o.lock, "the acquisition limit ends it in cal_fail, the loop open");
    c.check(s.lol_rises() == 0 && s.restarts() == r1 && s.band_changes() == b1,
            "no lol, and no restart over 1000 more reference cycles (auto_restart set)");
    invariants(c, s);
}

struct Entry {
    std::string name;
    std::function<void(Case&)> run;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 5) {
        std::fprintf(stderr, "usage: logic_bench TT.params COLD.params HOT.params SS_HOT.params [CASE ...]\n");
        return 1;
    }
    sc::Params tt, cold, hot, ss;
    try {
        tt = sc::load_params(argv[1]);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 1;
    }
    // the -40 C and 125 C sets serve the drift cases alone: a set that cannot be read fails those
    // cases (each prints why), and the others still run
    std::string cold_err, hot_err;
    try { cold = sc::load_params(argv[2]); } catch (const std::exception& e) { cold_err = e.what(); }
    try { hot = sc::load_params(argv[3]); } catch (const std::exception& e) { hot_err = e.what(); }
    try { ss = sc::load_params(argv[4]); } catch (const std::exception& e) { g_ss_err = e.what(); }
    g_ss = g_ss_err.empty() ? &ss : nullptr;
    g_tt = &tt, g_cold = cold_err.empty() ? &cold : nullptr, g_hot = hot_err.empty() ? &hot : nullptr;
    g_sets_err = cold_err + (cold_err.empty() || hot_err.empty() ? "" : "; ") + hot_err;
    const auto wall0 = std::chrono::steady_clock::now();
    std::printf("# logic bench: surfclock_logic (Verilated from the RTL) in the loop model, parameter sets\n"
                "#   %s, %s, %s, %s\n", argv[1], argv[2], argv[3], argv[4]);

    const double f15 = ring_at_preset(tt, 15);
    const double f_slow = 64 * f15 / (20 * 90.0);  // band 15 counts 90 at N = 20
    const double f_fast = 64 * ring_at_preset(tt, 0) / (20 * 50.0);  // band 0 counts 50 at N = 20
    const std::vector<Entry> cases = {
        {"start_n20", [](Case& c) { start_n(c, 20); }},
        {"start_n15", [](Case& c) { start_n(c, 15); }},
        {"start_n10", [](Case& c) { start_n(c, 10); }},
        {"band_override", band_override},
        {"bypass", bypass},
        {"pd", power_down},
        {"n_write_mid_lock", n_write_mid_lock},
        {"writes_during_search", writes_during_search},
        {"cal_fail_slow_ref", [f_slow](Case& c) { cal_fail_ref(c, f_slow, "reference " + mhz(f_slow) + " (band 15 counts 90 at N = 20)", 15); }},
        {"cal_fail_fast_ref", [f_fast](Case& c) { cal_fail_ref(c, f_fast, "reference " + mhz(f_fast) + " (band 0 counts 50 at N = 20)", 0); }},
        {"ref_1mhz", [](Case& c) { cal_fail_ref(c, 1e6, "reference 1 MHz", 15); }},
        {"ref_loss", [](Case& c) { ref_loss(c, true); }},
        {"ref_loss_no_auto", [](Case& c) { ref_loss(c, false); }},
        {"r1_band0_count_58", [](Case& c) { r1_band0(c, 58); }},
        {"r1_band0_count_62", [](Case& c) { r1_band0(c, 62); }},
        {"r4_drift_n20", [](Case& c) { r4_drift(c, 20); }},
        {"r4_drift_n10", [](Case& c) { r4_drift(c, 10); }},
        {"ref_gap_search_w1", [](Case& c) { ref_gap_search(c, 2.0e-6, true); }},
        {"ref_gap_search_w1_no_auto", [](Case& c) { ref_gap_search(c, 2.0e-6, false); }},
        {"ref_gap_search_w2", [](Case& c) { ref_gap_search(c, 3.3e-6, true); }},
        {"ref_gap_search_w2_no_auto", [](Case& c) { ref_gap_search(c, 3.3e-6, false); }},
        {"ref_gap_search_w3", [](Case& c) { ref_gap_search(c, 4.9e-6, true); }},
        {"ref_gap_search_w3_no_auto", [](Case& c) { ref_gap_search(c, 4.9e-6, false); }},
        {"ref_gap_short_w2", [](Case& c) { ref_gap_search(c, 3.3e-6, true, 0.4e-6); }},
        {"band_ovr_unreachable", [](Case& c) { ovr_unreachable(c, true); }},
        {"band_ovr_unreachable_no_auto", [](Case& c) { ovr_unreachable(c, false); }},
        {"f14_gap1_tt", [](Case& c) { ref_gap_lock(c, g_tt, "tt", 1); }},
        {"f14_gap5_tt", [](Case& c) { ref_gap_lock(c, g_tt, "tt", 5); }},
        {"f14_gap25_tt", [](Case& c) { ref_gap_lock(c, g_tt, "tt", 25); }},
        {"f14_stop_tt", [](Case& c) { ref_gap_lock(c, g_tt, "tt", 0); }},
        {"f14_gap1_m40", [](Case& c) { ref_gap_lock(c, g_cold, "tt, -40 C", 1); }},
        {"f14_gap5_m40", [](Case& c) { ref_gap_lock(c, g_cold, "tt, -40 C", 5); }},
        {"f14_gap25_m40", [](Case& c) { ref_gap_lock(c, g_cold, "tt, -40 C", 25); }},
        {"f14_stop_m40", [](Case& c) { ref_gap_lock(c, g_cold, "tt, -40 C", 0); }},
        {"f14_gap1_125", [](Case& c) { ref_gap_lock(c, g_hot, "tt, 125 C", 1); }},
        {"f14_gap5_125", [](Case& c) { ref_gap_lock(c, g_hot, "tt, 125 C", 5); }},
        {"f14_gap25_125", [](Case& c) { ref_gap_lock(c, g_hot, "tt, 125 C", 25); }},
        {"f14_stop_125", [](Case& c) { ref_gap_lock(c, g_hot, "tt, 125 C", 0); }},
        {"f14_gap1_ss_hot", [](Case& c) { ref_gap_lock(c, g_ss, "ss_hot", 1); }},
        {"f14_gap5_ss_hot", [](Case& c) { ref_gap_lock(c, g_ss, "ss_hot", 5); }},
        {"f14_stop_ss_hot", [](Case& c) { ref_gap_lock(c, g_ss, "ss_hot", 0); }},
        {"f14_gap25_band_moved", [](Case& c) { ref_gap_band_moved(c, 0.88); }},
        {"f16_ss_hot_band0_56", [](Case& c) { f16_band0(c, 56); }},
        {"f16_ss_hot_band0_57", [](Case& c) { f16_band0(c, 57); }},
        {"f16_ss_hot_band0_58", [](Case& c) { f16_band0(c, 58); }},
        {"f16_band0_unreachable", f16_band0_unreachable},
    };
    int checks = 0, failures = 0, failed_cases = 0;
    std::vector<std::string> only(argv + 5, argv + argc);  // design runs: some cases alone
    for (const auto& n : only)
        if (std::none_of(cases.begin(), cases.end(), [&](const Entry& e) { return e.name == n; })) {
            std::fprintf(stderr, "logic_bench: no case %s\n", n.c_str());
            return 1;
        }
    int ran = 0;
    for (const Entry& e : cases) {
        if (!only.empty() && std::find(only.begin(), only.end(), e.name) == only.end()) continue;
        ++ran;
        Case c;
        c.name = e.name;
        const auto t0 = std::chrono::steady_clock::now();
        try {
            e.run(c);
        } catch (const std::exception& ex) {
            c.check(false, std::string("the case ran to its end (stopped: ") + ex.what() + ")");
        }
        const double sec = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        std::printf("case %s: %s (%d checks, %d failed; %.1f s)\n", c.name.c_str(), c.failed ? "FAIL" : "pass", c.checks, c.failed, sec);
        for (const auto& s : c.saw) std::printf("  saw: %s\n", s.c_str());
        for (const auto& l : c.lines) std::printf("%s\n", l.c_str());
        checks += c.checks, failures += c.failed, failed_cases += c.failed ? 1 : 0;
        std::fflush(stdout);
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
    std::printf("# %d cases%s, %d failed; bench %.1f s\n", ran, only.empty() ? "" : " (a subset: not the bench's figure)", failed_cases, wall);
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
