// edges.cpp - edge times of a trace crossing a threshold.
//
// A rising edge is armed once the signal is below thresh - h/2 and counted once it
// is above thresh + h/2, with h = 10% of |thresh|; its time is the first crossing of
// thresh after arming, interpolated linearly between the two samples around it.
// A chattering crossing therefore counts once, and a runt that never reaches
// thresh + h/2 counts not at all. A falling edge is the same with the sign turned.
#include "meas.hpp"

#include <cmath>

namespace meas {

std::vector<double> edges(const Trace& x, double thresh, Dir dir) {
    const double s = dir == Dir::rise ? 1.0 : -1.0;  // fall: the rise of -v through -thresh
    const double h = 0.1 * std::fabs(thresh);
    const double lo = s * thresh - h / 2, mid = s * thresh, hi = s * thresh + h / 2;

    std::vector<double> out;
    bool armed = false, crossed = false;
    double t_cross = 0;
    for (std::size_t i = 0; i < x.t.size(); ++i) {
        const double v = s * x.v[i];
        if (v < lo) {
            armed = true;
            crossed = false;
            continue;
        }
        if (!armed) continue;
        if (!crossed && i > 0 && s * x.v[i - 1] < mid && v >= mid) {
            const double v0 = s * x.v[i - 1];
            t_cross = x.t[i - 1] + (mid - v0) / (v - v0) * (x.t[i] - x.t[i - 1]);
            crossed = true;
        }
        if (v > hi && crossed) {
            out.push_back(t_cross);
            armed = crossed = false;
        }
    }
    return out;
}

}  // namespace meas
