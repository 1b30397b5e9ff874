#include "dline.h"
#include "edges.h"
#include "error.h"
#include "flights.h"
#include "loop.h"
#include "spacing.h"
#include "waveform.h"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace measure;

namespace {

struct Paths {
    std::string tool;
    std::string cases;
    std::string scratch;
} paths;

const double ps = 1e-12;
const double vdd = 0.7;
const double period = 1 / 1.2e9;

int failed_checks = 0;

void check(bool condition, const std::string& what)
{
    if (condition)
        return;
    ++failed_checks;
    std::cout << "    failed: " << what << "\n";
}

void check_near(double actual, double expected, double tolerance, const std::string& what)
{
    std::ostringstream message;
    message << what << ": got " << actual << ", expected " << expected << " within " << tolerance;
    check(std::abs(actual - expected) <= tolerance, message.str());
}

void check_equal(long actual, long expected, const std::string& what)
{
    check(actual == expected, what + ": got " + std::to_string(actual) + ", expected " +
                                  std::to_string(expected));
}

template <class Body>
void check_throws(Body body, const std::string& what)
{
    try {
        body();
    } catch (const MeasureError&) {
        return;
    }
    check(false, what + " did not fail");
}

std::string scratch_file(const std::string& name)
{
    return paths.scratch + "/" + name;
}

std::string case_file(const std::string& name)
{
    return paths.cases + "/" + name;
}

// piecewise-linear waveforms

struct Trace {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const
    {
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.begin())
            return value.front();
        if (upper == time.end())
            return value.back();
        const size_t i = upper - time.begin();
        const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return value[i - 1] + fraction * (value[i] - value[i - 1]);
    }
};

const double slew = 20 * ps;

Trace clock_trace(const std::string& name, const std::vector<double>& rising,
                  const std::vector<double>& falling)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rising)
        edges.push_back({t, true});
    for (double t : falling)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());

    Trace trace;
    trace.name = name;
    double level = edges.front().second ? 0 : vdd;
    trace.time.push_back(0);
    trace.value.push_back(level);
    for (const auto& edge : edges) {
        if ((level == 0) != edge.second)
            throw std::logic_error("edges of " + name + " do not alternate");
        const double next = edge.second ? vdd : 0;
        trace.time.insert(trace.time.end(), {edge.first - slew / 2, edge.first + slew / 2});
        trace.value.insert(trace.value.end(), {level, next});
        level = next;
    }
    return trace;
}

// rows at the repeat times are written twice, as ngspice does at breakpoints
void write_table(const std::string& path, const std::vector<Trace>& traces, double end,
                 const std::vector<double>& repeats = {})
{
    std::vector<double> grid(repeats);
    for (double t = 0; t < end; t += 25 * ps)
        grid.push_back(t);
    grid.push_back(end);
    for (const auto& trace : traces)
        for (double t : trace.time)
            if (t > 0 && t < end)
                grid.push_back(t);
    std::sort(grid.begin(), grid.end());

    std::ofstream file(path);
    file << " time";
    for (const auto& trace : traces)
        file << "  v(" << trace.name << ")";
    file << "\n";

    double last = -1;
    for (double t : grid) {
        if (t - last < 1e-17)
            continue;
        last = t;
        char field[40];
        std::snprintf(field, sizeof field, " %.15e", t);
        std::string row = field;
        for (const auto& trace : traces) {
            std::snprintf(field, sizeof field, "  %.9e", trace.at(t));
            row += field;
        }
        row += "\n";

        file << row;
        for (double repeat : repeats)
            if (std::abs(repeat - t) < 1e-17)
                file << row;
    }
}

int repeated_rows(const Waveform& wave)
{
    const auto& time = wave.time();
    int count = 0;
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] == time[i - 1])
            ++count;
    return count;
}

int run_tool(const std::string& arguments, std::string& output, std::string& errors)
{
    const auto output_path = scratch_file("tool.out");
    const auto error_path = scratch_file("tool.err");
    const auto command = "'" + paths.tool + "' " + arguments + " > '" + output_path + "' 2> '" +
                         error_path + "'";
    const int status = std::system(command.c_str());

    auto slurp = [](const std::string& path) {
        std::ifstream file(path);
        std::ostringstream text;
        text << file.rdbuf();
        return text.str();
    };
    output = slurp(output_path);
    errors = slurp(error_path);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void check_tool_fails(const std::string& arguments)
{
    std::string output;
    std::string errors;
    const int code = run_tool(arguments, output, errors);
    check_equal(code, 2, "exit code of: " + arguments);
    check(output.empty(), "no figures on stdout for: " + arguments);
    check(!errors.empty(), "message on stderr for: " + arguments);
}

void check_tool_passes(const std::string& arguments, const std::string& expected_line)
{
    std::string output;
    std::string errors;
    const int code = run_tool(arguments, output, errors);
    check_equal(code, 0, "exit code of: " + arguments + " (" + errors + ")");
    check(output.find(expected_line + "\n") != std::string::npos,
          "line '" + expected_line + "' from: " + arguments);
}

void check_tool_prints(const std::string& arguments, const std::string& expected)
{
    std::string output;
    std::string errors;
    const int code = run_tool(arguments, output, errors);
    check_equal(code, 0, "exit code of: " + arguments + " (" + errors + ")");
    check(output == expected, "output of: " + arguments + "\n" + output);
}

// edges

void test_crossings_interpolate()
{
    const std::vector<double> time = {0, 10, 20, 30, 40, 50, 60};
    const std::vector<double> value = {0, 0.1, 0.5, 0.7, 0.6, 0.2, 0};

    const auto rising = crossings(time, value, 0.35, Edge::rising);
    check_equal(rising.size(), 1, "rising count");
    check_near(rising.at(0), 16.25, 1e-9, "rising at vdd/2");

    const auto low = crossings(time, value, 0.2, Edge::rising);
    check_near(low.at(0), 12.5, 1e-9, "rising at 0.2 V");

    const auto falling = crossings(time, value, 0.35, Edge::falling);
    check_equal(falling.size(), 1, "falling count");
    check_near(falling.at(0), 40 + 10 * 0.25 / 0.4, 1e-9, "falling at vdd/2");
}

void test_crossings_on_sample()
{
    const std::vector<double> time = {0, 1, 2, 3, 4, 5};
    const std::vector<double> value = {0, 0.35, 0.7, 0.35, 0.35, 0};

    const auto rising = crossings(time, value, 0.35, Edge::rising);
    check_equal(rising.size(), 1, "rising through a sample counted once");
    check_near(rising.at(0), 1, 1e-12, "rising on the sample");

    const auto falling = crossings(time, value, 0.35, Edge::falling);
    check_equal(falling.size(), 1, "falling through a flat sample counted once");
    check_near(falling.at(0), 3, 1e-12, "falling on the first sample at threshold");
}

void test_crossings_repeated_time()
{
    const std::vector<double> time = {0, 1, 1, 2, 3, 3, 4, 5, 5, 6, 7, 7, 8, 9, 9};
    const std::vector<double> value = {0, 0.1, 0.6, 0.7, 0.7, 0.7, 0.2, 0.2,
                                       0.2, 0, 0.35, 0.35, 0.7, 0.7, 0};

    const auto rising = crossings(time, value, 0.35, Edge::rising);
    check_equal(rising.size(), 2, "rising count");
    check_near(rising.at(0), 1, 1e-12, "rising step on a repeated point");
    check_near(rising.at(1), 7, 1e-12, "rising through a repeated sample at threshold");

    const auto falling = crossings(time, value, 0.35, Edge::falling);
    check_equal(falling.size(), 2, "falling count");
    check_near(falling.at(0), 3.7, 1e-12, "falling after a repeated high sample");
    check_near(falling.at(1), 9, 1e-12, "falling step on a repeated point");
}

void test_edges_from_file()
{
    const std::vector<double> rising = {200 * ps, 1200 * ps, 2200 * ps};
    const std::vector<double> falling = {650 * ps, 1650 * ps};
    const auto path = scratch_file("edges.txt");
    write_table(path, {clock_trace("xdut.ph3", rising, falling)}, 2500 * ps);

    const auto wave = read_waveform(path, 2500 * ps);
    const auto found = crossings(wave.time(), wave.signal("xdut.ph3"), vdd / 2, Edge::rising);
    check_equal(found.size(), 3, "rising edges in file");
    for (size_t k = 0; k < found.size() && k < rising.size(); ++k)
        check_near(found[k], rising[k], 0.001 * ps, "rising edge " + std::to_string(k));

    const auto down = crossings(wave.time(), wave.signal("XDUT.PH3"), vdd / 2, Edge::falling);
    check_equal(down.size(), 2, "falling edges in file");
    check_near(down.at(1), falling[1], 0.001 * ps, "falling edge 1");

    check_tool_passes("edges '" + path + "' --signal xdut.ph3 --threshold 0.35 --end 2.5e-9",
                      "edges = 3");
}

// waveform reader

void test_reader_end_allowance()
{
    const auto path = scratch_file("short.txt");
    write_table(path, {clock_trace("ph0", {100 * ps}, {})}, 1000 * ps);

    check(read_waveform(path, 1000.9 * ps).time().size() > 2, "0.09% short is accepted");
    check_throws([&] { read_waveform(path, 1001.1 * ps); }, "0.11% short");
    check_throws([&] { read_waveform(path, 1000 * ps).signal("ph1"); }, "missing column");
    check_throws([&] { read_waveform(scratch_file("absent.txt"), 0); }, "missing file");
}

void test_reader_rejects_cases()
{
    const char* broken[] = {
        "wave_empty.txt",       "wave_header_only.txt",  "wave_no_header.txt",
        "wave_cut_mid_row.txt", "wave_garbled.txt",      "wave_nan.txt",
        "wave_extra_field.txt", "wave_missing_field.txt", "wave_time_back.txt",
        "wave_repeat_back.txt", "wave_blank_row.txt",    "absent.txt",
    };
    for (const char* name : broken)
        check_throws([&] { read_waveform(case_file(name), 1e-9); }, name);

    check_throws([&] { read_waveform(case_file("wave_cut_before_end.txt"), 2e-9); },
                 "wave_cut_before_end.txt");
    check(read_waveform(case_file("wave_good.txt"), 2e-9).time().size() == 81,
          "wave_good.txt reads 81 rows");

    const auto repeat = read_waveform(case_file("wave_time_repeat.txt"), 2e-9);
    check_equal(repeat.time().size(), 81, "wave_time_repeat.txt rows");
    check_equal(repeated_rows(repeat), 1, "wave_time_repeat.txt repeated rows");
    const auto step = read_waveform(case_file("wave_repeat_step.txt"), 2e-9);
    check_equal(step.time().size(), 82, "wave_repeat_step.txt rows");
    check_equal(repeated_rows(step), 1, "wave_repeat_step.txt repeated rows");
}

void test_tool_rejects_waveforms()
{
    const auto edges = [](const std::string& name, const std::string& more = "") {
        return "edges '" + case_file(name) + "' --signal ph0 --threshold 0.35 --end 2e-9" + more;
    };
    check_tool_passes(edges("wave_good.txt"), "edges = 2");
    check_tool_passes(edges("wave_good.txt", " --falling"), "edge_1 = 1.700000000e-09");

    const char* broken[] = {
        "absent.txt",           "wave_empty.txt",          "wave_header_only.txt",
        "wave_no_header.txt",   "wave_cut_mid_row.txt",    "wave_cut_before_end.txt",
        "wave_garbled.txt",     "wave_nan.txt",            "wave_extra_field.txt",
        "wave_missing_field.txt", "wave_time_back.txt",    "wave_repeat_back.txt",
        "wave_blank_row.txt",
    };
    for (const char* name : broken)
        check_tool_fails(edges(name));

    check_tool_prints(edges("wave_time_repeat.txt", " --falling"),
                      "edges = 2\nedge_0 = 7.000000000e-10\nedge_1 = 1.700000000e-09\n");
    check_tool_prints(edges("wave_repeat_step.txt"),
                      "edges = 2\nedge_0 = 2.000000000e-10\nedge_1 = 1.200000000e-09\n");

    const auto good = "'" + case_file("wave_good.txt") + "'";
    check_tool_fails("edges " + good + " --signal ph3 --threshold 0.35 --end 2e-9");
    check_tool_fails("edges " + good + " --signal ph0 --threshold 0.35x --end 2e-9");
    check_tool_fails("edges " + good + " --signal ph0 --end 2e-9");
    check_tool_fails("edges " + good + " --signal ph0 --threshold 0.35 --end 2e-9 --rising");
    check_tool_fails("loop " + good + " --ref ph0 --fb ph8 --threshold 0.35 --release 0 --end 2e-9");
    check_tool_fails("loop " + good +
                     " --ref ph0 --fb ph8 --threshold 0.35 --release 0 --end 2e-9 --window 0");
    check_tool_fails("spacing " + good + " --taps ph0,ph8,ph0 --threshold 0.35 --from 1.9e-9 "
                     "--end 2e-9");
    check_tool_fails("spacing " + good + " --taps ph0,ph8 --threshold 0.35 --from 0 --end 2e-9");
    check_tool_fails("resample " + good);
}

// loop

struct LoopCase {
    std::vector<double> reference;
    std::vector<double> feedback;
    LoopSettings settings;
};

LoopCase loop_case(const std::vector<double>& errors_ps)
{
    LoopCase loop;
    const double start = 2000 * ps;
    for (int k = -3; k < 0; ++k) {
        loop.reference.push_back(start + k * period);
        loop.feedback.push_back(start + k * period + 100 * ps);
    }
    for (size_t k = 0; k < errors_ps.size(); ++k) {
        loop.reference.push_back(start + k * period);
        loop.feedback.push_back(start + k * period + errors_ps[k] * ps);
    }
    const double last = start + errors_ps.size() * period;
    loop.reference.push_back(last);
    loop.settings.release = start;
    loop.settings.data_end = last + 0.3 * period;
    return loop;
}

std::vector<double> settling_errors(double first_in_window, double last_in_window)
{
    std::vector<double> errors = {-40, -24, -14.4, -8.6, -4.6, -0.6, 0.2, 3.6,
                                  1.0, 2.0, 1.2, 1.9, 3.4};
    std::vector<double> window(16, 1.5);
    window.front() = first_in_window;
    window.back() = last_in_window;
    errors.insert(errors.end(), window.begin(), window.end());
    return errors;
}

void check_settling(const LoopResult& result, const std::string& label)
{
    const double tolerance = 0.01 * ps;
    check_near(result.start_error, 40 * ps, tolerance, label + " start error");
    check_near(result.final_phase, 1.5125 * ps, tolerance, label + " final phase, signed");
    check_near(result.static_phase, 1.5125 * ps, tolerance, label + " static phase");
    check_near(result.ripple, 1.2 * ps, tolerance, label + " ripple");
    check_equal(result.settle_cycles, 8, label + " settle cycles");
    check_equal(result.paired, 29, label + " paired cycles");
    check_equal(result.errors.size(), 29, label + " cycles measured");
    check(result.settled, label + " settled");
}

void test_loop_settling()
{
    const auto early_high = loop_case(settling_errors(2.2, 1.0));
    check_settling(measure_loop(early_high.reference, early_high.feedback, early_high.settings),
                   "high early");

    const auto late_high = loop_case(settling_errors(1.0, 2.2));
    check_settling(measure_loop(late_high.reference, late_high.feedback, late_high.settings),
                   "high late");
}

void test_loop_window_and_band()
{
    auto loop = loop_case(settling_errors(2.2, 1.0));

    loop.settings.band = 0.6 * ps;
    const auto tight = measure_loop(loop.reference, loop.feedback, loop.settings);
    check_equal(tight.settle_cycles, 14, "settle cycle with a 0.6 ps band");

    loop.settings.band = 50 * ps;
    const auto wide = measure_loop(loop.reference, loop.feedback, loop.settings);
    check_equal(wide.settle_cycles, 0, "settle cycle with a 50 ps band");

    loop.settings.band = 2 * ps;
    loop.settings.window = 8;
    const auto short_window = measure_loop(loop.reference, loop.feedback, loop.settings);
    check_near(short_window.final_phase, 1.4375 * ps, 0.01 * ps, "final phase over 8 cycles");
    check_near(short_window.ripple, 0.5 * ps, 0.01 * ps, "ripple over 8 cycles");
}

void test_loop_not_settled()
{
    std::vector<double> errors(36, 0.0);
    errors[0] = -12;
    errors[1] = -6;
    errors[31] = 4;
    const auto loop = loop_case(errors);
    const auto result = measure_loop(loop.reference, loop.feedback, loop.settings);

    check_near(result.final_phase, 0.25 * ps, 0.01 * ps, "final phase");
    check_equal(result.settle_cycles, 32, "settle cycle inside the window");
    check(!result.settled, "reported as still moving");
}

void test_loop_start_within_half_period()
{
    for (double sign : {1.0, -1.0}) {
        std::vector<double> errors(20, 0.0);
        errors[0] = sign * 0.45 * period / ps;
        errors[1] = sign * 0.2 * period / ps;
        auto loop = loop_case(errors);
        loop.reference.erase(loop.reference.begin(), loop.reference.begin() + 3);
        loop.feedback.erase(loop.feedback.begin(), loop.feedback.begin() + 3);
        const auto result = measure_loop(loop.reference, loop.feedback, loop.settings);

        const auto label = sign > 0 ? std::string("late start ") : std::string("early start ");
        check_near(result.start_error, 0.45 * period, 0.01 * ps, label + "error");
        check_near(result.errors.at(1), sign * 0.2 * period, 0.01 * ps, label + "second cycle");
        check_equal(result.settle_cycles, 2, label + "settle cycles");
        check_equal(result.paired, 20, label + "paired cycles");
    }
}

void test_loop_unpaired_start()
{
    std::vector<double> errors(20, 0.0);
    errors[0] = 0.7 * period / ps;
    errors[1] = -0.15 * period / ps;
    auto loop = loop_case(errors);
    loop.reference.erase(loop.reference.begin(), loop.reference.begin() + 3);
    loop.feedback.erase(loop.feedback.begin(), loop.feedback.begin() + 3);
    check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                 "first cycle without a feedback edge within half a period");
}

void test_loop_failures()
{
    auto loop = loop_case(std::vector<double>(16, 0.0));
    check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                 "16 cycles against a window of 16");

    loop = loop_case(std::vector<double>(20, 0.0));
    loop.feedback.clear();
    check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                 "no feedback edges");

    loop = loop_case(std::vector<double>(20, 0.0));
    loop.feedback.erase(loop.feedback.begin(), loop.feedback.begin() + 5);
    check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                 "first feedback edge two periods late");
}

// cycles count from the release, and three edges of each train come before it
void test_loop_missing_reference_edge()
{
    const auto good = loop_case(settling_errors(2.2, 1.0));
    check_equal(measure_loop(good.reference, good.feedback, good.settings).settle_cycles, 8,
                "settle cycles with every edge");

    for (int cycle : {0, 3, 20, 28}) {
        auto loop = good;
        loop.reference.erase(loop.reference.begin() + 3 + cycle);
        check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                     "reference edge of cycle " + std::to_string(cycle) + " missing");
    }

    auto extra = good;
    extra.reference.insert(extra.reference.begin() + 3 + 6, extra.reference[3 + 5] + 0.3 * period);
    check_throws([&] { measure_loop(extra.reference, extra.feedback, extra.settings); },
                 "extra reference edge in cycle 5");
}

void test_loop_swallowed_feedback_edge()
{
    const auto good = loop_case(settling_errors(2.2, 1.0));
    for (int cycle : {0, 3, 20, 28}) {
        auto loop = good;
        loop.feedback.erase(loop.feedback.begin() + 3 + cycle);
        check_throws([&] { measure_loop(loop.reference, loop.feedback, loop.settings); },
                     "feedback edge of cycle " + std::to_string(cycle) + " swallowed");
    }

    auto extra = good;
    extra.feedback.insert(extra.feedback.begin() + 3 + 21, extra.reference[3 + 20] + 0.4 * period);
    check_throws([&] { measure_loop(extra.reference, extra.feedback, extra.settings); },
                 "extra feedback edge in cycle 20");

    // each edge pairs, but the phase moves by 0.8 of a period in one cycle
    for (double sign : {1.0, -1.0}) {
        auto errors = settling_errors(2.2, 1.0);
        errors[2] = sign * 0.4 * period / ps;
        errors[3] = -sign * 0.4 * period / ps;
        const auto jump = loop_case(errors);
        check_throws([&] { measure_loop(jump.reference, jump.feedback, jump.settings); },
                     sign > 0 ? "feedback interval of 0.2 periods" : "feedback interval of 1.8 periods");
    }
}

struct LoopFile {
    std::string path;
    std::string arguments;
    double release = 0;
    double end = 0;
};

LoopFile write_loop(const LoopCase& loop, const std::string& name,
                    const std::vector<double>& repeats = {})
{
    std::vector<double> reference_fall;
    std::vector<double> feedback_fall;
    for (double t : loop.reference)
        reference_fall.push_back(t + period / 2);
    for (double t : loop.feedback)
        feedback_fall.push_back(t + 0.4 * period);

    LoopFile file;
    file.path = scratch_file(name);
    file.end = loop.settings.data_end;
    file.release = loop.settings.release - 1 * ps;
    write_table(file.path, {clock_trace("ph0", loop.reference, reference_fall),
                            clock_trace("ph8", loop.feedback, feedback_fall)}, file.end, repeats);

    char arguments[300];
    std::snprintf(arguments, sizeof arguments,
                  "loop '%s' --ref ph0 --fb ph8 --threshold 0.35 --release %.9e --end %.9e",
                  file.path.c_str(), file.release, file.end);
    file.arguments = arguments;
    return file;
}

LoopResult measure_loop_file(const LoopFile& file)
{
    const auto wave = read_waveform(file.path, file.end);
    LoopSettings settings;
    settings.data_end = wave.time().back();
    settings.release = file.release;
    const auto reference = crossings(wave.time(), wave.signal("ph0"), vdd / 2, Edge::rising);
    const auto feedback = crossings(wave.time(), wave.signal("ph8"), vdd / 2, Edge::rising);
    return measure_loop(reference, feedback, settings);
}

void test_loop_from_file()
{
    const auto file = write_loop(loop_case(settling_errors(2.2, 1.0)), "loop.txt");
    check_settling(measure_loop_file(file), "from file");

    check_tool_passes(file.arguments, "settle_cycles = 8");
    check_tool_passes(file.arguments, "final_phase_ps = 1.5125");
    check_tool_passes(file.arguments + " --window 8 --band 0.5e-12", "ripple_pp_ps = 0.5000");
    check_tool_fails(file.arguments + " --ref ph1");

    char arguments[300];
    std::snprintf(arguments, sizeof arguments,
                  "loop '%s' --ref ph0 --fb ph8 --threshold 0.35 --release %.9e --end %.9e",
                  file.path.c_str(), file.release, file.end * 1.002);
    check_tool_fails(arguments);
    check_tool_fails("loop '" + scratch_file("absent.txt") +
                     "' --ref ph0 --fb ph8 --threshold 0.35 --release 2e-9 --end 3e-8");
}

void test_loop_repeated_time()
{
    const auto loop = loop_case(settling_errors(2.2, 1.0));
    const std::vector<double> repeats = {loop.settings.release - 1 * ps, loop.reference[3 + 4],
                                         loop.feedback[3 + 10] + 3 * ps};
    const auto file = write_loop(loop, "loop_repeat.txt", repeats);
    check_equal(repeated_rows(read_waveform(file.path, file.end)), 3, "repeated rows written");
    check_settling(measure_loop_file(file), "repeated time");

    check_tool_prints(file.arguments,
                      "start_error_ps = 40.0000\nstatic_phase_ps = 1.5125\nripple_pp_ps = 1.2000\n"
                      "settle_cycles = 8\nfinal_phase_ps = 1.5125\ncycles = 29\nsettled = 1\n");
}

void test_loop_tool_rejects_edge_trains()
{
    const auto good = loop_case(settling_errors(2.2, 1.0));

    auto reference = good;
    reference.reference.erase(reference.reference.begin() + 3 + 3);
    check_tool_fails(write_loop(reference, "loop_no_ref.txt").arguments);

    for (int cycle : {3, 20}) {
        auto feedback = good;
        feedback.feedback.erase(feedback.feedback.begin() + 3 + cycle);
        check_tool_fails(write_loop(feedback, "loop_no_fb.txt").arguments);
    }
}

// spacing

struct Offset {
    int cycle;
    int tap;
    double shift_ps;
};

const double span = 820 * ps;
const int spacing_cycles = 6;

TapEdges tap_edges(double start, const std::vector<Offset>& offsets)
{
    TapEdges taps(9);
    for (int cycle = 0; cycle < spacing_cycles; ++cycle) {
        for (int tap = 0; tap < 9; ++tap) {
            if (cycle == spacing_cycles - 1 && tap > 0)
                continue;
            double t = start + cycle * period + tap * span / 8;
            for (const auto& offset : offsets)
                if (offset.cycle == cycle && offset.tap == tap)
                    t += offset.shift_ps * ps;
            taps[tap].push_back(t);
        }
    }
    return taps;
}

const double spacing_start = 1000 * ps;
const double spacing_from = spacing_start + 0.5 * period + 1 * ps;
const double spacing_end = spacing_start + spacing_cycles * period;

SpacingResult spacing_of(const std::vector<Offset>& rising, const std::vector<Offset>& falling)
{
    const auto all_rising = tap_edges(spacing_start, rising);
    const auto all_falling = tap_edges(spacing_start + period / 2, falling);
    return measure_spacing(all_rising, all_falling, spacing_from, spacing_end);
}

// cycle 0 is before --from, so its large offsets must not count
const std::vector<Offset> ignored = {{0, 4, 20}, {0, 3, -20}};

std::vector<Offset> with_ignored(std::vector<Offset> offsets)
{
    offsets.insert(offsets.end(), ignored.begin(), ignored.end());
    return offsets;
}

void check_spacing(const SpacingResult& result, double worst_ps, int tap, Edge edge,
                   const std::string& label)
{
    check_near(result.worst, worst_ps * ps, 0.01 * ps, label + " spacing");
    check_equal(result.tap, tap, label + " tap");
    check(result.edge == edge, label + " direction");
}

void test_spacing_worst_tap()
{
    const auto rising_two = spacing_of(with_ignored({{2, 2, 3.0}, {3, 4, 0.4}}),
                                       {{1, 6, -2.5}, {3, 5, 0.3}});
    check_spacing(rising_two, 3.0, 2, Edge::rising, "rising on tap 2");

    const auto falling_six = spacing_of(with_ignored({{2, 2, 2.5}}),
                                        {{3, 6, -4.5}, {2, 3, 2.0}});
    check_spacing(falling_six, 4.5, 6, Edge::falling, "falling on tap 6");

    const auto rising_six = spacing_of(with_ignored({{4, 6, -3.5}}), {{1, 2, 2.0}});
    check_spacing(rising_six, 3.5, 6, Edge::rising, "rising on tap 6");

    const auto falling_two = spacing_of(with_ignored({{1, 6, 1.0}}), {{4, 2, -2.75}});
    check_spacing(falling_two, 2.75, 2, Edge::falling, "falling on tap 2");
}

void test_spacing_uses_chain_span()
{
    const auto late_end = spacing_of({{2, 8, 8.0}}, {});
    check_spacing(late_end, 7.0, 7, Edge::rising, "last tap late");
    check_equal(late_end.chains, 8, "chains from cycles 1 to 4, both directions");

    const auto ideal = spacing_of(ignored, {});
    check_near(ideal.worst, 0, 0.01 * ps, "ideal line");
}

void test_spacing_end_taps()
{
    const auto late_seven = spacing_of({{2, 1, -3.5}}, {{3, 7, 5.0}});
    check_spacing(late_seven, 5.0, 7, Edge::falling, "tap 7 over tap 1");

    const auto early_one = spacing_of({{4, 1, -5.0}}, {{1, 7, 3.5}});
    check_spacing(early_one, 5.0, 1, Edge::rising, "tap 1 over tap 7");
}

TapEdges without_edge(TapEdges taps, int tap, int cycle)
{
    taps[tap].erase(taps[tap].begin() + cycle);
    return taps;
}

void test_spacing_missing_edges()
{
    const auto rising = tap_edges(spacing_start, {});
    const auto falling = tap_edges(spacing_start + period / 2, {});
    check_equal(measure_spacing(rising, falling, spacing_from, spacing_end).chains, 8,
                "chains with every edge");

    const int missing[][2] = {{4, 2}, {1, 1}, {7, 3}, {8, 4}, {0, 3}};
    for (const auto& edge : missing) {
        const auto label = "tap " + std::to_string(edge[0]) + " edge of cycle " +
                           std::to_string(edge[1]) + " missing";
        const auto gap = without_edge(rising, edge[0], edge[1]);
        check_throws([&] { measure_spacing(gap, falling, spacing_from, spacing_end); },
                     "rising " + label);
        const auto falling_gap = without_edge(falling, edge[0], edge[1]);
        check_throws([&] { measure_spacing(rising, falling_gap, spacing_from, spacing_end); },
                     "falling " + label);
    }

    // before --from nothing is scored, so a gap there is not an error
    const auto early = without_edge(rising, 3, 0);
    check_equal(measure_spacing(early, falling, spacing_from, spacing_end).chains, 8,
                "chains with a gap before --from");

    const TapEdges rising_seven(rising.begin(), rising.end() - 1);
    const TapEdges falling_seven(falling.begin(), falling.end() - 1);
    check_throws([&] { measure_spacing(rising_seven, falling_seven, spacing_from, spacing_end); },
                 "ph0 to ph7 without ph8");
}

void test_spacing_from_file()
{
    const double start = 1000 * ps;
    const auto rising = tap_edges(start, with_ignored({{2, 2, 3.0}}));
    const auto falling = tap_edges(start + period / 2, {{3, 6, -4.5}});

    std::vector<Trace> traces;
    for (int tap = 0; tap < 9; ++tap) {
        auto down = falling[tap];
        if (down.size() > rising[tap].size())
            down.pop_back();
        traces.push_back(clock_trace("ph" + std::to_string(tap), rising[tap], down));
    }
    const double end = start + spacing_cycles * period;
    const auto path = scratch_file("spacing.txt");
    write_table(path, traces, end);

    const auto wave = read_waveform(path, end);
    TapEdges file_rising;
    TapEdges file_falling;
    for (const auto& trace : traces) {
        file_rising.push_back(crossings(wave.time(), wave.signal(trace.name), vdd / 2, Edge::rising));
        file_falling.push_back(crossings(wave.time(), wave.signal(trace.name), vdd / 2, Edge::falling));
    }
    const double from = start + 0.5 * period + 1 * ps;
    check_spacing(measure_spacing(file_rising, file_falling, from, wave.time().back()), 4.5, 6,
                  Edge::falling, "file");

    char arguments[300];
    std::snprintf(arguments, sizeof arguments,
                  "spacing '%s' --taps ph0,ph1,ph2,ph3,ph4,ph5,ph6,ph7,ph8 --threshold 0.35 "
                  "--from %.9e --end %.9e",
                  path.c_str(), from, end);
    check_tool_passes(arguments, "spacing_ps = 4.5000");
    check_tool_passes(arguments, "spacing_tap = 6");
    check_tool_passes(arguments, "chains = 8");

    std::snprintf(arguments, sizeof arguments,
                  "spacing '%s' --taps ph0,ph1,ph2,ph3,ph4,ph5,ph6,ph7 --threshold 0.35 "
                  "--from %.9e --end %.9e",
                  path.c_str(), from, end);
    check_tool_fails(arguments);
    std::snprintf(arguments, sizeof arguments,
                  "spacing '%s' --taps ph0,ph1,ph2,ph3,ph4,ph5,ph6,ph7,ph8 --threshold 0.35 "
                  "--from %.9e --end %.9e",
                  scratch_file("absent.txt").c_str(), from, end);
    check_tool_fails(arguments);

    // one pulse of ph4 swallowed in cycle 2
    traces[4] = clock_trace("ph4", without_edge(rising, 4, 2)[4], without_edge(falling, 4, 2)[4]);
    const auto gap_path = scratch_file("spacing_gap.txt");
    write_table(gap_path, traces, end);
    std::snprintf(arguments, sizeof arguments,
                  "spacing '%s' --taps ph0,ph1,ph2,ph3,ph4,ph5,ph6,ph7,ph8 --threshold 0.35 "
                  "--from %.9e --end %.9e",
                  gap_path.c_str(), from, end);
    check_tool_fails(arguments);
}

void test_spacing_failures()
{
    const auto taps = tap_edges(spacing_start, {});
    check_throws([&] { measure_spacing(taps, taps, spacing_end, spacing_end); },
                 "start after the last edge");
    check_throws([&] { measure_spacing(taps, taps, spacing_from, spacing_start + 1.5 * period); },
                 "record too short for a chain");

    TapEdges two_taps(taps.begin(), taps.begin() + 2);
    check_throws([&] { measure_spacing(two_taps, two_taps, 0, spacing_end); }, "two taps");
}

// delay line

std::vector<DelayPoint> linear_table(const std::vector<double>& bases,
                                     const std::vector<double>& knees)
{
    std::vector<DelayPoint> points;
    for (int b = 0; b < band_count; ++b)
        for (double vc : {0.1, 0.2, 0.3, 0.4, 0.5, 0.6})
            points.push_back({b, vc, bases[b] * (knees[b] - vc)});
    return points;
}

const DlineSettings levels = {0.55, 0.12, 0.58};

// delays from 700*(1.60 - vc) with band steps of 1.36, 1.28 and 1.30, band 2 shifted
const std::vector<double> bases_a = {700, 952, 1218.56, 1584.128};
const std::vector<double> knees_a = {1.60, 1.60, 1.63, 1.60};

// band steps of 1.28, 1.30 and 1.39
const std::vector<double> bases_b = {700, 896, 1164.8, 1619.072};
const std::vector<double> knees_flat = {1.60, 1.60, 1.60, 1.60};

void test_dline_least_on_pair_zero()
{
    const auto result = measure_dline(linear_table(bases_a, knees_a), levels);
    const double tolerance = 1e-5;

    check_near(result.fmax_mhz, 1400.560224, 1e-4, "fmax");
    check_near(result.fmin_mhz, 426.528460, 1e-4, "fmin");
    check_near(result.overlap_pct, 20.173913, tolerance, "least overlap");
    check_equal(result.overlap_pair, 0, "least overlap pair");

    const double fast[] = {2.857143, 2.857143, 2.777778, 2.857143};
    for (int b = 0; b < band_count; ++b)
        check_near(result.margin_fast_pct[b], fast[b], tolerance, "fast margin " + std::to_string(b));
    const double slow[] = {3.641457, 7.060185, 10.622711};
    for (int b = 0; b + 1 < band_count; ++b)
        check_near(result.margin_slow_pct[b], slow[b], tolerance, "slow margin " + std::to_string(b));
    check_near(result.margin_least_pct, 2.777778, tolerance, "least margin on the fast side");
}

void test_dline_least_on_pair_two()
{
    auto points = linear_table(bases_b, knees_flat);
    std::reverse(points.begin(), points.end());
    std::rotate(points.begin(), points.begin() + 7, points.end());
    const auto result = measure_dline(points, levels);
    const double tolerance = 1e-5;

    check_near(result.fmin_mhz, 417.322809, 1e-4, "fmin");
    check_near(result.overlap_pct, 13.521739, tolerance, "least overlap");
    check_equal(result.overlap_pair, 2, "least overlap pair");
    check_near(result.margin_slow_pct[2], 1.404591, tolerance, "slow margin 2");
    check_near(result.margin_least_pct, 1.404591, tolerance, "least margin on the slow side");
}

void test_dline_gap()
{
    const auto result = measure_dline(linear_table({700, 910, 1456, 1892.8}, knees_flat), levels);

    check_near(result.overlap_pct, -33.043478, 1e-5, "gap as negative overlap");
    check_equal(result.overlap_pair, 1, "gap pair");
    check_near(result.margin_slow_pct[1], -11.904762, 1e-5, "negative slow margin");
    check_near(result.margin_least_pct, -11.904762, 1e-5, "least margin");
}

void test_dline_reversed_bands()
{
    auto points = linear_table(bases_a, knees_a);
    for (auto& point : points)
        point.band = band_count - 1 - point.band;
    const auto result = measure_dline(points, levels);

    check_near(result.fmax_mhz, 1400.560224, 1e-4, "fmax from band 3");
    check_near(result.fmin_mhz, 426.528460, 1e-4, "fmin from band 0");
    check_near(result.overlap_pct, 20.173913, 1e-5, "least overlap");
    check_equal(result.overlap_pair, 2, "least overlap pair");
}

void test_dline_interpolates()
{
    auto points = linear_table(bases_b, knees_flat);
    points.erase(std::remove_if(points.begin(), points.end(),
                                [](const DelayPoint& point) { return point.band == 0; }),
                 points.end());
    points.push_back({0, 0.1, 1000});
    points.push_back({0, 0.3, 900});
    points.push_back({0, 0.6, 600});
    const auto result = measure_dline(points, levels);

    // band 0 reads 990 ps at 0.12 V, 620 ps at 0.58 V and 650 ps at 0.55 V
    check_near(result.margin_fast_pct[0], 100.0 * 30 / 650, 1e-6, "fast margin of the kinked band");
    check_near(result.fmax_mhz, 1e6 / 620, 1e-6, "fmax of the kinked band");
    check_near(result.margin_slow_pct[0], 100 * (990 / (896 * 1.05) - 1), 1e-6,
               "slow margin of the kinked band");
}

void test_dline_failures()
{
    const auto good = linear_table(bases_a, knees_a);
    check_throws([&] { measure_dline(good, {0.65, 0.12, 0.58}); }, "vsearch above the sweep");
    check_throws([&] { measure_dline(good, {0.55, 0.05, 0.58}); }, "vlow below the sweep");
    check_throws([&] { measure_dline(good, {0.55, 0.58, 0.12}); }, "vlow above vhigh");

    auto missing = good;
    missing.erase(missing.begin() + 6, missing.begin() + 12);
    check_throws([&] { measure_dline(missing, levels); }, "band 1 missing");

    check(measure_dline(read_delay_table(case_file("dline_good.txt")), levels).overlap_pair == 0,
          "dline_good.txt reads");
    const char* broken[] = {
        "dline_missing_band.txt", "dline_one_point.txt", "dline_rising.txt",
        "dline_flat.txt",         "dline_repeated_vc.txt",
    };
    for (const char* name : broken)
        check_throws([&] { measure_dline(read_delay_table(case_file(name)), levels); }, name);
    const char* unreadable[] = {
        "dline_garbled.txt",   "dline_bad_header.txt",     "dline_no_header.txt",
        "dline_band_four.txt", "dline_band_fraction.txt",  "dline_cut_mid_row.txt",
        "absent.txt",
    };
    for (const char* name : unreadable)
        check_throws([&] { read_delay_table(case_file(name)); }, name);
}

void test_tool_rejects_tables()
{
    const auto dline = [](const std::string& name, const std::string& levels) {
        return "dline '" + case_file(name) + "' " + levels;
    };
    const std::string levels = "--vsearch 0.55 --vlow 0.12 --vhigh 0.58";
    check_tool_passes(dline("dline_good.txt", levels), "overlap_pct = 20.174");
    check_tool_passes(dline("dline_good.txt", levels), "margin_fast_b2_pct = 2.778");

    const char* broken[] = {
        "absent.txt",          "dline_missing_band.txt", "dline_one_point.txt",
        "dline_rising.txt",    "dline_flat.txt",         "dline_repeated_vc.txt",
        "dline_garbled.txt",   "dline_bad_header.txt",   "dline_no_header.txt",
        "dline_band_four.txt", "dline_band_fraction.txt", "dline_cut_mid_row.txt",
        "wave_good.txt",
    };
    for (const char* name : broken)
        check_tool_fails(dline(name, levels));

    check_tool_fails(dline("dline_good.txt", "--vsearch 0.65 --vlow 0.12 --vhigh 0.58"));
    check_tool_fails(dline("dline_good.txt", "--vsearch 0.55 --vlow 0.12"));
}

// flights

struct FlightCase {
    std::vector<double> launch;
    std::vector<double> arrival;
    std::vector<double> control;
};

// ph0 is high for 300 ps and ph8 for 200 ps, so falling edges would give delays 100 ps short.
// vc holds 0.3 V up to 1 ns and then rises by 0.1 V/ns. The last launch is still in the line at the end.
const double flight_end = 3600 * ps;

FlightCase flight_case()
{
    FlightCase flights;
    flights.launch = {200 * ps, 800 * ps, 1400 * ps, 2000 * ps, 2600 * ps, 3200 * ps};
    const double delays[] = {450, 500, 550, 600, 650};
    for (size_t k = 0; k < 5; ++k)
        flights.arrival.push_back(flights.launch[k] + delays[k] * ps);
    flights.control = {0.3, 0.309, 0.3675, 0.43, 0.4925};
    return flights;
}

std::string write_flight_case(const FlightCase& flights)
{
    std::vector<double> launch_fall;
    std::vector<double> arrival_fall;
    for (double t : flights.launch)
        launch_fall.push_back(t + 300 * ps);
    for (double t : flights.arrival)
        arrival_fall.push_back(t + 200 * ps);

    Trace control;
    control.name = "vc";
    control.time = {0, 1000 * ps, flight_end};
    control.value = {0.3, 0.3, 0.56};

    const auto path = scratch_file("flights.txt");
    write_table(path, {clock_trace("ph0", flights.launch, launch_fall),
                       clock_trace("ph8", flights.arrival, arrival_fall), control},
                flight_end);
    return path;
}

void test_flights_time_average()
{
    const std::vector<double> time = {0, 1, 3, 4, 8};
    const std::vector<double> value = {0, 2, 2, 6, 6};

    check_near(time_average(time, value, 1, 3), 2, 1e-12, "flat segment");
    check_near(time_average(time, value, 0.5, 1.5), 1.75, 1e-12, "across a sample");
    check_near(time_average(time, value, 2, 6), 4.5, 1e-12, "over a ramp");
    check_near(time_average(time, value, 0, 8), 33.0 / 8, 1e-12, "whole record");
    check_throws([&] { time_average(time, value, 3, 9); }, "window past the record");
    check_throws([&] { time_average(time, value, 3, 3); }, "empty window");
}

void test_flights_pairing()
{
    const std::vector<double> launch = {1, 3, 5, 7};

    const auto one_short = pair_flights(launch, {2.5, 4.5, 6.5});
    check_equal(one_short.size(), 3, "flight still in the line is dropped");
    check_near(one_short.at(2).delay(), 1.5, 1e-12, "third flight");

    const auto long_flights = pair_flights(launch, {4, 6, 8, 10});
    check_near(long_flights.at(0).delay(), 3, 1e-12, "flight longer than the launch spacing");

    check_throws([&] { pair_flights(launch, {2.5, 4.5}); }, "two launches without arrival");
    check_throws([&] { pair_flights(launch, {2, 4, 6, 8, 9}); }, "more arrivals than launches");
    check_throws([&] { pair_flights(launch, {0.5, 4, 6, 8}); }, "arrival ahead of its launch");
    check_throws([&] { pair_flights(launch, {2, 3, 6}); }, "arrival on its launch");
}

void test_flights_from_file()
{
    const auto flights = flight_case();
    const auto path = write_flight_case(flights);

    const auto wave = read_waveform(path, flight_end);
    const auto launch = crossings(wave.time(), wave.signal("ph0"), vdd / 2, Edge::rising);
    const auto arrival = crossings(wave.time(), wave.signal("ph8"), vdd / 2, Edge::rising);
    const auto found = measure_flights(wave.time(), wave.signal("vc"), launch, arrival, 0);
    check_equal(found.size(), 5, "flights");
    for (size_t k = 0; k < found.size() && k < flights.arrival.size(); ++k) {
        const auto label = "flight " + std::to_string(k + 1);
        check_near(found[k].delay(), flights.arrival[k] - flights.launch[k], 0.001 * ps,
                   label + " delay");
        check_near(found[k].control, flights.control[k], 1e-6, label + " vc");
    }

    const auto later = measure_flights(wave.time(), wave.signal("vc"), launch, arrival, 2000 * ps);
    check_equal(later.size(), 2, "flights launched at or after 2 ns");
    check_throws([&] { measure_flights(wave.time(), wave.signal("vc"), launch, arrival, 2700 * ps); },
                 "no flight after the last complete one");

    const auto command = "flights '" + path + "' --launch ph0 --arrival ph8 --control vc "
                         "--threshold 0.35 --end 3.6e-9";
    check_tool_prints(command,
                      "0 0.3000 450.000\n0 0.3090 500.000\n0 0.3675 550.000\n"
                      "0 0.4300 600.000\n0 0.4925 650.000\n");
    check_tool_prints(command + " --from 2e-9 --band 3", "3 0.4300 600.000\n3 0.4925 650.000\n");
    check_tool_fails("flights '" + path + "' --launch ph8 --arrival ph0 --control vc "
                     "--threshold 0.35 --end 3.6e-9");
    check_tool_fails(command + " --from 2.7e-9");
    check_tool_fails(command + " --band 4");
    check_tool_fails(command + " --band 1.5");
    check_tool_fails(command + " --control vd");
}

void test_tool_rejects_flights()
{
    const auto flights = [](const std::string& name, const std::string& more = "") {
        return "flights '" + case_file(name) + "' --launch ph0 --arrival ph8 --control vc "
               "--threshold 0.35 --end 2e-9" + more;
    };
    check_tool_prints(flights("flights_one_short.txt"), "0 0.4000 500.000\n0 0.4000 500.000\n");
    check_tool_prints(flights("flights_one_short.txt", " --from 0.5e-9 --band 2"),
                      "2 0.4000 500.000\n");

    const char* broken[] = {
        "flights_arrival_first.txt", "flights_two_short.txt", "flights_cut_before_end.txt",
        "flights_garbled.txt",       "wave_good.txt",         "wave_cut_mid_row.txt",
        "wave_empty.txt",            "absent.txt",
    };
    for (const char* name : broken)
        check_tool_fails(flights(name));
    check_tool_fails(flights("flights_one_short.txt", " --end 2.1e-9"));
    check_tool_fails(flights("flights_one_short.txt", " --falling"));
}

struct Test {
    const char* name;
    void (*body)();
};

const Test tests[] = {
    {"crossings interpolate", test_crossings_interpolate},
    {"crossings on a sample", test_crossings_on_sample},
    {"crossings on repeated time", test_crossings_repeated_time},
    {"edges from a file", test_edges_from_file},
    {"reader end allowance", test_reader_end_allowance},
    {"reader rejects cases", test_reader_rejects_cases},
    {"tool rejects waveforms", test_tool_rejects_waveforms},
    {"loop settling", test_loop_settling},
    {"loop window and band", test_loop_window_and_band},
    {"loop not settled", test_loop_not_settled},
    {"loop start within half a period", test_loop_start_within_half_period},
    {"loop unpaired start", test_loop_unpaired_start},
    {"loop failures", test_loop_failures},
    {"loop missing reference edge", test_loop_missing_reference_edge},
    {"loop swallowed feedback edge", test_loop_swallowed_feedback_edge},
    {"loop from a file", test_loop_from_file},
    {"loop repeated time", test_loop_repeated_time},
    {"loop tool rejects edge trains", test_loop_tool_rejects_edge_trains},
    {"spacing worst tap", test_spacing_worst_tap},
    {"spacing uses chain span", test_spacing_uses_chain_span},
    {"spacing end taps", test_spacing_end_taps},
    {"spacing missing edges", test_spacing_missing_edges},
    {"spacing from a file", test_spacing_from_file},
    {"spacing failures", test_spacing_failures},
    {"dline least on pair 0", test_dline_least_on_pair_zero},
    {"dline least on pair 2", test_dline_least_on_pair_two},
    {"dline gap", test_dline_gap},
    {"dline reversed bands", test_dline_reversed_bands},
    {"dline interpolates", test_dline_interpolates},
    {"dline failures", test_dline_failures},
    {"tool rejects tables", test_tool_rejects_tables},
    {"flights time average", test_flights_time_average},
    {"flights pairing", test_flights_pairing},
    {"flights from a file", test_flights_from_file},
    {"tool rejects flights", test_tool_rejects_flights},
};

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: test_measure TOOL CASES SCRATCH\n";
        return 2;
    }
    paths = {argv[1], argv[2], argv[3]};

    int passed = 0;
    int failed = 0;
    for (const auto& test : tests) {
        failed_checks = 0;
        try {
            test.body();
        } catch (const std::exception& error) {
            check(false, std::string("exception: ") + error.what());
        }
        std::cout << (failed_checks ? "FAIL " : "ok   ") << test.name << "\n";
        if (failed_checks)
            ++failed;
        else
            ++passed;
    }
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed ? 1 : 0;
}
