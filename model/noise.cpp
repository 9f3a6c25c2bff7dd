// noise.cpp - the sources interpolated on a fine log grid (log f; dB for L, log for A^2/Hz), each
// taken through its transfer, integrated as the integral of S f d(ln f) by the trapezoid rule.
#include "noise.hpp"

#include <cmath>
#include <stdexcept>

namespace sc {
namespace {
constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;  // J/K (SI, exact)
constexpr int kPerDecade = 200;              // integration grid

// y(f) on the table's grid, interpolated in log f; in_db: y linear in dB, else log y (0 stays 0)
double interp(const std::vector<double>& fx, const std::vector<double>& y, double f, bool in_db) {
    if (f <= fx.front()) return y.front();
    if (f >= fx.back()) return y.back();
    std::size_t i = 0;
    while (fx[i + 1] < f) ++i;
    const double u = std::log(f / fx[i]) / std::log(fx[i + 1] / fx[i]);
    if (in_db) return y[i] + u * (y[i + 1] - y[i]);
    if (y[i] <= 0 || y[i + 1] <= 0) return y[i] + u * (y[i + 1] - y[i]);
    return std::exp(std::log(y[i]) + u * std::log(y[i + 1] / y[i]));
}

double to_db(double x) { return 10 * std::log10(std::max(x, 1e-300)); }
}  // namespace

NoiseResult noise(const Params& p, const OpenLoop& ol, const Filter::Values& fv, double kvco_rad, double f0,
                  double f_lo, double f_hi) {
    if (!(f_hi > f_lo && f_lo > 0)) throw std::invalid_argument("noise: band");
    const double kT4 = 4 * kBoltzmann * (p.temp + 273.15);
    NoiseResult r;
    r.f0 = f0;
    for (const auto& s : p.noise_vco) r.names.push_back(s.first);
    r.names.push_back("cp");
    r.names.push_back("r1");
    r.names.push_back("r3");
    const std::size_t ns = r.names.size(), nv = p.noise_vco.size();
    // the integration grid, which is also the printed table's
    const int n = static_cast<int>(std::ceil(std::log10(f_hi / f_lo) * kPerDecade));
    for (int k = 0; k <= n; ++k) r.f.push_back(f_lo * std::pow(f_hi / f_lo, static_cast<double>(k) / n));
    r.l.assign(ns, std::vector<double>(r.f.size()));
    r.total.resize(r.f.size());
    for (std::size_t k = 0; k < r.f.size(); ++k) {
        const double f = r.f[k], w = 2 * kPi * f;
        const cplx g = ol.g(f);
        const cplx err = 1.0 / (1.0 + g);                          // oscillator's sources
        const cplx fwd = kvco_rad / cplx(0, w) * err;              // v_tune to output phase, closed
        double tot = 0;
        for (std::size_t s = 0; s < nv; ++s) {
            const double lin = std::pow(10.0, interp(p.noise_f, p.noise_vco[s].second, f, true) / 10) * std::norm(err);
            r.l[s][k] = to_db(lin);
            tot += lin;
        }
        const double s_cp = interp(p.noise_f, p.noise_cp_a2hz, f, false) * std::norm(z_tune(fv, w) * fwd);
        const double s_r1 = kT4 * fv.r1 * std::norm(z_r1(fv, w) * fwd);
        const double s_r3 = kT4 * fv.r3 * std::norm(z_r3(fv, w) * fwd);
        const double ls[3] = {s_cp / 2, s_r1 / 2, s_r3 / 2};
        for (int j = 0; j < 3; ++j) {
            r.l[nv + j][k] = to_db(ls[j]);
            tot += ls[j];
        }
        r.total[k] = to_db(tot);
    }
    auto jitter = [&](const std::vector<double>& l_db) {
        double integral = 0;
        for (std::size_t k = 0; k + 1 < r.f.size(); ++k) {
            const double a = std::pow(10.0, l_db[k] / 10) * r.f[k], b = std::pow(10.0, l_db[k + 1] / 10) * r.f[k + 1];
            integral += 0.5 * (a + b) * std::log(r.f[k + 1] / r.f[k]);
        }
        return std::sqrt(2 * integral) / (2 * kPi * f0) * 1e12;
    };
    for (std::size_t s = 0; s < ns; ++s) r.jitter_ps.push_back(jitter(r.l[s]));
    r.jitter_total_ps = jitter(r.total);
    return r;
}

}  // namespace sc
