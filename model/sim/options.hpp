// ============================================================================
// options.hpp  command-line options of the model's programs
// ============================================================================
#pragma once

#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace sim {

// --name value pairs and bare --flags, each known and given once
class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags = {}) {
        for (int i = 1; i < argc; ++i) {
            std::string name = argv[i];
            if (flags.count(name)) {
                if (!set_.insert(name).second) throw std::runtime_error(name + " given twice");
                continue;
            }
            if (!valued.count(name)) throw std::runtime_error("unknown option '" + name + "'");
            if (i + 1 >= argc) throw std::runtime_error(name + " needs a value");
            if (values_.count(name)) throw std::runtime_error(name + " given twice");
            values_[name] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) || set_.count(name); }

    std::string text(const std::string& name) const {
        auto it = values_.find(name);
        if (it == values_.end()) throw std::runtime_error(name + " missing");
        return it->second;
    }

    std::string text(const std::string& name, const std::string& otherwise) const {
        return has(name) ? text(name) : otherwise;
    }

    double number(const std::string& name) const {
        std::string value = text(name);
        char* end = nullptr;
        double x = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(x))
            throw std::runtime_error(name + ": bad number '" + value + "'");
        return x;
    }

    double number(const std::string& name, double otherwise) const { return has(name) ? number(name) : otherwise; }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> set_;
};

}  // namespace sim
