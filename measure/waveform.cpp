#include "waveform.h"

#include "error.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

const double end_allowance = 1e-3;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string where(const std::string& path, size_t line)
{
    return path + ":" + std::to_string(line + 1) + ": ";
}

std::vector<double> parse_row(const std::vector<std::string>& fields,
                              size_t expected, const std::string& place)
{
    if (fields.size() != expected)
        throw MeasureError(place + "row has " + std::to_string(fields.size()) +
                           " fields, header has " + std::to_string(expected));

    std::vector<double> row;
    for (const auto& field : fields) {
        double value = 0;
        if (!parse_number(field, value))
            throw MeasureError(place + "field '" + field + "' is not a number");
        row.push_back(value);
    }
    return row;
}

}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return stop != text.c_str() && *stop == '\0' && std::isfinite(value);
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw MeasureError(path + ": cannot open");

    std::ostringstream buffer;
    buffer << file.rdbuf();
    const std::string text = buffer.str();
    if (text.empty())
        throw MeasureError(path + ": empty file");

    // ngspice ends every row with a newline, so a missing one means the write was cut
    if (text.back() != '\n')
        throw MeasureError(path + ": last line is not terminated (cut mid-row)");

    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

const std::vector<double>& Waveform::signal(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (size_t i = 1; i < names.size(); ++i) {
        const std::string column = lower(names[i]);
        if (column == "v(" + wanted + ")" || column == wanted)
            return columns[i];
    }
    throw MeasureError("no column v(" + name + ")");
}

Waveform read_waveform(const std::string& path, double end_time)
{
    const auto lines = read_lines(path);

    Waveform wave;
    wave.names = split_fields(lines.front());
    double probe = 0;
    if (wave.names.size() < 2 || parse_number(wave.names.front(), probe))
        throw MeasureError(path + ": no header line of vector names");
    wave.columns.resize(wave.names.size());

    for (size_t line = 1; line < lines.size(); ++line) {
        const auto place = where(path, line);
        const auto row = parse_row(split_fields(lines[line]), wave.names.size(), place);
        auto& time = wave.columns.front();
        // ngspice writes a breakpoint twice, so only time that goes back is an error
        if (!time.empty() && row.front() < time.back())
            throw MeasureError(place + "time goes back");
        for (size_t i = 0; i < row.size(); ++i)
            wave.columns[i].push_back(row[i]);
    }

    const auto& time = wave.time();
    if (time.empty())
        throw MeasureError(path + ": no data rows");
    if (time.back() < end_time * (1 - end_allowance)) {
        std::ostringstream message;
        message << path << ": data ends at " << time.back() << " s, before the end time "
                << end_time << " s (truncated run)";
        throw MeasureError(message.str());
    }
    return wave;
}

}
