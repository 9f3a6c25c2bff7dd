// filter.cpp - the loop filter's exact step: modes of the symmetric S = C^(-1/2) G C^(-1/2)
// (Jacobi rotations; an RC network's modes are real and decay, lambda >= 0).
#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace sc {

double phi1(double l, double t) {
    const double a = l * t;
    if (std::fabs(a) < 1e-8) return t * (1 - a / 2);
    return -std::expm1(-a) / l;
}

namespace {
// eigen-decomposition of a symmetric 3x3 matrix by cyclic Jacobi rotations
void jacobi3(std::array<Vec3, 3> a, Vec3& ev, std::array<Vec3, 3>& v) {
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) v[i][j] = (i == j) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
        double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
        if (off <= 1e-300 || off < 1e-17 * scale) break;
        for (int p = 0; p < 2; ++p)
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0) continue;
                const double th = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                const double t = (th >= 0 ? 1.0 : -1.0) / (std::fabs(th) + std::sqrt(th * th + 1));
                const double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {  // a = J^T a J
                    const double akp = a[k][p], akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    const double apk = a[p][k], aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    const double vkp = v[k][p], vkq = v[k][q];
                    v[k][p] = c * vkp - s * vkq;
                    v[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int i = 0; i < 3; ++i) ev[i] = a[i][i];
}
}  // namespace

Filter::Filter(const Values& v) : v_(v) {
    if (!(v.r1 > 0 && v.c1 > 0 && v.c2 > 0 && v.r3 > 0 && v.c3 > 0 && v.preset_r > 0 && v.vtap_r >= 0))
        throw std::invalid_argument("filter: values must be positive");
    c_ = {v.c1, v.c2, v.c3};
    set_preset(false, 0.0);
}

void Filter::set_preset(bool closed, double vtap) {
    preset_ = closed;
    vtap_ = vtap;
    const double g1 = 1 / v_.r1, g3 = 1 / v_.r3;
    g_ = {{{g1, -g1, 0}, {-g1, g1 + g3, -g3}, {0, -g3, g3}}};
    u0_ = {0, 0, 0};
    if (closed) {
        // tap node T eliminated: vtap through gt to T, gs from T to vctrl and to vc1
        const double gs = 1 / v_.preset_r;
        if (v_.vtap_r == 0) {
            g_[kVc1][kVc1] += gs;
            g_[kVctrl][kVctrl] += gs;
            u0_[kVc1] = u0_[kVctrl] = gs * vtap;
        } else {
            const double gt = 1 / v_.vtap_r, den = gt + 2 * gs;
            const int n[2] = {kVc1, kVctrl};
            for (int a : n)
                for (int b : n) g_[a][b] += (a == b ? gs : 0.0) - gs * gs / den;
            u0_[kVc1] = u0_[kVctrl] = gs * gt * vtap / den;
        }
    }
    decompose();
}

void Filter::decompose() {
    std::array<Vec3, 3> s{};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) s[i][j] = g_[i][j] / std::sqrt(c_[i] * c_[j]);
    jacobi3(s, lambda_, q_);
}

// z = Q^T C^(1/2) x ; w = Q^T C^(-1/2) u
void Filter::advance(double dt, double i) {
    if (!(dt >= 0)) throw std::invalid_argument("filter: negative step");
    Vec3 u = u0_;
    u[kVctrl] += i;
    Vec3 z{}, w{};
    for (int k = 0; k < 3; ++k)
        for (int n = 0; n < 3; ++n) {
            z[k] += q_[n][k] * std::sqrt(c_[n]) * x_[n];
            w[k] += q_[n][k] * u[n] / std::sqrt(c_[n]);
        }
    for (int k = 0; k < 3; ++k) {
        const double l = std::max(lambda_[k], 0.0);  // rounding can leave the integrator at -1e-9
        z[k] = z[k] * std::exp(-l * dt) + w[k] * phi1(l, dt);
    }
    for (int n = 0; n < 3; ++n) {
        double y = 0;
        for (int k = 0; k < 3; ++k) y += q_[n][k] * z[k];
        x_[n] = y / std::sqrt(c_[n]);
    }
}

Filter::Trajectory Filter::trajectory(double i) const {
    Trajectory tr;
    Vec3 u = u0_;
    u[kVctrl] += i;
    for (int k = 0; k < 3; ++k) {
        tr.l[k] = std::max(lambda_[k], 0.0);
        tr.m[k] = q_[kVtune][k] / std::sqrt(c_[kVtune]);
        for (int n = 0; n < 3; ++n) {
            tr.z0[k] += q_[n][k] * std::sqrt(c_[n]) * x_[n];
            tr.w[k] += q_[n][k] * u[n] / std::sqrt(c_[n]);
        }
    }
    return tr;
}

double Filter::Trajectory::vtune(double s) const {
    double v = 0;
    for (int k = 0; k < 3; ++k) v += m[k] * (z0[k] * std::exp(-l[k] * s) + w[k] * phi1(l[k], s));
    return v;
}

double Filter::vtune_after(double dt, double i) const {
    Filter f = *this;
    f.advance(dt, i);
    return f.vtune();
}

}  // namespace sc
