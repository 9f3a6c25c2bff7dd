// pump.hpp - current-steering charge pump with its servo, as the filter sees it:
//     UP alone:  i = +Iup(vctrl) * I_tail(vtune) / I_tail,bench
//     DN alone:  i = -Idn(vctrl) * I_tail(vtune) / I_tail,bench
//     both (the PFD's reset pulse): no table current; the net charge a cycle in lock, Q_net,
//     as one charge at each reset pulse
// (Gardner 1980: the pump delivers +Ip or -Ip for the detector's pulse, the average current
// Ip theta_e / 2 pi). Iup and Idn: the pump bench's DC sweep over 0 V to vdd, taken with the
// ring's tail current I_tail,bench on its iref; Icp follows the ring's own current (architecture,
// Loop; design review F9). Q_net: the pump bench's pulsed run in lock at the loop's current.
#pragma once

#include "params.hpp"
#include "table.hpp"

namespace sc {

class Pump {
public:
    Pump() = default;
    explicit Pump(const Params& p)
        : up_(p.pump_v, p.pump_iup_a), dn_(p.pump_v, p.pump_idn_a), tail_bench_(p.pump_tail_i_a), qnet_(p.pump_qnet_c) {}

    void set_gain(double g) { gain_ = g; }  // both currents times g (a loop-gain trial)
    double iup(double vctrl, double tail) const { return gain_ * up_(vctrl) * tail / tail_bench_; }
    double idn(double vctrl, double tail) const { return gain_ * dn_(vctrl) * tail / tail_bench_; }
    // the current into vctrl for the detector's state; tail = the ring's tail current now
    double current(bool up, bool dn, double vctrl, double tail) const {
        if (up && !dn) return iup(vctrl, tail);
        if (dn && !up) return -idn(vctrl, tail);
        return 0.0;
    }
    // Icp of the linear loop: mean of the two at vctrl
    double icp(double vctrl, double tail) const { return 0.5 * (iup(vctrl, tail) + idn(vctrl, tail)); }
    double qnet() const { return qnet_; }

private:
    Linear up_, dn_;
    double tail_bench_ = 1, qnet_ = 0, gain_ = 1;
};

}  // namespace sc
