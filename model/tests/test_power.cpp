#include "signals.hpp"

#include "measure.hpp"

int main()
{
    auto times = test::uneven_times(10e-9, 1e-12, 50e-12);

    // Constant -10 mA delivered at 0.7 V
    auto constant = test::sample(times, [](double) { return -10e-3; });
    auto steady = tisane::measure_power(constant, 0.7, tisane::Window{});
    assert(test::near(steady.current, 10e-3, 1e-12));
    assert(test::near(steady.power, 7e-3, 1e-12));

    // Ramp from 0 to -20 mA over 10 ns averages -10 mA from 2.5 to 7.5 ns
    auto ramp = test::sample(times, [](double t) { return -2e6 * t; });
    auto windowed = tisane::measure_power(ramp, 0.7, tisane::Window{2.5e-9, 7.5e-9});
    assert(test::near(windowed.current, 10e-3, 1e-9));
    assert(test::near(windowed.power, 7e-3, 1e-9));

    // Positive current means the supply absorbs power
    bool refused = false;
    try {
        tisane::measure_power(test::sample(times, [](double) { return 10e-3; }), 0.7, tisane::Window{});
    } catch (const tisane::MeasureError&) {
        refused = true;
    }
    assert(refused);
    return 0;
}
