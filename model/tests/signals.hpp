// Test signals: piecewise-linear waveforms sampled on a non-uniform grid
#pragma once

// Release builds define NDEBUG, and the checks in these tests must run in every build
#undef NDEBUG
#include <cassert>

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <exception>
#include <functional>
#include <random>
#include <vector>

namespace test {

constexpr double pi = 3.14159265358979323846;

inline bool near(double value, double expected, double tolerance)
{
    return std::abs(value - expected) <= tolerance;
}

// true when the action throws a standard exception
template <typename Action>
bool throws(Action action)
{
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Steps drawn from [min_step, max_step] with a fixed seed
inline std::vector<double> uneven_times(double end, double min_step, double max_step, unsigned seed = 7)
{
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> step(min_step, max_step);
    std::vector<double> times{0.0};
    for (int i = 0; i < 10000000 && times.back() < end; ++i)
        times.push_back(times.back() + step(generator));
    return times;
}

inline tisane::Trace sample(const std::vector<double>& times, const std::function<double(double)>& signal)
{
    tisane::Trace trace{times, {}};
    for (double t : times)
        trace.value.push_back(signal(t));
    return trace;
}

// Clock between 0 and high with linear edges of width edge centred on the given times
struct Clock {
    std::vector<double> rises;
    std::vector<double> falls;
    double edge;
    double high;

    double operator()(double t) const
    {
        double value = 0.0;
        for (std::size_t k = 0; k < rises.size(); ++k) {
            double fall = k < falls.size() ? falls[k] : INFINITY;
            double up = std::clamp((t - rises[k]) / edge + 0.5, 0.0, 1.0);
            double down = std::clamp((t - fall) / edge + 0.5, 0.0, 1.0);
            value += up - down;
        }
        return high * value;
    }
};

inline Clock periodic_clock(double period, double duty, double delay, int cycles, double edge, double high)
{
    Clock clock{{}, {}, edge, high};
    for (int k = 0; k < cycles; ++k) {
        clock.rises.push_back(delay + k * period);
        clock.falls.push_back(delay + (k + duty) * period);
    }
    return clock;
}

}  // namespace test
