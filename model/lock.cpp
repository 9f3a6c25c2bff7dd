// lock.cpp - a start-up run and its lock time.
#include "lock.hpp"

#include <sstream>
#include <stdexcept>

namespace sc {

LockResult run_lock(const Params& p, int n, double until_s, std::vector<TracePoint>* trace,
                    const Params* ring_after, double ring_at_s) {
    const double tref = 1 / p.fref;
    if (until_s < 4e-6) throw std::invalid_argument("run_lock: run shorter than 4 us");
    Loop loop(p, true);
    loop.set_trace(trace);
    if (n != 20) {
        loop.advance_to(3 * tref);        // past the reset's release
        loop.apb_write(0x4, static_cast<uint32_t>(n));
    }
    const double t_avg = until_s - 1e-6;
    if (ring_after) {
        if (!(ring_at_s > 0 && ring_at_s < t_avg)) throw std::invalid_argument("run_lock: the ring moves outside the run");
        loop.advance_to(ring_at_s);
        loop.set_ring(*ring_after);
    }
    loop.advance_to(t_avg);
    double sum = 0;
    int cnt = 0;
    for (double t = t_avg + tref; t <= until_s + 1e-15; t += tref) {
        loop.advance_to(t);
        sum += loop.state().vtune;
        ++cnt;
    }
    loop.advance_to(until_s);
    LockResult r;
    const LogicOut o = loop.logic_out();
    r.vtune_v = sum / cnt;
    r.band = o.band;
    r.cal_fail = o.cal_fail;
    r.lol = o.lol;
    const double rise = loop.last_lock_rise(), miss = loop.last_freq_miss();
    std::ostringstream why;
    if (!o.lock) why << "lock low at the end of the run (" << until_s * 1e6 << " us)";
    else if (rise < 0) why << "lock never rose";
    else if (miss >= rise) why << "output away from N fref by more than 0.1 % at " << miss * 1e6 << " us, after lock rose at " << rise * 1e6 << " us";
    r.why = why.str();
    r.locked = r.why.empty();
    r.lock_us = r.locked ? rise * 1e6 : kNoLockUs;
    if (o.cal_fail) r.why += (r.why.empty() ? "" : "; ") + std::string("cal_fail set");
    return r;
}

}  // namespace sc
