// pfd.hpp - tristate phase-frequency detector with its reset pulse (Gardner 1980's phase/
// frequency detector driving the pump): a rising ref sets UP, a rising fb sets DN; once both are
// set, both clear pfd_reset_s later (the pfd bench's pulse). The clear starts from the two
// flip-flops' latched states, never from the inputs' levels (design review F10): no state holds
// both outputs longer than the reset pulse. An edge that arrives while its flip-flop is set or
// being cleared is lost. en = 0 clears both and holds them.
#pragma once

#include <limits>

namespace sc {

class Pfd {
public:
    static constexpr double kNever = std::numeric_limits<double>::infinity();
    explicit Pfd(double reset_s = 0) : reset_s_(reset_s) {}

    void set_enable(bool en) {
        en_ = en;
        if (!en) up_ = dn_ = false, clear_at_ = kNever;
    }
    bool enabled() const { return en_; }
    // an input's rising edge at time t; returns true if it set its output
    bool ref_edge(double t) { return set(up_, t); }
    bool fb_edge(double t) { return set(dn_, t); }
    // the time both outputs clear (kNever when no reset pulse is running)
    double clear_at() const { return clear_at_; }
    void clear() { up_ = dn_ = false, clear_at_ = kNever; }
    bool up() const { return up_; }
    bool dn() const { return dn_; }

private:
    bool set(bool& q, double t) {
        if (!en_ || q || clear_at_ != kNever) return false;
        q = true;
        if (up_ && dn_) clear_at_ = t + reset_s_;
        return true;
    }
    double reset_s_;
    bool en_ = false, up_ = false, dn_ = false;
    double clear_at_ = kNever;
};

}  // namespace sc
