// phase.cpp - phase offset: each ref edge in [t0, t1] paired with the nearest fb
// edge (the earlier one on a tie), offset = t_fb - t_ref; positive when fb lags.
#include "meas.hpp"

#include <algorithm>

namespace meas {

double nearest(const std::vector<double>& times, double t) {
    if (times.empty()) throw Error("no fb edges to pair with");
    const auto after = std::lower_bound(times.begin(), times.end(), t);
    if (after == times.begin()) return *after;
    const auto before = after - 1;
    if (after == times.end()) return *before;
    return (*after - t < t - *before) ? *after : *before;
}

std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                             double t0, double t1) {
    if (!(t0 < t1)) throw Error("phase: T0 must be before T1");
    std::vector<Pair> out;
    for (double t : ref)
        if (t >= t0 && t <= t1) out.push_back({t, nearest(fb, t) - t});
    if (out.empty()) throw Error("phase: no ref edge in [T0, T1]");
    return out;
}

double mean_offset(const std::vector<Pair>& pairs) {
    if (pairs.empty()) throw Error("phase: no pairs");
    double sum = 0;
    for (const auto& p : pairs) sum += p.offset;
    return sum / static_cast<double>(pairs.size());
}

}  // namespace meas
