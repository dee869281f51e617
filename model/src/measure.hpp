// Clock, phase, spur and power measurements on ngspice traces (SI units throughout)
#pragma once

#include "waveform.hpp"

#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace tisane {

inline constexpr double pi = 3.14159265358979323846;

// number as it reads in a message
std::string text(double number);

// words of a line, split at white space
std::vector<std::string> split_words(const std::string& line);

// a whole word as a finite number
bool parse_number(const std::string& word, double& number);

// the time in a sorted list closest to t
double nearest(const std::vector<double>& sorted_times, double t);

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double t) const { return t >= from && t <= to; }
};

std::vector<double> rising_crossings(const Trace& trace, double level);

struct Frequency {
    double period;
    double frequency;
    std::size_t edges;
};

Frequency measure_frequency(const Trace& signal, double level, const Window& window);

struct PhaseEdge {
    double ref_time;
    double error;
};

struct Phase {
    std::vector<PhaseEdge> edges;
    double error_max;
    double error_last;
    double error_mean;
};

// Positive error means the divider edge comes after the reference edge
Phase measure_phase(const Trace& ref, const Trace& div, double level, const Window& window);

struct WidthCycle {
    double ref_time;
    double offset;
    double difference;
    double error;
};

struct Widths {
    std::vector<WidthCycle> cycles;
    double error_max;
    double offset_mean;
    double difference_mean;
};

// Per reference cycle, up's high time minus dn's against the divider's offset from the reference.
// The cycle runs from a quarter period before its reference edge to a quarter period before the
// next, and every pulse inside it counts, so a second pulse after a falling edge shows as error.
Widths measure_widths(const Trace& ref, const Trace& div, const Trace& up, const Trace& dn, double level,
                      const Window& window);

struct Spur {
    double ripple;
    double dbc;
};

Spur measure_spur(const Trace& signal, double fref, double kvco, const Window& window);

struct Power {
    double current;
    double power;
};

// ngspice reports a source that delivers power with a negative current
Power measure_power(const Trace& supply_current, double vdd, const Window& window);

}  // namespace tisane
