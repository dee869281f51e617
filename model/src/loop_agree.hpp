// Agreement of two phase-error lists over the cycles after a step
#pragma once

#include <limits>
#include <optional>
#include <string>
#include <vector>

namespace tisane {

// Consecutive cycles from `edge k time_ns error_ps` (tisane-measure phase --list) or
// `cycle k error_ps` lines; `name = value` lines are passed over
struct ErrorList {
    std::string path;
    std::vector<long> cycles;
    std::vector<double> errors; // ps
};

ErrorList read_error_list(const std::string& path);

struct AgreeSettings {
    long from_cycle = std::numeric_limits<long>::min();
    long to_cycle = std::numeric_limits<long>::max();
    std::optional<long> offset; // model cycle k faces transistor cycle k + offset
    double departure_ps = 5.0;
};

struct Agreement {
    double agree_pct;
    double rms_ps;
    double swing_ps; // largest |transistor - its pre-step mean| over the compared cycles
    long transistor_step;
    long model_step;
    long compared;
    double transistor_pre_mean_ps;
    double model_pre_mean_ps;
};

// The step is the first cycle whose error departs from the mean of the cycles before it by more
// than departure_ps, found in each list on its own. The two steps are cycle 0 for both. Each
// response is its error less its own pre-step mean, so a static offset is no part of it, and
// agree_pct = 100 rms(model response - transistor response) / max |transistor response|.
Agreement agree(const ErrorList& transistor, const ErrorList& model, const AgreeSettings& settings);

}  // namespace tisane
