// Judged figures that the benches take from their own edge lists and tables (SI units throughout)
#pragma once

#include "measure.hpp"

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace tisane {

// Edge times from an `edges` listing, in seconds. Every line is an edge or the closing count,
// and the count must match, so a cut-off listing is refused.
std::vector<double> read_edges(const std::string& path);

// Comma-separated table with a header row of names
class Csv {
public:
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<std::string>> rows;

    std::size_t column(const std::string& name) const;
    const std::string& text(std::size_t row, const std::string& name) const;
    double number(std::size_t row, const std::string& name) const;
    int whole(std::size_t row, const std::string& name) const;
};

Csv read_csv(const std::string& path);

// Phase spacing and duty
struct PhaseEdges {
    std::array<std::vector<double>, 8> rises;
    std::array<std::vector<double>, 8> falls;
    std::vector<double> tx_rises;
    std::vector<double> tx_falls;
};

struct PhaseRun {
    std::array<double, 8> spacing;  // mean of phase k to k + 1 minus period / 8, phase 7 to the next phase 0
    std::array<double, 9> duty;     // eight phases, then tx_clk
    double frequency;
};

// Mean high share over the whole periods between rises, one fall inside each
double duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls);

// Each period of phase 0 places phase k at the edge nearest k / 8 of the period
PhaseRun judge_phases(const PhaseEdges& edges);

struct PhaseFigures {
    std::size_t worst_run;
    double spacing_error;
    double duty_min;
    double duty_max;
    double spacing_error_nominal;
    double duty_min_nominal;
    double duty_max_nominal;
    bool seeded;
    double spacing_sigma;
    double duty_sigma;
    double frequency_nominal;
    double frequency_min;
    double frequency_max;
};

// runs[0] is the nominal run and the rest are mismatch seeds; the sigmas are each seed's shift
// from the nominal, phase by phase
PhaseFigures phase_figures(const std::vector<PhaseRun>& runs);

// Band spans and overlap
struct TuningPoint {
    int band;
    double control;
    double frequency;
};

struct BandSpan {
    int band;
    double low;
    double high;
};

struct BandOverlap {
    int band;  // overlap of this band with the next
    double share;
};

struct BandFigures {
    std::vector<BandSpan> spans;
    std::vector<BandOverlap> overlaps;
    double overlap_min;
};

// Overlap of adjacent bands as a share of the narrower band's span
BandFigures band_figures(const std::vector<TuningPoint>& points);

// Correction after a reference phase step
struct Correction {
    int sign;
    std::vector<PhaseEdge> edges;
    double control_before;
    double control_after;
};

// After the reference steps late, the first edge in the window must read the divider early, the
// control must be lower two periods after that edge than one period before it (both read settle
// after an edge), and the last error must be smaller than the first. Any other outcome is -1.
Correction measure_correction(const Trace& ref, const Trace& div, const Trace& control, double level,
                              const Window& window, double period, double settle);

// Divider counts
struct CountRun {
    double frequency;
    int code;
    int ratio;
    int periods;
    std::vector<double> counts;
};

struct CountFigures {
    std::size_t miscounts;
    std::vector<std::string> misses;
    std::size_t frequencies;
    double frequency_min;
    double frequency_max;
    bool counted;
    double counted_low;
    double counted_high;
};

// A run counts right when it holds its planned periods and each is within a quarter of the
// ratio. The plan must hold one ratio at each of points - 1 frequencies and three at the top.
CountFigures count_figures(const std::vector<CountRun>& runs, std::size_t points);

// Lock points against the control window
struct LockPoint {
    double calibration_temp;
    double calibration_vdd;
    double run_temp;
    double run_vdd;
    double target;
    int band;
    double control;
};

struct WindowMargin {
    std::size_t worst;
    double margin;
};

// Least distance of any lock point from edge and vdd - edge at its run's supply; ties keep the first
WindowMargin window_margin(const std::vector<LockPoint>& points, double edge);

}  // namespace tisane
