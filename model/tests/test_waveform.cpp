#include "signals.hpp"

#include "waveform.hpp"

#include <fstream>
#include <string>

namespace {

std::string write(const std::string& name, const std::string& contents)
{
    std::string path = "waveform_" + name + ".dat";
    std::ofstream(path) << contents;
    return path;
}

bool refused(const std::string& path, const std::string& column = "v(out)")
{
    try {
        tisane::read_wrdata(path).trace(column);
    } catch (const tisane::WaveformError&) {
        return true;
    }
    return false;
}

}  // namespace

int main()
{
    // ngspice layout with a trailing blank line
    auto good = write("good",
                      " time            v(out)          i(vdd)         \n"
                      " 0.00000000e+00  1.00000000e-01 -1.00000000e-02 \n"
                      " 1.00000000e-12  2.50000000e-01 -2.00000000e-02 \n"
                      " 3.00000000e-12  7.00000000e-01 -3.00000000e-02 \n"
                      "\n");
    auto table = tisane::read_wrdata(good);
    assert(table.names.size() == 3);
    auto out = table.trace("V(OUT)");
    assert(out.time.size() == 3);
    assert(out.time[2] == 3e-12);
    assert(out.value[1] == 0.25);
    assert(table.trace("i(vdd)").value[2] == -0.03);

    // Faults
    assert(refused("waveform_absent.dat"));
    assert(refused(good, "v(missing)"));
    assert(refused(write("empty", "")));
    assert(refused(write("blank", "\n  \n")));
    assert(refused(write("header_only", "time v(out)\n")));
    assert(refused(write("no_names", "0 0.1\n1e-12 0.2\n")));
    assert(refused(write("garbled", "time v(out)\n0 0.1\n1e-12 0.2x\n")));
    assert(refused(write("not_finite", "time v(out)\n0 0.1\n1e-12 nan\n")));
    assert(refused(write("short_row", "time v(out)\n0 0.1\n1e-12\n")));
    assert(refused(write("long_row", "time v(out)\n0 0.1\n1e-12 0.2 0.3\n")));
    assert(!refused(write("repeated_time", "time v(out)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n")));
    assert(refused(write("falling_time", "time v(out)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n")));
    return 0;
}
