// table.hpp - one-dimensional tables from the block benches, y(x) on an ascending grid.
//   Linear: y piecewise linear, clamped to the end values outside the grid (never extrapolated).
//   Pchip:  monotone piecewise cubic Hermite (Fritsch and Carlson, SIAM J. Numer. Anal. 17, 1980):
//           y and dy/dx continuous, no overshoot between points; used for the ring's f(vtune),
//           whose slope is Kvco. Clamped outside the grid, slope 0 there.
#pragma once

#include <cstddef>
#include <vector>

namespace sc {

class Linear {
public:
    Linear() = default;
    Linear(std::vector<double> x, std::vector<double> y);
    double operator()(double x) const;
    bool empty() const { return x_.empty(); }

private:
    std::vector<double> x_, y_;
};

class Pchip {
public:
    Pchip() = default;
    Pchip(std::vector<double> x, std::vector<double> y);
    double operator()(double x) const;
    double slope(double x) const;  // dy/dx
    double xmin() const { return x_.front(); }
    double xmax() const { return x_.back(); }
    const std::vector<double>& x() const { return x_; }
    const std::vector<double>& y() const { return y_; }

private:
    std::size_t seg(double x) const;
    std::vector<double> x_, y_, d_;  // d_: slopes at the points
};

}  // namespace sc
