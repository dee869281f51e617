#include "loop_params.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace tisane {

namespace {

const std::map<std::string, double Parameters::*> numeric_keys = {
    {"vdd_v", &Parameters::vdd_v},
    {"temp_c", &Parameters::temp_c},
    {"r_ohm", &Parameters::r_ohm},
    {"c1_f", &Parameters::c1_f},
    {"c2_f", &Parameters::c2_f},
    {"hold_ohm", &Parameters::hold_ohm},
    {"search_v", &Parameters::search_v},
    {"window_low_v", &Parameters::window_low_v},
    {"window_high_v", &Parameters::window_high_v},
    {"pfd_reset_s", &Parameters::pfd_reset_s},
    {"divider_delay_s", &Parameters::divider_delay_s},
    {"early_threshold_s", &Parameters::early_threshold_s},
    {"late_threshold_s", &Parameters::late_threshold_s},
    {"leak_a", &Parameters::leak_a},
    {"slow_c_f", &Parameters::slow_c_f},
    {"slow_low_v", &Parameters::slow_low_v},
    {"slow_high_v", &Parameters::slow_high_v},
    {"slow_mid_v", &Parameters::slow_mid_v},
    {"noise_carrier_hz", &Parameters::noise_carrier_hz},
};

const std::map<std::string, double Parameters::*> optional_keys = {
    {"tune_pole_hz", &Parameters::tune_pole_hz},
    {"gain_design_hz", &Parameters::gain_design_hz},
    {"ref_settle_s", &Parameters::ref_settle_s},
};

// The pump table's first form, with no band column, still reads as one table for every band.
const std::map<std::string, std::vector<std::vector<std::string>>> other_columns = {
    {"pump", {{"vctrl_v", "up_a", "dn_a"}}},
};

const std::map<std::string, std::vector<std::string>> table_columns = {
    {"tuning", {"band", "vctrl_v", "f_hz"}},
    {"pump", {"band", "vctrl_v", "up_a", "dn_a"}},
    {"kvco_seeds", {"seed", "band", "kvco_scale"}},
    {"pump_seeds", {"seed", "up_a", "dn_a"}},
    {"pump_noise", {"offset_hz", "up_a2_per_hz", "dn_a2_per_hz"}},
    {"slow_integrator", {"vctrl_v", "i_a"}},
    {"slow_gain", {"vslow_v", "f_factor"}},
    {"ring_noise", {"offset_hz", "total_dbc", "thermal_dbc", "flicker_dbc", "tail_dbc", "bias_dbc"}},
};

// The sampler's outputs are read 400 ps after the reference edge.
constexpr double sampler_read_s = 400e-12;

std::string strip_comment(const std::string& line)
{
    return line.substr(0, line.find('#'));
}

std::string join(const std::vector<std::string>& words)
{
    std::string joined;
    for (const auto& word : words)
        joined += (joined.empty() ? "" : " ") + word;
    return joined;
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path), file_(path)
    {
        if (!file_)
            throw ParameterError(path + ": cannot open file");
        parameters_.path = path;
    }

    Parameters read()
    {
        std::string line;
        while (next(line)) {
            auto words = split_words(line);
            if (words.front() == "table")
                read_table(words);
            else
                read_scalar(line);
        }
        check_complete();
        check_values();
        return parameters_;
    }

private:
    std::string path_;
    std::ifstream file_;
    std::size_t line_number_ = 0;
    Parameters parameters_;
    std::map<std::string, std::size_t> seen_;

    ParameterError fail(const std::string& message) const
    {
        return ParameterError(path_ + ":" + std::to_string(line_number_) + ": " + message);
    }

    // Next line that holds anything besides a comment
    bool next(std::string& line)
    {
        std::string raw;
        while (std::getline(file_, raw)) {
            ++line_number_;
            line = strip_comment(raw);
            if (!split_words(line).empty())
                return true;
        }
        return false;
    }

    void read_scalar(const std::string& line)
    {
        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw fail("expected 'key = value' or 'table NAME', found '" + join(split_words(line)) + "'");
        auto key_words = split_words(line.substr(0, equals));
        auto value_words = split_words(line.substr(equals + 1));
        if (key_words.size() != 1 || value_words.size() != 1)
            throw fail("expected 'key = value', found '" + join(split_words(line)) + "'");
        const auto& key = key_words.front();
        const auto& value = value_words.front();

        if (key != "corner" && key != "ratio_default" && key != "pump_seeds_band" && !numeric_keys.count(key)
            && !optional_keys.count(key))
            throw fail("unknown key '" + key + "'");
        if (!seen_.emplace(key, line_number_).second)
            throw fail("key '" + key + "' given twice");

        if (key == "corner") {
            parameters_.corner = value;
            return;
        }
        double number = 0.0;
        if (!parse_number(value, number))
            throw fail(key + " is not a number: '" + value + "'");
        if (key == "ratio_default") {
            if (number != 12.0 && number != 14.0 && number != 16.0)
                throw fail("ratio_default must be 12, 14 or 16, got " + value);
            parameters_.ratio_default = static_cast<int>(number);
            return;
        }
        if (key == "pump_seeds_band") {
            if (number != std::floor(number) || number < 0.0 || number > 7.0)
                throw fail("pump_seeds_band must be a whole number from 0 to 7, got " + value);
            parameters_.pump_seeds_band = static_cast<int>(number);
            return;
        }
        if (optional_keys.count(key)) {
            parameters_.*optional_keys.at(key) = number;
            return;
        }
        parameters_.*numeric_keys.at(key) = number;
    }

    void read_table(const std::vector<std::string>& words)
    {
        if (words.size() != 2)
            throw fail("expected 'table NAME'");
        const auto& name = words[1];
        auto expected = table_columns.find(name);
        if (expected == table_columns.end())
            throw fail("unknown table '" + name + "'");
        if (parameters_.tables.count(name))
            throw fail("table '" + name + "' given twice");

        ParameterTable table;
        table.name = name;
        table.path = path_;
        table.line = line_number_;
        std::size_t opened = line_number_;
        std::string line;

        if (!next(line))
            throw fail("table '" + name + "' (opened on line " + std::to_string(opened) + ") has no 'end'");
        table.columns = split_words(line);
        bool other_form = false;
        if (other_columns.count(name))
            for (const auto& columns : other_columns.at(name))
                other_form = other_form || table.columns == columns;
        if (table.columns != expected->second && !other_form)
            throw fail("table '" + name + "' needs the columns '" + join(expected->second) + "', found '"
                       + join(table.columns) + "'");

        while (true) {
            if (!next(line))
                throw fail("table '" + name + "' (opened on line " + std::to_string(opened) + ") has no 'end'");
            auto fields = split_words(line);
            if (fields.size() == 1 && fields.front() == "end")
                break;
            if (fields.front() == "table" || line.find('=') != std::string::npos)
                throw fail("table '" + name + "' (opened on line " + std::to_string(opened)
                           + ") has no 'end' before this line");
            if (fields.size() != table.columns.size())
                throw fail("expected " + std::to_string(table.columns.size()) + " fields, found "
                           + std::to_string(fields.size()));
            std::vector<double> row;
            for (std::size_t k = 0; k < fields.size(); ++k) {
                double number = 0.0;
                if (!parse_number(fields[k], number))
                    throw fail(table.columns[k] + " is not a number: '" + fields[k] + "'");
                row.push_back(number);
            }
            table.rows.push_back(row);
        }
        if (table.rows.empty())
            throw fail("table '" + name + "' has no rows");
        parameters_.tables[name] = table;
    }

    void check_complete() const
    {
        std::vector<std::string> required = {"corner", "ratio_default"};
        for (const auto& entry : numeric_keys)
            required.push_back(entry.first);
        // The carrier scales the ring's noise table, so a file without that table needs none.
        for (const auto& key : required)
            if (!seen_.count(key) && !(key == "noise_carrier_hz" && !parameters_.tables.count("ring_noise")))
                throw fail("missing key '" + key + "' (end of file)");
    }

    void check_values() const
    {
        const auto& p = parameters_;
        auto at = [&](const char* key, const std::string& message) {
            return ParameterError(path_ + ":" + std::to_string(seen_.at(key)) + ": " + message);
        };
        auto positive = [&](const char* key, double value) {
            if (!(value > 0.0))
                throw at(key, std::string(key) + " must be positive");
        };
        positive("vdd_v", p.vdd_v);
        positive("r_ohm", p.r_ohm);
        positive("c1_f", p.c1_f);
        positive("c2_f", p.c2_f);
        positive("hold_ohm", p.hold_ohm);
        positive("slow_c_f", p.slow_c_f);
        if (seen_.count("noise_carrier_hz"))
            positive("noise_carrier_hz", p.noise_carrier_hz);
        if (p.pfd_reset_s < 0.0 || p.divider_delay_s < 0.0)
            throw at(p.pfd_reset_s < 0.0 ? "pfd_reset_s" : "divider_delay_s", "a delay cannot be negative");
        if (!(p.window_low_v < p.window_high_v))
            throw at("window_high_v", "window_low_v must lie below window_high_v");
        if (!(p.slow_low_v < p.slow_mid_v && p.slow_mid_v < p.slow_high_v))
            throw at("slow_mid_v", "slow_mid_v must lie between slow_low_v and slow_high_v");
        auto optional_positive = [&](const char* key, double value) {
            if (seen_.count(key) && !(value > 0.0))
                throw at(key, std::string(key) + " must be positive");
        };
        optional_positive("tune_pole_hz", p.tune_pole_hz);
        optional_positive("gain_design_hz", p.gain_design_hz);
        optional_positive("ref_settle_s", p.ref_settle_s);
        if (!(p.early_threshold_s < p.late_threshold_s) || !(p.late_threshold_s < sampler_read_s)
            || !(p.early_threshold_s > -sampler_read_s))
            throw at("late_threshold_s", "the sampler thresholds must satisfy -400 ps < early < late < 400 ps");
    }
};

}  // namespace

std::vector<double> ParameterTable::column(const std::string& column_name) const
{
    auto found = std::find(columns.begin(), columns.end(), column_name);
    if (found == columns.end())
        throw ParameterError(path + ":" + std::to_string(line) + ": table '" + name + "' has no column '"
                             + column_name + "'");
    auto index = static_cast<std::size_t>(found - columns.begin());
    std::vector<double> values;
    for (const auto& row : rows)
        values.push_back(row[index]);
    return values;
}

const ParameterTable& Parameters::table(const std::string& table_name) const
{
    auto found = tables.find(table_name);
    if (found == tables.end())
        throw ParameterError(path + ": no table '" + table_name + "'");
    return found->second;
}

void Parameters::require(std::initializer_list<const char*> table_names) const
{
    for (const char* name : table_names)
        table(name);
}

Parameters read_parameters(const std::string& path)
{
    return Reader(path).read();
}

}  // namespace tisane
