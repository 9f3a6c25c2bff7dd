// params.cpp - reading the parameter file (model/params.md): `name = v1 v2 ...` a line, `#`
// comments, SI units. Every check names the file, the line and the key.
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace sc {
namespace {

struct Entry {
    std::vector<double> v;
    int line = 0;
};

bool valid_name(const std::string& s) {
    if (s.empty()) return false;
    for (char c : s)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
    return true;
}

std::string trim(const std::string& s) {
    const auto a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    const auto b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

class Reader {
public:
    Reader(const std::string& text, const std::string& name) : name_(name) {
        std::istringstream in(text);
        std::string raw;
        int ln = 0;
        while (std::getline(in, raw)) {
            ++ln;
            const auto hash = raw.find('#');
            const std::string s = trim(hash == std::string::npos ? raw : raw.substr(0, hash));
            if (s.empty()) continue;
            const auto eq = s.find('=');
            if (eq == std::string::npos) fail(ln, trim(s), "no '=' on the line");
            const std::string key = trim(s.substr(0, eq));
            if (!valid_name(key)) fail(ln, key, "not a key name (lower case, digits, '_')");
            if (map_.count(key))
                fail(ln, key, "given twice (first on line " + std::to_string(map_[key].line) + ")");
            Entry e;
            e.line = ln;
            std::istringstream vs(s.substr(eq + 1));
            std::string tok;
            while (vs >> tok) {
                errno = 0;
                char* end = nullptr;
                const double d = std::strtod(tok.c_str(), &end);
                if (end == tok.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(d))
                    fail(ln, key, "value '" + tok + "' is not a plain number");
                e.v.push_back(d);
            }
            if (e.v.empty()) fail(ln, key, "no value");
            map_[key] = e;
        }
    }

    [[noreturn]] void fail(int line, const std::string& key, const std::string& what) const {
        throw ParamError(name_ + ":" + std::to_string(line) + ": " + key + ": " + what);
    }
    [[noreturn]] void fail_missing(const std::string& key) const {
        throw ParamError(name_ + ": " + key + ": missing");
    }

    const Entry& get(const std::string& key) {
        auto it = map_.find(key);
        if (it == map_.end()) fail_missing(key);
        used_.insert(key);
        return it->second;
    }
    double scalar(const std::string& key, bool positive, bool nonneg = false) {
        const Entry& e = get(key);
        if (e.v.size() != 1) fail(e.line, key, "one value expected, " + std::to_string(e.v.size()) + " given");
        if (positive && !(e.v[0] > 0)) fail(e.line, key, "must be > 0");
        if (nonneg && !(e.v[0] >= 0)) fail(e.line, key, "must be >= 0");
        return e.v[0];
    }
    std::vector<double> table(const std::string& key, std::size_t n, bool positive, bool nonneg) {
        const Entry& e = get(key);
        if (e.v.size() != n)
            fail(e.line, key, std::to_string(e.v.size()) + " values, its grid has " + std::to_string(n));
        for (double d : e.v) {
            if (positive && !(d > 0)) fail(e.line, key, "every value must be > 0");
            if (nonneg && !(d >= 0)) fail(e.line, key, "every value must be >= 0");
        }
        return e.v;
    }
    // a grid: strictly ascending, at least 2 points, spanning [lo, hi] within tol
    std::vector<double> grid(const std::string& key, double lo, double hi, double tol) {
        const Entry& e = get(key);
        if (e.v.size() < 2) fail(e.line, key, "a grid needs at least 2 points");
        for (std::size_t i = 1; i < e.v.size(); ++i)
            if (!(e.v[i] > e.v[i - 1])) fail(e.line, key, "grid not strictly ascending at point " + std::to_string(i));
        if (e.v.front() > lo + tol || e.v.back() < hi - tol) {
            std::ostringstream m;
            m << "grid " << e.v.front() << " to " << e.v.back() << " does not span " << lo << " to " << hi;
            fail(e.line, key, m.str());
        }
        return e.v;
    }
    std::vector<std::string> keys_with_prefix(const std::string& p) const {
        std::vector<std::string> out;
        for (const auto& kv : map_)
            if (kv.first.compare(0, p.size(), p) == 0 && kv.first.size() > p.size()) out.push_back(kv.first);
        return out;
    }
    void check_all_used() const {
        for (const auto& kv : map_)
            if (!used_.count(kv.first)) fail(kv.second.line, kv.first, "unknown key (model/params.md lists the keys)");
    }
    int line_of(const std::string& key) const { return map_.at(key).line; }
    bool has(const std::string& key) const { return map_.count(key) != 0; }
    std::size_t size_of(const std::string& key) const { return map_.at(key).v.size(); }

private:
    std::string name_;
    std::map<std::string, Entry> map_;
    std::set<std::string> used_;
};

}  // namespace

Params parse_params(const std::string& text, const std::string& name, bool noise) {
    Reader r(text, name);
    Params p;
    p.source = name;
    p.vdd = r.scalar("vdd", true);
    p.temp = r.scalar("temp", false);
    if (p.temp < -273.15) r.fail(r.line_of("temp"), "temp", "below absolute zero");
    p.fref = r.scalar("fref", true);
    p.pfd_reset_s = r.scalar("pfd_reset_s", true);
    p.pwin_tw_s = r.scalar("pwin_tw_s", true);
    constexpr double kTol = 0.02;  // V: a table spans 0 V to vdd within this (model/params.md)
    p.pump_v = r.grid("pump_v", 0.0, p.vdd, kTol);
    p.pump_iup_a = r.table("pump_iup_a", p.pump_v.size(), false, true);
    p.pump_idn_a = r.table("pump_idn_a", p.pump_v.size(), false, true);
    p.pump_tail_i_a = r.scalar("pump_tail_i_a", true);
    p.pump_qnet_c = r.scalar("pump_qnet_c", false);
    p.r1 = r.scalar("r1", true);
    p.c1 = r.scalar("c1", true);
    p.c2 = r.scalar("c2", true);
    p.r3 = r.scalar("r3", true);
    p.c3 = r.scalar("c3", true);
    p.preset_r_ohm = r.scalar("preset_r_ohm", true);
    p.vtap_v = r.scalar("vtap_v", true);
    p.vtap_r_ohm = r.scalar("vtap_r_ohm", false, true);
    p.ring_v = r.grid("ring_v", 0.0, p.vdd, kTol);
    // ring_bands (optional): the bands the file holds, ascending; without it all sixteen
    if (r.has("ring_bands")) {
        const std::vector<double> bl = r.table("ring_bands", r.size_of("ring_bands"), false, true);
        for (std::size_t i = 0; i < bl.size(); ++i) {
            const double d = bl[i];
            if (d != std::floor(d) || d > kBands - 1 || (i > 0 && !(d > bl[i - 1])))
                r.fail(r.line_of("ring_bands"), "ring_bands", "bands 0 to 15, whole numbers, strictly ascending");
            p.ring_bands.push_back(static_cast<int>(d));
        }
    } else {
        for (int b = 0; b < kBands; ++b) p.ring_bands.push_back(b);
    }
    for (int b : p.ring_bands)
        p.ring_f[b] = r.table("ring_f_b" + std::to_string(b), p.ring_v.size(), true, false);
    p.tail_v = r.grid("tail_v", 0.0, p.vdd, kTol);
    p.tail_i_a = r.table("tail_i_a", p.tail_v.size(), true, false);
    p.div_latency_s = r.scalar("div_latency_s", false, true);
    if (!noise && r.keys_with_prefix("noise_").empty()) {  // the comparison's file: no noise lines
        r.check_all_used();
        return p;
    }
    p.noise_f = r.grid("noise_f", 1e4, 25e6, 0.0);
    if (!(p.noise_f.front() > 0)) r.fail(r.line_of("noise_f"), "noise_f", "offsets must be > 0");
    for (const std::string& k : r.keys_with_prefix("noise_vco_")) {
        if (k == "noise_vco_") continue;
        p.noise_vco.emplace_back(k.substr(10), r.table(k, p.noise_f.size(), false, false));
    }
    if (p.noise_vco.empty()) r.fail_missing("noise_vco_<src> (at least one source)");
    p.noise_cp_a2hz = r.table("noise_cp_a2hz", p.noise_f.size(), false, true);
    r.check_all_used();
    return p;
}

Params load_params(const std::string& path, bool noise) {
    std::ifstream in(path);
    if (!in) throw ParamError(path + ": cannot open the parameter file");
    std::stringstream ss;
    ss << in.rdbuf();
    return parse_params(ss.str(), path, noise);
}

}  // namespace sc
