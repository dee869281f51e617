#include "signals.hpp"

#include "measure.hpp"

namespace {

const double period = 1.0 / 300e6;
const double delay = 1e-9;
const int cycles = 8;
const double high = 0.7;
const double level = 0.35;
const double flop_delay = 15e-12;
const double reset_pulse = 45e-12;

tisane::Trace sampled(const test::Clock& clock)
{
    return test::sample(test::uneven_times(cycles * period + 2e-9, 0.5e-12, 4e-12), clock);
}

double offset_of(const std::vector<double>& offsets, int k)
{
    return offsets[static_cast<std::size_t>(k) % offsets.size()];
}

// Detector outputs for the given divider offsets: each rises a flop delay after its own clock,
// and both fall a reset pulse after the later one. extra_up lengthens up in turn.
struct Outputs {
    tisane::Trace ref;
    tisane::Trace div;
    tisane::Trace up;
    tisane::Trace dn;
};

Outputs detector(const std::vector<double>& offsets, const std::vector<double>& extra_up = {0.0},
                 double second_pulse = 0.0)
{
    auto ref = test::periodic_clock(period, 0.5, delay, cycles, 30e-12, high);
    auto div = test::periodic_clock(period, 0.5, delay, cycles, 30e-12, high);
    test::Clock up{{}, {}, 8e-12, high};
    test::Clock dn{{}, {}, 8e-12, high};
    for (int k = 0; k < cycles; ++k) {
        double offset = offset_of(offsets, k);
        double ref_edge = ref.rises[k];
        double div_edge = ref_edge + offset;
        div.rises[k] = div_edge;
        double end = std::max(ref_edge, div_edge) + flop_delay + reset_pulse;
        up.rises.push_back(ref_edge + flop_delay);
        up.falls.push_back(end + offset_of(extra_up, k));
        dn.rises.push_back(div_edge + flop_delay);
        dn.falls.push_back(end);
        if (second_pulse > 0.0) {
            up.rises.push_back(ref.falls[k] + flop_delay);
            up.falls.push_back(ref.falls[k] + flop_delay + second_pulse);
        }
    }
    if (second_pulse > 0.0) {
        std::sort(up.rises.begin(), up.rises.end());
        std::sort(up.falls.begin(), up.falls.end());
    }
    return Outputs{sampled(ref), sampled(div), sampled(up), sampled(dn)};
}

tisane::Widths widths(const Outputs& outputs, const tisane::Window& window = tisane::Window{})
{
    return tisane::measure_widths(outputs.ref, outputs.div, outputs.up, outputs.dn, level, window);
}

bool refused(const Outputs& outputs, const tisane::Window& window = tisane::Window{})
{
    try {
        widths(outputs, window);
    } catch (const tisane::MeasureError&) {
        return true;
    }
    return false;
}

}  // namespace

int main()
{
    // A detector that reads the offset exactly, divider late and early
    auto late = widths(detector({40e-12}));
    assert(late.cycles.size() == cycles - 1);
    assert(test::near(late.offset_mean, 40e-12, 0.05e-12));
    assert(test::near(late.difference_mean, 40e-12, 0.05e-12));
    assert(test::near(late.error_max, 0.0, 0.05e-12));
    assert(test::near(late.cycles.front().ref_time, delay, 0.05e-12));

    auto early = widths(detector({-40e-12}));
    assert(test::near(early.offset_mean, -40e-12, 0.05e-12));
    assert(test::near(early.difference_mean, -40e-12, 0.05e-12));
    assert(test::near(early.error_max, 0.0, 0.05e-12));

    // Up 3 ps long reads +3 ps
    auto long_up = widths(detector({40e-12}, {3e-12}));
    assert(test::near(long_up.error_max, 3e-12, 0.05e-12));

    // Twice the offset, and up and dn swapped
    auto doubled = widths(detector({40e-12}, {40e-12}));
    assert(test::near(doubled.error_max, 40e-12, 0.05e-12));
    auto swapped_outputs = detector({40e-12});
    std::swap(swapped_outputs.up, swapped_outputs.dn);
    auto swapped = widths(swapped_outputs);
    assert(test::near(swapped.difference_mean, -40e-12, 0.05e-12));
    assert(test::near(swapped.error_max, -80e-12, 0.05e-12));

    // An extra up pulse after the reference's falling edge counts in its cycle
    auto second = widths(detector({20e-12}, {0.0}, 60e-12));
    assert(test::near(second.error_max, 60e-12, 0.05e-12));
    assert(test::near(second.offset_mean, 20e-12, 0.05e-12));

    // Largest magnitude wins with its sign, in either order
    auto plus_first = widths(detector({20e-12}, {2e-12, -3e-12}));
    auto minus_first = widths(detector({20e-12}, {-3e-12, 2e-12}));
    assert(test::near(plus_first.error_max, -3e-12, 0.05e-12));
    assert(test::near(minus_first.error_max, -3e-12, 0.05e-12));
    auto small_second = widths(detector({20e-12}, {-2e-12, 3e-12}));
    assert(test::near(small_second.error_max, 3e-12, 0.05e-12));

    // Offsets of both signs in turn
    auto mixed = widths(detector({-100e-12, 100e-12}));
    assert(test::near(mixed.error_max, 0.0, 0.05e-12));
    assert(test::near(mixed.cycles[0].offset, -100e-12, 0.05e-12));
    assert(test::near(mixed.cycles[1].offset, 100e-12, 0.05e-12));
    assert(test::near(mixed.cycles[1].difference, 100e-12, 0.05e-12));

    // Window keeps only the cycles that start in it
    auto windowed = widths(detector({40e-12}, {0.0, 5e-12}), tisane::Window{delay + 1.5 * period, delay + 3.5 * period});
    assert(windowed.cycles.size() == 2);
    assert(test::near(windowed.error_max, 5e-12, 0.05e-12));

    // No whole cycle, no divider edge near the reference, up high at a cycle's end
    assert(refused(detector({40e-12}), tisane::Window{delay + 6.5 * period, delay + 9.0 * period}));
    assert(refused(detector({1e-9})));
    assert(refused(detector({40e-12}, {2.6e-9})));
    return 0;
}
