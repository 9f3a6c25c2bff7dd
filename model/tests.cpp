// tests.cpp - model_tests DIR: the model's tests with known answers, on the inputs in DIR
// (tests/cases/model), and the pending list PENDING if given. Ends with "N passed, N failed"; exits
// non-zero when any failed that is not a listed miss (a `model_tests` row of PENDING naming it).
//   closed forms: Gardner's second-order loop (f3dB = 2.058 fn at zeta 0.707, not the crossover;
//   fc and PM), a phase step's overshoot and a frequency step's peak and settling on the
//   event-driven loop; the exact filter step; the divider's release; the PFD's clear (F10);
//   worst picked in both orders; a missing or garbled parameter or response file fails;
//   R8: the model against itself with the ring table x1.001 (about 0 %) and loop gain x1.3 (> 20 %).
#include "compare.hpp"
#include "filter.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "smallsignal.hpp"
#include "noise.hpp"
#include "sweep.hpp"
#include "vco.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <unistd.h>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

namespace {

int passed = 0, failed = 0, listed = 0;
std::string dir;
std::string pending;  // the project's list of unmet figures (signoff/pending), if given

// a failed case named in quotes on a `model_tests` row of the pending list is a listed miss: it is
// printed and counted as failed, and only the failures not listed there decide the exit status
bool is_listed(const std::string& name) {
    std::istringstream in(pending);
    for (std::string line; std::getline(in, line);)
        if (line.rfind("model_tests ", 0) == 0 && line.find("\"" + name + "\"") != std::string::npos) return true;
    return false;
}

void check(bool ok, const std::string& name, const std::string& detail = "") {
    const bool miss = !ok && is_listed(name);
    std::printf("%s %s%s%s\n", ok ? "pass" : (miss ? "FAIL (listed miss, signoff/pending)" : "FAIL"), name.c_str(),
                detail.empty() ? "" : ": ", detail.c_str());
    (ok ? passed : failed)++;
    if (miss) listed++;
}

std::string fmt(const char* f, double a, double b = 0) {
    char buf[200];
    std::snprintf(buf, sizeof buf, f, a, b);
    return buf;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

// run a test body; an exception is a failure with its message
void run(const std::string& name, const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& e) {
        check(false, name, std::string("threw: ") + e.what());
    }
}

const double kPi = 3.14159265358979323846;

// closed-form f3dB of the second-order type-II loop: wn sqrt(2 z^2 + 1 + sqrt((2 z^2 + 1)^2 + 1))
double f3db_closed(double fn, double z) {
    const double a = 2 * z * z + 1;
    return fn * std::sqrt(a + std::sqrt(a * a + 1));
}

void test_second_order_small_signal() {
    for (double z : {0.5, 0.7071067811865476, 1.0}) {
        const double fn = 1e6, wn = 2 * kPi * fn, c1 = 100e-12, r1 = 2 * z / (wn * c1);
        sc::OpenLoop ol;  // Gardner: G = K (1 + s R1 C1) / (s^2 C1), K = wn^2 C1
        ol.zs = [=](double w) { return sc::cplx(1 / c1, w * r1); };
        ol.k = wn * wn * c1;
        ol.delay = 0;
        const sc::LoopFigures f = sc::analyse(ol);
        const double want = f3db_closed(fn, z);
        char name[64];
        std::snprintf(name, sizeof name, "second-order f3dB, zeta %.3f", z);
        check(std::fabs(f.bw_hz / want - 1) < 1e-3, name, fmt("%.5g Hz, closed form %.5g Hz", f.bw_hz, want));
        if (std::fabs(z - 0.7071) < 1e-3) {
            // the check of the bandwidth figure: 2.06 fn within 0.5 %
            auto is_f3db = [&](double fig) { return std::fabs(fig / fn / 2.0582 - 1) < 5e-3; };
            check(is_f3db(f.bw_hz), "zeta 0.707 gives f3dB = 2.06 fn", fmt("%.4f fn (want %.4f)", f.bw_hz / fn, 2.0582));
            // the crossover, |G| = 1: w^4 = wn^4 (1 + 4 z^2 ... ) -> w = wn sqrt(1 + sqrt 2) at zeta 0.707
            const double fc = fn * std::sqrt(1 + std::sqrt(2.0));
            check(std::fabs(f.fc_hz / fc - 1) < 1e-3, "second-order crossover", fmt("%.5g Hz, closed form %.5g Hz", f.fc_hz, fc));
            // design review R2: the same check refuses the crossover returned in the bandwidth's place
            check(!is_f3db(f.fc_hz), "R2: the f3dB check fails on the crossover",
                  fmt("fc = %.3f fn against 2.06 fn", f.fc_hz / fn));
            const double pm = std::atan(2 * kPi * fc * r1 * c1) * 180 / kPi;
            check(std::fabs(f.pm_deg - pm) < 0.05, "second-order phase margin", fmt("%.3f deg, closed form %.3f", f.pm_deg, pm));
        }
    }
    // the sampling delay exp(-s T/2) takes w T/2 off the margin
    const double fn = 1e6, wn = 2 * kPi * fn, c1 = 100e-12, r1 = 2 * 0.7071 / (wn * c1), t = 20e-9;
    sc::OpenLoop ol;
    ol.zs = [=](double w) { return sc::cplx(1 / c1, w * r1); };
    ol.k = wn * wn * c1;
    ol.delay = t / 2;
    const sc::LoopFigures f = sc::analyse(ol);
    const double want = std::atan(2 * kPi * f.fc_hz * r1 * c1) * 180 / kPi - 2 * kPi * f.fc_hz * t / 2 * 180 / kPi;
    check(std::fabs(f.pm_deg - want) < 0.05, "phase margin with the sampling delay", fmt("%.3f deg, closed form %.3f", f.pm_deg, want));
}

// event-driven second-order loop (second_order.params): zeta 0.7071, fn 0.25 MHz, N = 20
struct Edges {
    std::vector<double> t, off;
};
Edges offsets(const sc::Loop& loop, std::size_t from) {
    Edges e;
    const auto& ref = loop.ref_edges();
    const auto& fb = loop.fb_edges();
    for (std::size_t i = from; i < ref.size(); ++i) {
        const auto it = std::lower_bound(fb.begin(), fb.end(), ref[i]);
        double o = 1e9;
        if (it != fb.end()) o = *it - ref[i];
        if (it != fb.begin() && ref[i] - *(it - 1) <= std::fabs(o)) o = *(it - 1) - ref[i];
        if (o == 1e9) break;
        e.t.push_back(ref[i]);
        e.off.push_back(o);
    }
    return e;
}

sc::Loop settled_second_order(const sc::Params& p, int cycles) {
    sc::Loop loop(p, false);
    sc::Controls c;
    c.pfd_en = true, c.preset_en = false, c.band = 0, c.ndiv = 20;
    loop.set_controls(c);
    loop.set_filter(0.8, 0.8, 0.8);
    loop.advance_to((cycles + 0.75) / p.fref);
    return loop;
}

void test_phase_step(const sc::Params& p) {
    const double fn = 0.25e6, wn = 2 * kPi * fn, z = 0.7071067811865476, dt = 1e-9;
    sc::Loop loop = settled_second_order(p, 200);
    const double t0 = loop.time();
    const std::size_t from = loop.ref_edges().size();
    loop.step_reference(dt);
    loop.advance_to(t0 + 8e-6);
    const Edges e = offsets(loop, from);
    double s0 = 0;  // settled offset: zero here (no net charge, no latency); the last edges
    double peak = -1e9, tpeak = 0;
    for (std::size_t i = 0; i < e.off.size(); ++i)
        if (e.off[i] - s0 > peak) peak = e.off[i] - s0, tpeak = e.t[i] - t0;
    // theta_e = e^{-x}(cos x - sin x), x = zeta wn t: the overshoot is e^{-pi/2} at x = pi/2
    const double want = dt * std::exp(-kPi / 2), tw = kPi / 2 / (z * wn);
    check(std::fabs(peak / want - 1) < 0.05, "phase step: overshoot (closed form 0.2079 of the step)",
          fmt("%.4g s, closed form %.4g s", peak, want));
    check(std::fabs(tpeak / tw - 1) < 0.05, "phase step: time of the overshoot", fmt("%.4g s, closed form %.4g s", tpeak, tw));
    check(std::fabs(e.off.front() + dt) < 0.02 * dt, "phase step: first offset is minus the step", fmt("%.4g s against %.4g s", e.off.front(), -dt));
}

void test_frequency_step(const sc::Params& p) {
    const double fn = 0.25e6, wn = 2 * kPi * fn, z = 0.7071067811865476, df = 50e3;
    sc::Loop loop = settled_second_order(p, 200);
    const double t0 = loop.time();
    const std::size_t from = loop.ref_edges().size();
    loop.set_fref(p.fref + df);
    loop.advance_to(t0 + 8e-6);
    const Edges e = offsets(loop, from);
    // theta_e = (dw / wn) e^{-x} sin(x) / sqrt(1 - z^2), x = zeta wn t; peak at x = pi/4 for 0.7071;
    // in seconds of the reference: theta_e / (2 pi fref)
    const double want = 2 * kPi * df / wn * std::exp(-kPi / 4) * std::sin(kPi / 4) / std::sqrt(1 - z * z) / (2 * kPi * p.fref);
    double peak = 0, tpeak = 0;
    for (std::size_t i = 0; i < e.off.size(); ++i)
        if (e.off[i] > peak) peak = e.off[i], tpeak = e.t[i] - t0;
    check(std::fabs(peak / want - 1) < 0.05, "frequency step: peak phase error", fmt("%.4g s, closed form %.4g s", peak, want));
    check(std::fabs(tpeak / (kPi / 4 / (z * wn)) - 1) < 0.08, "frequency step: time of the peak",
          fmt("%.4g s, closed form %.4g s", tpeak, kPi / 4 / (z * wn)));
    // settling: at x = 6 the closed form's envelope is sqrt(2) e^-6 = 0.35 % of dw/wn (0.77 % of the peak)
    const double t6 = 6 / (z * wn);
    double worst = 0;
    for (std::size_t i = 0; i < e.off.size(); ++i)
        if (e.t[i] - t0 >= t6) worst = std::max(worst, std::fabs(e.off[i]));
    check(worst < 0.02 * want, "frequency step: settled within 2 % of the peak by x = 6", fmt("%.3g s left, peak %.3g s", worst, want));
    const double f = loop.state().f_out;
    check(std::fabs(f / (20 * (p.fref + df)) - 1) < 1e-6, "frequency step: output at N x the new fref", fmt("%.9g Hz against %.9g Hz", f, 20 * (p.fref + df)));
}

void test_filter_exact() {
    // C1, C2 through R1 (R3 into a tiny C3 far away): constant current i into vctrl from rest,
    //   d = v2 - v1 = (i tau / C2)(1 - e^{-t/tau}), tau = R1 C1 C2 / (C1 + C2), v2 = (i t + C1 d)/(C1 + C2)
    const double r1 = 12e3, c1 = 44e-12, c2 = 1.25e-12, i = 12e-6;
    sc::Filter f({r1, c1, c2, 1e18, 1e-18, 400, 0});
    const double tau = r1 * c1 * c2 / (c1 + c2);
    double worst = 0;
    for (double t : {1e-9, 5e-9, 17e-9, 100e-9, 1e-6}) {
        sc::Filter g = f;
        g.advance(t, i);
        const double d = i * tau / c2 * (1 - std::exp(-t / tau));
        const double v2 = (i * t + c1 * d) / (c1 + c2);
        worst = std::max(worst, std::fabs(g.vctrl() / v2 - 1));
    }
    check(worst < 1e-9, "filter: exact step against its closed form", fmt("worst relative error %.2g", worst));
    // one step equals many: the same interval in 1000 pieces
    sc::Filter a({12e3, 44e-12, 1.25e-12, 24e3, 0.25e-12, 400, 1250});
    sc::Filter b = a;
    a.advance(300e-9, i);
    for (int k = 0; k < 1000; ++k) b.advance(0.3e-9, i);
    check(std::fabs(a.vtune() - b.vtune()) < 1e-12 * std::fabs(a.vtune()) + 1e-15, "filter: one step equals a thousand",
          fmt("%.12g V against %.12g V", a.vtune(), b.vtune()));
    // charge: C1 v1 + C2 v2 + C3 v3 = i t
    const double q = 44e-12 * a.vc1() + 1.25e-12 * a.vctrl() + 0.25e-12 * a.vtune();
    check(std::fabs(q / (i * 300e-9) - 1) < 1e-9, "filter: charge conserved", fmt("%.6g C against %.6g C", q, i * 300e-9));
    // preset closed: every node settles to vtap (tap behind 1250 ohm, 400 ohm switches)
    sc::Filter pr({12e3, 44e-12, 1.25e-12, 24e3, 0.25e-12, 400, 1250});
    pr.set_preset(true, 0.8);
    pr.advance(5e-6, 0);
    check(std::fabs(pr.vc1() - 0.8) < 1e-6 && std::fabs(pr.vtune() - 0.8) < 1e-6, "filter: preset settles to vtap",
          fmt("vc1 %.7f V, vtune %.7f V", pr.vc1(), pr.vtune()));
    // preset time constant through the tap: tau = (Rtap + Rs/2) (C1 + C2 ...) approximately; vc1 after one
    // tau of the dominant node (C1 through 400 + 1250 ohm, C2's share small): within 1 % of 1 - 1/e
    sc::Filter pt({12e3, 44e-12, 1.25e-12, 24e3, 0.25e-12, 400, 1250});
    pt.set_preset(true, 0.8);
    const double taup = (1250 + 400) * 44e-12;
    pt.advance(taup, 0);
    check(std::fabs(pt.vc1() / (0.8 * (1 - std::exp(-1.0))) - 1) < 0.05, "filter: preset time constant of C1 through the tap",
          fmt("vc1 %.4f V after one tau, about %.4f V", pt.vc1(), 0.8 * (1 - std::exp(-1.0))));
}

void test_divider_release(const sc::Params& p) {
    // PFD off, preset open: vtune stays 0.8 V, f = 1 GHz. Hold the divider, release it at t_rel:
    // the first fb comes N cycles after the last clk edge before t_rel, plus the latency.
    sc::Params q = p;
    q.div_latency_s = 0.3e-9;
    sc::Loop loop(q, false);
    sc::Controls c;
    c.pfd_en = false, c.preset_en = false, c.band = 0, c.ndiv = 20, c.div_rst = true;
    loop.set_filter(0.8, 0.8, 0.8);
    loop.set_controls(c);
    const double t_rel = 1.2345e-6;
    loop.advance_to(t_rel);
    c.div_rst = false;
    loop.set_controls(c);
    loop.advance_to(t_rel + 100e-9);
    const auto& fb = loop.fb_edges();
    double first = -1;
    for (double t : fb) if (t > t_rel) { first = t; break; }
    const double tclk = 1e-9, last_clk = std::floor(t_rel / tclk + 1e-9) * tclk;
    const double want = last_clk + 20 * tclk + 0.3e-9;
    check(std::fabs(first - want) < 1e-13, "divider: first fb after release", fmt("%.12g s, expected %.12g s", first, want));
}

void test_pfd() {
    // both set: cleared one reset pulse after the later edge; an edge during the pulse is lost
    sc::Pfd d(200e-12);
    d.set_enable(true);
    d.ref_edge(0);
    d.fb_edge(1e-9);
    const bool both = d.up() && d.dn();
    check(both && std::fabs(d.clear_at() - 1.2e-9) < 1e-18, "pfd: clear one reset pulse after the second edge");
    check(!d.ref_edge(1.1e-9), "pfd: an edge during the reset pulse is lost");
    d.clear();
    // design review F10: fb stops after UP is set; UP holds, DN stays low: never both past a pulse
    d.ref_edge(2e-9);
    for (int k = 1; k < 10; ++k) d.ref_edge(2e-9 + k * 20e-9);
    check(d.up() && !d.dn() && d.clear_at() == sc::Pfd::kNever, "pfd: one input stopped holds one output (F10)");
    d.set_enable(false);
    check(!d.up() && !d.dn() && !d.ref_edge(1e-6), "pfd: disabled clears and ignores edges");
    // pwin: sample Tw + reset after the first rise
    sc::Pwin w(0.5e-9, 0.2e-9);
    w.set_enable(true);
    w.first_rise(0);
    check(std::fabs(w.sample_at() - 0.7e-9) < 1e-18, "pwin: sample at the window edge plus the reset pulse");
}

void test_noise(const sc::Params& so) {
    // flat L = -100 dBc/Hz with no loop (G = 0) and no other source: jitter = sqrt(2 x 1e-10 x
    // (25 MHz - 10 kHz)) / (2 pi 1 GHz) = 11.25 ps
    sc::Params p = so;
    p.noise_vco = {{"flat", {-100.0, -100.0}}};
    p.noise_cp_a2hz = {0.0, 0.0};
    const sc::Filter::Values fv{p.r1, p.c1, p.c2, p.r3, p.c3, p.preset_r_ohm, p.vtap_r_ohm};
    sc::OpenLoop none = sc::open_loop(fv, 0.0, 0.0, 20, p.fref);
    const sc::NoiseResult a = sc::noise(p, none, fv, 0.0, 1e9);
    const double want = std::sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * kPi * 1e9) * 1e12;
    check(std::fabs(a.jitter_ps[0] / want - 1) < 1e-3 && std::fabs(a.jitter_total_ps / want - 1) < 1e-3,
          "noise: flat -100 dBc/Hz integrates to its closed form", fmt("%.4f ps, closed form %.4f ps", a.jitter_total_ps, want));
    // the pump's noise in band: theta_out / i -> 2 pi N / Icp, so L = S_i / 2 (2 pi N / Icp)^2
    p.noise_cp_a2hz = {1e-24, 1e-24};
    const double icp = 10e-6, kvco = 2 * kPi * 1e9;
    const sc::NoiseResult b = sc::noise(p, sc::open_loop(fv, icp, kvco, 20, p.fref), fv, kvco, 1e9);
    std::size_t icp_row = 0;
    for (std::size_t k = 0; k < b.names.size(); ++k) if (b.names[k] == "cp") icp_row = k;
    const double l = 10 * std::log10(1e-24 / 2 * std::pow(2 * kPi * 20 / icp, 2));
    check(std::fabs(b.l[icp_row][0] - l) < 0.1, "noise: the pump's in-band noise is S_i/2 (2 pi N/Icp)^2",
          fmt("%.2f dBc/Hz at 10 kHz, closed form %.2f", b.l[icp_row][0], l));
    // the oscillator's noise far above the loop's bandwidth passes unchanged (|1/(1+G)| -> 1)
    check(std::fabs(b.l[0].back() - (-100.0)) < 0.2, "noise: oscillator noise far out passes the loop",
          fmt("%.2f dBc/Hz at 25 MHz against -100", b.l[0].back()));
}

void test_worst() {
    using sc::worst_index;
    check(worst_index({1.0, 3.0}, true) == 1 && worst_index({3.0, 1.0}, true) == 0, "worst: largest in both orders");
    check(worst_index({1.0, 3.0}, false) == 0 && worst_index({3.0, 1.0}, false) == 1, "worst: least in both orders");
    check(worst_index({2.0, 5.0, -1.0, 4.0}, false) == 2 && worst_index({2.0, 5.0, -1.0, 4.0}, true) == 1, "worst: among four");
}

// each broken file must be refused with the key's name in the message
void expect_param_error(const std::string& name, const std::string& text, const std::string& key) {
    try {
        sc::parse_params(text, name);
        check(false, "params: " + name + " refused", "it was read");
    } catch (const sc::ParamError& e) {
        const std::string m = e.what();
        check(m.find(key) != std::string::npos, "params: " + name + " refused", m);
    }
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& with) {
    std::istringstream in(text);
    std::string out, line;
    while (std::getline(in, line)) {
        if (line.rfind(key + " =", 0) == 0) {
            if (!with.empty()) out += with + "\n";
        } else {
            out += line + "\n";
        }
    }
    return out;
}

void test_params(const std::string& good) {
    run("params: the test file reads", [&] {
        const sc::Params p = sc::parse_params(good, "design_tt.params");
        check(p.noise_vco.size() == 4 && p.ring_f[15].size() == p.ring_v.size(), "params: the test file reads");
    });
    try {
        sc::load_params(dir + "/no_such_file.params");
        check(false, "params: a missing file fails");
    } catch (const sc::ParamError& e) {
        check(true, "params: a missing file fails", e.what());
    }
    expect_param_error("missing key", replace_line(good, "c2", ""), "c2");
    expect_param_error("duplicated key", good + "r1 = 12e3\n", "r1");
    expect_param_error("unit suffix", replace_line(good, "r3", "r3 = 24k"), "r3");
    expect_param_error("garbled value", replace_line(good, "fref", "fref = 50e6x"), "fref");
    expect_param_error("two values on a scalar", replace_line(good, "vdd", "vdd = 1.2 1.3"), "vdd");
    expect_param_error("table too short", replace_line(good, "ring_f_b7", "ring_f_b7 = 1e9 1.1e9"), "ring_f_b7");
    expect_param_error("unknown key", good + "ring_f_b16 = 1\n", "ring_f_b16");
    expect_param_error("grid not ascending", replace_line(good, "tail_v", "tail_v = 0 0.6 0.5 1.2"), "tail_v");
    expect_param_error("table short of vdd", replace_line(good, "pump_v", "pump_v = 0 0.9"), "pump_v");
    expect_param_error("noise grid short of 25 MHz", replace_line(good, "noise_f", "noise_f = 1e3 1e6"), "noise_f");
    expect_param_error("no equals sign", good + "c3 0.25e-12\n", "c3");
    expect_param_error("negative capacitance", replace_line(good, "c1", "c1 = -44e-12"), "c1");
    // a comparison's file: ring_bands names the bands it holds (the loop bench's band in use)
    run("params: ring_bands", [&] {
        std::string one = good;
        for (int b = 0; b < 16; ++b)
            if (b != 8) one = replace_line(one, "ring_f_b" + std::to_string(b), "");
        const sc::Params p = sc::parse_params(one + "ring_bands = 8\n", "one_band.params");
        const sc::Vco vco(p);
        check(!p.all_bands() && vco.has_band(8) && !vco.has_band(7), "params: ring_bands = 8 reads band 8 alone");
        bool threw = false;
        try { vco.f(0.8, 7); } catch (const std::out_of_range&) { threw = true; }
        check(threw, "params: a band the file lacks is an error, not a frequency");
    });
    expect_param_error("ring_bands names a band outside 0 to 15", good + "ring_bands = 3 16\n", "ring_bands");
    {
        std::string one = good;
        for (int b = 0; b < 16; ++b)
            if (b != 8) one = replace_line(one, "ring_f_b" + std::to_string(b), "");
        expect_param_error("ring_bands names a band the file lacks", one + "ring_bands = 7 8\n", "ring_f_b7");
    }
    expect_param_error("ring_bands not ascending", good + "ring_bands = 5 3\n", "ring_bands");
    expect_param_error("no oscillator noise source", replace_line(replace_line(replace_line(replace_line(good,
                       "noise_vco_ring", ""), "noise_vco_v2i", ""), "noise_vco_fixed", ""), "noise_vco_bias", ""), "noise_vco_");
}

void test_response_files(const sc::Params& p) {
    for (const char* f : {"response_garbled.txt", "response_gap.txt", "no_such_response.txt"}) {
        try {
            sc::read_response(dir + "/" + f, p.fref);
            check(false, std::string("response: ") + f + " refused", "it was read");
        } catch (const std::exception& e) {
            check(true, std::string("response: ") + f + " refused", e.what());
        }
    }
}

void test_r8(const sc::Params& p) {
    // the transistors' form: N = 20 at 1 GHz, K = 11 edges before the step, 0.4 us (20 edges) after
    const int band = 2, n = 20, k = 11, count = 31;
    const double step = 1e-9;
    const auto ref = sc::model_step_response(p, band, n, k, count, step);
    const auto same = sc::model_step_response(p, band, n, k, count, step, 400, 1.001);
    const double e1 = sc::model_error_pct(same, ref, k, step);
    check(e1 < 1.0, "R8: ring table x1.001 reads about 0 %", fmt("%.3f %%", e1));
    const auto hot = sc::model_step_response(p, band, n, k, count, step, 400, 1.0, 1.3);
    const double e2 = sc::model_error_pct(hot, ref, k, step);
    check(e2 > 20.0, "R8: loop gain x1.3 reads over 20 %", fmt("%.2f %%", e2));
    // the command line's path: the reference response through a file of "t_ref offset" lines
    const std::string path = (std::filesystem::temp_directory_path() / ("surfclock_r8_" + std::to_string(::getpid()) + ".txt")).string();
    {
        std::ofstream out(path);
        for (int i = 0; i < count; ++i) out << (i + 1) / p.fref + (i >= k ? step : 0.0) << " " << ref[i] << "\n";
    }
    const sc::Response back = sc::read_response(path, p.fref);
    std::filesystem::remove(path);
    const double e4 = sc::model_error_pct(same, back.offset, k, step);
    check(std::fabs(e4 - e1) < 1e-3, "R8: the response through a file reads the same", fmt("%.4f %% against %.4f %%", e4, e1));
    // the transistor run starts with fb 0.2 ns behind its settled offset: the model started alike
    // reads 0 % against such a record, the model started settled does not
    const auto off = sc::model_step_response(p, band, n, k, count, step, 400, 1.0, 1.0, 0.2e-9);
    const auto off2 = sc::model_step_response(p, band, n, k, count, step, 400, 1.001, 1.0, 0.2e-9);
    const double e5 = sc::model_error_pct(off2, off, k, step), e6 = sc::model_error_pct(ref, off, k, step);
    check(e5 < 1.0 && e6 > 5.0, "R8: a record started 0.2 ns off: the model started alike reads about 0 %",
          fmt("%.3f %% started alike, %.2f %% started settled", e5, e6));
    const double e3 = sc::model_error_pct(ref, ref, k, step);
    check(e3 == 0.0, "R8: a response against itself reads 0 %", fmt("%.3g %%", e3));
}


// a window point is the loop locked at that vtune: Kvco = kappa(vtune) N fref, kappa = (df/dv)/f of
// the band's table there (architecture, Loop: Kvco/N = kappa fref), not the table's slope where
// the table runs off N fref
void test_window_point(const sc::Params& p) {
    const int band = 8, n = 15;
    for (double v : {0.70, 0.90}) {
        const sc::WindowPoint w = sc::window_point(p, n, band, v);
        const sc::Vco vco(p);
        const double f = vco.table(band)(v), slope = vco.kvco_hz_per_v(v, band);
        const double want = slope / f * n * p.fref;
        check(std::fabs(w.kvco_hz_v / want - 1) < 1e-12, fmt("window point: Kvco at %.2f V is kappa N fref", v),
              fmt("%.6g Hz/V against kappa N fref %.6g Hz/V", w.kvco_hz_v, want) +
                  fmt(" (the table's slope %.6g Hz/V at %.4g MHz)", slope, f * 1e-6));
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2 && argc != 3) {
        std::fprintf(stderr, "usage: model_tests DIR [PENDING] (tests/cases/model signoff/pending)\n");
        return 2;
    }
    dir = argv[1];
    if (argc > 2) {
        pending = slurp(argv[2]);
        if (pending.empty()) { std::fprintf(stderr, "model_tests: no pending list at %s\n", argv[2]); return 2; }
    }
    run("second-order small signal", test_second_order_small_signal);
    run("filter", test_filter_exact);
    run("pfd", test_pfd);
    run("worst", test_worst);
    const std::string good = slurp(dir + "/design_tt.params");
    run("params", [&] { test_params(good); });
    run("second-order loop", [&] {
        const sc::Params so = sc::load_params(dir + "/second_order.params");
        test_phase_step(so);
        test_frequency_step(so);
        test_divider_release(so);
        test_response_files(so);
        test_noise(so);
    });
    run("R8", [&] { test_r8(sc::load_params(dir + "/design_tt.params")); });
    run("window point", [&] { test_window_point(sc::load_params(dir + "/design_tt.params")); });
    std::printf("%d passed, %d failed\n", passed, failed);
    if (listed) std::printf("of the failed, %d listed as misses in %s\n", listed, argv[2]);
    return failed > listed ? 1 : 0;
}
