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
    assert(test::near(tisane::Pump::code_scale(0), 0.5, 0.0));
    assert(test::near(tisane::Pump::code_scale(3), 2.0, 0.0));

    // Optional tables: present only where a command asks for them
    auto no_tables = write("no_tables", good.substr(0, good.find("table tuning")));
    auto scalars = tisane::read_parameters(no_tables);
    assert(!scalars.has("tuning"));
    bool refused = false;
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
