// noise.hpp - output phase noise of the locked loop by source, and its integrated jitter.
// Each source reaches the output phase through the loop's transfer (smallsignal.hpp, G):
//   oscillator's own sources (free-running L_src(f) at 1.0 GHz, the parameter file's
//   noise_vco_<src>: the ring's devices through its impulse sensitivity function, the v2i,
//   the fixed share, the bias):                     L_out = L_src |1 / (1 + G)|^2
//   pump's current noise S_i (A^2/Hz, noise_cp_a2hz): S_phi = S_i |Z Kvco / (j w (1 + G))|^2
//   R1 and R3, 4 k T R (V^2/Hz) at the corner's temperature, each through its transfer to
//   v_tune:                                          S_phi = 4kTR |Z_R Kvco / (j w (1 + G))|^2
// with L = S_phi / 2 (single sideband, dBc/Hz), and
//   jitter = sqrt(2 integral_{10 kHz}^{25 MHz} 10^(L/10) df) / (2 pi f0),  f0 = 1.0 GHz.
// An estimate from simulated sensitivities and device noise (ngspice has no periodic noise
// analysis and its devices are silent in transient), not a measured random jitter.
#pragma once

#include "params.hpp"
#include "smallsignal.hpp"

#include <string>
#include <vector>

namespace sc {

struct NoiseResult {
    std::vector<std::string> names;        // sources: the vco's, then cp, r1, r3
    std::vector<double> f;                 // Hz, the table's offsets
    std::vector<std::vector<double>> l;    // dBc/Hz at the output, [source][f]
    std::vector<double> total;             // dBc/Hz
    std::vector<double> jitter_ps;         // by source
    double jitter_total_ps = 0;
    double f0 = 0;                         // Hz
};

// the loop at one point: open loop ol (its K and delay), filter values, Icp is not needed
// (it is in ol.k); kvco_rad for the forward path; f0 the output frequency
NoiseResult noise(const Params& p, const OpenLoop& ol, const Filter::Values& fv, double kvco_rad, double f0,
                  double f_lo = 1e4, double f_hi = 25e6);

}  // namespace sc
