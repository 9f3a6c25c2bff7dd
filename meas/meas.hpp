// meas.hpp - surf-clock measurements on ngspice `wrdata` output.
//
// Every function either returns a figure or throws meas::Error; the CLI
// (cli.cpp) turns an Error into a message on stderr and a non-zero exit, so a
// measurement that cannot be made never prints a number.
#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One vector of a wrdata file: sample times (s) and values, time non-decreasing.
struct Trace {
    std::vector<double> t, v;
};

enum class Dir { rise, fall };

// Readers (read.cpp). COL is the 1-based vector index: columns 2COL-1 (t) and 2COL (v).
Trace read_wrdata(std::istream& in, const std::string& name, int col);
Trace read_wrdata(const std::string& path, int col);
// Edge-time files: one time (s) a line, strictly increasing.
std::vector<double> read_times(std::istream& in, const std::string& name);
std::vector<double> read_times(const std::string& path);

// edges.cpp: crossings of thresh, linear interpolation, hysteresis 10% of |thresh|.
std::vector<double> edges(const Trace& x, double thresh, Dir dir);

// freq.cpp: mean frequency from the rising edges in [t0, t1].
struct Freq {
    double hz;      // (edges - 1) / (last - first)
    double period;  // s
};
Freq frequency(const Trace& x, double thresh, double t0, double t1);

// phase.cpp: each ref edge paired with the nearest fb edge; offset = t_fb - t_ref.
struct Pair {
    double t_ref, offset;
};
double nearest(const std::vector<double>& times, double t);
std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                             double t0, double t1);
double mean_offset(const std::vector<Pair>& pairs);

// lock.cpp: the lock decision over the last `cycles` ref edges at or before t1.
struct LockRule {
    int cycles = 20;
    double window = 0.3e-9;  // s, every |offset| <= window
    double drift = 5e-12;    // s, |mean(second half) - mean(first half)| < drift
};
struct Lock {
    bool locked;
    double mean_offset;  // s, signed
    double drift;        // s, mean(second half) - mean(first half), signed
};
Lock lock(const std::vector<double>& ref, const std::vector<double>& fb, double t1,
          const LockRule& rule);

// spur.cpp: reference spur from output rising-edge times in [t0, t1].
struct Spur {
    double amplitude;  // s, timing deviation at fref
    double dbc;        // 20 log10(beta / 2), beta = 2 pi A / T
};
Spur ref_spur(const std::vector<double>& edges, double fref, double t0, double t1);

// power.cpp: |vdd x mean current| over [t0, t1], trapezoid on the samples' own steps.
double power(const Trace& i, double vdd, double t0, double t1);

// cli.cpp: the pllmeas command line; returns the exit status.
int pllmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace meas
