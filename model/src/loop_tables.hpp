// Measured curves of the loop's blocks, looked up between their points
#pragma once

#include "loop_params.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace tisane {

// Cubic Hermite through the points, with each point's slope from the parabola through it and its
// neighbours, so straight and parabolic data come back exactly. Held flat beyond the ends.
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y, const std::string& what);

    double operator()(double at) const;
    double slope(double at) const;
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }
    bool empty() const { return x_.empty(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> d_;

    std::size_t segment(double at) const;
};

class Tuning {
public:
    Tuning() = default;
    explicit Tuning(const ParameterTable& table);

    bool has(int band) const { return curves_.count(band) != 0; }
    std::vector<int> bands() const;
    const Curve& curve(int band) const;
    double frequency(int band, double vctrl) const { return curve(band)(vctrl); }
    double kvco(int band, double vctrl) const { return curve(band).slope(vctrl); }

    // Control voltage in [low, high] where the band runs at f, if it reaches f there
    std::optional<double> vctrl_for(int band, double f, double low, double high) const;

private:
    std::map<int, Curve> curves_;
};

struct PumpCurrents {
    double up;
    double dn;
};

// Pump table at the design code, one set of curves a band or one for every band, scaled by the
// four-bit code as code / 8
class Pump {
public:
    static constexpr int design_code = 8;

    Pump() = default;
    explicit Pump(const ParameterTable& table);

    PumpCurrents at(int band, double vctrl, int icp_code = design_code) const;
    double icp(int band, double vctrl, int icp_code = design_code) const;

    // True when the table gives each band its own currents
    bool per_band() const { return !shared_; }
    bool has(int band) const { return shared_ || curves_.count(band) != 0; }

    static double code_scale(int icp_code);

private:
    struct Currents {
        Curve up;
        Curve dn;
    };

    bool shared_ = true;
    std::map<int, Currents> curves_;

    const Currents& of(int band) const;
};

// Straight in log frequency between the offsets of a table in dB. Offsets outside throw.
class Spectrum {
public:
    Spectrum() = default;
    Spectrum(std::vector<double> offsets, std::vector<double> db, const std::string& what);

    double db(double offset) const;
    double ratio(double offset) const;

private:
    std::vector<double> offsets_;
    std::vector<double> db_;
    std::string what_;
};

// f_factor against vslow from table slow_gain, scaled to exactly 1 at slow_mid_v
Curve slow_factor(const Parameters& p);

// Current into Cslow against vctrl from table slow_integrator
Curve slow_current(const Parameters& p);

// Current density tables in A^2/Hz go in as dB (10 log10)
std::vector<double> to_db(const std::vector<double>& values, const std::string& what);

}  // namespace tisane
