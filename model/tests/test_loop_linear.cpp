#include "signals.hpp"

#include "loop_figures.hpp"
#include "loop_linear.hpp"
#include "loop_params.hpp"
#include "measure.hpp"

#include <string>

namespace {

const double boltzmann = 1.380649e-23;
const double period = 1.0 / 300e6;

// One band straight through fout at 0.35 V with the given slope, and a flat pump
void set_straight_band(tisane::Parameters& p, double fout, double kvco, double half_width, double icp)
{
    auto& tuning = p.tables.at("tuning");
    tuning.rows = {{0, 0.35 - half_width, fout - kvco * half_width}, {0, 0.35 + half_width, fout + kvco * half_width}};
    auto& pump = p.tables.at("pump");
    pump.rows = {{0.0, icp, icp}, {0.7, icp, icp}};
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    const std::string cases = argv[1];

    // Loop values of the design review: 80 uA, 4.8 kohm, 12 pF, 0.6 pF, Kvco/N of 180 MHz/V
    tisane::LoopFilter filter{4.8e3, 12e-12, 0.6e-12};
    tisane::LoopGain lagged{80e-6, 180e6 * 16, 16, period, 0.0, 0.0};
    auto with_lag = tisane::analyse(filter, lagged);
    assert(test::near(with_lag.crossover, 10.65e6, 0.02e6));
    assert(test::near(with_lag.bandwidth, 17.84e6, 0.02e6));
    assert(test::near(with_lag.phase_margin, 58.67, 0.05));

    tisane::LoopGain unlagged = lagged;
    unlagged.period = 0.0;
    auto without_lag = tisane::analyse(filter, unlagged);
    assert(test::near(without_lag.crossover, 10.65e6, 0.02e6));
    assert(test::near(without_lag.bandwidth, 15.52e6, 0.02e6));
    assert(test::near(without_lag.phase_margin, 65.05, 0.05));

    // The divider delay adds its own lag, and the slow path's zero costs phase
    tisane::LoopGain delayed = lagged;
    delayed.delay = 120e-12;
    double delay_cost = with_lag.phase_margin - tisane::analyse(filter, delayed).phase_margin;
    assert(test::near(delay_cost, 360.0 * with_lag.crossover * 120e-12, 0.05));
    tisane::LoopGain slow = lagged;
    slow.wz = 2.0 * tisane::pi * 100e3;
    assert(tisane::analyse(filter, slow).phase_margin < with_lag.phase_margin - 0.4);

    // The tune path's pole: 45 degrees and 3 dB at the pole, atan(0.1) a decade below
    {
        tisane::LoopGain pole = lagged;
        pole.tune_pole = 260e6;
        for (double f : {26e6, 260e6}) {
            double lost = tisane::open_loop_phase(filter, lagged, f) - tisane::open_loop_phase(filter, pole, f);
            assert(test::near(lost * 180.0 / tisane::pi, std::atan(f / 260e6) * 180.0 / tisane::pi, 1e-9));
            auto ratio = tisane::open_loop(filter, pole, f) / tisane::open_loop(filter, lagged, f);
            assert(test::near(std::arg(ratio), -lost, 1e-9));
        }
        assert(test::near(tisane::open_loop_phase(filter, lagged, 260e6) - tisane::open_loop_phase(filter, pole, 260e6),
                          tisane::pi / 4.0, 1e-12));
        assert(test::near(std::abs(tisane::open_loop(filter, pole, 260e6) / tisane::open_loop(filter, lagged, 260e6)),
                          1.0 / std::sqrt(2.0), 1e-12));
        // at the crossover of 10.65 MHz the pole costs atan(10.65 / 260), 2.35 degrees
        double cost = with_lag.phase_margin - tisane::analyse(filter, pole).phase_margin;
        assert(test::near(cost, 2.35, 0.05));
    }

    // Worst of unequal values, in both orders
    tisane::Candidate low{10.0, 12, 1, 0, 0};
    tisane::Candidate high{20.0, 16, 5, 0, 0};
    assert(tisane::worst_of({low, high}, tisane::Worst::smallest).ratio == 12);
    assert(tisane::worst_of({high, low}, tisane::Worst::smallest).ratio == 12);
    assert(tisane::worst_of({low, high}, tisane::Worst::largest).ratio == 16);
    assert(tisane::worst_of({high, low}, tisane::Worst::largest).ratio == 16);

    // Static offset: leakage alone, then pump mismatch alone, in both directions
    double reset = 45e-12;
    assert(test::near(tisane::static_offset(70e-6, 70e-6, 0.0, period, reset), 0.0, 1e-18));
    double leak_up = tisane::static_offset(70e-6, 70e-6, 1e-7, period, reset);
    double leak_down = tisane::static_offset(70e-6, 70e-6, -1e-7, period, reset);
    assert(test::near(leak_up, -1e-7 * (period - reset) / (70e-6 + 1e-7), 1e-18));
    assert(test::near(leak_down, 1e-7 * (period - reset) / (70e-6 + 1e-7), 1e-18));
    assert(test::near(tisane::static_offset(77e-6, 70e-6, 0.0, period, reset), -7e-6 * reset / 70e-6, 1e-18));
    assert(test::near(tisane::static_offset(70e-6, 77e-6, 0.0, period, reset), 7e-6 * reset / 70e-6, 1e-18));

    // The committed corner: every ratio finds a band and the loop sits near its design point
    auto p = tisane::read_parameters(cases + "/loop_corner.params");
    auto corner = tisane::corner_figures(p);
    assert(corner.bandwidth_min.value > 8e6 && corner.bandwidth_max.value < 30e6);
    assert(corner.bandwidth_min.value < corner.bandwidth_max.value);
    assert(corner.phase_margin_min.value > 45.0 && corner.phase_margin_min.value < 70.0);
    assert(corner.kvco_min < corner.kvco_max && corner.icp_min < corner.icp_max);
    assert(tisane::lock_point(p, 16).band == 5);
    assert(tisane::lock_point(p, 12).band == 2);

    // Pump codes from the logic scale the band's current, and the seeds of Kvco widen the spread
    {
        auto codes = tisane::design_codes();
        auto nominal = tisane::band_spans(p, codes);
        codes[5][2] = 4;
        auto halved = tisane::band_spans(p, codes);
        bool seen = false;
        for (std::size_t k = 0; k < nominal.size(); ++k) {
            bool changed = nominal[k].band == 5 && nominal[k].ratio == 16;
            double expected = changed ? 0.5 : 1.0;
            assert(halved[k].icp_code == (changed ? 4 : 8));
            assert(test::near(halved[k].icp_min, expected * nominal[k].icp_min, 1e-15));
            seen = seen || changed;
        }
        assert(seen);
        assert(tisane::lock_point(p, 16, codes).icp_code == 4);
        assert(test::near(tisane::lock_point(p, 16, codes).icp, 0.5 * tisane::lock_point(p, 16).icp, 1e-15));

        auto seeded = p;
        tisane::ParameterTable kvco;
        kvco.name = "kvco_seeds";
        kvco.columns = {"seed", "band", "kvco_scale"};
        kvco.rows = {{1, 5, 0.8}, {2, 5, 1.3}, {1, 2, 0.95}, {2, 2, 1.02}};
        seeded.tables["kvco_seeds"] = kvco;
        assert(tisane::kvco_spread(seeded, 5).low == 0.8 && tisane::kvco_spread(seeded, 5).high == 1.3);
        assert(tisane::kvco_spread(seeded, 2).low == 0.95 && tisane::kvco_spread(seeded, 2).high == 1.02);
        assert(tisane::kvco_spread(seeded, 7).low == 0.8 && tisane::kvco_spread(seeded, 7).high == 1.3);
        assert(tisane::kvco_spread(p, 5).low == 1.0 && tisane::kvco_spread(p, 5).high == 1.0);
        auto wide = tisane::corner_figures(seeded);
        assert(wide.bandwidth_min.value < corner.bandwidth_min.value);
        assert(wide.bandwidth_max.value > corner.bandwidth_max.value);
        assert(wide.phase_margin_min.value <= corner.phase_margin_min.value);
        assert(wide.kvco_min == corner.kvco_min && wide.kvco_max == corner.kvco_max);
    }

    // A pump table by band: each band's own current, the seeds taken against the band they name
    {
        auto banded = p;
        auto& pump = banded.tables.at("pump");
        pump.columns = {"band", "vctrl_v", "up_a", "dn_a"};
        pump.rows.clear();
        for (int band = 0; band < 8; ++band) {
            double current = (band == 5 ? 140e-6 : 70e-6);
            pump.rows.push_back({static_cast<double>(band), 0.0, current, current});
            pump.rows.push_back({static_cast<double>(band), 0.7, current, current});
        }
        bool refused = false;
        try {
            tisane::band_spans(banded);
        } catch (const tisane::ParameterError& error) {
            refused = std::string(error.what()).find("pump_seeds_band") != std::string::npos;
        }
        assert(refused);
        banded.pump_seeds_band = 2;
        auto spans = tisane::band_spans(banded);
        banded.pump_seeds_band = 5;
        auto against_five = tisane::band_spans(banded);
        // the least seed's share of the nominal is the same in every band
        double least_share = spans[0].icp_min / (spans[0].band == 5 ? 140e-6 : 70e-6);
        assert(least_share < 1.0);
        for (std::size_t k = 0; k < spans.size(); ++k) {
            assert(test::near(spans[k].icp_min, least_share * (spans[k].band == 5 ? 140e-6 : 70e-6), 1e-15));
            assert(test::near(against_five[k].icp_min, 0.5 * spans[k].icp_min, 1e-15));
        }
        assert(test::near(tisane::lock_point(banded, 16).icp, 140e-6, 1e-15));
    }

    // Icp R Kvco / N over its design point: a straight band and a flat pump give it exactly
    {
        auto straight = p;
        double fout = 16 * 300e6;
        set_straight_band(straight, fout, 2.88e9, 0.15, 70e-6);
        straight.gain_design_hz = 70e-6 * straight.r_ohm * 2.88e9 / 16;
        auto points = tisane::gain_points(straight);
        assert(points.size() == 1 && points[0].ratio == 16 && points[0].band == 0);
        assert(test::near(points[0].share, 1.0, 1e-9));
        auto codes = tisane::design_codes();
        codes[0][2] = 10;
        assert(test::near(tisane::gain_points(straight, codes)[0].share, 1.25, 1e-9));
        bool refused = false;
        try {
            tisane::gain_points(p);
        } catch (const tisane::ParameterError&) {
            refused = true;
        }
        assert(refused);
    }

    // Ring and resistor through a loop too weak to act: the free-running integrals
    {
        auto weak = p;
        double fout = 12 * 300e6;
        double kvco = 2e9;
        set_straight_band(weak, fout, kvco, 0.15, 1e-15);
        weak.c2_f = 1e-20;
        weak.tables.at("slow_integrator").rows = {{0.0, 0.0}, {0.7, 0.0}};
        weak.tables.at("ring_noise").rows = {{1e4, -40.0, 0, 0, 0, 0}, {1e9, -140.0, 0, 0, 0, 0}};

        auto result = tisane::jitter(weak, tisane::lock_point(weak, 12));
        double f1 = tisane::jitter_from_hz;
        double f2 = tisane::jitter_to_hz;
        // L(f) = 1e-4 (1e4 / f)^2 at 4.8 GHz, scaled to 3.6 GHz
        double ring_area = 1e-4 * 1e8 * (1.0 / f1 - 1.0 / f2) * std::pow(fout / 4.8e9, 2);
        double ring_expected = std::sqrt(2.0 * ring_area) / (2.0 * tisane::pi * fout);
        assert(test::near(result.ring, ring_expected, 0.005 * ring_expected));
        // 4kTR kvco^2 / f^2 as S_phi, half of it as L(f)
        double resistor_area = 2.0 * boltzmann * (25 + 273.15) * p.r_ohm * kvco * kvco * (1.0 / f1 - 1.0 / f2);
        double resistor_expected = std::sqrt(2.0 * resistor_area) / (2.0 * tisane::pi * fout);
        assert(test::near(result.resistor, resistor_expected, 0.005 * resistor_expected));
    }

    // Pump through a loop so strong that N L / (1 + L) is N everywhere: white noise, known integral
    {
        auto strong = p;
        double fout = 16 * 300e6;
        double icp = 70e-6;
        set_straight_band(strong, fout, 1e14, 1e-5, icp);
        auto& noise = strong.tables.at("pump_noise");
        noise.rows = {{1e4, 1.2e-23, 0.8e-23}, {1e9, 1.2e-23, 0.8e-23}};
        auto result = tisane::jitter(strong, tisane::lock_point(strong, 16));
        double both_on = strong.pfd_reset_s / period;
        double expected = std::sqrt(2e-23 * both_on * (tisane::jitter_to_hz - tisane::jitter_from_hz)) / (icp * 300e6);
        assert(test::near(result.pump, expected, 0.005 * expected));
        assert(result.ring < 0.01 * expected);
    }

    // Worst jitter over the ratios is the largest of the three
    auto worst = tisane::worst_jitter(p);
    for (int ratio : tisane::loop_ratios)
        assert(tisane::jitter(p, tisane::lock_point(p, ratio)).total <= worst.total);
    assert(worst.total > 0.0 && worst.total < 10e-12);
    return 0;
}
