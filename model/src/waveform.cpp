#include "waveform.hpp"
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

std::string lowercase(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool is_blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(), [](unsigned char c) { return std::isspace(c); });
}

}  // namespace

Trace Table::trace(const std::string& name) const
{
    // ngspice writes vector names in lower case
    auto found = std::find(names.begin(), names.end(), lowercase(name));
    if (found == names.end()) {
        std::string known;
        for (const auto& column : names)
            known += " " + column;
        throw WaveformError(path + ": no column '" + name + "' (columns:" + known + ")");
    }
    auto index = static_cast<std::size_t>(found - names.begin());
    return Trace{time(), columns[index]};
}

Table read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw WaveformError(path + ": cannot open file");

    auto fail = [&](std::size_t line_number, const std::string& message) {
        return WaveformError(path + ":" + std::to_string(line_number) + ": " + message);
    };

    // Header of names
    Table table;
    table.path = path;
    std::string line;
    std::size_t line_number = 0;
    while (table.names.empty() && std::getline(file, line)) {
        ++line_number;
        for (const auto& word : split_words(line))
            table.names.push_back(lowercase(word));
    }
    if (table.names.empty())
        throw WaveformError(path + ": empty file");

    double number = 0.0;
    if (parse_number(table.names.front(), number))
        throw fail(line_number, "first line holds numbers, not names (set wr_vecnames before wrdata)");
    table.columns.resize(table.names.size());

    // Rows of numbers
    while (std::getline(file, line)) {
        ++line_number;
        if (is_blank(line))
            continue;

        auto words = split_words(line);
        if (words.size() != table.names.size())
            throw fail(line_number, "expected " + std::to_string(table.names.size()) + " fields, found "
                                        + std::to_string(words.size()));

        for (std::size_t column = 0; column < words.size(); ++column) {
            if (!parse_number(words[column], number))
                throw fail(line_number, "field " + std::to_string(column + 1) + " is not a number: '"
                                            + words[column] + "'");
            table.columns[column].push_back(number);
        }

        // ngspice repeats a time point at breakpoints and digital events, so only a fall is refused.
        const auto& time = table.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw fail(line_number, "time falls");
    }

    if (table.columns.front().empty())
        throw WaveformError(path + ": no data rows");
    return table;
}

}  // namespace tisane
