#include "signals.hpp"

#include "measure.hpp"

namespace {

const double fref = 300e6;
const double kvco = 2.88e9;

// Control voltage of 0.4 V with a sine of the given amplitude and frequency
tisane::Spur spur(double amplitude, double frequency)
{
    auto times = test::uneven_times(80e-9, 1e-12, 20e-12);
    auto signal = test::sample(times, [&](double t) { return 0.4 + amplitude * std::sin(2.0 * test::pi * frequency * t + 0.3); });

    // 5 to 72.5 ns holds 20 whole reference periods at its end
    return tisane::measure_spur(signal, fref, kvco, tisane::Window{5e-9, 72.5e-9});
}

}  // namespace

int main()
{
    // 2 mV at 300 MHz with 2.88 GHz/V: 20 log10(2.88e9 * 2e-3 / 600e6)
    auto small = spur(2e-3, fref);
    assert(test::near(small.ripple, 2e-3, 1e-6));
    assert(test::near(small.dbc, -40.35, 0.1));

    auto doubled = spur(4e-3, fref);
    assert(test::near(doubled.dbc - small.dbc, 6.02, 0.01));

    // Ripple away from fref
    assert(spur(2e-3, 150e6).dbc < small.dbc - 40.0);
    assert(spur(2e-3, 600e6).dbc < small.dbc - 40.0);

    // Less than one reference period
    bool refused = false;
    try {
        tisane::measure_spur(test::sample({0.0, 1e-9, 3e-9}, [](double) { return 0.4; }), fref, kvco, tisane::Window{});
    } catch (const tisane::MeasureError&) {
        refused = true;
    }
    assert(refused);
    return 0;
}
