// vco.hpp - the oscillator (v2i, ring, d2s) as the loop sees it: output clock frequency
//     f_out = f_b(vtune)            (Hz; the osc bench's table for band b over 0 V to vdd)
//     Kvco  = 2 pi df_b/dvtune      (rad/s/V; the slope of the same table, Gardner 1980's Ko)
// and the output phase, integrated between events, phi(t) = integral of f_out(vtune(t)) dt
// (cycles; the divider counts it). The tail current I_tail(vtune) (osc bench) sets the pump's
// current (Icp mirrored from the ring: architecture, Loop). The table can be moved (another
// temperature's, or scaled) while the loop runs. In power-down the ring stops (f_out = 0) and its
// tail current is cut.
#pragma once

#include "params.hpp"
#include "table.hpp"

#include <array>
#include <stdexcept>
#include <string>

namespace sc {

class Vco {
public:
    Vco() = default;
    explicit Vco(const Params& p) { set_tables(p); }
    void set_tables(const Params& p) {
        for (int b = 0; b < kBands; ++b) has_[b] = false;
        for (int b : p.ring_bands) f_[b] = Pchip(p.ring_v, p.ring_f[b]), has_[b] = true;
        tail_ = Linear(p.tail_v, p.tail_i_a);
    }
    void set_scale(double s) { scale_ = s; }         // every band's frequency times s
    double scale() const { return scale_; }
    void set_band(int b) { band_ = b; }
    int band() const { return band_; }
    void set_stopped(bool s) { stopped_ = s; }       // power-down
    bool stopped() const { return stopped_; }

    double f(double vtune) const { return f(vtune, band_); }
    double f(double vtune, int band) const { return stopped_ ? 0.0 : scale_ * at(band)(vtune); }
    double kvco_hz_per_v(double vtune, int band) const { return scale_ * at(band).slope(vtune); }
    double tail(double vtune) const { return stopped_ ? 0.0 : tail_(vtune); }
    const Pchip& table(int band) const { return at(band); }
    bool has_band(int band) const { return band >= 0 && band < kBands && has_[band]; }

private:
    // a band the parameter file lacks (a comparison's file holds the band in use alone) is an error
    const Pchip& at(int band) const {
        if (!has_band(band)) throw std::out_of_range("the ring table has no band " + std::to_string(band));
        return f_[band];
    }
    std::array<Pchip, kBands> f_;
    std::array<bool, kBands> has_{};
    Linear tail_;
    double scale_ = 1.0;
    int band_ = 0;
    bool stopped_ = false;
};

}  // namespace sc
