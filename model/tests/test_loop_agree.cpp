#include "signals.hpp"

#include "loop_agree.hpp"
#include "measure.hpp"

#include <fstream>
#include <string>
#include <vector>

namespace {

std::string write(const std::string& name, const std::string& contents)
{
    std::string path = "loop_agree_" + name + ".txt";
    std::ofstream(path) << contents;
    return path;
}

// 2 ps in lock for `before` cycles, then a decaying 50 ps step
std::vector<double> stepped(int before, int after, double scale)
{
    std::vector<double> errors(static_cast<std::size_t>(before), 2.0);
    double error = -50.0 * scale;
    for (int k = 0; k < after; ++k, error *= 0.7)
        errors.push_back(2.0 + error);
    return errors;
}

std::string as_edges(const std::vector<double>& errors, long first)
{
    std::string text;
    for (std::size_t k = 0; k < errors.size(); ++k)
        text += "edge " + std::to_string(first + static_cast<long>(k)) + " " + std::to_string(10.0 + k * 3.333) + " "
                + tisane::text(errors[k]) + "\n";
    return text + "phase_error_max_ps = 48\nedges = " + std::to_string(errors.size()) + "\n";
}

std::string as_cycles(const std::vector<double>& errors, long first)
{
    std::string text;
    for (std::size_t k = 0; k < errors.size(); ++k)
        text += "cycle " + std::to_string(first + static_cast<long>(k)) + " " + tisane::text(errors[k]) + "\n";
    return text + "error_last_ps = 2\n";
}

bool refused(const std::string& path)
{
    try {
        tisane::read_error_list(path);
    } catch (const tisane::MeasureError&) {
        return true;
    }
    return false;
}

}  // namespace

int main()
{
    // The model steps two cycles later in its own count and moves 10 % further
    auto transistor_errors = stepped(5, 12, 1.0);
    auto model_errors = stepped(7, 14, 1.1);
    auto transistor = tisane::read_error_list(write("transistor", as_edges(transistor_errors, 1)));
    auto model = tisane::read_error_list(write("model", as_cycles(model_errors, 1)));
    assert(transistor.cycles.size() == 17 && model.cycles.size() == 21);

    double squares = 0.0;
    for (int j = 0; j < 12; ++j) {
        auto k = static_cast<std::size_t>(j);
        double difference = model_errors[7 + k] - transistor_errors[5 + k];
        squares += difference * difference;
    }
    double expected = 100.0 * std::sqrt(squares / 12.0) / 50.0;

    auto result = tisane::agree(transistor, model, {});
    assert(result.transistor_step == 6 && result.model_step == 8);
    assert(result.compared == 12);
    assert(test::near(result.transistor_pre_mean_ps, 2.0, 1e-9));
    assert(test::near(result.swing_ps, 50.0, 1e-6));
    assert(test::near(result.agree_pct, expected, 1e-6));
    double geometric = (1 - std::pow(0.49, 12)) / (1 - 0.49);
    assert(test::near(result.agree_pct, 100.0 * 5.0 * std::sqrt(geometric / 12) / 50.0, 1e-6));

    // A static offset is no part of the response
    auto offset_errors = transistor_errors;
    for (auto& error : offset_errors)
        error += 12.0;
    auto offset = tisane::read_error_list(write("offset", as_edges(offset_errors, 1)));
    assert(test::near(tisane::agree(offset, model, {}).agree_pct, expected, 1e-3));
    assert(test::near(tisane::agree(offset, transistor, {}).agree_pct, 0.0, 1e-3));

    // The same alignment given by hand, and a wrong one that reads far worse
    tisane::AgreeSettings by_hand;
    by_hand.offset = -2;
    assert(test::near(tisane::agree(transistor, model, by_hand).agree_pct, expected, 1e-6));
    by_hand.offset = -1;
    assert(tisane::agree(transistor, model, by_hand).agree_pct > 3.0 * expected);

    // A list agrees with itself, and a range leaves out the cycles beyond it
    assert(test::near(tisane::agree(transistor, transistor, {}).agree_pct, 0.0, 1e-12));
    tisane::AgreeSettings range;
    range.to_cycle = 9;
    auto short_range = tisane::agree(transistor, model, range);
    assert(short_range.compared == 2);

    // Faults
    assert(refused("loop_agree_absent.txt"));
    assert(refused(write("empty", "phase_error_max_ps = 1\n")));
    assert(refused(write("garbled", "cycle 1 2.0\ncycle 2 2.0x\n")));
    assert(refused(write("skipped", "cycle 1 2.0\ncycle 3 2.0\n")));
    assert(refused(write("stranger", "cycle 1 2.0\nthe run ended\n")));
    bool flat_refused = false;
    try {
        auto flat = tisane::read_error_list(write("flat", as_cycles(std::vector<double>(12, 2.0), 1)));
        tisane::agree(flat, model, {});
    } catch (const tisane::MeasureError&) {
        flat_refused = true;
    }
    assert(flat_refused);
    return 0;
}
