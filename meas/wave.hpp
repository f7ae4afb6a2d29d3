// ============================================================================
// wave.hpp  waveform tables written by ngspice wrdata
// ============================================================================
#pragma once

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace wave {

// Columns of one wrdata file, read with wr_singlescale and wr_vecnames set.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    bool has(const std::string& name) const {
        for (const auto& n : names)
            if (n == name) return true;
        return false;
    }

    const std::vector<double>& operator[](const std::string& name) const {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return columns[i];
        throw std::runtime_error("column '" + name + "' missing");
    }

    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// The first column is the scale (time, or frequency for an AC sweep) and must not fall.
inline Table read(const std::string& path, const std::string& scale = "time") {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");

    Table table;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + ": empty");
    std::istringstream header(line);
    for (std::string name; header >> name;) table.names.push_back(name);
    if (table.names.empty() || table.names[0] != scale)
        throw std::runtime_error(path + ": header does not start with " + scale);
    table.columns.resize(table.names.size());

    size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string field; row >> field;) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": bad number '" + field + "'");
            values.push_back(value);
        }
        if (values.empty()) continue;
        if (values.size() != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + std::to_string(values.size()) +
                                     " fields, header has " + std::to_string(table.names.size()));
        for (size_t i = 0; i < values.size(); ++i) table.columns[i].push_back(values[i]);
    }
    if (table.rows() < 2) throw std::runtime_error(path + ": fewer than two rows");

    const auto& time = table.columns[0];
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] >= time[i - 1])) throw std::runtime_error(path + ": " + scale + " goes backwards");
    return table;
}

// Linear interpolation of v at time t; outside the record is an error.
inline double at(const std::vector<double>& time, const std::vector<double>& v, double t) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("at: bad vectors");
    if (t < time.front() || t > time.back()) throw std::runtime_error("at: time outside the record");
    size_t lo = 0, hi = time.size() - 1;
    while (hi - lo > 1) {
        size_t mid = (lo + hi) / 2;
        (time[mid] <= t ? lo : hi) = mid;
    }
    double span = time[hi] - time[lo];
    if (span <= 0) return v[hi];
    return v[lo] + (v[hi] - v[lo]) * (t - time[lo]) / span;
}

enum class Edge { rising, falling, either };

// Times where v crosses level, interpolated between samples.
inline std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level,
                                     Edge edge) {
    if (time.size() != v.size()) throw std::runtime_error("crossings: bad vectors");
    std::vector<double> result;
    for (size_t i = 1; i < v.size(); ++i) {
        double a = v[i - 1] - level, b = v[i] - level;
        bool up = a < 0 && b >= 0, down = a >= 0 && b < 0;
        if ((up && edge != Edge::falling) || (down && edge != Edge::rising)) {
            double fraction = a / (a - b);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return result;
}

// key = value lines; '*' and '#' start comments.
inline std::map<std::string, double> read_values(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::map<std::string, double> values;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find_first_of("#*");
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        auto equal = line.find('=');
        if (equal == std::string::npos) throw std::runtime_error(path + ":" + std::to_string(number) + ": no '='");
        std::istringstream key_stream(line.substr(0, equal));
        std::string key, extra;
        key_stream >> key;
        std::string text = line.substr(equal + 1);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        while (end && (*end == ' ' || *end == '\t' || *end == '\r')) ++end;
        if (key.empty() || (key_stream >> extra) || end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": bad line");
        values[key] = value;
    }
    return values;
}

inline double need(const std::map<std::string, double>& values, const std::string& key) {
    auto it = values.find(key);
    if (it == values.end()) throw std::runtime_error("value '" + key + "' missing");
    return it->second;
}

}  // namespace wave
