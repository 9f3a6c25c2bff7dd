// loop.hpp - the event-driven loop: reference and fb edges drive the PFD (pfd.hpp), the pump's
// current (pump.hpp) is constant between events and the filter (filter.hpp) is advanced exactly
// over each interval; the output phase phi = integral of f_out(vtune) dt (vco.hpp) is integrated
// between events (5-point Gauss-Legendre on panels of at most 2 ns, on v_tune's exact
// trajectory), and the divider (divider.hpp) turns its count of N cycles into fb edges. The
// logic (logic.hpp, the Verilated surfclock_logic) is stepped on both edges of the reference and
// of fb and sets pd, pfd_en, preset_en, div_rst, band and N; out_of_window comes from pwin.hpp.
// Gardner 1980 (F. M. Gardner, "Charge-Pump Phase-Lock Loops", IEEE Trans. Commun., 1980) treats
// this loop as a sampled system with exactly these pieces: the PFD's pulse of length
// theta_e / (2 pi) T, the pump's current held for that pulse, the filter and the VCO's phase
// integrating f_out. Every value comes from the parameter set (params.hpp).
//
// API for benches (model/README.md): create from a parameter set; advance to a time; APB read and
// write (on the reference clock, as a master would); read the logic's outputs and the loop's
// state; remove, restore, retune or phase-step the reference; move the ring table (another
// temperature's, or scaled); without the logic, hold the controls by hand.
#pragma once

#include "divider.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "pump.hpp"
#include "pwin.hpp"
#include "vco.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

namespace sc {

// the controls the logic drives (set by hand when the loop runs without the logic)
struct Controls {
    bool pd = false, pfd_en = false, preset_en = true, div_rst = false;
    int band = 8, ndiv = 20;
};

struct LoopState {
    double t = 0;                       // s
    double vc1 = 0, vctrl = 0, vtune = 0;  // V
    double f_out = 0;                   // Hz, the ring's output clock now
    double phi = 0;                     // cycles of the output clock since t = 0
    bool up = false, dn = false, out_of_window = false, fb = false;
    Controls ctl;
};

struct TracePoint {  // one a reference edge, after the logic has taken it
    double t, vtune, vctrl, f_out;
    bool lock;
    int band;
    LogicOut pins;      // every pin of the logic (default without the logic)
    LogicProbe probe;   // the sequencer's and the search's flops (default without the logic)
};

class Loop {
public:
    // with_logic: the Verilated logic drives the controls, from reset (rst_n low through the first
    // two reference edges, t = 0 is the reset); without: the controls stay as set_controls leaves
    // them (pfd and divider running, preset open, band 8, N = 20 until set).
    Loop(const Params& p, bool with_logic);
    ~Loop();
    Loop(Loop&&) noexcept;
    Loop& operator=(Loop&&) noexcept;

    double time() const { return t_; }
    void advance_to(double t_end);

    // reference: its edges from t = 1/fref, every 1/fref
    void set_reference(bool present);     // remove (no edges) or restore, on the same grid
    void set_fref(double f);              // the period from the next edge on
    void step_reference(double dt);       // every later edge moves by dt (a phase step; > 0: later)
    const std::vector<double>& ref_edges() const { return ref_log_; }   // rising, as delivered
    const std::vector<double>& fb_edges() const { return fb_log_; }     // rising, at the PFD

    // logic (with_logic only)
    void apb_write(uint32_t addr, uint32_t data);   // queued; carried out on the next edges
    uint32_t apb_read(uint32_t addr);               // advances time until the read completes
    bool apb_idle() const { return apb_q_.empty() && apb_phase_ == 0; }
    void set_rst_n(bool v);
    LogicOut logic_out() const;
    LogicProbe logic_probe() const;   // flops besides the pins (with_logic only; default without)

    // without the logic
    void set_controls(const Controls& c);
    // set the filter's node voltages (a start near lock) and the divider's count start
    void set_filter(double vc1, double vctrl, double vtune);

    // oscillator and pump trials
    void set_ring(const Params& p);       // the ring and tail tables of another parameter set
    void set_ring_scale(double s);
    void set_pump_gain(double g);

    LoopState state() const;
    void set_trace(std::vector<TracePoint>* tr) { trace_ = tr; }

    // lock monitor: the last rise of lock; the last time the output was away from N fref by more
    // than 0.1 % (fb's period over N cycles), or fb was missing
    double last_lock_rise() const { return last_lock_rise_; }
    double last_freq_miss() const;
    const Params& params() const { return p_; }
    const Vco& vco() const { return vco_; }
    const Pump& pump() const { return pump_; }

private:
    struct FbEvent { double t; bool rise; };
    void apply(const Controls& c, bool force);
    void on_ref_rise();
    void on_ref_fall();
    void on_fb(bool rise);
    void pfd_set(bool ref);
    double phase_gain(const Filter::Trajectory& tr, double dt) const;
    double find_crossing(const Filter::Trajectory& tr, double need, double dt_max) const;
    void read_logic();

    Params p_;
    bool with_logic_;
    std::unique_ptr<Logic> logic_;
    Filter filter_;
    Vco vco_;
    Pump pump_;
    Pfd pfd_;
    Pwin pwin_;
    Divider div_;
    Controls ctl_;
    double t_ = 0, phi_ = 0;

    // reference
    double tref_, next_rise_, next_fall_, ref_shift_ = 0;
    bool ref_present_ = true;
    int ref_count_ = 0;
    bool rst_auto_ = true;
    // fb
    std::deque<FbEvent> fb_q_;
    bool fb_level_ = false;
    std::vector<double> ref_log_, fb_log_;
    // APB master
    struct Apb { uint32_t addr, data; bool write; uint64_t id; };
    std::deque<Apb> apb_q_;
    int apb_phase_ = 0;  // 0 idle, 1 setup, 2 access
    Apb apb_cur_{};
    uint64_t apb_next_id_ = 0, apb_done_id_ = 0;
    bool apb_done_any_ = false;
    uint32_t apb_rdata_ = 0;
    LogicOut lout_;
    // monitor
    std::vector<TracePoint>* trace_ = nullptr;
    bool lock_prev_ = false;
    double last_lock_rise_ = -1, last_fb_ = -1, freq_miss_ = 0;
};

}  // namespace sc
