// cli.cpp - the pllmeas command line. Figures print as `name = number`, one a line,
// only after the whole measurement has succeeded; on any error the message goes
// to stderr, nothing goes to stdout, and the status is non-zero.
#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ostream>

namespace meas {
namespace {

const char* const usage =
    "usage: pllmeas edges FILE COL THRESH [rise|fall]\n"
    "       pllmeas freq  FILE COL THRESH T0 T1\n"
    "       pllmeas phase REF FB T0 T1 [--list]\n"
    "       pllmeas lock  REF FB T1 [--cycles 20] [--window 0.3e-9] [--drift 5e-12]\n"
    "       pllmeas spur  EDGES FREF T0 T1\n"
    "       pllmeas power FILE COL VDD T0 T1\n"
    "FILE: ngspice wrdata text (t v pairs); COL: 1-based vector index;\n"
    "REF, FB, EDGES: edge-time files, one time (s) a line; times in s.\n";

struct Usage : Error {
    using Error::Error;
};

double number(const std::string& s, const char* what) {
    char* end = nullptr;
    const double x = std::strtod(s.c_str(), &end);
    if (s.empty() || *end != '\0' || !std::isfinite(x))
        throw Usage(std::string(what) + ": not a finite number: '" + s + "'");
    return x;
}

int column(const std::string& s) {
    char* end = nullptr;
    const long c = std::strtol(s.c_str(), &end, 10);
    if (s.empty() || *end != '\0' || c < 1 || c > 100000)
        throw Usage("COL: not a vector index >= 1: '" + s + "'");
    return static_cast<int>(c);
}

std::string fmt(const char* f, double x) {
    char buf[64];
    std::snprintf(buf, sizeof buf, f, x);
    return buf;
}

std::string figure(const char* name, double x) {
    if (!std::isfinite(x)) throw Error(std::string(name) + ": non-finite result");
    return std::string(name) + " = " + fmt("%.9g", x) + "\n";
}

void need(const std::vector<std::string>& a, std::size_t lo, std::size_t hi) {
    if (a.size() < lo || a.size() > hi) throw Usage("wrong number of arguments for " + a[0]);
}

std::string run(const std::vector<std::string>& a) {
    const std::string& cmd = a[0];
    std::string out;
    if (cmd == "edges") {
        need(a, 4, 5);
        Dir dir = Dir::rise;
        if (a.size() == 5) {
            if (a[4] == "fall") dir = Dir::fall;
            else if (a[4] != "rise") throw Usage("edges: direction must be rise or fall");
        }
        const auto e = edges(read_wrdata(a[1], column(a[2])), number(a[3], "THRESH"), dir);
        if (e.empty()) throw Error("edges: no edge crosses THRESH");
        for (double t : e) out += fmt("%.12e", t) + "\n";
    } else if (cmd == "freq") {
        need(a, 6, 6);
        const auto f = frequency(read_wrdata(a[1], column(a[2])), number(a[3], "THRESH"),
                                 number(a[4], "T0"), number(a[5], "T1"));
        out += figure("freq_mhz", f.hz / 1e6);
        out += figure("period_ps", f.period * 1e12);
    } else if (cmd == "phase") {
        std::vector<std::string> p;
        bool list = false;
        for (const auto& s : a) {
            if (s == "--list") list = true;
            else p.push_back(s);
        }
        need(p, 5, 5);
        const double t0 = number(p[3], "T0"), t1 = number(p[4], "T1");
        const auto pairs = pair_edges(read_times(p[1]), read_times(p[2]), t0, t1);
        if (list)
            for (const auto& q : pairs) out += fmt("%.12e", q.t_ref) + " " + fmt("%.6e", q.offset) + "\n";
        else
            out += figure("mean_offset_ps", mean_offset(pairs) * 1e12);
    } else if (cmd == "lock") {
        std::vector<std::string> p;
        LockRule rule;
        for (std::size_t k = 0; k < a.size(); ++k) {
            const std::string& s = a[k];
            if (s.rfind("--", 0) != 0) {
                p.push_back(s);
                continue;
            }
            if (k + 1 >= a.size()) throw Usage(s + ": missing value");
            const std::string& v = a[++k];
            if (s == "--cycles") {
                char* end = nullptr;
                const long c = std::strtol(v.c_str(), &end, 10);
                if (v.empty() || *end != '\0' || c < 2 || c > 1000000) throw Usage("--cycles: '" + v + "'");
                rule.cycles = static_cast<int>(c);
            } else if (s == "--window") {
                rule.window = number(v, "--window");
            } else if (s == "--drift") {
                rule.drift = number(v, "--drift");
            } else {
                throw Usage("lock: unknown option " + s);
            }
        }
        need(p, 4, 4);
        const auto l = lock(read_times(p[1]), read_times(p[2]), number(p[3], "T1"), rule);
        out += figure("locked", l.locked ? 1 : 0);
        out += figure("static_phase_error_ps", std::fabs(l.mean_offset) * 1e12);
        out += figure("mean_offset_ps", l.mean_offset * 1e12);
        out += figure("offset_drift_ps", std::fabs(l.drift) * 1e12);
    } else if (cmd == "spur") {
        need(a, 5, 5);
        const auto s = ref_spur(read_times(a[1]), number(a[2], "FREF"), number(a[3], "T0"),
                                number(a[4], "T1"));
        out += figure("ref_spur_dbc", s.dbc);
        out += figure("pm_amplitude_ps", s.amplitude * 1e12);
    } else if (cmd == "power") {
        need(a, 6, 6);
        const double p = power(read_wrdata(a[1], column(a[2])), number(a[3], "VDD"),
                               number(a[4], "T0"), number(a[5], "T1"));
        out += figure("power_mw", p * 1e3);
    } else {
        throw Usage("unknown subcommand '" + cmd + "'");
    }
    return out;
}

}  // namespace

int pllmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << usage;
        return 2;
    }
    try {
        out << run(args);
        return 0;
    } catch (const Usage& e) {
        err << "pllmeas: " << e.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& e) {  // meas::Error and anything the library throws
        err << "pllmeas: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace meas
