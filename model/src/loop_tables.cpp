#include "loop_tables.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace tisane {

namespace {

std::string number_text(double number)
{
    std::ostringstream stream;
    stream << number;
    return stream.str();
}

}  // namespace

// Curve

Curve::Curve(std::vector<double> x, std::vector<double> y, const std::string& what) : x_(std::move(x)), y_(std::move(y))
{
    if (x_.size() != y_.size() || x_.size() < 2)
        throw ParameterError(what + ": a curve needs at least two points");
    for (std::size_t k = 1; k < x_.size(); ++k)
        if (!(x_[k] > x_[k - 1]))
            throw ParameterError(what + ": points must rise strictly, " + number_text(x_[k]) + " follows "
                                 + number_text(x_[k - 1]));

    std::size_t n = x_.size();
    std::vector<double> h(n - 1);
    std::vector<double> delta(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        h[k] = x_[k + 1] - x_[k];
        delta[k] = (y_[k + 1] - y_[k]) / h[k];
    }

    // three-point slopes, one-sided parabolas at the ends
    d_.assign(n, delta.front());
    if (n == 2)
        return;
    for (std::size_t k = 1; k + 1 < n; ++k)
        d_[k] = (h[k - 1] * delta[k] + h[k] * delta[k - 1]) / (h[k - 1] + h[k]);
    d_.front() = ((2.0 * h[0] + h[1]) * delta[0] - h[0] * delta[1]) / (h[0] + h[1]);
    std::size_t m = n - 2;
    d_.back() = ((2.0 * h[m] + h[m - 1]) * delta[m] - h[m] * delta[m - 1]) / (h[m] + h[m - 1]);
}

std::size_t Curve::segment(double at) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), at);
    auto k = static_cast<std::size_t>(upper - x_.begin());
    return std::clamp<std::size_t>(k, 1, x_.size() - 1) - 1;
}

double Curve::operator()(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    std::size_t k = segment(at);
    double h = x_[k + 1] - x_[k];
    double u = (at - x_[k]) / h;
    double u2 = u * u;
    double u3 = u2 * u;
    return (2.0 * u3 - 3.0 * u2 + 1.0) * y_[k] + (u3 - 2.0 * u2 + u) * h * d_[k] + (-2.0 * u3 + 3.0 * u2) * y_[k + 1]
           + (u3 - u2) * h * d_[k + 1];
}

double Curve::slope(double at) const
{
    if (at < x_.front() || at > x_.back())
        return 0.0;
    std::size_t k = segment(at);
    double h = x_[k + 1] - x_[k];
    double u = (at - x_[k]) / h;
    double u2 = u * u;
    return ((6.0 * u2 - 6.0 * u) * y_[k] + (-6.0 * u2 + 6.0 * u) * y_[k + 1]) / h + (3.0 * u2 - 4.0 * u + 1.0) * d_[k]
           + (3.0 * u2 - 2.0 * u) * d_[k + 1];
}

// Tuning

Tuning::Tuning(const ParameterTable& table)
{
    std::map<int, std::vector<std::pair<double, double>>> points;
    for (const auto& row : table.rows) {
        double band = row[0];
        if (band != std::floor(band) || band < 0.0 || band > 7.0)
            throw ParameterError(table.path + ": table tuning: band must be a whole number from 0 to 7, got "
                                 + number_text(band));
        // zero stands for a band that does not oscillate
        if (!(row[2] >= 0.0))
            throw ParameterError(table.path + ": table tuning: f_hz cannot be negative, got " + number_text(row[2]));
        points[static_cast<int>(band)].push_back({row[1], row[2]});
    }
    for (auto& [band, list] : points) {
        std::vector<double> vctrl;
        std::vector<double> f;
        for (const auto& [v, frequency] : list) {
            vctrl.push_back(v);
            f.push_back(frequency);
        }
        curves_[band] = Curve(vctrl, f, table.path + ": table tuning, band " + std::to_string(band));
    }
}

std::vector<int> Tuning::bands() const
{
    std::vector<int> list;
    for (const auto& entry : curves_)
        list.push_back(entry.first);
    return list;
}

const Curve& Tuning::curve(int band) const
{
    auto found = curves_.find(band);
    if (found == curves_.end())
        throw ParameterError("the tuning table has no band " + std::to_string(band));
    return found->second;
}

std::optional<double> Tuning::vctrl_for(int band, double f, double low, double high) const
{
    const Curve& c = curve(band);
    double f_low = c(low);
    double f_high = c(high);
    if (f < std::min(f_low, f_high) || f > std::max(f_low, f_high))
        return std::nullopt;

    // bisection: the curve need not be monotonic between its points, but it brackets f here
    double a = low;
    double b = high;
    bool rising = f_high >= f_low;
    for (int i = 0; i < 200 && b - a > 1e-12; ++i) {
        double m = 0.5 * (a + b);
        if ((c(m) < f) == rising)
            a = m;
        else
            b = m;
    }
    return 0.5 * (a + b);
}

// Pump

Pump::Pump(const ParameterTable& table)
{
    std::string what = table.path + ": table pump";
    auto vctrl = table.column("vctrl_v");
    auto up = table.column("up_a");
    auto dn = table.column("dn_a");
    shared_ = std::find(table.columns.begin(), table.columns.end(), "band") == table.columns.end();

    std::map<int, std::vector<std::size_t>> rows;
    if (shared_) {
        for (std::size_t k = 0; k < vctrl.size(); ++k)
            rows[-1].push_back(k);
    } else {
        auto band = table.column("band");
        for (std::size_t k = 0; k < band.size(); ++k) {
            if (band[k] != std::floor(band[k]) || band[k] < 0.0 || band[k] > 7.0)
                throw ParameterError(what + ": band must be a whole number from 0 to 7, got " + number_text(band[k]));
            rows[static_cast<int>(band[k])].push_back(k);
        }
    }

    for (const auto& [band, list] : rows) {
        std::string where = shared_ ? what : what + ", band " + std::to_string(band);
        std::vector<double> x;
        std::vector<double> up_band;
        std::vector<double> dn_band;
        for (std::size_t k : list) {
            x.push_back(vctrl[k]);
            up_band.push_back(up[k]);
            dn_band.push_back(dn[k]);
        }
        Currents currents{Curve(x, up_band, where), Curve(x, dn_band, where)};
        double mid = 0.5 * (x.front() + x.back());
        if (!(currents.up(mid) > 0.0) || !(currents.dn(mid) > 0.0))
            throw ParameterError(where + ": up_a and dn_a are magnitudes and must be positive");
        curves_.emplace(band, std::move(currents));
    }
}

const Pump::Currents& Pump::of(int band) const
{
    auto found = curves_.find(shared_ ? -1 : band);
    if (found == curves_.end())
        throw ParameterError("the pump table has no band " + std::to_string(band));
    return found->second;
}

double Pump::code_scale(int icp_code)
{
    if (icp_code < 0 || icp_code > 15)
        throw ParameterError("icp code " + std::to_string(icp_code) + " is not 0 to 15");
    return icp_code / static_cast<double>(design_code);
}

PumpCurrents Pump::at(int band, double vctrl, int icp_code) const
{
    double scale = code_scale(icp_code);
    const auto& currents = of(band);
    return {scale * currents.up(vctrl), scale * currents.dn(vctrl)};
}

double Pump::icp(int band, double vctrl, int icp_code) const
{
    auto currents = at(band, vctrl, icp_code);
    return 0.5 * (currents.up + currents.dn);
}

// Spectrum

Spectrum::Spectrum(std::vector<double> offsets, std::vector<double> db, const std::string& what)
    : offsets_(std::move(offsets)), db_(std::move(db)), what_(what)
{
    if (offsets_.size() != db_.size() || offsets_.size() < 2)
        throw ParameterError(what_ + ": a spectrum needs at least two offsets");
    for (std::size_t k = 0; k < offsets_.size(); ++k)
        if (!(offsets_[k] > 0.0) || (k > 0 && !(offsets_[k] > offsets_[k - 1])))
            throw ParameterError(what_ + ": offsets must be positive and rise strictly");
}

double Spectrum::db(double offset) const
{
    if (offset < offsets_.front() * (1.0 - 1e-9) || offset > offsets_.back() * (1.0 + 1e-9))
        throw ParameterError(what_ + ": offset " + number_text(offset) + " Hz lies outside the table ("
                             + number_text(offsets_.front()) + " to " + number_text(offsets_.back()) + " Hz)");
    auto upper = std::upper_bound(offsets_.begin(), offsets_.end(), offset);
    auto k = std::clamp<std::size_t>(static_cast<std::size_t>(upper - offsets_.begin()), 1, offsets_.size() - 1);
    double share = std::log(offset / offsets_[k - 1]) / std::log(offsets_[k] / offsets_[k - 1]);
    share = std::clamp(share, 0.0, 1.0);
    return db_[k - 1] + share * (db_[k] - db_[k - 1]);
}

double Spectrum::ratio(double offset) const
{
    return std::pow(10.0, db(offset) / 10.0);
}

Curve slow_factor(const Parameters& p)
{
    const auto& table = p.table("slow_gain");
    std::string what = table.path + ": table slow_gain";
    auto vslow = table.column("vslow_v");
    auto factor = table.column("f_factor");
    double at_mid = Curve(vslow, factor, what)(p.slow_mid_v);
    if (!(at_mid > 0.0))
        throw ParameterError(what + ": f_factor at slow_mid_v must be positive");
    for (double& value : factor)
        value /= at_mid;
    return Curve(vslow, factor, what);
}

Curve slow_current(const Parameters& p)
{
    const auto& table = p.table("slow_integrator");
    return Curve(table.column("vctrl_v"), table.column("i_a"), table.path + ": table slow_integrator");
}

std::vector<double> to_db(const std::vector<double>& values, const std::string& what)
{
    std::vector<double> db;
    for (double value : values) {
        if (!(value > 0.0))
            throw ParameterError(what + ": a noise density must be positive, got " + number_text(value));
        db.push_back(10.0 * std::log10(value));
    }
    return db;
}

}  // namespace tisane
