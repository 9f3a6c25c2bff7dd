// lock.hpp - one start-up from reset with the Verilated logic (band search included), and the
// lock time as the specification's lock row reads it: the last rise of lock, with the output
// within 0.1 % of N fref (fb's period over each count of N) from then on and lock held to the
// end of the run. vtune at lock: its mean over the run's last microsecond.
#pragma once

#include "loop.hpp"

#include <string>
#include <vector>

namespace sc {

struct LockResult {
    bool locked = false;
    double lock_us = 0;       // the last rise of lock (us from reset); kNoLockUs when not locked
    double vtune_v = 0;       // mean over the last microsecond
    int band = 0;             // the band the logic holds at the end
    bool cal_fail = false;
    bool lol = false;         // the sticky loss-of-lock flag at the end
    std::string why;          // why it is not locked
};

constexpr double kNoLockUs = 1e3;  // the figure printed for a run that did not lock

// from reset at N (written to NDIV after the reset when N != 20, which restarts the sequence);
// ring_after (optional): the ring and tail tables of another parameter set (e.g. the other
// temperature's) from ring_at_s on, as a drift after calibration (design review R4)
LockResult run_lock(const Params& p, int n, double until_s, std::vector<TracePoint>* trace = nullptr,
                    const Params* ring_after = nullptr, double ring_at_s = 0);

}  // namespace sc
