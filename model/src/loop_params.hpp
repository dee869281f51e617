// Loop model parameters of one corner, as the model bench writes them (SI units throughout)
#pragma once

#include <initializer_list>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tisane {

// Any fault in the file throws this, with the file and line in the message
class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct ParameterTable {
    std::string name;
    std::string path;
    std::size_t line = 0;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;

    std::vector<double> column(const std::string& column_name) const;
};

struct Parameters {
    std::string path;
    std::string corner;
    double vdd_v = 0.0;
    double temp_c = 0.0;
    int ratio_default = 0;
    double r_ohm = 0.0;
    double c1_f = 0.0;
    double c2_f = 0.0;
    double hold_ohm = 0.0;
    double search_v = 0.0;
    double window_low_v = 0.0;
    double window_high_v = 0.0;
    double pfd_reset_s = 0.0;
    double divider_delay_s = 0.0;
    double early_threshold_s = 0.0;
    double late_threshold_s = 0.0;
    double leak_a = 0.0;
    double slow_c_f = 0.0;
    double slow_low_v = 0.0;
    double slow_high_v = 0.0;
    double slow_mid_v = 0.0;
    double noise_carrier_hz = 0.0;

    // Optional: zero (or -1 for the band) when the file leaves them out
    double tune_pole_hz = 0.0;      // the tune path's pole, none when zero
    double gain_design_hz = 0.0;    // Icp R Kvco / N at the design point
    double ref_settle_s = 0.0;      // mid-window reference's time constant from the bias turning on
    int pump_seeds_band = -1;       // band that table pump_seeds was drawn in, for a pump table by band
    std::map<std::string, ParameterTable> tables;

    bool has(const std::string& table_name) const { return tables.count(table_name) != 0; }
    const ParameterTable& table(const std::string& table_name) const;

    // Throws naming the file and the first table that a command needs and the file lacks
    void require(std::initializer_list<const char*> table_names) const;
};

// Scalars are all required. Tables are checked for their columns here and for presence by require().
Parameters read_parameters(const std::string& path);

}  // namespace tisane
