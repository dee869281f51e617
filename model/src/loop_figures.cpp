#include "loop_figures.hpp"

#include "loop_tables.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace tisane {

namespace {

constexpr double boltzmann = 1.380649e-23;
constexpr double span_from = 0.1;
constexpr double span_to = 0.9;
constexpr int span_points = 17;
constexpr double noise_points_per_decade = 200.0;

double mid_window(const Parameters& p)
{
    return 0.5 * (p.window_low_v + p.window_high_v);
}

std::vector<double> span_voltages(const Parameters& p)
{
    std::vector<double> voltages;
    double width = p.window_high_v - p.window_low_v;
    for (int k = 0; k < span_points; ++k) {
        double share = span_from + (span_to - span_from) * k / (span_points - 1);
        voltages.push_back(p.window_low_v + share * width);
    }
    return voltages;
}

// Each seed's up + dn over the nominal pump's at mid-window, with the nominal itself as 1
std::vector<double> seed_factors(const Parameters& p, const Pump& pump)
{
    if (pump.per_band() && p.pump_seeds_band < 0)
        throw ParameterError(p.path + ": a pump table by band needs pump_seeds_band, the band of table pump_seeds");
    auto nominal = pump.at(std::max(0, p.pump_seeds_band), mid_window(p));
    const auto& seeds = p.table("pump_seeds");
    auto up = seeds.column("up_a");
    auto dn = seeds.column("dn_a");
    std::vector<double> factors{1.0};
    for (std::size_t k = 0; k < up.size(); ++k) {
        if (!(up[k] > 0.0) || !(dn[k] > 0.0))
            throw ParameterError(seeds.path + ": table pump_seeds: up_a and dn_a must be positive");
        factors.push_back((up[k] + dn[k]) / (nominal.up + nominal.dn));
    }
    return factors;
}

double magnitude_squared(std::complex<double> value)
{
    return std::norm(value);
}

}  // namespace

int ratio_of_code(int code)
{
    switch (code) {
    case 0:
        return 12;
    case 1:
        return 14;
    default:
        return 16;
    }
}

int code_of_ratio(int ratio)
{
    switch (ratio) {
    case 12:
        return 0;
    case 14:
        return 1;
    case 16:
        return 2;
    default:
        throw ParameterError("ratio " + std::to_string(ratio) + " is not 12, 14 or 16");
    }
}

LoopFilter loop_filter(const Parameters& p)
{
    return {p.r_ohm, p.c1_f, p.c2_f};
}

PumpCodes design_codes()
{
    PumpCodes codes;
    for (auto& row : codes)
        row.fill(Pump::design_code);
    return codes;
}

KvcoSpread kvco_spread(const Parameters& p, int band)
{
    KvcoSpread spread;
    if (!p.has("kvco_seeds"))
        return spread;
    const auto& table = p.table("kvco_seeds");
    auto bands = table.column("band");
    auto scales = table.column("kvco_scale");
    bool listed = std::find(bands.begin(), bands.end(), static_cast<double>(band)) != bands.end();
    for (std::size_t k = 0; k < scales.size(); ++k) {
        if (bands[k] != std::floor(bands[k]) || bands[k] < 0.0 || bands[k] > 7.0)
            throw ParameterError(table.path + ": table kvco_seeds: band must be a whole number from 0 to 7, got "
                                 + text(bands[k]));
        if (!(scales[k] > 0.0))
            throw ParameterError(table.path + ": table kvco_seeds: kvco_scale must be positive, got " + text(scales[k]));
        if (listed && bands[k] != band)
            continue;
        spread.low = std::min(spread.low, scales[k]);
        spread.high = std::max(spread.high, scales[k]);
    }
    return spread;
}

const Candidate& worst_of(const std::vector<Candidate>& candidates, Worst worst)
{
    if (candidates.empty())
        throw std::runtime_error("no candidates to pick the worst from");
    const Candidate* pick = &candidates.front();
    for (const auto& candidate : candidates) {
        bool worse = worst == Worst::smallest ? candidate.value < pick->value : candidate.value > pick->value;
        if (worse)
            pick = &candidate;
    }
    return *pick;
}

std::vector<BandSpan> band_spans(const Parameters& p, const PumpCodes& codes)
{
    Tuning tuning(p.table("tuning"));
    Pump pump(p.table("pump"));
    auto factors = seed_factors(p, pump);
    auto [factor_min, factor_max] = std::minmax_element(factors.begin(), factors.end());
    auto voltages = span_voltages(p);

    std::vector<BandSpan> spans;
    for (int ratio : loop_ratios) {
        double fout = ratio * reference_hz;
        std::size_t found = spans.size();
        for (int band : tuning.bands()) {
            if (!tuning.vctrl_for(band, fout, p.window_low_v, p.window_high_v))
                continue;
            int code = codes.at(static_cast<std::size_t>(band)).at(static_cast<std::size_t>(code_of_ratio(ratio)));
            BandSpan span{ratio,
                          band,
                          std::numeric_limits<double>::infinity(),
                          -std::numeric_limits<double>::infinity(),
                          std::numeric_limits<double>::infinity(),
                          -std::numeric_limits<double>::infinity(),
                          code,
                          kvco_spread(p, band)};
            for (double vctrl : voltages) {
                double kvco = tuning.kvco(band, vctrl);
                double icp = pump.icp(band, vctrl, code);
                span.kvco_min = std::min(span.kvco_min, kvco);
                span.kvco_max = std::max(span.kvco_max, kvco);
                span.icp_min = std::min(span.icp_min, icp * *factor_min);
                span.icp_max = std::max(span.icp_max, icp * *factor_max);
            }
            spans.push_back(span);
        }
        if (spans.size() == found)
            throw ParameterError(p.path + ": no band reaches " + text(fout * 1e-9) + " GHz (N = "
                                 + std::to_string(ratio) + ") inside the control window");
    }
    return spans;
}

double slow_zero(const Parameters& p, double fout, double kvco)
{
    auto factor = slow_factor(p);
    auto current = slow_current(p);

    double kslow = fout * factor.slope(p.slow_mid_v);
    double gm = current.slope(mid_window(p));
    return kslow * gm / (kvco * p.slow_c_f);
}

CornerFigures corner_figures(const Parameters& p, const PumpCodes& codes)
{
    auto filter = loop_filter(p);
    std::vector<Candidate> slowest;
    std::vector<Candidate> fastest;
    std::vector<Candidate> margins;
    std::vector<Candidate> crossovers;
    CornerFigures figures{};
    figures.kvco_min = figures.icp_min = std::numeric_limits<double>::infinity();
    figures.kvco_max = figures.icp_max = -std::numeric_limits<double>::infinity();

    for (const auto& span : band_spans(p, codes)) {
        double fout = span.ratio * reference_hz;
        // the worst Kvco seed at each end
        double kvco_low = span.kvco_min * span.kvco_seeds.low;
        double kvco_high = span.kvco_max * span.kvco_seeds.high;
        for (bool kvco_end : {false, true}) {
            for (bool icp_end : {false, true}) {
                double kvco = kvco_end ? kvco_high : kvco_low;
                double icp = icp_end ? span.icp_max : span.icp_min;
                LoopGain gain{icp, kvco, static_cast<double>(span.ratio), 1.0 / reference_hz, p.divider_delay_s,
                              slow_zero(p, fout, kvco), p.tune_pole_hz};
                auto loop = analyse(filter, gain);
                Candidate at{0.0, span.ratio, span.band, kvco, icp};

                margins.push_back(at);
                margins.back().value = loop.phase_margin;
                crossovers.push_back(at);
                crossovers.back().value = loop.crossover;
                if (!kvco_end && !icp_end) {
                    slowest.push_back(at);
                    slowest.back().value = loop.bandwidth;
                }
                if (kvco_end && icp_end) {
                    fastest.push_back(at);
                    fastest.back().value = loop.bandwidth;
                }
            }
        }
        figures.kvco_min = std::min(figures.kvco_min, span.kvco_min);
        figures.kvco_max = std::max(figures.kvco_max, span.kvco_max);
        figures.icp_min = std::min(figures.icp_min, span.icp_min);
        figures.icp_max = std::max(figures.icp_max, span.icp_max);
    }

    figures.bandwidth_min = worst_of(slowest, Worst::smallest);
    figures.bandwidth_max = worst_of(fastest, Worst::largest);
    figures.phase_margin_min = worst_of(margins, Worst::smallest);
    figures.crossover_min = worst_of(crossovers, Worst::smallest);
    figures.crossover_max = worst_of(crossovers, Worst::largest);
    return figures;
}

LockPoint lock_point(const Parameters& p, int ratio, const PumpCodes& codes)
{
    Tuning tuning(p.table("tuning"));
    Pump pump(p.table("pump"));
    double fout = ratio * reference_hz;
    double mid = mid_window(p);

    LockPoint best{ratio, -1, fout, 0.0, 0.0, 0.0};
    for (int band : tuning.bands()) {
        auto vctrl = tuning.vctrl_for(band, fout, p.window_low_v, p.window_high_v);
        if (vctrl && (best.band < 0 || std::abs(*vctrl - mid) < std::abs(best.vctrl - mid))) {
            best.band = band;
            best.vctrl = *vctrl;
        }
    }
    if (best.band < 0)
        throw ParameterError(p.path + ": no band reaches " + text(fout * 1e-9) + " GHz (N = " + std::to_string(ratio)
                             + ") inside the control window");
    best.kvco = tuning.kvco(best.band, best.vctrl);
    best.icp_code = codes.at(static_cast<std::size_t>(best.band)).at(static_cast<std::size_t>(code_of_ratio(ratio)));
    best.icp = pump.icp(best.band, best.vctrl, best.icp_code);
    return best;
}

std::vector<GainPoint> gain_points(const Parameters& p, const PumpCodes& codes)
{
    if (!(p.gain_design_hz > 0.0))
        throw ParameterError(p.path + ": the loop gain figures need gain_design_hz");
    Tuning tuning(p.table("tuning"));
    Pump pump(p.table("pump"));

    std::vector<GainPoint> points;
    for (int ratio : loop_ratios) {
        double fout = ratio * reference_hz;
        for (int band : tuning.bands()) {
            auto vctrl = tuning.vctrl_for(band, fout, p.window_low_v, p.window_high_v);
            if (!vctrl)
                continue;
            GainPoint point{ratio, band, *vctrl, tuning.kvco(band, *vctrl), 0.0, 0, 0.0, 0.0};
            point.icp_code = codes.at(static_cast<std::size_t>(band)).at(static_cast<std::size_t>(code_of_ratio(ratio)));
            point.icp = pump.icp(band, *vctrl, point.icp_code);
            point.gain_hz = point.icp * p.r_ohm * point.kvco / ratio;
            point.share = point.gain_hz / p.gain_design_hz;
            points.push_back(point);
        }
    }
    return points;
}

LoopGain lock_gain(const Parameters& p, const LockPoint& point)
{
    return {point.icp,
            point.kvco,
            static_cast<double>(point.ratio),
            1.0 / reference_hz,
            p.divider_delay_s,
            slow_zero(p, point.fout, point.kvco),
            p.tune_pole_hz};
}

Jitter jitter(const Parameters& p, const LockPoint& point)
{
    const auto& ring_table = p.table("ring_noise");
    const auto& pump_table = p.table("pump_noise");
    Spectrum ring(ring_table.column("offset_hz"), ring_table.column("total_dbc"), p.path + ": table ring_noise");
    auto pump_offsets = pump_table.column("offset_hz");
    Spectrum up(pump_offsets, to_db(pump_table.column("up_a2_per_hz"), p.path + ": table pump_noise"),
                p.path + ": table pump_noise");
    Spectrum dn(pump_offsets, to_db(pump_table.column("dn_a2_per_hz"), p.path + ": table pump_noise"),
                p.path + ": table pump_noise");

    auto filter = loop_filter(p);
    auto gain = lock_gain(p, point);
    double n = gain.ratio;
    double period = 1.0 / reference_hz;
    double carrier_scale = std::pow(point.fout / p.noise_carrier_hz, 2);
    double both_on = p.pfd_reset_s / period;
    double resistor_density = 4.0 * boltzmann * (p.temp_c + 273.15) * p.r_ohm;

    Jitter result{point, 0.0, 0.0, 0.0, 0.0, {}};
    int points = static_cast<int>(std::ceil(noise_points_per_decade * std::log10(jitter_to_hz / jitter_from_hz)));
    for (int k = 0; k <= points; ++k) {
        double f = jitter_from_hz * std::pow(jitter_to_hz / jitter_from_hz, static_cast<double>(k) / points);
        const std::complex<double> s(0.0, 2.0 * pi * f);
        auto l = open_loop(filter, gain, f);
        double high_pass = magnitude_squared(1.0 / (1.0 + l));
        double low_pass = magnitude_squared(n * l / (1.0 + l));

        // ring: free-running L(f) at fout, high-passed by the loop
        double ring_l = ring.ratio(f) * carrier_scale * high_pass;

        // pump: both sources on for the reset pulse, referred to the reference phase
        // The segments that the code switches in add their noise power, so the density follows the code.
        double pump_current = (up.ratio(f) + dn.ratio(f)) * both_on * Pump::code_scale(point.icp_code);
        double pump_phase = pump_current * std::pow(2.0 * pi / gain.icp, 2);
        double pump_l = pump_phase * low_pass / 2.0;

        // resistor: 4kTR through the filter to vctrl, integrated by the oscillator
        double vctrl_density = resistor_density * magnitude_squared(resistor_to_vctrl(filter, f));
        double vco = magnitude_squared(2.0 * pi * gain.kvco * (1.0 + gain.wz / s) / s);
        double resistor_l = vctrl_density * vco * high_pass / 2.0;

        result.spectrum.push_back({f, ring_l, pump_l, resistor_l});
    }

    // sigma_t = sqrt(2 integral L(f) df) / (2 pi fout)
    auto integrate = [&](double NoiseRow::*part) {
        double area = 0.0;
        for (std::size_t k = 1; k < result.spectrum.size(); ++k) {
            const auto& a = result.spectrum[k - 1];
            const auto& b = result.spectrum[k];
            area += 0.5 * (a.*part + b.*part) * (b.offset - a.offset);
        }
        return std::sqrt(2.0 * area) / (2.0 * pi * point.fout);
    };
    result.ring = integrate(&NoiseRow::ring);
    result.pump = integrate(&NoiseRow::pump);
    result.resistor = integrate(&NoiseRow::resistor);
    result.total = std::sqrt(result.ring * result.ring + result.pump * result.pump + result.resistor * result.resistor);
    return result;
}

Jitter worst_jitter(const Parameters& p, const PumpCodes& codes)
{
    std::vector<Jitter> all;
    std::vector<Candidate> totals;
    for (int ratio : loop_ratios) {
        all.push_back(jitter(p, lock_point(p, ratio, codes)));
        totals.push_back({all.back().total, ratio, all.back().point.band, all.back().point.kvco, all.back().point.icp});
    }
    const auto& worst = worst_of(totals, Worst::largest);
    return all[static_cast<std::size_t>(&worst - totals.data())];
}

double static_offset(double up, double dn, double leak, double period, double reset)
{
    // div late: up on for e + reset, dn for reset
    double late = ((dn - up) * reset - leak * (period - reset)) / (up - leak);
    if (late >= 0.0)
        return late;

    // div early: dn on for |e| + reset, up for reset
    double early = ((up - dn) * reset + leak * (period - reset)) / (dn + leak);
    return -early;
}

StaticOffsets static_offsets(const Parameters& p, const PumpCodes& codes)
{
    Pump pump(p.table("pump"));
    double period = 1.0 / reference_hz;
    auto larger = [](double a, double b) { return std::abs(b) > std::abs(a) ? b : a; };

    StaticOffsets offsets{0.0, 0.0};
    for (int ratio : loop_ratios) {
        auto point = lock_point(p, ratio, codes);
        auto currents = pump.at(point.band, point.vctrl, point.icp_code);
        double offset = static_offset(currents.up, currents.dn, p.leak_a, period, p.pfd_reset_s);
        offsets.nominal = larger(offsets.nominal, offset);
    }
    const auto& seeds = p.table("pump_seeds");
    auto up = seeds.column("up_a");
    auto dn = seeds.column("dn_a");
    for (std::size_t k = 0; k < up.size(); ++k)
        offsets.seeds = larger(offsets.seeds, static_offset(up[k], dn[k], p.leak_a, period, p.pfd_reset_s));
    return offsets;
}

PumpSeed weakest_pump_seed(const Parameters& p)
{
    Pump pump(p.table("pump"));
    auto factors = seed_factors(p, pump);
    auto nominal = pump.at(std::max(0, p.pump_seeds_band), mid_window(p));
    const auto& seeds = p.table("pump_seeds");
    auto numbers = seeds.column("seed");
    auto up = seeds.column("up_a");
    auto dn = seeds.column("dn_a");
    if (numbers.empty())
        throw ParameterError(seeds.path + ": table pump_seeds has no seed");

    std::size_t weakest = 0;
    for (std::size_t k = 0; k < numbers.size(); ++k) {
        if (numbers[k] != std::floor(numbers[k]) || numbers[k] < 1.0 || numbers[k] > 1e6)
            throw ParameterError(seeds.path + ": table pump_seeds: seed must be a whole number from 1, got "
                                 + text(numbers[k]));
        if (factors[k + 1] < factors[weakest + 1])
            weakest = k;
    }
    return {static_cast<int>(numbers[weakest]), up[weakest] / nominal.up, dn[weakest] / nominal.dn,
            factors[weakest + 1]};
}

}  // namespace tisane
