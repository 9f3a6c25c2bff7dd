// main.cpp - surfclock_model, the loop model's command line (model/README.md):
//   sweep   PARAMS                    the model's rows at the corner, `name = number` a line
//   compare PARAMS RESPONSE --band B --n N --step-edge K [--step-ns S] [--start-offset-ns X]
//   noise   PARAMS [--band B --vtune V]   output phase noise by source, closed loop, and jitter
//   run     PARAMS --n N [--until-us T] [--trace FILE] [--ring-from PARAMS2 --ring-at-us T2]
//                                     one start-up from reset (the ring's tables from PARAMS2 from T2 on)
// Exit status 0 when every figure was computed (a loop that does not lock is a figure: lock_us =
// 1e3 with a message); 1 on any failure to compute (a bad parameter file, no crossover, ...);
// 2 on a usage error.
#include "compare.hpp"
#include "lock.hpp"
#include "params.hpp"
#include "sweep.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

namespace {

constexpr double kRunUs = 30;  // a start-up run's length: twice the lock row's 15 us

struct Usage : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void usage() {
    std::cerr << "usage: surfclock_model sweep PARAMS [--until-us T]\n"
                 "       surfclock_model compare PARAMS RESPONSE --band B --n N --step-edge K [--step-ns S] [--start-offset-ns X]\n"
                 "       surfclock_model noise PARAMS [--band B --vtune V]\n"
                 "       surfclock_model run PARAMS --n N [--until-us T] [--trace FILE] [--ring-from PARAMS2 --ring-at-us T2]\n";
}

// --key value options after the positional arguments
std::map<std::string, std::string> options(int argc, char** argv, int from) {
    std::map<std::string, std::string> o;
    for (int i = from; i < argc; ++i) {
        const std::string k = argv[i];
        if (k.rfind("--", 0) != 0 || i + 1 >= argc) throw Usage("expected --option value at '" + k + "'");
        o[k.substr(2)] = argv[++i];
    }
    return o;
}

double number(const std::map<std::string, std::string>& o, const std::string& k, double dflt, bool required) {
    const auto it = o.find(k);
    if (it == o.end()) {
        if (required) throw Usage("--" + k + " is required");
        return dflt;
    }
    char* end = nullptr;
    const double v = std::strtod(it->second.c_str(), &end);
    if (*end || it->second.empty()) throw Usage("--" + k + ": not a number: " + it->second);
    return v;
}

void check_keys(const std::map<std::string, std::string>& o, std::initializer_list<const char*> allowed) {
    for (const auto& kv : o) {
        bool ok = false;
        for (const char* a : allowed) ok = ok || kv.first == a;
        if (!ok) throw Usage("unknown option --" + kv.first);
    }
}

void fig(const std::string& name, double v) { std::printf("%s = %.6g\n", name.c_str(), v); }

std::string nn(int n) { return (n < 10 ? "n0" : "n") + std::to_string(n); }

// the sweep, the noise and a run start from reset: the logic's search may try any band
sc::Params all_bands(sc::Params p) {
    if (!p.all_bands())
        throw std::runtime_error(p.source + ": ring_bands holds " + std::to_string(p.ring_bands.size()) +
                                 " bands; this command needs all sixteen (a band search may try any)");
    return p;
}

int do_sweep(const sc::Params& p, double until_us) {
    const sc::SweepResult r = sc::sweep(p, until_us * 1e-6);
    std::printf("# surfclock_model sweep of %s: model (event-driven loop with the Verilated logic; "
                "small-signal G(s) with the sampling delay)\n", p.source.c_str());
    std::printf("# band: the one the logic's search picks on the model from the preset, for each N\n");
    std::vector<double> fc, bw, pm, lock_us, vt;
    for (const auto& w : r.points) fc.push_back(w.fig.fc_hz), bw.push_back(w.fig.bw_hz), pm.push_back(w.fig.pm_deg);
    for (const auto& l : r.lock) lock_us.push_back(l.lock_us), vt.push_back(l.vtune_v);
    using sc::worst_index;
    fig("fc_min_mhz", fc[worst_index(fc, false)] * 1e-6);
    fig("fc_max_mhz", fc[worst_index(fc, true)] * 1e-6);
    fig("bw_min_mhz", bw[worst_index(bw, false)] * 1e-6);
    fig("bw_max_mhz", bw[worst_index(bw, true)] * 1e-6);
    fig("pm_min_deg", pm[worst_index(pm, false)]);
    fig("lock_us", lock_us[worst_index(lock_us, true)]);
    fig("vtune_lock_min_v", vt[worst_index(vt, false)]);
    fig("vtune_lock_max_v", vt[worst_index(vt, true)]);
    std::printf("# jitter: an estimate from simulated sensitivities and device noise (ring ISF, .noise), "
                "N = 20, band %d, vtune %.4f V, 10 kHz to 25 MHz\n", r.jitter_band, r.jitter_vtune);
    fig("jitter_ps", r.noise.jitter_total_ps);
    for (std::size_t s = 0; s < r.noise.names.size(); ++s) fig("jitter_ps_" + r.noise.names[s], r.noise.jitter_ps[s]);
    for (std::size_t i = 0; i < r.n.size(); ++i) {
        const std::string s = nn(r.n[i]);
        const sc::LockResult& l = r.lock[i];
        if (!l.why.empty()) std::printf("# N = %d: %s\n", r.n[i], l.why.c_str());
        fig("band_" + s, l.band);
        fig("lock_us_" + s, l.lock_us);
        fig("vtune_lock_v_" + s, l.vtune_v);
        double bmin = 1e300, pmin = 1e300, fmin = 1e300;
        for (const auto& w : r.points)
            if (w.n == r.n[i]) {
                bmin = std::min(bmin, w.fig.bw_hz), pmin = std::min(pmin, w.fig.pm_deg), fmin = std::min(fmin, w.fig.fc_hz);
                const std::string v = "_v0" + std::to_string(static_cast<int>(w.vtune * 1000 + 0.5));
                fig("bw_mhz_" + s + v, w.fig.bw_hz * 1e-6);
                fig("pm_deg_" + s + v, w.fig.pm_deg);
                fig("fc_mhz_" + s + v, w.fig.fc_hz * 1e-6);
                fig("icp_ua_" + s + v, w.icp * 1e6);
                fig("kvco_mhz_v_" + s + v, w.kvco_hz_v * 1e-6);
                fig("kappa_per_v_" + s + v, w.kappa_per_v);
            }
        fig("bw_mhz_" + s, bmin * 1e-6);
        fig("pm_deg_" + s, pmin);
    }
    return 0;
}

int do_compare(const sc::Params& p, const std::string& resp, const std::map<std::string, std::string>& o) {
    const int band = static_cast<int>(number(o, "band", 0, true));
    const int n = static_cast<int>(number(o, "n", 20, true));
    const int k = static_cast<int>(number(o, "step-edge", 0, true));
    const double step = number(o, "step-ns", 1.0, false) * 1e-9;
    const double start = number(o, "start-offset-ns", 0.0, false) * 1e-9;
    if (band < 0 || band >= sc::kBands) throw Usage("--band outside 0 to 15");
    const sc::Response r = sc::read_response(resp, p.fref);
    if (k < 1 || static_cast<std::size_t>(k) >= r.offset.size())
        throw Usage("--step-edge outside 1 to " + std::to_string(r.offset.size() - 1));
    const auto m = sc::model_step_response(p, band, n, k, static_cast<int>(r.offset.size()), step, 400, 1.0, 1.0, start);
    std::printf("# model against %s: %zu edges, step at edge %d (0-based), band %d, N = %d, step %.3g ns, "
                "start %.3g ns behind the settled offset\n", resp.c_str(), r.offset.size(), k, band, n, step * 1e9, start * 1e9);
    fig("model_error_pct", sc::model_error_pct(m, r.offset, k, step));
    return 0;
}

int do_noise(const sc::Params& p, const std::map<std::string, std::string>& o) {
    int band;
    double v;
    if (o.count("band") || o.count("vtune")) {
        band = static_cast<int>(number(o, "band", 0, true));
        v = number(o, "vtune", 0.8, true);
    } else {
        const sc::LockResult l = sc::run_lock(p, 20, kRunUs * 1e-6);
        if (!l.why.empty()) std::printf("# N = 20: %s\n", l.why.c_str());
        band = l.band, v = l.vtune_v;
    }
    const sc::NoiseResult r = sc::noise_at(p, band, v);
    std::printf("# output phase noise, closed loop, dBc/Hz, N = 20 (%.4g GHz), band %d, vtune %.4f V: an estimate from "
                "simulated sensitivities and device noise (ring ISF, .noise), model\n", r.f0 * 1e-9, band, v);
    std::printf("# f_hz total");
    for (const auto& s : r.names) std::printf(" %s", s.c_str());
    std::printf("\n");
    for (std::size_t k = 0; k < r.f.size(); k += 20) {  // 10 a decade
        std::printf("%.6g %.2f", r.f[k], r.total[k]);
        for (std::size_t s = 0; s < r.names.size(); ++s) std::printf(" %.2f", r.l[s][k]);
        std::printf("\n");
    }
    fig("jitter_ps", r.jitter_total_ps);
    for (std::size_t s = 0; s < r.names.size(); ++s) fig("jitter_ps_" + r.names[s], r.jitter_ps[s]);
    return 0;
}

int do_run(const sc::Params& p, const std::map<std::string, std::string>& o) {
    const int n = static_cast<int>(number(o, "n", 20, true));
    if (n < 10 || n > 20) throw Usage("--n outside 10 to 20");
    const double until = number(o, "until-us", kRunUs, false);
    std::vector<sc::TracePoint> tr;
    sc::Params moved;
    const bool move = o.count("ring-from") > 0;
    if (move) moved = all_bands(sc::load_params(o.at("ring-from")));
    const double at = number(o, "ring-at-us", 0, move) * 1e-6;
    const sc::LockResult l = sc::run_lock(p, n, until * 1e-6, o.count("trace") ? &tr : nullptr, move ? &moved : nullptr, at);
    if (move) std::printf("# ring and tail tables from %s at %.3g us\n", moved.source.c_str(), at * 1e6);
    if (o.count("trace")) {
        std::ofstream out(o.at("trace"));
        if (!out) throw std::runtime_error(o.at("trace") + ": cannot write the trace");
        out << "# surfclock_model run " << p.source << " --n " << n << ": model with the Verilated logic; one line a "
               "reference edge, after the logic has taken it (pins, then flops of the sequencer and the search)\n";
        out << "# t_s vtune_v vctrl_v f_out_hz lock band pd pfd_en preset_en div_rst out_en bypass lol cal_done cal_fail "
               "ndiv rst_n rst_ref_n seq_state search_phase search_step search_count search_rpt\n";
        char buf[256];
        for (const auto& t : tr) {
            const sc::LogicOut& o = t.pins;
            const sc::LogicProbe& q = t.probe;
            std::snprintf(buf, sizeof buf, "%.9e %.6f %.6f %.6e %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                          t.t, t.vtune, t.vctrl, t.f_out, t.lock ? 1 : 0, t.band, o.pd, o.pfd_en, o.preset_en, o.div_rst,
                          o.out_en, o.bypass, o.lol, o.cal_done, o.cal_fail, o.ndiv, q.rst_n, q.rst_ref_n, q.seq_state,
                          q.search_phase, q.search_step, q.search_count, q.search_rpt);
            out << buf;
        }
        if (!out) throw std::runtime_error(o.at("trace") + ": write failed");
    }
    if (!l.why.empty()) std::printf("# N = %d: %s\n", n, l.why.c_str());
    fig("lock_us", l.lock_us);
    fig("band", l.band);
    fig("vtune_lock_v", l.vtune_v);
    fig("cal_fail", l.cal_fail ? 1 : 0);
    fig("lol", l.lol ? 1 : 0);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 3) throw Usage("a command and a parameter file are needed");
        const std::string cmd = argv[1];
        if (cmd == "compare") {
            if (argc < 4) throw Usage("compare needs PARAMS and RESPONSE");
            const auto o = options(argc, argv, 4);
            check_keys(o, {"band", "n", "step-edge", "step-ns", "start-offset-ns"});
            return do_compare(sc::load_params(argv[2], false), argv[3], o);
        }
        const auto o = options(argc, argv, 3);
        if (cmd == "sweep") {
            check_keys(o, {"until-us"});
            return do_sweep(all_bands(sc::load_params(argv[2])), number(o, "until-us", kRunUs, false));
        }
        if (cmd == "noise") {
            check_keys(o, {"band", "vtune"});
            return do_noise(all_bands(sc::load_params(argv[2])), o);
        }
        if (cmd == "run") {
            check_keys(o, {"n", "until-us", "trace", "ring-from", "ring-at-us"});
            return do_run(all_bands(sc::load_params(argv[2])), o);
        }
        throw Usage("unknown command " + cmd);
    } catch (const Usage& e) {
        std::cerr << "surfclock_model: " << e.what() << "\n";
        usage();
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "surfclock_model: " << e.what() << "\n";
        return 1;
    }
}
