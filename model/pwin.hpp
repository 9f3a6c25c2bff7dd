// pwin.hpp - phase window detector (blocks/pwin.sp): a sample Tw after the first of UP and DN
// rises reads whether either is still high. The second input inside the window has risen and
// its reset pulse ended by then, so with Tw = pwin_tw_s + pfd_reset_s (the pwin bench's window
// edge is pwin_tw_s in phase error):
//     out_of_window = |phase error| > pwin_tw_s,  held until the next cycle's sample.
// pfd_en = 0 holds it clear.
#pragma once

#include <limits>

namespace sc {

class Pwin {
public:
    static constexpr double kNever = std::numeric_limits<double>::infinity();
    Pwin(double tw_s = 0, double reset_s = 0) : delay_(tw_s + reset_s) {}

    // the first of UP and DN rose at t (call only for the first of a cycle)
    void first_rise(double t) {
        if (sample_at_ == kNever) sample_at_ = t + delay_;
    }
    double sample_at() const { return sample_at_; }
    // the sample: either output still high
    void sample(bool up_or_dn) {
        out_ = up_or_dn;
        sample_at_ = kNever;
    }
    void set_enable(bool en) {
        en_ = en;
        if (!en) out_ = false, sample_at_ = kNever;
    }
    bool enabled() const { return en_; }
    bool out_of_window() const { return out_; }

private:
    double delay_;
    bool en_ = false, out_ = false;
    double sample_at_ = kNever;
};

}  // namespace sc
