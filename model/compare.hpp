// compare.hpp - model against transistors on a 1 ns reference phase step (design review R8;
// architecture, Model). Each response is a list of offsets t_fb - t_ref, one a reference edge
// (pllmeas phase --list: each reference edge paired with the nearest fb edge), from the first
// compared edge; edges from index K on (0-based: the file's first line is index 0) follow the
// step, the reference moved later by the step. Each response is taken relative to its own settled
// offset, the mean offset of its edges before the step, and
//     model_error_pct = 100 max_{k >= K} |(m_k - m_settled) - (x_k - x_settled)| / step
// over the recorded response (k up to the file's last edge).
#pragma once

#include "params.hpp"

#include <string>
#include <vector>

namespace sc {

struct Response {
    std::vector<double> t, offset;  // s
};

// reads "t_ref offset" lines (# comments, blank lines skipped); throws on a garbled line, fewer
// than two edges, or edges not one reference period apart (within 10 %, the step's edge included)
Response read_response(const std::string& path, double fref);

// the model's response: settled at band, N (filter started at the vtune where f = N fref, no
// logic: PFD on, preset open), then `settle_cycles` reference cycles, K edges recorded before the
// step and `count - K` after it. start_offset_s (optional): the reference moved earlier by it just
// before the first recorded edge, so that the first fb lands that much behind the settled offset,
// as the transistor run starts (its PFD enabled with fb 0.2 ns behind run (a)'s settled offset);
// both responses then carry the same start before the step.
std::vector<double> model_step_response(const Params& p, int band, int n, int k, int count, double step_s,
                                        int settle_cycles = 400, double ring_scale = 1.0, double pump_gain = 1.0,
                                        double start_offset_s = 0.0);

// the comparison; throws when K is outside 1 .. size-1
double model_error_pct(const std::vector<double>& model, const std::vector<double>& ref, int k, double step_s);

// the vtune (V) where band b runs at f (Hz) in the parameter set's table; throws if none
double vtune_for(const Params& p, int band, double f);

}  // namespace sc
