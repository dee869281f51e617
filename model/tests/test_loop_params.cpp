#include "signals.hpp"

#include "loop_params.hpp"
#include "loop_tables.hpp"

#include <fstream>
#include <sstream>
#include <string>

namespace {

std::string cases;

std::string good_text()
{
    std::ifstream file(cases + "/loop_corner.params");
    std::stringstream contents;
    contents << file.rdbuf();
    return contents.str();
}

std::string write(const std::string& name, const std::string& contents)
{
    std::string path = "loop_params_" + name + ".params";
    std::ofstream(path) << contents;
    return path;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    assert(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

// The message of the refusal, or empty when the file was taken
std::string refusal(const std::string& path)
{
    try {
        tisane::read_parameters(path);
    } catch (const tisane::ParameterError& error) {
        return error.what();
    }
    return "";
}

bool mentions(const std::string& message, const std::string& part)
{
    return message.find(part) != std::string::npos;
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    cases = argv[1];
    const std::string good = good_text();

    // The committed corner
    auto p = tisane::read_parameters(cases + "/loop_corner.params");
    assert(p.corner == "test");
    assert(p.ratio_default == 16);
    assert(p.r_ohm == 4800.0);
    assert(p.c1_f == 1.4e-11);
    assert(p.early_threshold_s == -1.5e-10);
    assert(p.table("tuning").rows.size() == 64);
    assert(p.table("ring_noise").columns.size() == 6);
    assert(p.table("pump").column("dn_a")[3] == 69e-6);
    p.require({"tuning", "pump", "pump_seeds", "pump_noise", "slow_integrator", "slow_gain", "ring_noise"});

    tisane::Tuning tuning(p.table("tuning"));
    assert(tuning.bands().size() == 8);
    assert(test::near(tuning.frequency(0, 0.3), 2756e6, 1.0));

    // Pump codes in eighths of the design current
    assert(tisane::Pump::code_scale(0) == 0.0);
    assert(tisane::Pump::code_scale(8) == 1.0);
    assert(tisane::Pump::code_scale(12) == 1.5);
    assert(tisane::Pump::code_scale(15) == 1.875);
    bool code_refused = false;
    for (int code : {-1, 16}) {
        try {
            tisane::Pump::code_scale(code);
        } catch (const tisane::ParameterError&) {
            code_refused = true;
        }
        assert(code_refused);
        code_refused = false;
    }

    // The first form of the pump table serves every band, scaled by the code
    tisane::Pump shared(p.table("pump"));
    assert(!shared.per_band() && shared.has(0) && shared.has(7));
    assert(test::near(shared.at(0, 0.3).dn, 69e-6, 1e-15));
    assert(test::near(shared.at(6, 0.3).dn, 69e-6, 1e-15));
    assert(test::near(shared.at(6, 0.3, 4).dn, 34.5e-6, 1e-15));
    assert(test::near(shared.icp(2, 0.3, 12), 1.5 * 69.5e-6, 1e-15));

    // The table by band: each band its own curves, a band left out refused when asked for
    const std::string shared_pump = "vctrl_v up_a dn_a\n0.0 74e-6 30e-6\n0.1 72e-6 58e-6\n0.2 71e-6 66e-6\n"
                                    "0.3 70e-6 69e-6\n0.4 69e-6 71e-6\n0.5 67e-6 72e-6\n0.6 60e-6 73e-6\n"
                                    "0.7 40e-6 74e-6\n";
    const std::string by_band = "band vctrl_v up_a dn_a\n0 0.2 60e-6 58e-6\n0 0.5 62e-6 64e-6\n"
                                "5 0.2 80e-6 78e-6\n5 0.35 81e-6 80e-6\n5 0.5 82e-6 84e-6\n";
    auto banded = tisane::read_parameters(write("pump_by_band", replaced(good, shared_pump, by_band)));
    tisane::Pump pump(banded.table("pump"));
    assert(pump.per_band() && pump.has(0) && pump.has(5) && !pump.has(3));
    assert(test::near(pump.at(0, 0.2).up, 60e-6, 1e-15));
    assert(test::near(pump.at(5, 0.35).dn, 80e-6, 1e-15));
    assert(test::near(pump.at(5, 0.35, 6).dn, 60e-6, 1e-15));
    assert(test::near(pump.icp(0, 0.5, 4), 31.5e-6, 1e-15));
    bool refused = false;
    try {
        pump.at(3, 0.35);
    } catch (const tisane::ParameterError& error) {
        refused = mentions(error.what(), "no band 3");
    }
    assert(refused);

    // Garbled tables by band fail, at reading or when the curves are built
    auto pump_refusal = [&](const std::string& name, const std::string& table) {
        std::string path = write(name, replaced(good, shared_pump, table));
        std::string message = refusal(path);
        if (!message.empty())
            return message;
        try {
            tisane::Pump garbled(tisane::read_parameters(path).table("pump"));
        } catch (const tisane::ParameterError& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    assert(mentions(pump_refusal("pump_band_column_short", "band vctrl_v up_a dn_a\n0 0.2 60e-6\n0 0.5 62e-6 64e-6\n"),
                    "expected 4 fields"));
    assert(mentions(pump_refusal("pump_columns", "band vctrl_v up_a\n0 0.2 60e-6\n0 0.5 62e-6\n"), "needs the columns"));
    assert(mentions(pump_refusal("pump_band_fraction", "band vctrl_v up_a dn_a\n0.5 0.2 60e-6 58e-6\n0.5 0.5 6e-5 6e-5\n"),
                    "whole number"));
    assert(mentions(pump_refusal("pump_band_eight", "band vctrl_v up_a dn_a\n8 0.2 60e-6 58e-6\n8 0.5 6e-5 6e-5\n"),
                    "whole number"));
    assert(mentions(pump_refusal("pump_one_point", "band vctrl_v up_a dn_a\n0 0.2 60e-6 58e-6\n1 0.2 6e-5 6e-5\n"
                                                   "1 0.5 6e-5 6e-5\n"),
                    "band 0: a curve needs at least two points"));
    assert(mentions(pump_refusal("pump_folded", "band vctrl_v up_a dn_a\n2 0.2 60e-6 58e-6\n2 0.5 6e-5 6e-5\n"
                                                "2 0.4 6e-5 6e-5\n"),
                    "must rise strictly"));
    assert(mentions(pump_refusal("pump_negative", "band vctrl_v up_a dn_a\n2 0.2 -60e-6 58e-6\n2 0.5 -6e-5 6e-5\n"),
                    "magnitudes"));

    // Optional keys and tables
    assert(p.tune_pole_hz == 0.0 && p.gain_design_hz == 0.0 && p.ref_settle_s == 0.0 && p.pump_seeds_band < 0);
    assert(!p.has("kvco_seeds"));
    auto extras = tisane::read_parameters(write(
        "extras", replaced(good, "r_ohm = 4800", "r_ohm = 4800\ntune_pole_hz = 2.6e8\ngain_design_hz = 6.048e7\n"
                                                 "ref_settle_s = 1.59e-7\npump_seeds_band = 5")
                      + "\ntable kvco_seeds\nseed band kvco_scale\n1 5 0.9\n2 5 1.2\n1 4 1.05\nend\n"));
    assert(extras.tune_pole_hz == 2.6e8 && extras.gain_design_hz == 6.048e7 && extras.ref_settle_s == 1.59e-7);
    assert(extras.pump_seeds_band == 5 && extras.table("kvco_seeds").rows.size() == 3);
    assert(mentions(refusal(write("negative_pole", replaced(good, "r_ohm = 4800", "r_ohm = 4800\ntune_pole_hz = -1"))),
                    "tune_pole_hz must be positive"));
    assert(mentions(refusal(write("seeds_band", replaced(good, "r_ohm = 4800", "r_ohm = 4800\npump_seeds_band = 8"))),
                    "pump_seeds_band"));
    assert(!refusal(write("kvco_columns", good + "\ntable kvco_seeds\nseed kvco_scale\n1 0.9\nend\n")).empty());

    // Optional tables: present only where a command asks for them
    auto no_tables = write("no_tables", good.substr(0, good.find("table tuning")));
    auto scalars = tisane::read_parameters(no_tables);
    assert(!scalars.has("tuning"));
    refused = false;
    try {
        scalars.require({"pump"});
    } catch (const tisane::ParameterError& error) {
        refused = mentions(error.what(), no_tables) && mentions(error.what(), "pump");
    }
    assert(refused);

    // Faults, each named with the file and its line
    auto message = refusal(write("bad_number", replaced(good, "r_ohm = 4800", "r_ohm = 4.8k")));
    assert(mentions(message, "loop_params_bad_number.params:6:"));
    message = refusal(write("unknown_key", replaced(good, "r_ohm = 4800", "r_ohm = 4800\nr2_ohm = 100")));
    assert(mentions(message, "loop_params_unknown_key.params:7:") && mentions(message, "r2_ohm"));
    message = refusal(write("missing_key", replaced(good, "c2_f = 7e-13\n", "")));
    assert(mentions(message, "loop_params_missing_key.params:") && mentions(message, "c2_f"));
    message = refusal(write("twice", replaced(good, "r_ohm = 4800", "r_ohm = 4800\nr_ohm = 4800")));
    assert(mentions(message, ":7:"));
    message = refusal(write("unterminated", replaced(good, "1 0.0 2475e6", "end\n1 0.0 2475e6")));
    assert(mentions(message, "loop_params_unterminated.params:") && mentions(message, "table"));
    message = refusal(write("unterminated_end", good.substr(0, good.rfind("end"))));
    assert(mentions(message, "has no 'end'"));
    message = refusal(write("garbled_row", replaced(good, "0 0.3 2756e6", "0 0.3 2756e6x")));
    assert(mentions(message, "loop_params_garbled_row.params:30:"));
    assert(!refusal(write("short_row", replaced(good, "0 0.3 2756e6", "0 0.3"))).empty());
    assert(!refusal(write("wrong_columns", replaced(good, "band vctrl_v f_hz", "band vctrl f_hz"))).empty());
    assert(!refusal(write("unknown_table", replaced(good, "table pump_seeds", "table pump_spread"))).empty());
    auto seeds = "1 72e-6 68e-6\n2 67e-6 71e-6\n3 70.5e-6 73e-6\n4 69e-6 66e-6\n";
    assert(!refusal(write("empty_table", replaced(good, seeds, ""))).empty());
    assert(!refusal(write("bad_ratio", replaced(good, "ratio_default = 16", "ratio_default = 15"))).empty());
    assert(!refusal(write("negative_c1", replaced(good, "c1_f = 1.4e-11", "c1_f = -1.4e-11"))).empty());
    assert(!refusal(write("no_value", replaced(good, "c1_f = 1.4e-11", "c1_f ="))).empty());
    assert(mentions(refusal("loop_params_absent.params"), "cannot open"));
    assert(!refusal(write("empty", "")).empty());

    // A tuning curve that doubles back on itself in vctrl cannot be looked up
    auto folded = tisane::read_parameters(write("folded", replaced(good, "0 0.3 2756e6", "0 0.1 2756e6")));
    refused = false;
    try {
        tisane::Tuning tuning_folded(folded.table("tuning"));
    } catch (const tisane::ParameterError&) {
        refused = true;
    }
    assert(refused);
    return 0;
}
