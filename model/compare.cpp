// compare.cpp - the model's step response and its deviation from a recorded one.
#include "compare.hpp"

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace sc {

Response read_response(const std::string& path, double fref) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open the response file");
    Response r;
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        const auto h = line.find('#');
        if (h != std::string::npos) line = line.substr(0, h);
        std::istringstream s(line);
        std::string a, b, extra;
        if (!(s >> a)) continue;
        if (!(s >> b) || (s >> extra)) throw std::runtime_error(path + ":" + std::to_string(ln) + ": not a 't_ref offset' line");
        char *ea = nullptr, *eb = nullptr;
        const double t = std::strtod(a.c_str(), &ea), o = std::strtod(b.c_str(), &eb);
        if (*ea || *eb || !std::isfinite(t) || !std::isfinite(o))
            throw std::runtime_error(path + ":" + std::to_string(ln) + ": value is not a plain number");
        r.t.push_back(t);
        r.offset.push_back(o);
    }
    if (r.t.size() < 2) throw std::runtime_error(path + ": fewer than two edges");
    const double tref = 1 / fref;
    for (std::size_t i = 1; i < r.t.size(); ++i)
        if (std::fabs(r.t[i] - r.t[i - 1] - tref) > 0.1 * tref)
            throw std::runtime_error(path + ": edges " + std::to_string(i - 1) + " and " + std::to_string(i) +
                                     " are not one reference period apart");
    return r;
}

double vtune_for(const Params& p, int band, double f) {
    Vco vco(p);
    const Pchip& tb = vco.table(band);
    double lo = tb.xmin(), hi = tb.xmax();
    if (!(tb(lo) <= f && f <= tb(hi)))
        throw std::runtime_error("band " + std::to_string(band) + " does not reach " + std::to_string(f * 1e-6) + " MHz over its table");
    for (int i = 0; i < 200; ++i) {
        const double m = 0.5 * (lo + hi);
        (tb(m) < f ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

std::vector<double> model_step_response(const Params& p, int band, int n, int k, int count, double step_s,
                                        int settle_cycles, double ring_scale, double pump_gain,
                                        double start_offset_s) {
    if (k < 1 || count <= k) throw std::invalid_argument("step response: need 1 <= K < count");
    const double tref = 1 / p.fref;
    Loop loop(p, false);
    loop.set_ring_scale(ring_scale);
    loop.set_pump_gain(pump_gain);
    Controls c;
    c.pfd_en = true, c.preset_en = false, c.div_rst = false, c.band = band, c.ndiv = n;
    loop.set_controls(c);
    const double v = vtune_for(p, band, n * p.fref / ring_scale);
    loop.set_filter(v, v, v);
    // settle: edges 1 .. settle_cycles; the recorded ones follow
    loop.advance_to((settle_cycles + 0.75) * tref);
    const std::size_t first = loop.ref_edges().size();
    if (start_offset_s != 0) loop.step_reference(-start_offset_s);
    loop.advance_to((settle_cycles + k + 0.75) * tref);  // the K recorded edges before the step
    loop.step_reference(step_s);
    loop.advance_to((settle_cycles + count + 1.5) * tref);
    const auto& ref = loop.ref_edges();
    const auto& fb = loop.fb_edges();
    if (ref.size() < first + count) throw std::runtime_error("step response: the reference stopped");
    std::vector<double> out;
    for (int i = 0; i < count; ++i) {
        const double t = ref[first + i];
        const auto it = std::lower_bound(fb.begin(), fb.end(), t);
        double best = 1e9;
        if (it != fb.end()) best = *it - t;
        if (it != fb.begin() && t - *(it - 1) <= std::fabs(best)) best = *(it - 1) - t;  // earlier one on a tie
        if (best == 1e9) throw std::runtime_error("step response: no fb edge to pair");
        out.push_back(best);
    }
    return out;
}

double model_error_pct(const std::vector<double>& model, const std::vector<double>& ref, int k, double step_s) {
    if (model.size() != ref.size()) throw std::invalid_argument("compare: responses differ in length");
    if (k < 1 || static_cast<std::size_t>(k) >= ref.size()) throw std::invalid_argument("compare: K outside 1 .. size-1");
    if (!(std::fabs(step_s) > 0)) throw std::invalid_argument("compare: zero step");
    double ms = 0, rs = 0;
    for (int i = 0; i < k; ++i) ms += model[i], rs += ref[i];
    ms /= k, rs /= k;
    double worst = 0;
    for (std::size_t i = k; i < ref.size(); ++i) worst = std::max(worst, std::fabs((model[i] - ms) - (ref[i] - rs)));
    return 100 * worst / std::fabs(step_s);
}

}  // namespace sc
