// sweep.hpp - the model's rows at one corner: for N = 10 to 20, a start-up from reset with the
// Verilated logic (lock.hpp) gives the band the search picks, the lock time and vtune at lock;
// at that band the small-signal figures (smallsignal.hpp) at vtune 0.70, 0.80 and 0.90 V (Icp
// and Kvco there); the jitter (noise.hpp) at N = 20 in its band at its vtune at lock. Worst:
// least bandwidth and phase margin, most bandwidth and lock time, least and most vtune at lock.
#pragma once

#include "lock.hpp"
#include "noise.hpp"
#include "smallsignal.hpp"

#include <vector>

namespace sc {

// index of the largest (or least) value; the first one on a tie
std::size_t worst_index(const std::vector<double>& v, bool largest);

struct WindowPoint {
    int n = 0, band = 0;
    double vtune = 0, icp = 0, kvco_hz_v = 0, kappa_per_v = 0;
    LoopFigures fig;
};

struct SweepResult {
    std::vector<int> n;
    std::vector<LockResult> lock;           // by N
    std::vector<WindowPoint> points;        // by N, then vtune
    NoiseResult noise;
    double jitter_vtune = 0;
    int jitter_band = 0;
};

extern const double kWindow[3];             // V: the control window's ends and middle

// one point's open loop: Icp and Kvco at vtune (vctrl = vtune in lock)
WindowPoint window_point(const Params& p, int n, int band, double vtune);
SweepResult sweep(const Params& p, double until_s, int n_lo = 10, int n_hi = 20);
// noise at N = 20 in `band` at `vtune`
NoiseResult noise_at(const Params& p, int band, double vtune);

}  // namespace sc
