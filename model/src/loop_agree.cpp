#include "loop_agree.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace tisane {

namespace {

// Cycles of a list inside [from, to]
ErrorList clipped(const ErrorList& list, long from, long to)
{
    ErrorList part{list.path, {}, {}};
    for (std::size_t k = 0; k < list.cycles.size(); ++k) {
        if (list.cycles[k] >= from && list.cycles[k] <= to) {
            part.cycles.push_back(list.cycles[k]);
            part.errors.push_back(list.errors[k]);
        }
    }
    return part;
}

std::size_t step_index(const ErrorList& list, double departure)
{
    double sum = list.errors.empty() ? 0.0 : list.errors.front();
    for (std::size_t k = 1; k < list.errors.size(); ++k) {
        double mean = sum / static_cast<double>(k);
        if (std::abs(list.errors[k] - mean) > departure)
            return k;
        sum += list.errors[k];
    }
    throw MeasureError(list.path + ": no cycle departs from the ones before it by more than " + text(departure)
                       + " ps");
}

double mean_before(const ErrorList& list, std::size_t step)
{
    if (step == 0)
        throw MeasureError(list.path + ": no cycle before the step");
    double sum = 0.0;
    for (std::size_t k = 0; k < step; ++k)
        sum += list.errors[k];
    return sum / static_cast<double>(step);
}

std::size_t index_of(const ErrorList& list, long cycle)
{
    auto found = std::find(list.cycles.begin(), list.cycles.end(), cycle);
    if (found == list.cycles.end())
        throw MeasureError(list.path + ": no cycle " + std::to_string(cycle));
    return static_cast<std::size_t>(found - list.cycles.begin());
}

}  // namespace

ErrorList read_error_list(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");

    ErrorList list{path, {}, {}};
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        auto words = split_words(line);
        if (words.empty() || (words.size() == 3 && words[1] == "="))
            continue;
        auto fail = [&](const std::string& message) {
            return MeasureError(path + ":" + std::to_string(line_number) + ": " + message);
        };

        bool edge = words.front() == "edge" && words.size() == 4;
        bool cycle = words.front() == "cycle" && words.size() == 3;
        if (!edge && !cycle)
            throw fail("expected 'edge k time_ns error_ps' or 'cycle k error_ps'");
        double k = 0.0;
        double error = 0.0;
        double time = 0.0;
        if (!parse_number(words[1], k) || k != std::floor(k) || (edge && !parse_number(words[2], time))
            || !parse_number(words.back(), error))
            throw fail("not a number in '" + line + "'");
        long number = static_cast<long>(k);
        if (!list.cycles.empty() && number != list.cycles.back() + 1)
            throw fail("cycle " + std::to_string(number) + " does not follow cycle "
                       + std::to_string(list.cycles.back()));
        list.cycles.push_back(number);
        list.errors.push_back(error);
    }
    if (list.cycles.empty())
        throw MeasureError(path + ": no cycles");
    return list;
}

Agreement agree(const ErrorList& transistor, const ErrorList& model, const AgreeSettings& settings)
{
    auto t = clipped(transistor, settings.from_cycle, settings.to_cycle);
    auto m = clipped(model, settings.from_cycle, settings.to_cycle);
    if (t.cycles.size() < 2 || m.cycles.size() < 2)
        throw MeasureError("fewer than two cycles in the range of " + (t.cycles.size() < 2 ? t.path : m.path));

    std::size_t t_step = step_index(t, settings.departure_ps);
    std::size_t m_step = settings.offset ? index_of(m, t.cycles[t_step] - *settings.offset)
                                         : step_index(m, settings.departure_ps);

    Agreement result{};
    result.transistor_step = t.cycles[t_step];
    result.model_step = m.cycles[m_step];
    result.transistor_pre_mean_ps = mean_before(t, t_step);
    result.model_pre_mean_ps = mean_before(m, m_step);

    double squares = 0.0;
    long count = 0;
    for (std::size_t j = 0; t_step + j < t.errors.size() && m_step + j < m.errors.size(); ++j) {
        double te = t.errors[t_step + j];
        double difference = (m.errors[m_step + j] - result.model_pre_mean_ps) - (te - result.transistor_pre_mean_ps);
        squares += difference * difference;
        result.swing_ps = std::max(result.swing_ps, std::abs(te - result.transistor_pre_mean_ps));
        ++count;
    }
    if (!(result.swing_ps > 0.0))
        throw MeasureError(t.path + ": the transistor error does not move after the step");

    result.compared = count;
    result.rms_ps = std::sqrt(squares / static_cast<double>(count));
    result.agree_pct = 100.0 * result.rms_ps / result.swing_ps;
    return result;
}

}  // namespace tisane
