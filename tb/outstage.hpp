// outstage.hpp - the output stage as the logic bench sees it (bench only): the rules of
// blocks/outbuf.sp's header, driven by the loop model's ring clock and reference, and the pulses
// of clk_out that come out of it (design review R6).
//     out = (clk & ec) | (ref & er)
//     ec  = two flip-flops on clk's falling edge of  ~bypass & en & ~er   (clk wanted, ref seen off)
//     er  = two flip-flops on ref's falling edge of   bypass & ~ec        (ref wanted, clk seen off)
//     dead: clk low for longer than dead_s clears both clk flip-flops at once (a stopped ring)
// clk is the d2s's output: high while the ring's phase phi (cycles) has a fractional part below
// one half (50 % duty, the middle of the d2s's 45 to 55 % budget), low when the ring is stopped
// (the d2s settles low, second review S2). The caller feeds every edge in time order; the stage
// records every pulse of out (high and low) and every period (rising edge to rising edge).
#pragma once

#include <algorithm>
#include <limits>

namespace tb {

class OutStage {
public:
    static constexpr double kNone = std::numeric_limits<double>::infinity();

    explicit OutStage(double dead_s) : dead_s_(dead_s) {}

    // the logic's pins into the stage (taken as they stand at each flip-flop's edge)
    void set_pins(bool en, bool bypass) { en_ = en, bypass_ = bypass; }

    void clk_edge(double t, bool level) {
        check_dead(t);
        if (level == clk_) return;
        clk_ = level;
        if (!level) {  // falling edge: the clk side's two flip-flops
            ec_ = c1_;
            c1_ = !bypass_ && en_ && !er_;
            clk_fall_ = t;
        }
        update(t);
    }
    void ref_edge(double t, bool level) {
        check_dead(t);
        if (level == ref_) return;
        ref_ = level;
        if (!level) {  // falling edge: the ref side's two flip-flops
            er_ = r1_;
            r1_ = bypass_ && !ec_;
        }
        update(t);
    }
    // time passes with no edge (lets the detector fire on a clk stopped low)
    void idle(double t) { check_dead(t); }

    bool out() const { return out_; }
    bool clk_passes() const { return ec_; }
    bool ref_passes() const { return er_; }
    double min_pulse() const { return min_pulse_; }     // s, shortest high or low pulse of out
    double min_period() const { return min_period_; }   // s, shortest rising-to-rising period
    long rises() const { return rises_; }

private:
    void check_dead(double t) {
        if (!clk_ && clk_fall_ > -kNone && t - clk_fall_ > dead_s_ && (c1_ || ec_)) {
            const double td = clk_fall_ + dead_s_;
            c1_ = ec_ = false;
            update(td);
        }
    }
    void update(double t) {
        const bool o = (clk_ && ec_) || (ref_ && er_);
        if (o == out_) return;
        if (last_edge_ > -kNone) {
            const double w = t - last_edge_;
            min_pulse_ = std::min(min_pulse_, w);
        }
        if (o) {
            if (last_rise_ > -kNone) min_period_ = std::min(min_period_, t - last_rise_);
            last_rise_ = t;
            ++rises_;
        }
        last_edge_ = t;
        out_ = o;
    }

    double dead_s_;
    bool en_ = false, bypass_ = false;
    bool clk_ = false, ref_ = false;
    bool c1_ = false, ec_ = false, r1_ = false, er_ = false;  // power-up: both sides off
    bool out_ = false;
    double clk_fall_ = -kNone, last_edge_ = -kNone, last_rise_ = -kNone;
    double min_pulse_ = kNone, min_period_ = kNone;
    long rises_ = 0;
};

}  // namespace tb
