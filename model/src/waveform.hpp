// Waveform tables written by ngspice wrdata
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace tisane {

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

class Table {
public:
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    Trace trace(const std::string& name) const;
};

// Any fault in the file or a lookup throws this, with the file name in the message
class WaveformError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Needs `set wr_singlescale` and `set wr_vecnames` so the first line names the columns
Table read_wrdata(const std::string& path);

}  // namespace tisane
