// Loop figures of one corner from its measured parameters: bandwidth, margin, jitter, static offset
#pragma once

#include "loop_linear.hpp"
#include "loop_params.hpp"
#include "loop_tables.hpp"

#include <array>
#include <string>
#include <vector>

namespace tisane {

inline constexpr double reference_hz = 300e6;
inline constexpr std::array<int, 3> loop_ratios = {12, 14, 16};

// Ratio code of the logic and register 0 to N
int ratio_of_code(int code);
int code_of_ratio(int ratio);

LoopFilter loop_filter(const Parameters& p);

// Pump code that the logic applies in each band (rows) at each ratio code (0 to 2)
using PumpCodes = std::array<std::array<int, 3>, 8>;

// The design code everywhere, for a loop with no logic
PumpCodes design_codes();

// Least and greatest Kvco scale over the mismatch seeds of table kvco_seeds, each with the nominal
// part as 1. A band the table leaves out takes the spread of every seed in the table.
struct KvcoSpread {
    double low = 1.0;
    double high = 1.0;
};

KvcoSpread kvco_spread(const Parameters& p, int band);

// One loop condition and a figure found there
struct Candidate {
    double value = 0.0;
    int ratio = 0;
    int band = 0;
    double kvco = 0.0;
    double icp = 0.0;
};

enum class Worst { smallest, largest };

// First of equals wins. Throws on an empty list.
const Candidate& worst_of(const std::vector<Candidate>& candidates, Worst worst);

// Kvco and Icp over 10 % to 90 % of the window of a band that reaches fout there, Icp at the
// logic's code and over the pump's seeds, Kvco nominal
struct BandSpan {
    int ratio;
    int band;
    double kvco_min;
    double kvco_max;
    double icp_min;
    double icp_max;
    int icp_code;
    KvcoSpread kvco_seeds;
};

std::vector<BandSpan> band_spans(const Parameters& p, const PumpCodes& codes = design_codes());

// wz = kslow gm / (kvco slow_c), with kslow = fout d(f_factor)/d(vslow) at slow_mid_v and gm the
// integrator's slope at mid-window
double slow_zero(const Parameters& p, double fout, double kvco);

struct CornerFigures {
    Candidate bandwidth_min;
    Candidate bandwidth_max;
    Candidate phase_margin_min;
    Candidate crossover_min;
    Candidate crossover_max;
    double kvco_min;
    double kvco_max;
    double icp_min;
    double icp_max;
};

// Bandwidth and margin take Kvco over its seeds as well
CornerFigures corner_figures(const Parameters& p, const PumpCodes& codes = design_codes());

// Band and vctrl where a ratio locks: the band whose curve puts fout nearest mid-window
struct LockPoint {
    int ratio;
    int band;
    double fout;
    double vctrl;
    double kvco;
    double icp;
    int icp_code = Pump::design_code;
};

LockPoint lock_point(const Parameters& p, int ratio, const PumpCodes& codes = design_codes());

// Icp R Kvco / N of the nominal part where a band locks, over gain_design_hz
struct GainPoint {
    int ratio;
    int band;
    double vctrl;
    double kvco;
    double icp;
    int icp_code;
    double gain_hz; // Icp R Kvco / N
    double share;   // over the design point
};

// Every band and ratio the corner can lock, ratio by ratio; needs gain_design_hz
std::vector<GainPoint> gain_points(const Parameters& p, const PumpCodes& codes = design_codes());

LoopGain lock_gain(const Parameters& p, const LockPoint& point);

// Single-sideband L(f) of the output by source, as ratios per hertz
struct NoiseRow {
    double offset;
    double ring;
    double pump;
    double resistor;

    double total() const { return ring + pump + resistor; }
};

struct Jitter {
    LockPoint point;
    double ring;     // s rms
    double pump;     // s rms
    double resistor; // s rms
    double total;    // s rms
    std::vector<NoiseRow> spectrum;
};

inline constexpr double jitter_from_hz = 1e5;
inline constexpr double jitter_to_hz = 150e6;

Jitter jitter(const Parameters& p, const LockPoint& point);

// The ratio with the largest total
Jitter worst_jitter(const Parameters& p, const PumpCodes& codes = design_codes());

// Phase error (div rise minus ref rise) at which a locked cycle's net charge is zero: up and dn
// both on for reset after the later edge, leak into vctrl while neither is on
double static_offset(double up, double dn, double leak, double period, double reset);

struct StaticOffsets {
    double nominal; // s, the lock point's pump, worst over the ratios
    double seeds;   // s, the pump of each mismatch seed at mid-window, worst
};

StaticOffsets static_offsets(const Parameters& p, const PumpCodes& codes = design_codes());

// The seed of table pump_seeds with the least up + dn, as its currents over the nominal pump's at
// mid-window in the band the seeds were drawn in
struct PumpSeed {
    int seed;
    double up_scale;
    double dn_scale;
    double share; // up + dn over the nominal's
};

PumpSeed weakest_pump_seed(const Parameters& p);

}  // namespace tisane
