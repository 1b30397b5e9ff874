#include "retime.h"

#include "error.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace measure {

namespace {

const char* const header[] = {"slot", "planned", "offset", "win_in", "win_out"};

std::string ps(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12 << " ps";
    return text.str();
}

bool flag_high(double level, double vdd, double offset)
{
    // a flag within 40% of vdd of mid-supply had not settled when it was read
    if (std::fabs(level - vdd / 2) < 0.4 * vdd)
        throw MeasureError("a flag read " + std::to_string(level) + " V after the test at " +
                           ps(offset) + ", not settled");
    return level > vdd / 2;
}

struct EdgeSpec {
    const char* name;
    bool early;
    bool narrow;
};

double find_edge(const std::vector<WindowTest>& tests, double vdd, const EdgeSpec& spec,
                 double& bracket)
{
    std::vector<double> inside;
    std::vector<double> outside;
    for (const auto& test : tests) {
        if ((test.offset < 0) != spec.early)
            continue;
        const bool in = spec.narrow ? flag_high(test.win_in, vdd, test.offset)
                                    : !flag_high(test.win_out, vdd, test.offset);
        (in ? inside : outside).push_back(test.offset);
    }
    const std::string name = spec.name;
    if (inside.empty() || outside.empty())
        throw MeasureError("no test " + std::string(inside.empty() ? "inside" : "outside") +
                           " the " + name + " edge");

    // the inside tests must all lie nearer to ph0 than the outside ones
    const double in_edge = spec.early ? *std::min_element(inside.begin(), inside.end())
                                      : *std::max_element(inside.begin(), inside.end());
    const double out_edge = spec.early ? *std::max_element(outside.begin(), outside.end())
                                       : *std::min_element(outside.begin(), outside.end());
    if (spec.early ? out_edge >= in_edge : out_edge <= in_edge)
        throw MeasureError("the " + name + " edge's flags are not monotone: outside at " +
                           ps(out_edge) + ", inside at " + ps(in_edge));

    bracket = std::fabs(in_edge - out_edge);
    if (bracket > window_resolution * (1 + 1e-9))
        throw MeasureError("the " + name + " edge is bracketed by " + ps(out_edge) + " and " +
                           ps(in_edge) + " only");
    return (in_edge + out_edge) / 2;
}

}

std::vector<WindowTest> read_window_tests(const std::string& path)
{
    const auto lines = read_lines(path);
    const auto names = split_fields(lines.front());
    if (names.size() != 5 || !std::equal(names.begin(), names.end(), header))
        throw MeasureError(path + ": header is not 'slot planned offset win_in win_out'");

    std::vector<WindowTest> tests;
    for (size_t i = 1; i < lines.size(); ++i) {
        const auto fields = split_fields(lines[i]);
        const std::string place = path + ":" + std::to_string(i + 1) + ": ";
        if (fields.size() != 5)
            throw MeasureError(place + "row has " + std::to_string(fields.size()) + " fields, not 5");
        double values[5];
        for (size_t j = 0; j < 5; ++j)
            if (!parse_number(fields[j], values[j]))
                throw MeasureError(place + "field '" + fields[j] + "' is not a number");
        tests.push_back({values[2], values[3], values[4]});
    }
    if (tests.empty())
        throw MeasureError(path + ": no tests");
    return tests;
}

WindowEdges window_edges(const std::vector<WindowTest>& tests, double vdd)
{
    if (!(vdd > 0))
        throw MeasureError("vdd must be positive");
    WindowEdges edges;
    double bracket = 0;
    edges.narrow_early = find_edge(tests, vdd, {"narrow early", true, true}, bracket);
    edges.widest_bracket = bracket;
    edges.narrow_late = find_edge(tests, vdd, {"narrow late", false, true}, bracket);
    edges.widest_bracket = std::max(edges.widest_bracket, bracket);
    edges.wide_early = find_edge(tests, vdd, {"wide early", true, false}, bracket);
    edges.widest_bracket = std::max(edges.widest_bracket, bracket);
    edges.wide_late = find_edge(tests, vdd, {"wide late", false, false}, bracket);
    edges.widest_bracket = std::max(edges.widest_bracket, bracket);

    if (!(edges.wide_early < edges.narrow_early && edges.narrow_late < edges.wide_late))
        throw MeasureError("the narrow window is not inside the wide one");
    return edges;
}

}
