// Ring phase noise from kicked transients and .noise tables (SI units throughout)
#pragma once

#include "measure.hpp"
#include "waveform.hpp"

#include <string>
#include <vector>

namespace tisane {

// Equal current pulses into the kicked node, one every spacing from first. Alternating kicks
// take the charge out again every second time, so the runs' offset stays within one kick's shift.
struct KickPlan {
    double first = 0.0;
    double spacing = 0.0;
    std::size_t count = 0;
    double duration = 0.0;
    double charge = 0.0;
    bool alternate = false;
};

// Waveforms of the kicked and the plain run. The node and every tap are differential
// voltages that cross zero twice a cycle, and single is one side of the node, for its swing.
struct KickRuns {
    Trace node_kicked;
    Trace node_plain;
    Trace single_plain;
    std::vector<Trace> taps_kicked;
    std::vector<Trace> taps_plain;
};

struct IsfPoint {
    double phase;
    double gamma;
};

struct Kick {
    double time;
    double phase;
    double shift;
    double gamma;
    double capacitance;
};

struct Isf {
    std::vector<Kick> kicks;
    double period;
    double capacitance;
    double swing;
    double qmax;
    double gamma_rms;
    double gamma_dc;
};

// Phase is measured from the plain run's rising zero crossing of the node, and a kick that
// makes the crossings come earlier has a positive gamma.
Isf measure_isf(const KickRuns& runs, const KickPlan& plan);

std::vector<IsfPoint> isf_points(const Isf& isf);

// Linear between points, periodic in 2 pi
double gamma_at(const std::vector<IsfPoint>& points, double phase);

void write_isf_table(const std::string& path, const std::vector<IsfPoint>& points);
std::vector<IsfPoint> read_isf_table(const std::string& path);

struct CyclePoint {
    double time;
    double phase;
    std::vector<double> values;
};

struct Cycle {
    double period;
    std::vector<CyclePoint> points;
    std::vector<double> means;
};

// Equally spaced points through the last whole cycle of ref in the window
Cycle sample_cycle(const Trace& ref, const std::vector<Trace>& signals, double level, std::size_t count,
                   const Window& window);

// Terms of L(f) as ratios per hertz, not yet in dB
struct PhaseNoise {
    double offset;
    double thermal;
    double flicker;
    double tail;
    double bias;

    double total() const { return thermal + flicker + tail + bias; }
};

// cycle holds one .noise table a bias point, equally spaced from phase 0. Each gives the
// density of i(outp) - i(outn) through 1 ohm as "total", each pair and load device's flicker
// part as "flicker_*" and each tail device's as "tail_flicker_*". tail gives the density of
// the four tails' summed current as "total", each ring device's part as "device_*" and each
// tail device's flicker part as "flicker_*". What the ring devices leave comes from the bias
// lines. tail_gain is the ring's frequency change per ampere of that sum.
std::vector<PhaseNoise> phase_noise(const std::vector<IsfPoint>& isf, double qmax, const std::vector<Table>& cycle,
                                    const Table& tail, double tail_gain);

// Log-log between the neighbouring offsets
PhaseNoise phase_noise_at(const std::vector<PhaseNoise>& spectrum, double offset);

double dbc(double ratio);

}  // namespace tisane
