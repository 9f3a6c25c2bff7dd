// lock.cpp - lock decision over the last `cycles` ref edges at or before t1:
// locked when every paired fb edge lies within +-window of its ref edge and the
// mean offsets of the first and second half of those cycles differ by less than
// `drift` (a loop still pulling in moves its offset from half to half).
#include "meas.hpp"

#include <cmath>

namespace meas {

Lock lock(const std::vector<double>& ref, const std::vector<double>& fb, double t1,
          const LockRule& rule) {
    if (rule.cycles < 2 || rule.cycles % 2 != 0) throw Error("lock: --cycles must be even and >= 2");
    if (!(rule.window > 0) || !(rule.drift > 0)) throw Error("lock: --window and --drift must be > 0");

    std::vector<double> last;
    for (double t : ref)
        if (t <= t1) last.push_back(t);
    const std::size_t n = static_cast<std::size_t>(rule.cycles);
    if (last.size() < n)
        throw Error("lock: " + std::to_string(last.size()) + " ref edges before T1, need " +
                    std::to_string(n));
    last.erase(last.begin(), last.end() - static_cast<long>(n));

    bool inside = true;
    double first = 0, second = 0;
    for (std::size_t k = 0; k < n; ++k) {
        const double offset = nearest(fb, last[k]) - last[k];
        inside = inside && std::fabs(offset) <= rule.window;
        (k < n / 2 ? first : second) += offset;
    }
    first /= static_cast<double>(n / 2);
    second /= static_cast<double>(n / 2);
    const double drift = second - first;
    return {inside && std::fabs(drift) < rule.drift, (first + second) / 2, drift};
}

}  // namespace meas
