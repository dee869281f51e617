// Runs the built tisane-measure's bench-figure commands on files written here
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
    return test::run_tool(tool, arguments, "figures");
}

// A refused input exits 1 with a message that names what is wrong
bool refused(const std::string& arguments, const std::string& message)
{
    if (run(arguments) != 1)
        return false;
    std::string errors = test::read_file("figures_errors.txt");
    return errors.rfind("tisane-measure: ", 0) == 0 && errors.find(message) != std::string::npos;
}

// The value printed under name, as text
std::string printed(const std::string& name)
{
    return test::printed(test::read_file("figures_output.txt"), name);
}

bool has(const std::string& name)
{
    return !printed(name).empty();
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// Edge listing as `tisane-measure edges` writes it, times in ns
void write_edges(const std::string& path, const std::vector<double>& times)
{
    std::ofstream file(path);
    char line[80];
    for (std::size_t k = 0; k < times.size(); ++k) {
        std::snprintf(line, sizeof line, "edge %zu %.10g\n", k + 1, times[k] * 1e9);
        file << line;
    }
    file << "edges = " << times.size() << '\n';
}

// One run of the phases bench: 4.8 GHz, phase late by late_ps on late_phase, phase 3 at 53 %
void write_phase_run(const std::string& prefix, std::size_t late_phase, double late_ps)
{
    const double period = 1.0 / 4.8e9;
    for (std::size_t k = 0; k < 8; ++k) {
        std::vector<double> rises, falls;
        double duty = k == 3 ? 0.53 : 0.5;
        for (int n = 0; n < 5; ++n) {
            double rise = 1.2e-9 + n * period + static_cast<double>(k) * period / 8 + (k == late_phase ? late_ps * 1e-12 : 0.0);
            rises.push_back(rise);
            falls.push_back(rise + duty * period);
        }
        write_edges(prefix + "_rise" + std::to_string(k) + ".edges", rises);
        write_edges(prefix + "_fall" + std::to_string(k) + ".edges", falls);
    }
    std::vector<double> rises, falls;
    for (int n = 0; n < 5; ++n) {
        rises.push_back(1.21e-9 + n * period);
        falls.push_back(1.21e-9 + (n + 0.485) * period);
    }
    write_edges(prefix + "_tx_rise.edges", rises);
    write_edges(prefix + "_tx_fall.edges", falls);
}

void phases()
{
    write_phase_run("figures_run0", 2, 0.5);
    write_phase_run("figures_run1", 5, -3.0);
    write_phase_run("figures_run2", 1, 2.0);

    assert(run("phases figures_run0 figures_run1 figures_run2 --table figures_runs.csv") == 0);
    assert(printed("spacing_error_ps") == "3");
    assert(printed("spacing_error_worst_run") == "1");
    assert(printed("spacing_error_nominal_ps") == "0.5");
    assert(printed("duty_min_pct") == "48.5");
    assert(printed("duty_max_pct") == "53");
    assert(printed("f_ghz") == "4.8");
    assert(printed("runs") == "3");
    // shifts from the nominal: -0.5, 0.5, -3 and 3 ps, then 2, -2.5 and 0.5 ps, over 16 spacings
    assert(test::near(std::strtod(printed("spacing_error_sigma_ps").c_str(), nullptr), std::sqrt((0.25 + 0.25 + 9 + 9 + 4 + 6.25 + 0.25) / 16.0), 1e-3));
    std::string table = test::read_file("figures_runs.csv");
    assert(table.rfind("run,f_ghz,spacing0_ps,", 0) == 0);
    assert(table.find("\n1,4.80000,") != std::string::npos);
    assert(table.find(",-3.0000,3.0000,") != std::string::npos && table.find(",53.0000,") != std::string::npos);

    // The worst run last
    assert(run("phases figures_run0 figures_run2 figures_run1 --table figures_runs.csv") == 0);
    assert(printed("spacing_error_worst_run") == "2" && printed("spacing_error_ps") == "3");

    // A nominal run alone has no sigma
    assert(run("phases figures_run0 --table figures_runs.csv") == 0);
    assert(!has("spacing_error_sigma_ps") && printed("spacing_error_ps") == "0.5");

    // Falls read as rises: phase 3 is then 45 degrees from nowhere
    write_phase_run("figures_swapped", 0, 0.0);
    std::rename("figures_swapped_fall3.edges", "figures_swapped_rise3.edges");
    write_edges("figures_swapped_fall3.edges", {1.2e-9, 1.4e-9});
    assert(refused("phases figures_run0 figures_swapped --table figures_runs.csv", "figures_swapped: phase 3"));

    // Missing, empty, cut off, short and garbled listings
    write_phase_run("figures_bad", 0, 0.0);
    std::remove("figures_bad_tx_fall.edges");
    assert(refused("phases figures_bad --table figures_runs.csv", "figures_bad_tx_fall.edges: cannot open"));
    write("figures_bad_tx_fall.edges", "");
    assert(refused("phases figures_bad --table figures_runs.csv", "no edge count"));
    write("figures_bad_tx_fall.edges", "edge 1 1.3\nedge 2 1.5\n");
    assert(refused("phases figures_bad --table figures_runs.csv", "no edge count"));
    write("figures_bad_tx_fall.edges", "edge 1 1.3\nedge 2\nedges = 2\n");
    assert(refused("phases figures_bad --table figures_runs.csv", "needs its number and time"));
    write("figures_bad_tx_fall.edges", "edge 1 1.3\nedge 2 late\nedges = 2\n");
    assert(refused("phases figures_bad --table figures_runs.csv", "not a number: 'late'"));
    write("figures_bad_tx_fall.edges", "edge 1 1.3\nedge 2 1.5\nedges = 3\n");
    assert(refused("phases figures_bad --table figures_runs.csv", "does not match"));
    write("figures_bad_tx_fall.edges", "tisane-measure: no edge\nedges = 0\n");
    assert(refused("phases figures_bad --table figures_runs.csv", "not an edge line"));

    assert(run("phases figures_run0") == 2);
}

void bands()
{
    write("figures_tuning.csv",
          "band,vctrl_v,f_ghz,power_mw\n"
          "0,0.2,2.0,1\n0,0.5,3.0,1\n"
          "1,0.2,2.8,1\n1,0.5,3.6,1\n"
          "2,0.2,3.5,1\n2,0.5,4.7,1\n");
    assert(run("bands figures_tuning.csv") == 0);
    assert(printed("f_low_ghz") == "2");
    assert(!has("f_high_ghz"));
    assert(printed("overlap_pct_band0") == "25");
    assert(printed("overlap_pct_band1") == "12.5");
    assert(printed("overlap_min_pct") == "12.5");

    // Rows out of order, with band 7 at the top
    write("figures_tuning.csv",
          "band,vctrl_v,f_ghz\n"
          "6,0.2,4.0,\n6,0.5,5.0\n7,0.2,4.9\n7,0.5,6.7\n");
    assert(refused("bands figures_tuning.csv", "expected 3 fields, found 4"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n6,0.2,4.0\n6,0.5,5.0\n7,0.2,4.9\n7,0.5,6.7\n5,0.2,3.2\n5,0.5,4.2\n");
    assert(run("bands figures_tuning.csv") == 0);
    assert(printed("f_high_ghz") == "6.7" && !has("f_low_ghz"));
    assert(printed("overlap_pct_band5") == "20" && printed("overlap_pct_band6") == "10");
    assert(printed("overlap_min_pct") == "10");

    // Bands 0 and 7 alone give the range and no overlap
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n0,0.2,2.5\n0,0.5,3.1\n7,0.2,5.2\n7,0.5,6.7\n");
    assert(run("bands figures_tuning.csv") == 0);
    assert(printed("f_low_ghz") == "2.5" && printed("f_high_ghz") == "6.7" && !has("overlap_min_pct"));

    write("figures_tuning.csv", "");
    assert(refused("bands figures_tuning.csv", "empty file"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n");
    assert(refused("bands figures_tuning.csv", "no rows"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n0,0.2,2.5\n0,0.5\n");
    assert(refused("bands figures_tuning.csv", "expected 3 fields, found 2"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n0,0.2,2.5\n0,0.5,nan\n");
    assert(refused("bands figures_tuning.csv", "f_ghz is not a number"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n0,0.2,2.5\n0,0.5,\n");
    assert(refused("bands figures_tuning.csv", "f_ghz is not a number: ''"));
    write("figures_tuning.csv", "band,vctrl_v,f_ghz\n0.5,0.2,2.5\n0,0.5,3.0\n");
    assert(refused("bands figures_tuning.csv", "band is not a whole number"));
    write("figures_tuning.csv", "band,vctrl_v,frequency\n0,0.2,2.5\n0,0.5,3.0\n");
    assert(refused("bands figures_tuning.csv", "no column 'f_ghz'"));
    assert(refused("bands figures_absent.csv", "cannot open"));
}

// 300 MHz reference stepped 50 ps late at edge 4, divider catching up by errors, control ramping
void write_loop(const std::string& path, const std::vector<double>& errors, double slope)
{
    const double period = 1.0 / 300e6;
    auto ref = test::periodic_clock(period, 0.5, 1e-9, 8, 20e-12, 0.7);
    auto div = test::periodic_clock(period, 0.5, 1e-9, 8, 20e-12, 0.7);
    for (std::size_t k = 4; k < 8; ++k) {
        ref.rises[k] += 50e-12;
        ref.falls[k] += 50e-12;
        div.rises[k] = ref.rises[k] + errors[k - 4];
        div.falls[k] = ref.falls[k] + errors[k - 4];
    }
    double step = ref.rises[4];
    std::ofstream file(path);
    file << " time v(ref) v(div_clk) v(xcore.vctrl)\n";
    char row[160];
    for (int i = 0; i <= 15000; ++i) {
        double t = i * 2e-12;
        double control = 0.3 + (t > step ? slope * (t - step) : 0.0);
        std::snprintf(row, sizeof row, " % .9e % .9e % .9e % .9e\n", t, ref(t), div(t), control);
        file << row;
    }
}

void corrections()
{
    const std::string names = " 'v(ref)' 'v(div_clk)' 'v(xcore.vctrl)' --level 0.35 --period 3.333333333e-9 --settle 1.5e-9";
    const std::string from = " --from 12e-9";
    write_loop("figures_loop.dat", {-50e-12, -40e-12, -30e-12, -20e-12}, -2e5);
    assert(run("correction figures_loop.dat" + names + from + " --list") == 0);
    assert(printed("correction_sign") == "1");
    assert(test::near(std::strtod(printed("step_error_first_ps").c_str(), nullptr), -50.0, 0.05));
    assert(test::near(std::strtod(printed("step_error_last_ps").c_str(), nullptr), -20.0, 0.05));
    assert(test::near(std::strtod(printed("control_before_v").c_str(), nullptr), 0.3, 1e-6));
    assert(test::near(std::strtod(printed("control_after_v").c_str(), nullptr), 0.3 - 2e5 * (2 / 300e6 + 1.5e-9), 1e-5));
    assert(printed("step_edges") == "4");
    assert(test::read_file("figures_output.txt").rfind("edge 1 14.38333", 0) == 0);

    // Reference and divider swapped read the divider late; a rising control does not correct
    assert(run("correction figures_loop.dat 'v(div_clk)' 'v(ref)' 'v(xcore.vctrl)' --level 0.35 --period 3.333333333e-9"
               " --settle 1.5e-9" + from) == 0);
    assert(printed("correction_sign") == "-1");
    write_loop("figures_loop.dat", {-50e-12, -40e-12, -30e-12, -20e-12}, 2e5);
    assert(run("correction figures_loop.dat" + names + from) == 0);
    assert(printed("correction_sign") == "-1");
    write_loop("figures_loop.dat", {-20e-12, -30e-12, -40e-12, -50e-12}, -2e5);
    assert(run("correction figures_loop.dat" + names + from) == 0);
    assert(printed("correction_sign") == "-1");

    // Too few edges after the step, the control read past the trace, missing and garbled columns
    assert(refused("correction figures_loop.dat" + names + " --from 15e-9", "need at least 4"));
    assert(refused("correction figures_loop.dat 'v(ref)' 'v(div_clk)' 'v(xcore.vctrl)' --level 0.35 --period 3.333333333e-9"
                   " --settle 9e-9" + from, "outside the trace"));
    assert(refused("correction figures_loop.dat 'v(ref)' 'v(div_clk)' 'v(vctrl)' --level 0.35 --period 3.333333333e-9"
                   " --settle 1.5e-9" + from, "no column 'v(vctrl)'"));
    write("figures_loop_bad.dat", " time v(ref) v(div_clk) v(xcore.vctrl)\n 0 0 0 0.3\n 1e-12 0.7 0.7\n");
    assert(refused("correction figures_loop_bad.dat" + names, "expected 4 fields, found 3"));
    write("figures_loop_bad.dat", " time v(ref) v(div_clk) v(xcore.vctrl)\n 0 0 0 0.3\n 1e-12 0.7 high 0.3\n");
    assert(refused("correction figures_loop_bad.dat" + names, "not a number: 'high'"));
    write("figures_loop_bad.dat", "");
    assert(refused("correction figures_loop_bad.dat" + names, "empty file"));
    assert(run("correction figures_loop.dat 'v(ref)' 'v(div_clk)' 'v(xcore.vctrl)' --level 0.35 --period 3.3e-9") == 2);
}

const std::string count_header = "f_hz,code,ratio,periods,counts\n";

std::string count_rows(const std::string& top_code1, const std::string& bottom)
{
    return count_header + "2.5e9,0,12,2," + bottom + "\n3.7e9,0,12,2,12.000 12.000 \n4.9e9,0,12,2,12.000 12.000 \n"
           "6.1e9,0,12,2,12.000 12.000 \n7.3e9,0,12,2,12.000 12.000 \n7.3e9,1,14,2," + top_code1
           + "\n7.3e9,2,16,2,16.000 16.000 \n";
}

void counts()
{
    write("figures_counts.csv", count_rows("14.000 14.000 ", "12.000 12.000 "));
    assert(run("miscounts figures_counts.csv --points 5") == 0);
    assert(printed("miscounts") == "0");
    assert(printed("f_min_ghz") == "2.5" && printed("f_max_ghz") == "7.3");
    assert(printed("frequency_points") == "5");
    assert(printed("f_counted_low_ghz") == "2.5" && printed("f_counted_high_ghz") == "7.3");

    // A miss at the top, then at the bottom: twice the ratio, and no output period
    write("figures_counts.csv", count_rows("14.000 13.000 ", "12.000 12.000 "));
    assert(run("miscounts figures_counts.csv --points 5") == 0);
    assert(printed("miscounts") == "1" && printed("f_counted_high_ghz") == "6.1");
    assert(test::read_file("figures_errors.txt").find("ratio code 1 (N = 14) at 7.300 GHz counts 14.00 13.00") != std::string::npos);
    write("figures_counts.csv", count_rows("14.000 14.000 ", "24.000 24.000 "));
    assert(run("miscounts figures_counts.csv --points 5") == 0);
    assert(printed("miscounts") == "1" && printed("f_counted_low_ghz") == "3.7");
    write("figures_counts.csv", count_rows("", ""));
    assert(run("miscounts figures_counts.csv --points 5") == 0);
    assert(printed("miscounts") == "2" && printed("f_counted_low_ghz") == "3.7" && printed("f_counted_high_ghz") == "6.1");

    // The plan, the file and its fields
    write("figures_counts.csv", count_rows("14.000 14.000 ", "12.000 12.000 "));
    assert(refused("miscounts figures_counts.csv --points 4", "do not hold three ratio codes"));
    write("figures_counts.csv", "");
    assert(refused("miscounts figures_counts.csv --points 5", "empty file"));
    write("figures_counts.csv", count_rows("14.000 14.000 ", "12.000 twelve "));
    assert(refused("miscounts figures_counts.csv --points 5", "count 'twelve' is not a number"));
    write("figures_counts.csv", count_header + "2.5e9,0,12\n");
    assert(refused("miscounts figures_counts.csv --points 5", "expected 5 fields, found 3"));
    write("figures_counts.csv", "f_hz,code,ratio,counts\n2.5e9,0,12,12 12\n");
    assert(refused("miscounts figures_counts.csv --points 5", "no column 'periods'"));
    assert(run("miscounts figures_counts.csv") == 2);
}

const std::string lock_header = "calibration_temp_c,calibration_vdd_v,run_temp_c,run_vdd_v,target_ghz,band,vctrl_v\n";

void margins()
{
    // 0.3222 V at 0.7 V is 122.2 mV above 0.2 V; 0.41 V at 0.735 V is 125 mV below 0.535 V
    write("figures_lock.csv", lock_header + "25,0.735,-40,0.735,3.6,2,0.41\n-40,0.665,125,0.7,4.2,5,0.3222\n"
                                            "125,0.735,25,0.665,4.8,7,0.3\n");
    assert(run("window-margin figures_lock.csv --edge 0.2") == 0);
    assert(printed("window_margin_mv") == "100.00");
    assert(printed("worst_row") == "3" && printed("worst_run_vdd") == "0.665" && printed("worst_band") == "7");
    write("figures_lock.csv", lock_header + "-40,0.665,125,0.7,4.2,5,0.3222\n25,0.735,-40,0.735,3.6,2,0.41\n");
    assert(run("window-margin figures_lock.csv --edge 0.2") == 0);
    assert(printed("window_margin_mv") == "122.20");
    assert(printed("worst_row") == "1");
    assert(printed("worst_calibration_temp") == "-40" && printed("worst_calibration_vdd") == "0.665");
    assert(printed("worst_run_temp") == "125" && printed("worst_run_vdd") == "0.7");
    assert(printed("worst_target_ghz") == "4.2" && printed("worst_band") == "5" && printed("worst_vctrl_v") == "0.3222");
    write("figures_lock.csv", lock_header + "25,0.735,-40,0.735,3.6,2,0.41\n-40,0.665,125,0.7,4.2,5,0.3222\n");
    assert(run("window-margin figures_lock.csv --edge 0.2") == 0);
    assert(printed("worst_row") == "2" && printed("window_margin_mv") == "122.20");

    // The top edge at the run's own supply
    write("figures_lock.csv", lock_header + "25,0.735,25,0.735,4.8,7,0.45\n");
    assert(run("window-margin figures_lock.csv --edge 0.2") == 0);
    assert(printed("window_margin_mv") == "85.00");

    write("figures_lock.csv", "");
    assert(refused("window-margin figures_lock.csv --edge 0.2", "empty file"));
    write("figures_lock.csv", lock_header);
    assert(refused("window-margin figures_lock.csv --edge 0.2", "no rows"));
    write("figures_lock.csv", lock_header + "25,0.735,25,0.735,4.8,7\n");
    assert(refused("window-margin figures_lock.csv --edge 0.2", "expected 7 fields, found 6"));
    write("figures_lock.csv", lock_header + "25,0.735,25,0.735,4.8,7,low\n");
    assert(refused("window-margin figures_lock.csv --edge 0.2", "vctrl_v is not a number"));
    write("figures_lock.csv", "calibration_temp_c,calibration_vdd_v,run_temp_c,target_ghz,band,vctrl_v\n25,0.735,25,4.8,7,0.4\n");
    assert(refused("window-margin figures_lock.csv --edge 0.2", "no column 'run_vdd_v'"));
    assert(run("window-margin figures_lock.csv") == 2);
}

}  // namespace

int main(int argc, char** argv)
{
    assert(argc == 2);
    tool = argv[1];
    phases();
    bands();
    corrections();
    counts();
    margins();
    return 0;
}
