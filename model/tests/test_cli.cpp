// Runs the built tisane-measure on files written here
#include "command.hpp"
#include "signals.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

std::string tool;

int run(const std::string& arguments)
{
    return test::run_tool(tool, arguments, "cli");
}

std::string output()
{
    return test::read_file("cli_output.txt");
}

double value_of(const std::string& name)
{
    return test::printed_value(output(), name);
}

// 4.8 GHz reference, divider 12.5 ps late, control with 2 mV at 300 MHz, -10 mA supply
void write_good(const std::string& path)
{
    const double period = 1.0 / 4.8e9;
    auto ref = test::periodic_clock(period, 0.3, 50e-12, 32, 15e-12, 0.7);
    auto div = test::periodic_clock(period, 0.3, 62.5e-12, 32, 15e-12, 0.7);

    std::ofstream file(path);
    file << " time            v(ref)          v(div)          v(ctrl)         i(vdd)\n";
    char row[160];
    for (int i = 0; i <= 6000; ++i) {
        double t = i * 1e-12;
        double ctrl = 0.4 + 2e-3 * std::sin(2.0 * test::pi * 300e6 * t);
        std::snprintf(row, sizeof row, " % .8e  % .8e  % .8e  % .8e  % .8e \n", t, ref(t), div(t), ctrl, -10e-3);
        file << row;
    }
}

// 300 MHz reference, divider 20 ps late, up and dn as a detector that reads 20 ps
void write_widths(const std::string& path)
{
    const double period = 1.0 / 300e6;
    auto ref = test::periodic_clock(period, 0.5, 1e-9, 4, 30e-12, 0.7);
    auto div = test::periodic_clock(period, 0.5, 1.02e-9, 4, 30e-12, 0.7);
    auto up = test::periodic_clock(period, 80e-12 / period, 1.055e-9, 4, 8e-12, 0.7);
    auto dn = test::periodic_clock(period, 60e-12 / period, 1.065e-9, 4, 8e-12, 0.7);

    std::ofstream file(path);
    file << " time            v(ref)          v(div)          v(up)           v(dn)\n";
    char row[160];
    for (int i = 0; i <= 7000; ++i) {
        double t = i * 2e-12;
        std::snprintf(row, sizeof row, " % .8e  % .8e  % .8e  % .8e  % .8e \n", t, ref(t), div(t), up(t), dn(t));
        file << row;
    }
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    tool = argv[1];
    write_good("cli_good.dat");
    write_widths("cli_widths.dat");
    std::ofstream("cli_garbled.dat") << "time v(ref)\n0 0\n1e-12 0.7\n2e-12 zero\n";

    // Measurements
    assert(run("edges cli_good.dat 'v(ref)' --level 0.35 --from 1e-9 --to 2e-9") == 0);
    assert(test::near(value_of("edges"), 5, 0.0));
    assert(output().rfind("edge 1 1.091667", 0) == 0);
    assert(run("edges cli_good.dat 'v(ref)' --level 0.35 --from 1.1e-9 --to 1.2e-9") == 1);

    assert(run("frequency cli_good.dat 'v(ref)' --level 0.35") == 0);
    assert(test::near(value_of("frequency_ghz"), 4.8, 4.8e-4));
    assert(test::near(value_of("period_ps"), 208.3333, 0.02));

    assert(run("phase cli_good.dat 'v(ref)' 'v(div)' --level 0.35 --from 1e-9 --list") == 0);
    assert(test::near(value_of("phase_error_max_ps"), 12.5, 0.05));
    assert(test::near(value_of("edges"), 24, 0.0));
    assert(output().rfind("edge 1 ", 0) == 0);

    assert(run("spur cli_good.dat 'v(ctrl)' --fref 300e6 --kvco 2.88e9") == 0);
    assert(test::near(value_of("ripple_mv"), 2.0, 0.01));
    assert(test::near(value_of("spur_dbc"), -40.35, 0.1));

    assert(run("power cli_good.dat 'i(vdd)' --vdd 0.7 --from 1e-9 --to 5e-9") == 0);
    assert(test::near(value_of("current_ma"), 10.0, 1e-6));
    assert(test::near(value_of("power_mw"), 7.0, 1e-6));

    assert(run("widths cli_widths.dat 'v(ref)' 'v(div)' 'v(up)' 'v(dn)' --level 0.35 --list") == 0);
    assert(test::near(value_of("width_error_max_ps"), 0.0, 0.05));
    assert(test::near(value_of("offset_mean_ps"), 20.0, 0.05));
    assert(test::near(value_of("difference_mean_ps"), 20.0, 0.05));
    assert(test::near(value_of("cycles"), 3, 0.0));
    assert(output().rfind("cycle 1 1 ", 0) == 0);
    assert(run("widths cli_widths.dat 'v(ref)' 'v(div)' 'v(dn)' 'v(up)' --level 0.35") == 0);
    assert(test::near(value_of("width_error_max_ps"), -40.0, 0.05));

    // Faults in the data
    assert(run("frequency cli_absent.dat 'v(ref)' --level 0.35") == 1);
    assert(run("frequency cli_good.dat 'v(missing)' --level 0.35") == 1);
    assert(run("frequency cli_garbled.dat 'v(ref)' --level 0.35") == 1);
    assert(run("frequency cli_good.dat 'v(ref)' --level 0.35 --from 5.9e-9") == 1);
    assert(run("power cli_good.dat 'v(ref)' --vdd 0.7") == 1);
    assert(run("widths cli_widths.dat 'v(ref)' 'v(div)' 'v(up)' 'v(missing)' --level 0.35") == 1);
    assert(run("widths cli_garbled.dat 'v(ref)' 'v(ref)' 'v(ref)' 'v(ref)' --level 0.35") == 1);
    assert(run("widths cli_widths.dat 'v(ref)' 'v(div)' 'v(up)' 'v(dn)' --level 0.35 --from 9e-9") == 1);

    // Faults in the command line
    assert(run("frequency cli_good.dat 'v(ref)'") == 2);
    assert(run("frequency cli_good.dat 'v(ref)' --level half") == 2);
    assert(run("phase cli_good.dat 'v(ref)' --level 0.35") == 2);
    assert(run("widths cli_widths.dat 'v(ref)' 'v(div)' 'v(up)' --level 0.35") == 2);
    assert(run("power cli_good.dat 'i(vdd)' --vdd 0.7 --level 0.35") == 2);
    assert(run("jitter cli_good.dat 'v(ref)'") == 2);
    return 0;
}
