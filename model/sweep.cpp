// sweep.cpp - the sweep over N and the window.
#include "sweep.hpp"

#include <cmath>
#include <stdexcept>

namespace sc {

const double kWindow[3] = {0.70, 0.80, 0.90};  // V (specification: the control window)
namespace {
constexpr double kPi = 3.14159265358979323846;
}  // namespace

std::size_t worst_index(const std::vector<double>& v, bool largest) {
    if (v.empty()) throw std::invalid_argument("worst of nothing");
    std::size_t w = 0;
    for (std::size_t i = 1; i < v.size(); ++i)
        if (largest ? v[i] > v[w] : v[i] < v[w]) w = i;
    return w;
}

WindowPoint window_point(const Params& p, int n, int band, double vtune) {
    const Vco vco(p);
    const Pump pump(p);
    WindowPoint w;
    w.n = n, w.band = band, w.vtune = vtune;
    w.icp = pump.icp(vtune, vco.tail(vtune));
    // A window point is the loop locked at that vtune: the output runs at N fref there (a ring that
    // temperature or process has moved), not at the table's f_band(vtune). The ring keeps its
    // kappa = Kvco/f = (df/dv)/f at that current (the v2i's gm over the ring's current, times
    // d ln f / d ln I), so Kvco = kappa(vtune) N fref and Kvco/N = kappa fref (architecture, Loop).
    w.kappa_per_v = vco.kvco_hz_per_v(vtune, band) / vco.table(band)(vtune);
    w.kvco_hz_v = w.kappa_per_v * n * p.fref;
    const Filter::Values fv{p.r1, p.c1, p.c2, p.r3, p.c3, p.preset_r_ohm, p.vtap_r_ohm};
    w.fig = analyse(open_loop(fv, w.icp, 2 * kPi * w.kvco_hz_v, n, p.fref));
    return w;
}

NoiseResult noise_at(const Params& p, int band, double vtune) {
    const WindowPoint w = window_point(p, 20, band, vtune);
    const Filter::Values fv{p.r1, p.c1, p.c2, p.r3, p.c3, p.preset_r_ohm, p.vtap_r_ohm};
    const double kvco = 2 * kPi * w.kvco_hz_v;
    return noise(p, open_loop(fv, w.icp, kvco, 20, p.fref), fv, kvco, 20 * p.fref);
}

SweepResult sweep(const Params& p, double until_s, int n_lo, int n_hi) {
    SweepResult r;
    for (int n = n_lo; n <= n_hi; ++n) {
        r.n.push_back(n);
        r.lock.push_back(run_lock(p, n, until_s));
        for (double v : kWindow) r.points.push_back(window_point(p, n, r.lock.back().band, v));
    }
    for (std::size_t i = 0; i < r.n.size(); ++i)
        if (r.n[i] == 20) r.jitter_band = r.lock[i].band, r.jitter_vtune = r.lock[i].vtune_v;
    r.noise = noise_at(p, r.jitter_band, r.jitter_vtune);
    return r;
}

}  // namespace sc
