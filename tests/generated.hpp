// ============================================================================
// generated.hpp  running a generator and reading back its PWL sources
// ============================================================================
#pragma once

#include <array>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>
#include <sys/wait.h>

namespace generated {

struct Result {
    int status = -1;
    std::string output;  // standard output and error together
};

// The tests run from the project's root, where make test starts them.
inline Result run(const std::string& command) {
    Result result;
    std::FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + command);
    std::array<char, 4096> buffer;
    size_t read;
    while ((read = std::fread(buffer.data(), 1, buffer.size(), pipe)) > 0) result.output.append(buffer.data(), read);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

inline std::string scratch(const std::string& name) {
    std::string folder = "build/tests/" + name;
    if (run("rm -rf " + folder + " && mkdir -p " + folder).status != 0)
        throw std::runtime_error("cannot make " + folder);
    return folder;
}

inline std::string text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::stringstream all;
    all << in.rdbuf();
    return all.str();
}

// Value printed as "name = number" in a program's output.
inline double figure(const std::string& output, const std::string& name) {
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string key, equals;
        double value;
        if (fields >> key >> equals >> value && key == name && equals == "=") return value;
    }
    throw std::runtime_error("figure " + name + " not printed");
}

// Points of the PWL source whose line starts with name, as (time in ps,
// level text). Times carry a 'p' suffix in the generated decks.
inline std::vector<std::pair<double, std::string>> pwl(const std::string& deck, const std::string& name) {
    std::istringstream lines(deck);
    std::string line, body;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (!inside && line.rfind(name + " ", 0) == 0) {
            auto open = line.find("pwl(");
            if (open == std::string::npos) throw std::runtime_error(name + ": not a PWL source");
            body = line.substr(open + 4);
            inside = true;
        } else if (inside && line.rfind("+", 0) == 0) {
            body += " " + line.substr(1);
        } else if (inside) {
            break;
        }
        if (inside && body.find(')') != std::string::npos) break;
    }
    if (!inside) throw std::runtime_error(name + ": source not found");
    auto close = body.find(')');
    if (close == std::string::npos) throw std::runtime_error(name + ": PWL not closed");
    std::istringstream fields(body.substr(0, close));
    std::vector<std::pair<double, std::string>> points;
    for (std::string time, level; fields >> time >> level;) {
        if (!time.empty() && time.back() == 'p') time.pop_back();
        else if (time != "0") throw std::runtime_error(name + ": time " + time + " without ps suffix");
        points.push_back({std::stod(time), level});
    }
    return points;
}

}  // namespace generated
