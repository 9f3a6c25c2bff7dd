// divider.hpp - the TSPC divider /N on the output phase phi (cycles): fb rises when phi has
// advanced N cycles since the last count began, div_latency_s later (the div bench's clk-to-fb
// delay); fb falls floor(N/2) cycles into the count (its duty does not enter the loop: the PFD
// and the logic's counters take rising edges only). N is read at each reload.
// rst holds the count loaded and fb low; on release the first fb comes N cycles after the last
// clk edge that sampled rst high (blocks/div.sp header): the count restarts at floor(phi).
#pragma once

#include <cmath>

namespace sc {

class Divider {
public:
    Divider(int n = 20, double latency_s = 0) : n_(n), n_next_(n), latency_(latency_s) {}

    void set_n(int n) { n_next_ = n; }           // taken at the next reload
    int n() const { return n_; }
    double latency() const { return latency_; }
    bool held() const { return held_; }
    void hold() { held_ = true; }
    // release at output phase phi: the count begins at the last whole cycle
    void release(double phi) {
        held_ = false;
        n_ = n_next_;
        start_ = std::floor(phi);
        fell_ = false;
    }
    // next phase threshold (cycles) and whether it is a rise (count complete) or a fall
    double next_threshold(bool& rise) const {
        const double fall = start_ + std::floor(n_ / 2.0);
        if (!fell_) { rise = false; return fall; }
        rise = true;
        return start_ + n_;
    }
    // the threshold was crossed: returns true for a count complete (fb to rise after latency)
    bool cross() {
        if (!fell_) { fell_ = true; return false; }
        start_ += n_;
        n_ = n_next_;
        fell_ = false;
        return true;
    }
    // start counting from phi without the reset (power-up: the counter runs from any state)
    void start_free(double phi) { start_ = std::floor(phi); fell_ = true; held_ = false; }

private:
    int n_, n_next_;
    double latency_;
    bool held_ = false, fell_ = true;
    double start_ = 0;
};

}  // namespace sc
