// tisane-logic-bench: the control logic closed around the loop model, case by case
#include "logic_bench.hpp"
#include "loop_verilated.hpp"

#include <ctime>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <set>
#include <string>
#include <vector>

namespace {

const char* const usage_text = "usage: tisane-logic-bench CORNER_PARAMS... [--synthetic DIR]\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> corners;
    std::string synthetic;
};

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--synthetic") {
            if (i + 1 >= argc)
                throw UsageError("--synthetic needs a folder");
            if (!arguments.synthetic.empty())
                throw UsageError("--synthetic given twice");
            arguments.synthetic = argv[++i];
        } else if (word.rfind("--", 0) == 0) {
            throw UsageError("unknown option " + word);
        } else {
            arguments.corners.push_back(word);
        }
    }
    if (arguments.corners.empty())
        throw UsageError("no corner parameter file");
    return arguments;
}

// The file's name without folder or extension
std::string stem(const std::string& path)
{
    auto slash = path.find_last_of('/');
    std::string name = slash == std::string::npos ? path : path.substr(slash + 1);
    return name.substr(0, name.rfind('.'));
}

void report(const std::vector<tisane::CaseResult>& cases, long& failures, long& count)
{
    for (const auto& result : cases) {
        std::cout << "case " << result.name << ": " << (result.pass ? "pass" : "FAIL " + result.reason);
        if (result.pass && !result.reason.empty())
            std::cout << " (" << result.reason << ")";
        std::cout << '\n' << std::flush;
        failures += result.pass ? 0 : 1;
        ++count;
    }
}

void flush_notes(tisane::Notes& notes)
{
    for (const auto& note : notes)
        std::cout << note << '\n';
    notes.clear();
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        auto arguments = parse(argc, argv);

        // every input read before the first case, so a bad file stops the run at once
        std::vector<tisane::Parameters> corners;
        std::set<std::string> prefixes;
        std::vector<std::string> names;
        for (const auto& path : arguments.corners) {
            corners.push_back(tisane::read_parameters(path));
            std::string prefix = corners.back().corner;
            if (prefixes.count(prefix))
                prefix = stem(path);
            if (!prefixes.insert(prefix).second)
                throw UsageError("two corner files named " + prefix);
            names.push_back(prefix);
        }
        if (!arguments.synthetic.empty())
            for (const auto& file : tisane::synthetic_files)
                if (!std::ifstream(arguments.synthetic + "/" + file))
                    throw tisane::ParameterError(arguments.synthetic + "/" + file + ": cannot open file");

        tisane::LogicFactory factory = [] { return std::make_unique<tisane::VerilatedLogic>(); };
        long failures = 0;
        long count = 0;
        tisane::Notes notes;

        report(tisane::register_cases(factory), failures, count);
        for (std::size_t k = 0; k < corners.size(); ++k) {
            report(tisane::corner_cases(corners[k], names[k], factory, notes), failures, count);
            flush_notes(notes);
        }
        if (arguments.synthetic.empty())
            report(tisane::synthetic_cases_missing(), failures, count);
        else
            report(tisane::synthetic_cases(arguments.synthetic, factory, notes), failures, count);
        flush_notes(notes);

        std::cout << "failures = " << failures << '\n';
        std::cout << "cases = " << count << '\n';
        std::cout << "logic_cpu_s = " << std::fixed << std::setprecision(2)
                  << static_cast<double>(std::clock()) / CLOCKS_PER_SEC << '\n';
    } catch (const UsageError& error) {
        std::cerr << "tisane-logic-bench: " << error.what() << '\n' << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "tisane-logic-bench: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
