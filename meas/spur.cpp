// spur.cpp - reference spur from the output's rising-edge times in [t0, t1].
//
// Fit t_k = a + k T by least squares, take the timing deviation x_k = t_k - a - k T,
// and its Fourier component at fref:  A = | 2/K sum_k x_k exp(-j 2 pi fref t_k) |.
// A sinusoidal timing deviation of amplitude A is phase modulation of index
// beta = 2 pi A / T, whose sidebands each stand at 20 log10(beta / 2) dBc.
// Over M reference periods the fitted line takes up a part of the sinusoid of
// order 3%/M (0.15% at M = 20), depending on its phase.
// The edge index k assumes no edge is missing: every step must lie in (T/2, 3T/2).
#include "meas.hpp"

#include <cmath>
#include <complex>

namespace meas {

Spur ref_spur(const std::vector<double>& all, double fref, double t0, double t1) {
    if (!(t0 < t1)) throw Error("spur: T0 must be before T1");
    if (!(fref > 0)) throw Error("spur: FREF must be > 0");
    std::vector<double> t;
    for (double e : all)
        if (e >= t0 && e <= t1) t.push_back(e);
    if (t.size() < 3 || (t.back() - t.front()) * fref < 2)
        throw Error("spur: fewer than 2 reference periods of edges in [T0, T1]");

    const double K = static_cast<double>(t.size());
    const double origin = t.front();  // times relative to the first edge keep precision
    const double kmean = (K - 1) / 2;
    double tmean = 0;
    for (double e : t) tmean += e - origin;
    tmean /= K;
    double skt = 0, skk = 0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        skt += (k - kmean) * (t[k] - origin - tmean);
        skk += (k - kmean) * (k - kmean);
    }
    const double T = skt / skk;
    const double a = tmean - T * kmean;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double step = t[k] - t[k - 1];
        if (step < T / 2 || step > 1.5 * T) throw Error("spur: an edge is missing or doubled");
    }

    const double pi = std::acos(-1.0);
    std::complex<double> sum = 0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double tk = t[k] - origin;
        const double x = tk - a - T * static_cast<double>(k);
        sum += x * std::polar(1.0, -2 * pi * fref * tk);
    }
    const double A = std::abs(2.0 / K * sum);
    const double beta = 2 * pi * A / T;
    const double dbc = 20 * std::log10(beta / 2);
    if (!std::isfinite(dbc)) throw Error("spur: no timing deviation at FREF (non-finite dBc)");
    return {A, dbc};
}

}  // namespace meas
