// Band search in the hold and reach of the band found after the hand-over, over mismatch runs
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace tisane {

inline constexpr int band_count = 8;

// frequency (Hz) of a run's band at the search voltage in the hold, by run and band
using HeldTrials = std::map<std::pair<int, int>, double>;

// frequency (Hz) of a run's band at one control voltage (V) out of the hold
struct ReleasedPoint {
    int run;
    int band;
    double vctrl;
    double frequency;
};

// Where a run's search stands: the band found once all three trials are known, otherwise the
// trial code that must be simulated next.
struct SearchState {
    bool done;
    int band;
};

SearchState follow_search(const HeldTrials& held, int run, double target);

// least of target / f_low - 1 and f_high / target - 1, negative when the target is out of reach
double reach_margin(double f_low, double f_high, double target);

struct Reach {
    int run;
    int band;
    double f_low;
    double f_high;
    double margin;
};

struct ReachResult {
    std::vector<Reach> runs;
    std::size_t worst;
};

// Runs 0 to last, each with its whole search in held and its band found at v_low and v_high in
// released. The worst run is the one of least margin, the first of them on a tie.
ReachResult measure_reach(const HeldTrials& held, const std::vector<ReleasedPoint>& released, int last,
                          double target, double v_low, double v_high);

// A kicked ring's frequency, read once the kick has died away: over a number of periods from the
// late-th rising crossing after a time, and again from the early-th. The reading is settled when
// the two agree within the tolerance (a fraction).
struct SettledFrequency {
    double frequency;
    double frequency_early;
    double change;
    bool settled;
};

SettledFrequency measure_settled(const Trace& signal, double level, double from, int early, int late, int periods,
                                 double tolerance);

// CSV files in GHz: run,band,f_ghz and run,band,vctrl_v,f_ghz
HeldTrials read_held_trials(const std::string& path);
std::vector<ReleasedPoint> read_released_points(const std::string& path);

// tisane-measure reach ..., with the words after "reach"
int reach_command(int argc, char** argv);

}  // namespace tisane
