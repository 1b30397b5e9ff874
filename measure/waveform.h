#pragma once

#include <string>
#include <vector>

namespace measure {

struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& signal(const std::string& name) const;
};

bool parse_number(const std::string& text, double& value);
std::vector<std::string> split_fields(const std::string& line);
std::vector<std::string> read_lines(const std::string& path);

Waveform read_waveform(const std::string& path, double end_time);

}
