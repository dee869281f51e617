#include "signals.hpp"

#include "measure.hpp"

namespace {

const double period = 1.0 / 300e6;
const double delay = 1e-9;
const int cycles = 20;

tisane::Trace sampled(const test::Clock& clock)
{
    return test::sample(test::uneven_times(cycles * period + 2e-9, 0.5e-12, 4e-12), clock);
}

tisane::Trace reference()
{
    return sampled(test::periodic_clock(period, 0.5, delay, cycles, 30e-12, 0.7));
}

// Divider with its rising edges moved by the given offsets in turn
tisane::Trace divider(const std::vector<double>& offsets, double duty = 0.5)
{
    auto clock = test::periodic_clock(period, duty, delay, cycles, 30e-12, 0.7);
    for (std::size_t k = 0; k < clock.rises.size(); ++k)
        clock.rises[k] += offsets[k % offsets.size()];
    return sampled(clock);
}

tisane::Phase phase(const tisane::Trace& div)
{
    return tisane::measure_phase(reference(), div, 0.35, tisane::Window{});
}

}  // namespace

int main()
{
    // Lag reads positive, lead negative
    auto lag = phase(divider({12.5e-12}));
    assert(lag.edges.size() == cycles);
    assert(test::near(lag.error_max, 12.5e-12, 0.05e-12));
    assert(test::near(lag.error_last, 12.5e-12, 0.05e-12));
    assert(test::near(lag.error_mean, 12.5e-12, 0.05e-12));
    assert(test::near(lag.edges.front().ref_time, delay, 0.05e-12));

    auto lead = phase(divider({-12.5e-12}));
    assert(test::near(lead.error_max, -12.5e-12, 0.05e-12));

    // Largest magnitude wins with its sign, in either order
    auto plus_first = phase(divider({5e-12, -8e-12}));
    auto minus_first = phase(divider({-8e-12, 5e-12}));
    assert(test::near(plus_first.error_max, -8e-12, 0.05e-12));
    assert(test::near(minus_first.error_max, -8e-12, 0.05e-12));
    assert(test::near(plus_first.error_last, -8e-12, 0.05e-12));
    assert(test::near(minus_first.error_last, 5e-12, 0.05e-12));
    assert(test::near(plus_first.error_mean, -1.5e-12, 0.05e-12));

    // Falling edges moved by 100 ps leave the result alone
    auto late_falls = phase(divider({12.5e-12}, 0.5 + 100e-12 / period));
    assert(test::near(late_falls.error_max, 12.5e-12, 0.05e-12));
    assert(test::near(late_falls.error_mean, 12.5e-12, 0.05e-12));

    // Window keeps only its reference edges
    auto windowed = tisane::measure_phase(reference(), divider({12.5e-12}), 0.35,
                                          tisane::Window{delay + 4.5 * period, delay + 9.5 * period});
    assert(windowed.edges.size() == 5);
    assert(test::near(windowed.error_mean, 12.5e-12, 0.05e-12));

    // One edge is too few
    bool refused = false;
    try {
        tisane::measure_phase(reference(), divider({0.0}), 0.35, tisane::Window{delay + 4.5 * period, delay + 5.5 * period});
    } catch (const tisane::MeasureError&) {
        refused = true;
    }
    assert(refused);
    return 0;
}
