// freq.cpp - mean frequency: (rising edges in [t0, t1] - 1) / (last edge - first edge).
#include "meas.hpp"

namespace meas {

Freq frequency(const Trace& x, double thresh, double t0, double t1) {
    if (!(t0 < t1)) throw Error("freq: T0 must be before T1");
    if (x.t.front() > t0 || x.t.back() < t1) throw Error("freq: trace does not cover [T0, T1]");
    std::vector<double> e;
    for (double t : edges(x, thresh, Dir::rise))
        if (t >= t0 && t <= t1) e.push_back(t);
    if (e.size() < 2) throw Error("freq: fewer than 2 rising edges in [T0, T1]");
    const double span = e.back() - e.front();
    const double periods = static_cast<double>(e.size() - 1);
    return {periods / span, span / periods};
}

}  // namespace meas
