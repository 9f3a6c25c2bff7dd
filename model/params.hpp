// params.hpp - the loop's parameter set at one corner, read from the model bench's parameter file.
// Format and every key: model/params.md (the file's contract). Each value comes from a block
// simulation at the corner (the key's source is named there); the model holds no value of its
// own. Reading fails loudly (ParamError, naming the file, the line and the key) on a missing,
// duplicated, unknown or garbled key, or a table of the wrong length.
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace sc {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int kBands = 16;

struct Params {
    // corner
    double vdd = 0, temp = 0, fref = 0;                    // V, deg C, Hz
    // phase detector and window (pfd, pwin benches)
    double pfd_reset_s = 0, pwin_tw_s = 0;                 // s
    // pump (pump bench: DC sweep 0 V to vdd, pulsed run in lock)
    std::vector<double> pump_v, pump_iup_a, pump_idn_a;    // V, A, A
    double pump_tail_i_a = 0, pump_qnet_c = 0;             // A, C a reference cycle
    // loop filter (the lf cell's rppd and cap_cmim at the corner)
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;         // ohm, F
    // preset (preset and bias benches)
    double preset_r_ohm = 0, vtap_v = 0, vtap_r_ohm = 0;   // ohm, V, ohm
    // oscillator (osc bench): output clock frequency by band against vtune; tail current
    std::vector<double> ring_v;                            // V
    std::array<std::vector<double>, kBands> ring_f;        // Hz; empty for a band the file lacks
    std::vector<int> ring_bands;                           // the bands the file holds (all 16 but in a comparison's file)
    bool all_bands() const { return ring_bands.size() == static_cast<std::size_t>(kBands); }
    std::vector<double> tail_v, tail_i_a;                  // V, A
    // divider (div bench)
    double div_latency_s = 0;                              // s
    // noise (osc bench's ISF run and .noise, pump bench's .noise)
    std::vector<double> noise_f;                                             // Hz
    std::vector<std::pair<std::string, std::vector<double>>> noise_vco;      // <src>, dBc/Hz
    std::vector<double> noise_cp_a2hz;                                       // A^2/Hz

    std::string source;  // the file it was read from (for messages)
};

// Reads and checks a parameter file; throws ParamError.
// noise = false: the noise lines are not read and may be absent (the comparison on a phase step,
// which no noise enters: the loop bench's parameters carry none); when present they are checked
Params load_params(const std::string& path, bool noise = true);
// Reads from text (tests); `name` stands for the file in messages.
Params parse_params(const std::string& text, const std::string& name, bool noise = true);

}  // namespace sc
