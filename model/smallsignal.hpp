// smallsignal.hpp - the loop's open-loop gain and its three figures (Gardner 1980's linear,
// continuous-time approximation of the charge-pump loop, with the pump's sampling delay):
//     G(s) = Icp/(2 pi) Z(s) Kvco/(N s) exp(-s T/2),   T = 1/fref
// Z(s) = V_tune/I_cp of the third-order filter (nodal: (G + sC) V = e_ctrl), Kvco in rad/s/V
// (the ring table's slope at vtune), Icp the pump's current at that vtune (tables scaled by the
// ring's tail current). Written G(s) = K (s Z(s)) / s^2 exp(-s T/2) with K = Icp Kvco/(2 pi N);
// for the second-order filter Z = R1 + 1/(s C1) this is Gardner's loop with
//     wn = sqrt(K / C1),  zeta = (R1 C1 / 2) wn.
// Figures: crossover fc (|G| = 1), phase margin 180 deg + arg G(fc), and the closed-loop -3 dB
// bandwidth of the output phase: the frequency where |G/(1+G)| falls 3 dB below its
// low-frequency value (design review R2: not the crossover).
#pragma once

#include "filter.hpp"

#include <complex>
#include <functional>

namespace sc {

using cplx = std::complex<double>;

struct OpenLoop {
    std::function<cplx(double)> zs;  // s Z(s) at s = j w (V/A/s), w in rad/s
    double k = 0;                    // Icp Kvco / (2 pi N)   (A rad/s/V = K)
    double delay = 0;                // s: the pump's sampling delay T/2
    cplx g(double f) const;          // G(j 2 pi f)
    double pm_deg(double f) const;   // 180 + arg G, unwrapped: arg(s Z) - w delay
};

struct LoopFigures {
    double fc_hz = 0, pm_deg = 0, bw_hz = 0, peak_db = 0;
};

// crossover, phase margin at it, closed-loop -3 dB bandwidth and peaking; throws if no crossover
// or no -3 dB point lies between 1 Hz and 100 GHz
LoopFigures analyse(const OpenLoop& ol);

// the filter's transfers at s = j w (preset open): V_tune per ampere into vctrl, and per volt of
// R1's and of R3's noise source (a source in series with the resistor)
cplx z_tune(const Filter::Values& v, double w);
cplx z_r1(const Filter::Values& v, double w);
cplx z_r3(const Filter::Values& v, double w);

// the loop's open-loop gain at one point: Icp (A), Kvco (rad/s/V), N, fref (Hz)
OpenLoop open_loop(const Filter::Values& v, double icp, double kvco_rad, int n, double fref);

}  // namespace sc
