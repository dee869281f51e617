// Command-line runs of the project's tools from the tests
#pragma once

// Release builds define NDEBUG, and the checks in these tests must run in every build
#undef NDEBUG
#include <cassert>

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace test {

// Runs the tool with its output in STEM_output.txt and its errors in STEM_errors.txt, and
// returns its exit status (-1 when it did not exit)
inline int run_tool(const std::string& tool, const std::string& arguments, const std::string& stem)
{
    std::string command = "'" + tool + "' " + arguments + " > " + stem + "_output.txt 2> " + stem + "_errors.txt";
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

inline std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream contents;
    contents << file.rdbuf();
    return contents.str();
}

// The text after "name = " on the first line that starts with it, empty when no line does
inline std::string printed(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind(name + " = ", 0) == 0)
            return line.substr(name.size() + 3);
    }
    return "";
}

// The number printed under name; the name must be there
inline double printed_value(const std::string& text, const std::string& name)
{
    std::string value = printed(text, name);
    assert(!value.empty());
    return std::strtod(value.c_str(), nullptr);
}

}  // namespace test
