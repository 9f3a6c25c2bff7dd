// power.cpp - average power |vdd x (1/(t1 - t0)) integral of i dt| over [t0, t1];
// the integral is the trapezoid rule on the simulator's own uneven time steps,
// with the end points interpolated inside their steps.
#include "meas.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

double power(const Trace& i, double vdd, double t0, double t1) {
    if (!(t0 < t1)) throw Error("power: T0 must be before T1");
    if (i.t.front() > t0 || i.t.back() < t1) throw Error("power: trace does not cover [T0, T1]");
    double charge = 0;
    for (std::size_t k = 1; k < i.t.size(); ++k) {
        const double ta = i.t[k - 1], tb = i.t[k];
        const double a = std::max(ta, t0), b = std::min(tb, t1);
        if (!(b > a)) continue;
        const auto at = [&](double t) { return i.v[k - 1] + (i.v[k] - i.v[k - 1]) * (t - ta) / (tb - ta); };
        charge += 0.5 * (at(a) + at(b)) * (b - a);
    }
    return std::fabs(vdd * charge / (t1 - t0));
}

}  // namespace meas
