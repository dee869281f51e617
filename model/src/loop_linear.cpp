#include "loop_linear.hpp"

#include "measure.hpp"

#include <cmath>
#include <functional>
#include <stdexcept>

namespace tisane {

namespace {

constexpr double two_pi = 2.0 * pi;

// scan range for the crossover and the bandwidth
constexpr double scan_from = 1e3;
constexpr double scan_to = 1e11;
constexpr double scan_points_per_decade = 200.0;

// First frequency on a log grid where falls(f) turns true, refined by bisection in log f
double first_fall(const std::function<bool(double)>& falls, const char* what)
{
    double step = std::pow(10.0, 1.0 / scan_points_per_decade);
    if (falls(scan_from))
        throw std::runtime_error(std::string(what) + " lies below " + std::to_string(scan_from) + " Hz");
    for (double low = scan_from; low < scan_to; low *= step) {
        double high = low * step;
        if (!falls(high))
            continue;
        for (int i = 0; i < 60; ++i) {
            double middle = std::sqrt(low * high);
            (falls(middle) ? high : low) = middle;
        }
        return std::sqrt(low * high);
    }
    throw std::runtime_error(std::string(what) + " not found below " + std::to_string(scan_to) + " Hz");
}

}  // namespace

std::complex<double> filter_impedance(const LoopFilter& filter, double f)
{
    const std::complex<double> s(0.0, two_pi * f);
    double c = filter.c1 + filter.c2;
    double tz = filter.r * filter.c1;
    double tp = filter.r * filter.c1 * filter.c2 / c;
    return (1.0 + s * tz) / (s * c * (1.0 + s * tp));
}

std::complex<double> open_loop(const LoopFilter& filter, const LoopGain& gain, double f)
{
    const std::complex<double> s(0.0, two_pi * f);
    auto z = filter_impedance(filter, f);
    auto vco = gain.kvco / gain.ratio / s;
    auto lag = std::exp(-s * (gain.period / 2.0 + gain.delay));
    auto slow_path = 1.0 + gain.wz / s;
    auto tune_path = gain.tune_pole > 0.0 ? 1.0 / (1.0 + s / (two_pi * gain.tune_pole)) : 1.0;
    return gain.icp * z * vco * lag * slow_path * tune_path;
}

double open_loop_phase(const LoopFilter& filter, const LoopGain& gain, double f)
{
    double w = two_pi * f;
    double tz = filter.r * filter.c1;
    double tp = filter.r * filter.c1 * filter.c2 / (filter.c1 + filter.c2);
    double integrators = -pi;
    double zero = std::atan(w * tz);
    double pole = -std::atan(w * tp);
    double lag = -w * (gain.period / 2.0 + gain.delay);
    double slow_path = -std::atan2(gain.wz, w);
    double tune_path = gain.tune_pole > 0.0 ? -std::atan(f / gain.tune_pole) : 0.0;
    return integrators + zero + pole + lag + slow_path + tune_path;
}

double crossover(const LoopFilter& filter, const LoopGain& gain)
{
    return first_fall([&](double f) { return std::abs(open_loop(filter, gain, f)) < 1.0; }, "crossover");
}

double closed_loop_bandwidth(const LoopFilter& filter, const LoopGain& gain)
{
    // low-frequency value: N, since L grows without bound as s goes to 0
    auto below = [&](double f) {
        auto l = open_loop(filter, gain, f);
        return std::abs(l / (1.0 + l)) < 1.0 / std::sqrt(2.0);
    };
    return first_fall(below, "closed-loop bandwidth");
}

LoopFigures analyse(const LoopFilter& filter, const LoopGain& gain)
{
    double fc = crossover(filter, gain);
    double margin = 180.0 + open_loop_phase(filter, gain, fc) * 180.0 / pi;
    return {fc, margin, closed_loop_bandwidth(filter, gain)};
}

std::complex<double> resistor_to_vctrl(const LoopFilter& filter, double f)
{
    const std::complex<double> s(0.0, two_pi * f);
    return filter.c1 / (filter.c1 + filter.c2 + s * filter.r * filter.c1 * filter.c2);
}

}  // namespace tisane
