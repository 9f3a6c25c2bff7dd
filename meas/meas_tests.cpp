// meas_tests.cpp - tests of the surf-clock measurements.
//
// Each test has a known answer tight enough to catch a factor of 2, a swapped edge
// or a swapped sign; pairings are tried with unequal values in both orders; every
// reader and subcommand must fail on a missing file and a garbled line.
// Usage: meas_tests [CASES_DIR]   (default tests/cases/meas, run from the root).
// Prints one line a test and ends with "N passed, M failed"; exits 1 if any failed.
#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

using namespace meas;

namespace {

std::string cases = "tests/cases/meas";
const double pi = std::acos(-1.0);

struct Fail {
    std::string why;
};

void check(bool ok, const std::string& why) {
    if (!ok) throw Fail{why};
}

void near(double got, double want, double tol, const std::string& what) {
    if (!(std::fabs(got - want) <= tol)) {
        char buf[200];
        std::snprintf(buf, sizeof buf, "%s = %.9g, want %.9g +- %.3g", what.c_str(), got, want, tol);
        throw Fail{buf};
    }
}

template <class F>
void throws(F f, const std::string& what) {
    try {
        f();
    } catch (const Error&) {
        return;
    }
    throw Fail{what + ": no error"};
}

// Samples f(t) at step dt from 0 to t_end.
Trace sampled(double t_end, double dt, const std::function<double(double)>& f) {
    Trace x;
    const long n = std::lround(t_end / dt);
    for (long k = 0; k <= n; ++k) {
        x.t.push_back(k * dt);
        x.v.push_back(f(k * dt));
    }
    return x;
}

Trace pwl(std::vector<double> t, std::vector<double> v) { return {std::move(t), std::move(v)}; }

// ref edges every 20 ns from 1 ns; fb edges offset by off(k) from ref edge k.
std::vector<double> ref_edges(int n) {
    std::vector<double> r;
    for (int k = 0; k < n; ++k) r.push_back(1e-9 + k * 20e-9);
    return r;
}
std::vector<double> fb_edges(const std::vector<double>& ref, const std::function<double(int)>& off) {
    std::vector<double> f;
    for (std::size_t k = 0; k < ref.size(); ++k) f.push_back(ref[k] + off(static_cast<int>(k)));
    return f;
}

// Output edges of a 1 GHz clock (period T) with a sinusoidal timing deviation.
std::vector<double> pm_edges(double T, double A, double fm, double phase, int n) {
    std::vector<double> e;
    for (int k = 0; k < n; ++k) e.push_back(3e-9 + k * T + A * std::sin(2 * pi * fm * k * T + phase));
    return e;
}

struct Cli {
    int status;
    std::string out, err;
};
Cli cli(std::vector<std::string> a) {
    for (auto& s : a)
        if (s.rfind("@", 0) == 0) s = cases + "/" + s.substr(1);
    std::ostringstream out, err;
    const int status = pllmeas(a, out, err);
    return {status, out.str(), err.str()};
}
double figure(const std::string& out, const std::string& name) {
    std::istringstream s(out);
    for (std::string line; std::getline(s, line);)
        if (line.rfind(name + " = ", 0) == 0) return std::stod(line.substr(name.size() + 3));
    throw Fail{"no figure " + name + " in: " + out};
}
void fails(const std::vector<std::string>& a) {
    const Cli r = cli(a);
    check(r.status != 0, "exit status 0");
    check(r.out.empty(), "printed on failure: " + r.out);
    check(!r.err.empty(), "no message on stderr");
}

using Test = std::pair<const char*, std::function<void()>>;

const std::vector<Test> tests = {
    // --- readers --------------------------------------------------------------
    {"read: columns of vector 1 and 2, comment and blank line skipped", [] {
         const Trace a = read_wrdata(cases + "/two_vectors.txt", 1);
         const Trace b = read_wrdata(cases + "/two_vectors.txt", 2);
         check(a.t.size() == 11 && b.t.size() == 11, "11 samples");
         near(a.v[2], 0.2, 0, "v1(1.2 ns)");
         near(b.v[2], 1.0, 0, "v2(1.2 ns)");
         near(a.t[5], 5.5e-9, 0, "t(5)");
     }},
    {"read: wr_vecnames header accepted", [] {
         const Trace a = read_wrdata(cases + "/two_vectors_names.txt", 2);
         check(a.t.size() == 11, "11 samples");
         near(a.v[0], 1.2, 0, "v2(0)");
     }},
    {"read: missing file fails", [] { throws([] { read_wrdata(cases + "/no_such.txt", 1); }, "missing"); }},
    {"read: garbled line fails", [] { throws([] { read_wrdata(cases + "/garbled.txt", 1); }, "garbled"); }},
    {"read: garbled number in the other column fails", [] {
         throws([] { read_wrdata(cases + "/garbled_number.txt", 2); }, "garbled number");
     }},
    {"read: nan fails", [] { throws([] { read_wrdata(cases + "/nonfinite.txt", 2); }, "nan"); }},
    {"read: vector beyond the file fails", [] { throws([] { read_wrdata(cases + "/two_vectors.txt", 3); }, "col 3"); }},
    {"read: empty, one sample, odd columns, ragged, time back fail", [] {
         const auto bad = [](const char* text) {
             throws([&] {
                 std::istringstream s(text);
                 read_wrdata(s, "inline", 1);
             }, text);
         };
         bad("");
         bad("* only a comment\n\n");
         bad("0 1\n");
         bad("0 1 0\n1e-9 1 1e-9\n");
         bad("0 1 0 2\n1e-9 1\n");
         bad("0 1\n2e-9 1\n1e-9 1\n");
         bad("0 1\n1e-9 inf\n");
     }},
    {"read_times: times read, missing/garbled/repeated/empty fail", [] {
         check(read_times(cases + "/ref.txt").size() == 24, "24 ref edges");
         throws([] { read_times(cases + "/no_such.txt"); }, "missing");
         throws([] { read_times(cases + "/times_garbled.txt"); }, "two on a line");
         throws([] { read_times(cases + "/times_repeated.txt"); }, "repeated time");
         std::istringstream empty("# nothing\n");
         throws([&] { read_times(empty, "inline"); }, "empty");
     }},

    // --- edges ----------------------------------------------------------------
    {"edges: 100 MHz sine, rising and falling times", [] {
         const double d = 1.234e-9;  // rising crossings at d + k 10 ns, falling 5 ns later
         const Trace x = sampled(50e-9, 0.2e-9, [&](double t) { return 0.6 + 0.6 * std::sin(2 * pi * 100e6 * (t - d)); });
         const auto r = edges(x, 0.6, Dir::rise);
         const auto f = edges(x, 0.6, Dir::fall);
         check(r.size() == 5 && f.size() == 5, "5 rising and 5 falling edges");
         for (int k = 0; k < 5; ++k) {
             near(r[k], d + k * 10e-9, 0.05e-12, "rise " + std::to_string(k));
             near(f[k], d + 5e-9 + k * 10e-9, 0.05e-12, "fall " + std::to_string(k));
         }
     }},
    {"edges: interpolation on uneven steps, vector 1 against vector 2", [] {
         const auto r1 = edges(read_wrdata(cases + "/two_vectors.txt", 1), 0.6, Dir::rise);
         const auto r2 = edges(read_wrdata(cases + "/two_vectors.txt", 2), 0.6, Dir::rise);
         check(r1.size() == 2 && r2.size() == 1, "2 and 1 rising edges");
         near(r1[0], 1.52e-9, 1e-21, "clk rise 0");
         near(r1[1], 9.9e-9 + 0.1e-9 / 3, 1e-21, "clk rise 1");
         near(r2[0], 5.5e-9 + 0.5e-9 / 3, 1e-21, "clkb rise");
     }},
    {"edges: chattering rise counts once, at its first crossing", [] {
         const Trace x = pwl({0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9}, {0, 0.61, 0.59, 0.61, 0.585, 1.2});
         const auto r = edges(x, 0.6, Dir::rise);
         check(r.size() == 1, "one edge, got " + std::to_string(r.size()));
         near(r[0], 0.6 / 0.61 * 1e-9, 1e-21, "edge time");
     }},
    {"edges: chattering fall counts once", [] {
         const Trace x = pwl({0, 1e-9, 2e-9, 3e-9, 4e-9}, {1.2, 0.59, 0.61, 0.59, 0});
         const auto f = edges(x, 0.6, Dir::fall);
         check(f.size() == 1, "one edge, got " + std::to_string(f.size()));
         near(f[0], 1e-9 * 0.6 / 0.61, 1e-21, "edge time");
     }},
    {"edges: a runt below the upper level does not count", [] {
         const Trace x = pwl({0, 1e-9, 2e-9, 3e-9, 4e-9}, {0, 0.62, 0.5, 1.2, 1.2});
         const auto r = edges(x, 0.6, Dir::rise);
         check(r.size() == 1, "one edge, got " + std::to_string(r.size()));
         near(r[0], 2e-9 + 0.1e-9 / 0.7, 1e-21, "edge time");
     }},
    {"edges: a signal that starts high has no rising edge at its start", [] {
         const Trace x = pwl({0, 1e-9, 2e-9, 3e-9}, {1.2, 1.2, 0, 1.2});
         const auto r = edges(x, 0.6, Dir::rise);
         check(r.size() == 1, "one edge");
         near(r[0], 2.5e-9, 1e-21, "edge time");
     }},

    // --- freq -----------------------------------------------------------------
    {"freq: 123.456 MHz sine, 50 samples a period", [] {
         const double f0 = 123.456e6;
         const Trace x = sampled(25 / f0, 1 / f0 / 50, [&](double t) { return 0.6 - 0.6 * std::cos(2 * pi * f0 * t); });
         const Freq f = frequency(x, 0.6, 0, 25 / f0);
         near(f.hz, f0, f0 * 1e-6, "freq");
         near(f.period, 1 / f0, 1e-6 / f0, "period");
     }},
    {"freq: window picks 100 MHz before a step to 200 MHz, and 200 after", [] {
         const auto phase = [](double t) { return t < 100e-9 ? 2 * pi * 100e6 * t : 2 * pi * (10 + 200e6 * (t - 100e-9)); };
         const Trace x = sampled(200e-9, 0.1e-9, [&](double t) { return 0.6 - 0.6 * std::cos(phase(t)); });
         near(frequency(x, 0.6, 0, 95e-9).hz, 100e6, 100, "before");
         near(frequency(x, 0.6, 105e-9, 200e-9).hz, 200e6, 200, "after");
     }},
    {"freq: one edge in the window, or a window past the trace, fails", [] {
         const Trace x = sampled(50e-9, 0.2e-9, [](double t) { return 0.6 - 0.6 * std::cos(2 * pi * 100e6 * t); });
         throws([&] { frequency(x, 0.6, 1e-9, 8e-9); }, "one edge");
         throws([&] { frequency(x, 0.6, 0, 60e-9); }, "past the trace");
         throws([&] { frequency(x, 0.6, 30e-9, 20e-9); }, "T1 before T0");
     }},

    // --- phase ----------------------------------------------------------------
    {"phase: nearest fb edge picked, both orders", [] {
         const std::vector<double> ref = {20e-9};
         near(pair_edges(ref, {19.9e-9, 20.2e-9}, 0, 1e-6)[0].offset, -0.1e-9, 1e-18, "earlier nearer");
         near(pair_edges(ref, {19.8e-9, 20.1e-9}, 0, 1e-6)[0].offset, 0.1e-9, 1e-18, "later nearer");
     }},
    {"phase: fb lagging is positive, leading negative", [] {
         const auto ref = ref_edges(10);
         near(mean_offset(pair_edges(ref, fb_edges(ref, [](int) { return 100e-12; }), 0, 1e-6)), 100e-12, 1e-18, "lag");
         near(mean_offset(pair_edges(ref, fb_edges(ref, [](int) { return -100e-12; }), 0, 1e-6)), -100e-12, 1e-18, "lead");
     }},
    {"phase: only ref edges in [T0, T1] count", [] {
         const auto ref = ref_edges(4);  // 1, 21, 41, 61 ns; offsets 10, 20, 30, 40 ps
         const auto fb = fb_edges(ref, [](int k) { return (k + 1) * 10e-12; });
         near(mean_offset(pair_edges(ref, fb, 15e-9, 45e-9)), 25e-12, 1e-18, "mean of edges 1 and 2");
         throws([&] { pair_edges(ref, fb, 2e-9, 20e-9); }, "no ref edge in window");
     }},

    // --- lock -----------------------------------------------------------------
    {"lock: just inside and just outside the window, both signs", [] {
         const auto ref = ref_edges(30);
         const double t1 = ref.back();
         for (double off : {0.29e-9, -0.29e-9})
             check(lock(ref, fb_edges(ref, [&](int) { return off; }), t1, {}).locked, "inside not locked");
         for (double off : {0.31e-9, -0.31e-9})
             check(!lock(ref, fb_edges(ref, [&](int) { return off; }), t1, {}).locked, "outside locked");
     }},
    {"lock: one edge outside in either half, drift cancelled, is not locked", [] {
         const auto ref = ref_edges(20);
         const auto early = fb_edges(ref, [](int k) { return k == 0 || k == 10 ? 0.31e-9 : 0.0; });
         const auto late = fb_edges(ref, [](int k) { return k == 9 || k == 19 ? -0.31e-9 : 0.0; });
         const Lock a = lock(ref, early, ref.back(), {}), b = lock(ref, late, ref.back(), {});
         near(a.drift, 0, 1e-18, "drift a");
         near(b.drift, 0, 1e-18, "drift b");
         check(!a.locked && !b.locked, "locked with an edge outside");
     }},
    {"lock: drifting offset (6 ps between halves) is not locked, 4 ps is", [] {
         const auto ref = ref_edges(20);
         const Lock up = lock(ref, fb_edges(ref, [](int k) { return k * 0.6e-12; }), ref.back(), {});
         const Lock down = lock(ref, fb_edges(ref, [](int k) { return -k * 0.6e-12; }), ref.back(), {});
         const Lock slow = lock(ref, fb_edges(ref, [](int k) { return k * 0.4e-12; }), ref.back(), {});
         near(up.drift, 6e-12, 1e-17, "drift up");
         near(down.drift, -6e-12, 1e-17, "drift down");
         check(!up.locked && !down.locked, "drifting loop locked");
         check(slow.locked, "slow drift not locked");
     }},
    {"lock: only the last 20 ref edges at or before T1 count", [] {
         const auto ref = ref_edges(35);  // edges 10..29 good, 9 and 30..34 far out
         const auto fb = fb_edges(ref, [](int k) { return (k == 9 || k >= 30) ? 1e-9 : -50e-12; });
         const Lock l = lock(ref, fb, ref[29], {});
         check(l.locked, "not locked on edges 10..29");
         near(l.mean_offset, -50e-12, 1e-18, "mean offset");
         check(!lock(ref, fb, ref[30], {}).locked, "edge 30 after T1 ignored wrongly");
         LockRule wide;
         wide.cycles = 22;
         check(!lock(ref, fb, ref[29], wide).locked, "edge 9 in 22 cycles ignored");
     }},
    {"lock: too few ref edges, odd cycles, no fb edges fail", [] {
         const auto ref = ref_edges(19);
         throws([&] { lock(ref, ref, ref.back(), {}); }, "19 edges");
         LockRule odd;
         odd.cycles = 19;
         throws([&] { lock(ref, ref, ref.back(), odd); }, "odd cycles");
         throws([&] { lock(ref_edges(20), {}, 1e-6, {}); }, "no fb");
     }},

    // --- spur -----------------------------------------------------------------
    {"spur: 1 ps PM at 50 MHz on 1 GHz is -50.06 dBc, 2 ps is -44.04", [] {
         const Spur s1 = ref_spur(pm_edges(1e-9, 1e-12, 50e6, 0.3, 400), 50e6, 0, 1e-6);
         const Spur s2 = ref_spur(pm_edges(1e-9, 2e-12, 50e6, 0.3, 400), 50e6, 0, 1e-6);
         // over 20 reference periods the fitted line takes up 0.15% of the sinusoid
         near(s1.amplitude, 1e-12, 5e-15, "A 1 ps");
         near(s1.dbc, 20 * std::log10(pi * 1e-3), 0.05, "dBc 1 ps");
         near(s2.dbc, 20 * std::log10(2 * pi * 1e-3), 0.05, "dBc 2 ps");
     }},
    {"spur: a frequency offset is fitted out", [] {
         const Spur s = ref_spur(pm_edges(1.0004e-9, 1e-12, 50e6, 1.1, 400), 50e6, 0, 1e-6);
         near(s.amplitude, 1e-12, 0.02e-12, "A with period 1.0004 ns");
     }},
    {"spur: PM at 25 MHz gives nothing at 50 MHz", [] {
         const Spur s = ref_spur(pm_edges(1e-9, 1e-12, 25e6, 0.3, 400), 50e6, 0, 1e-6);
         check(s.amplitude < 0.01e-12, "A at fref " + std::to_string(s.amplitude));
     }},
    {"spur: only edges in [T0, T1] count", [] {
         auto e = pm_edges(1e-9, 1e-12, 50e6, 0.3, 400);
         for (int k = 200; k < 400; ++k) e[k] += 5e-12 * std::sin(2 * pi * 50e6 * k * 1e-9);
         near(ref_spur(e, 50e6, 0, 200e-9).amplitude, 1e-12, 10e-15, "first half");
     }},
    {"spur: under 2 reference periods, or a missing edge, fails", [] {
         throws([] { ref_spur(pm_edges(1e-9, 1e-12, 50e6, 0, 400), 50e6, 0, 35e-9); }, "short");
         auto e = pm_edges(1e-9, 1e-12, 50e6, 0, 400);
         e.erase(e.begin() + 100);
         throws([&] { ref_spur(e, 50e6, 0, 1e-6); }, "missing edge");
     }},

    // --- power ----------------------------------------------------------------
    {"power: trapezoid on uneven steps (2.76 mW, not the 2.16 of a sample mean)", [] {
         const Trace i = read_wrdata(cases + "/current.txt", 1);
         near(power(i, 1.2, 0, 10e-9), 2.76e-3, 1e-12, "power");
     }},
    {"power: window ends interpolated inside their steps", [] {
         const Trace i = read_wrdata(cases + "/current.txt", 1);
         near(power(i, 1.2, 1.5e-9, 8e-9), 1.2 * 18.25e-12 / 6.5e-9, 1e-12, "power");
     }},
    {"power: sign of the current does not matter, VDD scales", [] {
         Trace i = read_wrdata(cases + "/current.txt", 1);
         for (double& v : i.v) v = -v;
         near(power(i, 1.14, 0, 10e-9), 1.14 * 2.3e-3, 1e-12, "power");
     }},
    {"power: window past the trace fails", [] {
         const Trace i = read_wrdata(cases + "/current.txt", 1);
         throws([&] { power(i, 1.2, 0, 11e-9); }, "past end");
         throws([&] { power(i, 1.2, 5e-9, 5e-9); }, "empty window");
     }},

    // --- the command line -----------------------------------------------------
    {"cli edges: times a line, rise and fall, vector 2", [] {
         Cli r = cli({"edges", "@two_vectors.txt", "1", "0.6"});
         check(r.status == 0, r.err);
         check(r.out == "1.520000000000e-09\n9.933333333333e-09\n", "rise: " + r.out);
         r = cli({"edges", "@two_vectors.txt", "1", "0.6", "fall"});
         check(r.out == "5.666666666667e-09\n", "fall: " + r.out);
         r = cli({"edges", "@two_vectors.txt", "2", "0.6", "rise"});
         check(r.out == "5.666666666667e-09\n", "vector 2: " + r.out);
     }},
    {"cli freq: freq_mhz and period_ps", [] {
         const Cli r = cli({"freq", "@two_vectors.txt", "1", "0.6", "0", "12e-9"});
         check(r.status == 0, r.err);
         near(figure(r.out, "period_ps"), 8413.33333, 1e-3, "period_ps");
         near(figure(r.out, "freq_mhz"), 1e3 / 8.41333333, 1e-4, "freq_mhz");
     }},
    {"cli phase: mean offset sign in both orders, --list", [] {
         Cli r = cli({"phase", "@ref.txt", "@fb_lag.txt", "0", "1e-6"});
         check(r.status == 0, r.err);
         near(figure(r.out, "mean_offset_ps"), 40, 1e-6, "fb lags");
         r = cli({"phase", "@fb_lag.txt", "@ref.txt", "0", "1e-6"});
         near(figure(r.out, "mean_offset_ps"), -40, 1e-6, "swapped");
         r = cli({"phase", "@ref.txt", "@fb_lag.txt", "0", "50e-9", "--list"});
         check(r.out == "1.000000000000e-09 4.000000e-11\n2.100000000000e-08 4.000000e-11\n4.100000000000e-08 4.000000e-11\n",
               "list: " + r.out);
     }},
    {"cli lock: locked at 40 ps, not with a 30 ps window", [] {
         Cli r = cli({"lock", "@ref.txt", "@fb_lag.txt", "1e-6"});
         check(r.status == 0, r.err);
         check(figure(r.out, "locked") == 1, "locked");
         near(figure(r.out, "static_phase_error_ps"), 40, 1e-6, "static_phase_error_ps");
         near(figure(r.out, "offset_drift_ps"), 0, 1e-6, "offset_drift_ps");
         r = cli({"lock", "@ref.txt", "@fb_lag.txt", "1e-6", "--window", "30e-12"});
         check(r.status == 0 && figure(r.out, "locked") == 0, "locked with 30 ps window");
         r = cli({"lock", "@ref.txt", "@fb_lag.txt", "1e-6", "--cycles", "24", "--drift", "1e-12"});
         check(r.status == 0 && figure(r.out, "locked") == 1, "24 cycles");
     }},
    {"cli power: power_mw", [] {
         const Cli r = cli({"power", "@current.txt", "1", "1.2", "0", "10e-9"});
         check(r.status == 0, r.err);
         near(figure(r.out, "power_mw"), 2.76, 1e-9, "power_mw");
     }},
    {"cli: every subcommand fails on a missing file, printing nothing", [] {
         fails({"edges", "@no_such.txt", "1", "0.6"});
         fails({"freq", "@no_such.txt", "1", "0.6", "0", "1e-8"});
         fails({"phase", "@ref.txt", "@no_such.txt", "0", "1e-6"});
         fails({"lock", "@no_such.txt", "@fb_lag.txt", "1e-6"});
         fails({"spur", "@no_such.txt", "50e6", "0", "1e-6"});
         fails({"power", "@no_such.txt", "1", "1.2", "0", "1e-8"});
     }},
    {"cli: every subcommand fails on a garbled line, printing nothing", [] {
         fails({"edges", "@garbled.txt", "1", "0.6"});
         fails({"freq", "@garbled_number.txt", "1", "0.6", "0", "1e-8"});
         fails({"phase", "@ref.txt", "@times_garbled.txt", "0", "1e-6"});
         fails({"lock", "@times_garbled.txt", "@fb_lag.txt", "1e-6"});
         fails({"spur", "@times_garbled.txt", "50e6", "0", "1e-6"});
         fails({"power", "@nonfinite.txt", "2", "1.2", "0", "1e-8"});
     }},
    {"cli: too short, no edge, bad arguments fail, printing nothing", [] {
         fails({"spur", "@ref.txt", "50e6", "0", "30e-9"});
         fails({"lock", "@ref.txt", "@fb_lag.txt", "100e-9"});
         fails({"edges", "@two_vectors.txt", "1", "5"});
         fails({"edges", "@two_vectors.txt", "0", "0.6"});
         fails({"edges", "@two_vectors.txt", "1", "0.6", "up"});
         fails({"freq", "@two_vectors.txt", "1", "0.6x", "0", "1e-8"});
         fails({"power", "@current.txt", "1", "nan", "0", "1e-8"});
         fails({"lock", "@ref.txt", "@fb_lag.txt", "1e-6", "--window"});
         fails({"lock", "@ref.txt", "@fb_lag.txt", "1e-6", "--cycles", "21"});
         fails({"phase", "@ref.txt", "@fb_lag.txt", "0"});
         fails({"jitter", "@ref.txt"});
         fails({});
     }},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc > 1) cases = argv[1];
    int passed = 0, failed = 0;
    for (const auto& [name, body] : tests) {
        try {
            body();
            std::printf("PASS %s\n", name);
            ++passed;
        } catch (const Fail& f) {
            std::printf("FAIL %s: %s\n", name, f.why.c_str());
            ++failed;
        } catch (const std::exception& e) {
            std::printf("FAIL %s: unexpected error: %s\n", name, e.what());
            ++failed;
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
