#include "signals.hpp"

#include "measure.hpp"

int main()
{
    // Linear interpolation between uneven samples
    tisane::Trace ramp{{0.0, 1e-12, 4e-12, 5e-12}, {0.0, 0.1, 0.4, 0.2}};
    auto ramp_crossings = tisane::rising_crossings(ramp, 0.25);
    assert(ramp_crossings.size() == 1);
    assert(test::near(ramp_crossings[0], 2.5e-12, 1e-18));

    // 4.8 GHz at 30 % duty, so rising and falling crossings fall apart
    const double period = 1.0 / 4.8e9;
    const double delay = 50e-12;
    auto clock = test::periodic_clock(period, 0.3, delay, 200, 15e-12, 0.7);
    auto signal = test::sample(test::uneven_times(200 * period, 0.5e-12, 4e-12), clock);

    auto crossings = tisane::rising_crossings(signal, 0.35);
    assert(crossings.size() == 200);
    assert(test::near(crossings.front(), delay, 0.01e-12));
    assert(test::near(crossings[1], delay + period, 0.01e-12));

    auto whole = tisane::measure_frequency(signal, 0.35, tisane::Window{});
    assert(whole.edges == 200);
    assert(test::near(whole.period, period, 1e-4 * period));
    assert(test::near(whole.frequency, 4.8e9, 1e-4 * 4.8e9));

    // Rises at 50 ps + k * 208.3 ps, k = 5 to 9, lie inside 1 to 2 ns
    auto windowed = tisane::measure_frequency(signal, 0.35, tisane::Window{1e-9, 2e-9});
    assert(windowed.edges == 5);
    assert(test::near(windowed.frequency, 4.8e9, 1e-4 * 4.8e9));

    // Too few edges
    bool refused = false;
    try {
        tisane::measure_frequency(signal, 0.35, tisane::Window{1e-9, 1.4e-9});
    } catch (const tisane::MeasureError&) {
        refused = true;
    }
    assert(refused);
    return 0;
}
