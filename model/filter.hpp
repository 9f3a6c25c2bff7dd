// filter.hpp - third-order passive loop filter: R1 in series with C1 (vctrl to vc1), C2 on vctrl,
// R3 from vctrl into C3 (vtune), and the preset while it is closed (vtap_v behind vtap_r_ohm to a
// tap node, preset_r_ohm from it to vctrl and to vc1).
// Nodes x = (v_c1, v_ctrl, v_tune), capacitances C = diag(C1, C2, C3), conductances G:
//     C dx/dt = -G x + e_ctrl i_cp + u_preset
// The pump's current i_cp is constant between PFD events (Gardner 1980: the pump delivers a
// constant current for the length of each detector pulse). With y = C^(1/2) x the system is
// dy/dt = -S y + C^(-1/2) u, S = C^(-1/2) G C^(-1/2) symmetric, S = Q diag(lambda) Q^T, and each
// mode z = Q^T y is advanced exactly over any interval dt:
//     z_k(t + dt) = z_k(t) exp(-lambda_k dt) + w_k (1 - exp(-lambda_k dt)) / lambda_k
// (w = Q^T C^(-1/2) u; the mode with lambda = 0, the loop's integrator, ramps as w_k dt).
// Values come from the model bench's parameter file at the corner (the lf cell's rppd and
// cap_cmim there; the preset and bias benches for the preset); nothing here is a number.
#pragma once

#include <array>

namespace sc {

using Vec3 = std::array<double, 3>;
enum Node { kVc1 = 0, kVctrl = 1, kVtune = 2 };

class Filter {
public:
    struct Values {
        double r1, c1, c2, r3, c3;            // ohm, F
        double preset_r, vtap_r;              // ohm: each preset switch, the tap's output
    };
    explicit Filter(const Values& v);

    // preset closed (tap at vtap volts) or open; recomputes the modes
    void set_preset(bool closed, double vtap);
    bool preset() const { return preset_; }

    // advance the state exactly by dt with the pump's current i (A into vctrl)
    void advance(double dt, double i);
    // v_tune after dt from the present state with current i, the state left unchanged
    double vtune_after(double dt, double i) const;
    // v_tune(s) over one interval with a constant current, in the modes (cheap to evaluate)
    struct Trajectory {
        Vec3 z0{}, w{}, l{}, m{};  // modes, their drive, rates, and v_tune's row of C^(-1/2) Q
        double vtune(double s) const;
    };
    Trajectory trajectory(double i) const;
    // charge q (C) into vctrl at once (the pump's net charge at a reset pulse)
    void inject(double q) { x_[kVctrl] += q / c_[kVctrl]; }

    const Vec3& x() const { return x_; }
    void set_x(const Vec3& x) { x_ = x; }
    double vtune() const { return x_[kVtune]; }
    double vctrl() const { return x_[kVctrl]; }
    double vc1() const { return x_[kVc1]; }
    const Values& values() const { return v_; }

private:
    void decompose();
    Values v_;
    Vec3 c_{};                                     // F
    bool preset_ = false;
    double vtap_ = 0;
    std::array<Vec3, 3> g_{};                      // S, conductance matrix with the preset
    Vec3 u0_{};                                    // A, the preset's source currents
    Vec3 lambda_{};                                // 1/s
    std::array<Vec3, 3> q_{};                      // eigenvectors of S, columns
    Vec3 x_{};                                     // V
};

// (1 - exp(-l t)) / l, continuous through l = 0 (= t)
double phi1(double l, double t);

}  // namespace sc
