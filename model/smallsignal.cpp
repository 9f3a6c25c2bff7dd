// smallsignal.cpp - G(j w) on a log grid, the crossings refined by bisection.
#include "smallsignal.hpp"

#include <cmath>
#include <stdexcept>

namespace sc {
namespace {
constexpr double kPi = 3.14159265358979323846;

// solve (G + j w C) V = b for the filter's three nodes, preset open
std::array<cplx, 3> solve(const Filter::Values& v, double w, std::array<cplx, 3> b) {
    const double g1 = 1 / v.r1, g3 = 1 / v.r3;
    const cplx jw(0, w);
    cplx a[3][3] = {{g1 + jw * v.c1, -g1, 0.0}, {-g1, g1 + g3 + jw * v.c2, -g3}, {0.0, -g3, g3 + jw * v.c3}};
    for (int c = 0; c < 3; ++c) {  // Gaussian elimination, partial pivoting
        int piv = c;
        for (int r = c + 1; r < 3; ++r)
            if (std::abs(a[r][c]) > std::abs(a[piv][c])) piv = r;
        if (std::abs(a[piv][c]) == 0) throw std::runtime_error("filter transfer: singular (w = 0?)");
        if (piv != c) {
            for (int k = 0; k < 3; ++k) std::swap(a[c][k], a[piv][k]);
            std::swap(b[c], b[piv]);
        }
        for (int r = c + 1; r < 3; ++r) {
            const cplx m = a[r][c] / a[c][c];
            for (int k = c; k < 3; ++k) a[r][k] -= m * a[c][k];
            b[r] -= m * b[c];
        }
    }
    std::array<cplx, 3> x;
    for (int r = 2; r >= 0; --r) {
        cplx s = b[r];
        for (int k = r + 1; k < 3; ++k) s -= a[r][k] * x[k];
        x[r] = s / a[r][r];
    }
    return x;
}
}  // namespace

cplx z_tune(const Filter::Values& v, double w) { return solve(v, w, {0.0, 1.0, 0.0})[kVtune]; }
// a voltage source e in series with R1 (vctrl to vc1): its Norton current e/R1 from vc1 into vctrl
cplx z_r1(const Filter::Values& v, double w) { return solve(v, w, {-1 / v.r1, 1 / v.r1, 0.0})[kVtune]; }
cplx z_r3(const Filter::Values& v, double w) { return solve(v, w, {0.0, -1 / v.r3, 1 / v.r3})[kVtune]; }

cplx OpenLoop::g(double f) const {
    const double w = 2 * kPi * f;
    const cplx s(0, w);
    return k * zs(w) / (s * s) * std::exp(cplx(0, -w * delay));
}

double OpenLoop::pm_deg(double f) const {
    const double w = 2 * kPi * f;
    return (std::arg(zs(w)) - w * delay) * 180 / kPi;
}

OpenLoop open_loop(const Filter::Values& v, double icp, double kvco_rad, int n, double fref) {
    OpenLoop ol;
    ol.zs = [v](double w) { return cplx(0, w) * z_tune(v, w); };
    ol.k = icp * kvco_rad / (2 * kPi * n);
    ol.delay = 0.5 / fref;
    return ol;
}

LoopFigures analyse(const OpenLoop& ol) {
    constexpr double f_lo = 1.0, f_hi = 1e11;
    constexpr int per_decade = 400;
    auto bisect = [](auto fun, double a, double b) {  // fun(a) > 0 >= fun(b), log-bisection
        for (int i = 0; i < 200 && b / a > 1 + 1e-12; ++i) {
            const double m = std::sqrt(a * b);
            (fun(m) > 0 ? a : b) = m;
        }
        return std::sqrt(a * b);
    };
    const double step = std::pow(10.0, 1.0 / per_decade);
    LoopFigures r;
    // crossover: the first fall of |G| through 1
    auto mag = [&](double f) { return std::abs(ol.g(f)) - 1; };
    double f = f_lo;
    if (!(mag(f) > 0)) throw std::runtime_error("small-signal: |G| < 1 already at 1 Hz (no loop gain)");
    while (f < f_hi && mag(f * step) > 0) f *= step;
    if (f >= f_hi) throw std::runtime_error("small-signal: no crossover below 100 GHz");
    r.fc_hz = bisect(mag, f, f * step);
    r.pm_deg = ol.pm_deg(r.fc_hz);
    // closed loop H = G/(1+G); its low-frequency value, then the first fall 3 dB below it
    auto h = [&](double x) { const cplx g = ol.g(x); return std::abs(g / (1.0 + g)); };
    const double h0 = h(f_lo);
    auto below = [&](double x) { return h(x) - h0 / std::sqrt(2.0); };
    double peak = h0;
    f = f_lo;
    while (f < f_hi && below(f * step) > 0) {
        f *= step;
        peak = std::max(peak, h(f));
    }
    if (f >= f_hi) throw std::runtime_error("small-signal: no -3 dB point below 100 GHz");
    r.bw_hz = bisect(below, f, f * step);
    r.peak_db = 20 * std::log10(peak / h0);
    return r;
}

}  // namespace sc
