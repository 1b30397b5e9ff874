#include "retime.h"

#include "error.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <set>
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

std::string number_text(double value)
{
    std::ostringstream stream;
    stream << value;
    return stream.str();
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

// a sign within 10% of vdd of either rail had settled when it was read
bool sign_high(double level, double vdd, int slot)
{
    if (level > 0.1 * vdd && level < 0.9 * vdd)
        throw MeasureError("sign read " + number_text(level) + " V around the race sampled on edge " +
                           std::to_string(slot) + ", not settled");
    return level > vdd / 2;
}

bool slot_line(const std::string& name, const std::string& prefix, int& slot)
{
    if (name.rfind(prefix, 0) != 0 || name.size() == prefix.size() || name.size() > prefix.size() + 6)
        return false;
    const std::string digits = name.substr(prefix.size());
    if (!std::all_of(digits.begin(), digits.end(), [](char c) { return c >= '0' && c <= '9'; }))
        return false;
    slot = std::stoi(digits);
    return true;
}

std::vector<double> line_numbers(const std::vector<std::string>& fields, size_t count,
                                 const std::string& place)
{
    if (fields.size() != count + 2)
        throw MeasureError(place + fields[0] + " has " + std::to_string(fields.size() - 2) +
                           " values, not " + std::to_string(count));
    std::vector<double> values(count);
    for (size_t i = 0; i < count; ++i)
        if (!parse_number(fields[i + 2], values[i]))
            throw MeasureError(place + fields[0] + " value '" + fields[i + 2] + "' is not a number");
    return values;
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

SignRecord read_sign_record(const std::string& path)
{
    SignRecord record;
    std::set<int> test_slots;
    std::set<int> clock_slots;
    bool counted = false;
    bool closed = false;
    double listed_tests = 0;
    const auto lines = read_lines(path);
    for (size_t i = 0; i < lines.size(); ++i) {
        const auto fields = split_fields(lines[i]);
        if (fields.size() < 2 || fields[1] != "=")
            continue;
        const std::string place = path + ":" + std::to_string(i + 1) + ": ";
        const std::string& name = fields[0];
        int slot = 0;
        if (slot_line(name, "sign_test_", slot)) {
            const auto values = line_numbers(fields, 4, place);
            if (!test_slots.insert(slot).second)
                throw MeasureError(place + "a second sign test on edge " + std::to_string(slot));
            record.tests.push_back({slot, values[1], values[2], values[3]});
        } else if (slot_line(name, "sign_clock_", slot)) {
            const auto values = line_numbers(fields, 2, place);
            if (!clock_slots.insert(slot).second)
                throw MeasureError(place + "a second clock count on edge " + std::to_string(slot));
            record.clocks.push_back({slot, values[0], values[1]});
        } else if (name == "sign_test_count") {
            listed_tests = line_numbers(fields, 1, place)[0];
            counted = true;
        } else if (name == "sign_clock_all") {
            const auto values = line_numbers(fields, 3, place);
            record.listed_races = values[0];
            record.all_low = values[1];
            record.all_high = values[2];
            closed = true;
        }
    }

    // the deck closes each list with its count, so a log cut inside either one fails
    if (!counted)
        throw MeasureError(path + ": no sign_test_count line");
    if (listed_tests != static_cast<double>(record.tests.size()))
        throw MeasureError(path + ": " + std::to_string(record.tests.size()) + " sign tests against " +
                           number_text(listed_tests) + " listed");
    if (!closed)
        throw MeasureError(path + ": no sign_clock_all line");
    return record;
}

SignFlip sign_flip(const std::vector<SignTest>& tests, double period, double vdd)
{
    if (!(vdd > 0))
        throw MeasureError("vdd must be positive");
    if (!(period > 0))
        throw MeasureError("the period must be positive");

    double flip[2] = {0, 0};
    double bracket[2] = {0, 0};
    for (int before = 0; before < 2; ++before) {
        std::vector<double> ones;
        std::vector<double> zeros;
        for (const auto& test : tests) {
            const bool was_high = sign_high(test.before, vdd, test.slot);
            const bool high = sign_high(test.after, vdd, test.slot);
            if (was_high == (before == 1))
                (high ? ones : zeros).push_back(test.delay);
        }
        const std::string after = " after a sign of " + std::to_string(before);
        if (ones.empty() || zeros.empty())
            throw MeasureError("no sign test that gave " + std::string(ones.empty() ? "1" : "0") + after);

        const double last_one = *std::max_element(ones.begin(), ones.end());
        const double first_zero = *std::min_element(zeros.begin(), zeros.end());
        if (first_zero <= last_one)
            throw MeasureError("sign is 1 at " + ps(last_one) + " and 0 at " + ps(first_zero) + after +
                               ", not monotone");
        bracket[before] = first_zero - last_one;
        if (bracket[before] > sign_resolution * (1 + 1e-9))
            throw MeasureError("the flip point" + after + " is bracketed by " + ps(last_one) + " and " +
                               ps(first_zero) + " only");
        flip[before] = (last_one + first_zero) / 2 - period;
    }
    return {flip[0], flip[1], bracket[0], bracket[1]};
}

double launch_error(const SignFlip& flip, const SignTest& race, double vdd)
{
    return sign_high(race.before, vdd, race.slot) ? -flip.after_1 : -flip.after_0;
}

int sign_clock_races(const SignRecord& record)
{
    const auto once = [](double count) { return std::fabs(count - 1) < 0.01; };
    std::string missed;
    for (const auto& clock : record.clocks)
        if (!once(clock.low) || !once(clock.high))
            missed += " " + std::to_string(clock.slot);
    if (!missed.empty())
        throw MeasureError("the sign clock did not rise once at edges" + missed);

    const double races = static_cast<double>(record.clocks.size());
    if (races == 0 || record.listed_races != races)
        throw MeasureError("the clock counts of " + std::to_string(record.clocks.size()) +
                           " races against " + number_text(record.listed_races) + " listed");
    const double stray_low = record.all_low - races;
    const double stray_high = record.all_high - races;
    if (std::fabs(stray_low) >= 0.01 || std::fabs(stray_high) >= 0.01)
        throw MeasureError("the sign clock rose outside its races (" + number_text(stray_low) +
                           " at 10% and " + number_text(stray_high) + " at 90% of vdd)");
    return static_cast<int>(races);
}

}
