#include "bias.h"
#include "dline.h"
#include "edges.h"
#include "error.h"
#include "flights.h"
#include "loop.h"
#include "mismatch.h"
#include "retime.h"
#include "spacing.h"
#include "waveform.h"
#include "worse.h"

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

// pulse widths

void test_pulse_width_known_answer()
{
    const std::vector<double> time = {0, 10, 20, 30, 40, 50, 60};
    const std::vector<double> value = {0, 0, 0.7, 0.7, 0, 0, 0};
    check_near(pulse_width(time, value, 0.35, 0, 60), 20, 1e-9, "width at vdd/2");
    check_near(pulse_width(time, value, 0.175, 0, 60), 25, 1e-9, "width at vdd/4");
    check_near(pulse_width(time, value, 0.35, 12, 38), 20, 1e-9, "a window just around the pulse");

    const std::vector<double> low = {0.7, 0.7, 0, 0, 0.7, 0.7, 0.7};
    check_throws([&] { pulse_width(time, low, 0.35, 0, 60); }, "a low pulse, its fall first");
    check_throws([&] { pulse_width(time, value, 0.35, 0, 30); }, "a pulse cut by the window's end");
    check_throws([&] { pulse_width(time, value, 0.35, 20, 60); }, "a pulse cut by the window's start");
    check_throws([&] { pulse_width(time, value, 0.35, 40, 60); }, "no pulse in the window");
    check_throws([&] { pulse_width(time, value, 0.35, 60, 0); }, "a window that ends before it starts");
    check_throws([&] { pulse_width({0}, {0}, 0.35, 0, 60); }, "a single row");

    const std::vector<double> twice = {0, 0, 0.7, 0, 0.7, 0, 0};
    check_throws([&] { pulse_width(time, twice, 0.35, 0, 60); }, "two pulses in the window");
}

// UP and DN of a pump path deck: a pulse in every cycle, 300 ps after the cycle starts, with UP 27 ps
// and DN 31 ps wide in cycle 3 and both 67 ps wide in the others
std::string write_flags(const std::string& name, double end)
{
    std::vector<double> up_rise, up_fall, dn_rise, dn_fall, upb_rise, upb_fall;
    for (int k = 0; k < 6; ++k) {
        const double rise = k * period + 300 * ps;
        up_rise.push_back(rise);
        dn_rise.push_back(rise);
        up_fall.push_back(rise + (k == 3 ? 27 : 67) * ps);
        dn_fall.push_back(rise + (k == 3 ? 31 : 67) * ps);
    }
    const auto path = scratch_file(name);
    write_table(path,
                {clock_trace("up", up_rise, up_fall), clock_trace("dn", dn_rise, dn_fall),
                 clock_trace("upb", up_fall, up_rise), clock_trace("quiet", {5 * period}, {})},
                end);
    return path;
}

void test_tool_pulse_width()
{
    const auto file = write_flags("flags.txt", 6 * period);
    const auto width = [&](const std::string& path, const std::string& signal, double from, double to) {
        std::ostringstream arguments;
        arguments << "pulse-width '" << path << "' --signal " << signal << " --threshold 0.35 --from " << from
                  << " --to " << to << " --name path_reset_" << signal << "_ps";
        return arguments.str();
    };
    check_tool_prints(width(file, "up", 3 * period, 4 * period), "path_reset_up_ps = 27.00\n");
    check_tool_prints(width(file, "dn", 3 * period, 4 * period), "path_reset_dn_ps = 31.00\n");
    check_tool_prints(width(file, "up", 2 * period, 3 * period), "path_reset_up_ps = 67.00\n");

    check_tool_fails(width(file, "upb", 3 * period, 4 * period));
    check_tool_fails(width(file, "quiet", 3 * period, 4 * period));
    check_tool_fails(width(file, "ph0", 3 * period, 4 * period));
    check_tool_fails(width(file, "up", 2 * period, 4 * period));
    check_tool_fails(width(file, "up", 3 * period, 3 * period + 310 * ps));
    check_tool_fails(width(file, "up", 4 * period, 3 * period));
    check_tool_fails(width(write_flags("flags_cut.txt", 3 * period + 310 * ps), "up", 3 * period, 4 * period));
    check_tool_fails(width(case_file("absent.txt"), "up", 3 * period, 4 * period));
    check_tool_fails(width(case_file("wave_cut_mid_row.txt"), "ph0", 0, 1e-9));
    check_tool_fails("pulse-width '" + file + "' --signal up --threshold 0.35 --from 2.5e-9 --to 3.3e-9");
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
                    const std::vector<double>& repeats = {}, const std::vector<Trace>& more = {})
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
    std::vector<Trace> traces = {clock_trace("ph0", loop.reference, reference_fall),
                                 clock_trace("ph8", loop.feedback, feedback_fall)};
    traces.insert(traces.end(), more.begin(), more.end());
    write_table(file.path, traces, file.end, repeats);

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
    check_tool_passes(file.arguments, "first_error_ps = -40.0000");
    check_tool_passes(file.arguments + " --window 8 --band 0.5e-12", "ripple_pp_ps = 0.5000");
    check_tool_fails(file.arguments + " --ref ph1");

    // ph8 after ph0 at the first comparison, as when ph8 pairs with its own launch edge
    auto late = settling_errors(2.2, 1.0);
    late.front() = 0.45 * period / ps;
    const auto late_file = write_loop(loop_case(late), "loop_late.txt");
    check_tool_passes(late_file.arguments, "first_error_ps = 375.0000");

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
                      "settle_cycles = 8\nfinal_phase_ps = 1.5125\ncycles = 29\nsettled = 1\n"
                      "first_error_ps = -40.0000\n");
}

// a phase step after the window, which the stop keeps out of the figures
LoopCase stepped_loop_case(int& before)
{
    auto errors = settling_errors(2.2, 1.0);
    before = static_cast<int>(errors.size());
    for (double error : {-40.0, -25.0, -15.0, -9.0, -5.0})
        errors.push_back(error);
    return loop_case(errors);
}

void test_loop_stop_before_step()
{
    int before = 0;
    auto loop = stepped_loop_case(before);
    const auto whole = measure_loop(loop.reference, loop.feedback, loop.settings);
    check(std::abs(whole.final_phase - 1.5125 * ps) > 5 * ps, "the step reaches the unstopped window");
    check_equal(whole.paired, 34, "cycles without a stop");

    loop.settings.data_end = loop.reference[3 + before];
    check_settling(measure_loop(loop.reference, loop.feedback, loop.settings), "stopped at the step");

    loop.settings.data_end = loop.reference[3 + before] - 0.6 * period;
    const auto early = measure_loop(loop.reference, loop.feedback, loop.settings);
    check_equal(early.paired, 28, "cycles with a stop inside the last one");
}

void test_loop_cycles_before()
{
    const auto loop = loop_case(std::vector<double>(20, 0.0));
    const double release = loop.settings.release;
    check_equal(cycles_before(loop.reference, release, release + 5.5 * period), 6, "event in cycle 6");
    check_equal(cycles_before(loop.reference, release, release + 0.3 * period), 1, "event in cycle 1");
    check_equal(cycles_before(loop.reference, release - 1 * ps, release - 0.5 * ps), 0,
                "event before the first edge");
    check_throws([&] { cycles_before(loop.reference, release, release - 2 * period); },
                 "event before the release");
    check_throws([&] { cycles_before(loop.reference, release, release + 30 * period); },
                 "event after the last reference edge");
    check_throws([&] { cycles_before({}, release, release + period); }, "no reference edges");
}

void test_loop_tool_stop_and_flag()
{
    int before = 0;
    const auto loop = stepped_loop_case(before);
    const double start = loop.settings.release;
    const double step = loop.reference[3 + before];
    const std::vector<Trace> flags = {clock_trace("lock", {start + 12.4 * period}, {}),
                                      clock_trace("early", {start - 2 * period}, {}),
                                      clock_trace("never", {step + 100 * period}, {})};
    const auto file = write_loop(loop, "loop_step.txt", {}, flags);

    char stop[40];
    std::snprintf(stop, sizeof stop, " --stop %.9e", step);
    check_tool_passes(file.arguments, "cycles = 34");
    check_tool_passes(file.arguments + stop, "cycles = 29");
    check_tool_passes(file.arguments + stop, "final_phase_ps = 1.5125");
    check_tool_passes(file.arguments + stop, "settle_cycles = 8");
    check_tool_passes(file.arguments + stop + " --flag lock", "flag_cycle = 13");
    check_tool_passes(file.arguments + " --flag lock", "flag_cycle = 13");

    check_tool_fails(file.arguments + " --flag early");
    check_tool_fails(file.arguments + " --flag never");
    check_tool_fails(file.arguments + " --flag ph3");
    std::snprintf(stop, sizeof stop, " --stop %.9e", file.end * 1.01);
    check_tool_fails(file.arguments + stop);
    std::snprintf(stop, sizeof stop, " --stop %.9e", start - period);
    check_tool_fails(file.arguments + stop);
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

// dline lock points

// Band delays of base*exp(-6 (vc - 0.42)) every 10 mV from 0.10 to 0.60 V, 500 to 985 ps at
// vsearch. Linear interpolation in D would move each lock vc by about 10 uV.
const DlineSettings lock_window = {0.42, 0.12, 0.58};
const std::vector<double> lock_bases = {500, 620, 780, 985};

std::vector<DelayPoint> lock_table(const std::vector<double>& bases)
{
    std::vector<DelayPoint> points;
    for (int b = 0; b < band_count; ++b)
        for (int i = 0; i <= 50; ++i) {
            const double vc = 0.10 + 0.01 * i;
            points.push_back({b, vc, bases[b] * std::exp(-6 * (vc - 0.42))});
        }
    return points;
}

double lock_vc(double base, double mhz)
{
    return 0.42 - std::log(1e6 / mhz / base) / 6;
}

void test_dline_lock_points()
{
    const auto locks = lock_points(lock_table(lock_bases), lock_window, {600, 750, 900, 1200});
    check_equal(locks.size(), 4, "four frequencies");
    const int bands[] = {3, 3, 3, 2};
    const double mhz[] = {600, 750, 900, 1200};
    for (size_t i = 0; i < locks.size() && i < 4; ++i) {
        const auto label = std::to_string(static_cast<int>(mhz[i])) + " MHz";
        check_equal(locks[i].band, bands[i], label + " band");
        check_near(locks[i].vc, lock_vc(lock_bases[bands[i]], mhz[i]), 1e-9, label + " lock vc");
        check_near(locks[i].start_error_ps, 1e6 / mhz[i] - lock_bases[bands[i]], 1e-9,
                   label + " start error");
    }
    check_near(locks.at(3).vc, 0.408977, 1e-6, "1200 MHz lock vc by hand");

    // either side of band 3's 985 ps at vsearch
    const auto edge = lock_points(lock_table(lock_bases), lock_window, {1000, 1020});
    check_equal(edge.at(0).band, 3, "1000 ps period in band 3");
    check_equal(edge.at(1).band, 2, "980 ps period in band 2");
    check_near(edge.at(1).vc, lock_vc(780, 1020), 1e-9, "980 ps lock vc in band 2");

    // bands numbered the other way: the pick goes by delay, not by number
    std::vector<double> reversed(lock_bases.rbegin(), lock_bases.rend());
    const auto flipped = lock_points(lock_table(reversed), lock_window, {600, 1200});
    check_equal(flipped.at(0).band, 0, "600 MHz in the slowest band, numbered 0");
    check_equal(flipped.at(1).band, 1, "1200 MHz in the 780 ps band, numbered 1");
    check_near(flipped.at(1).vc, lock_vc(780, 1200), 1e-9, "1200 MHz lock vc, bands reversed");

    check_throws([] { lock_points(lock_table(lock_bases), lock_window, {2500}); },
                 "400 ps period, faster than every band");
    check_throws([] { lock_points(lock_table(lock_bases), lock_window, {150}); },
                 "6667 ps period, past band 3 at vlow");
    check_throws([] { lock_points(lock_table(lock_bases), lock_window, {0}); }, "zero frequency");
    check_throws([] { lock_points(lock_table(lock_bases), lock_window, {-600}); },
                 "negative frequency");

    auto missing = lock_table(lock_bases);
    missing.erase(std::remove_if(missing.begin(), missing.end(),
                                 [](const DelayPoint& point) { return point.band == 2; }),
                  missing.end());
    check_throws([&] { lock_points(missing, lock_window, {600}); }, "band 2 missing");

    const auto table = lock_table(lock_bases);
    check_search_rows(table, 0.42, 1e-6);
    check_throws([&] { check_search_rows(table, 0.425, 1e-3); }, "no row within 1 mV of vsearch");
}

void test_tool_lock_points()
{
    const auto path = scratch_file("lock_table.txt");
    {
        std::ofstream file(path);
        file << "band vc delay_ps\n";
        for (const auto& point : lock_table(lock_bases)) {
            char row[64];
            std::snprintf(row, sizeof row, "%d %.2f %.6f\n", point.band, point.vc, point.delay_ps);
            file << row;
        }
    }
    const std::string window = " --vsearch 0.42 --vlow 0.12 --vhigh 0.58";
    const auto dline = "dline '" + path + "'" + window;
    for (const char* line :
         {"band_at_600 = 3", "lock_vc_at_600 = 0.3323", "band_at_750 = 3", "lock_vc_at_750 = 0.3695",
          "band_at_900 = 3", "lock_vc_at_900 = 0.3999", "band_at_1200 = 2", "lock_vc_at_1200 = 0.4090",
          "least_start_error_ps = 53.333", "band0_search_delay_ps = 500.000",
          "band3_search_delay_ps = 985.000"})
        check_tool_passes(dline, line);
    check_tool_passes(dline + " --search-within 1e-4", "band_at_1200 = 2");
    check_tool_passes(dline + " --frequencies 1020,1000", "band_at_1020 = 2");
    check_tool_passes(dline + " --frequencies 1020,1000", "least_start_error_ps = 15.000");
    check_tool_passes(dline + " --frequencies 1212.5", "band_at_1212p5 = 2");

    check_tool_fails(dline + " --frequencies 600,2500");
    check_tool_fails(dline + " --frequencies 150");
    check_tool_fails(dline + " --frequencies 600,x");
    check_tool_fails("dline '" + path + "' --vsearch 0.425 --vlow 0.12 --vhigh 0.58 --search-within 1e-3");
    for (const char* name : {"dline_missing_band.txt", "dline_garbled.txt", "dline_cut_mid_row.txt",
                             "absent.txt"})
        check_tool_fails("dline '" + case_file(name) + "'" + window);
}

void check_tool_refuses(const std::string& arguments, const std::string& expected_line)
{
    std::string output;
    std::string errors;
    const int code = run_tool(arguments, output, errors);
    check_equal(code, 2, "exit code of: " + arguments);
    check(output.find(expected_line + "\n") != std::string::npos,
          "line '" + expected_line + "' before the refusal of: " + arguments);
    check(!errors.empty(), "message on stderr for: " + arguments);
}

std::string write_delay_table(const std::string& name, const std::vector<DelayPoint>& points)
{
    const auto path = scratch_file(name);
    std::ofstream file(path);
    file << "band vc delay_ps\n";
    for (const auto& point : points) {
        char row[64];
        std::snprintf(row, sizeof row, "%d %.4f %.6f\n", point.band, point.vc, point.delay_ps);
        file << row;
    }
    return path;
}

// With bands of 500, 620, 780 and 985 ps at vsearch, the search leaves bands 2 and 3 in use from
// 600 to 1200 MHz. Band 2 hands over at 985 ps and band 3 runs to 600 MHz.
void test_dline_band_edges()
{
    const auto edges = band_edges(lock_table(lock_bases), lock_window, Range{});
    check_equal(edges.size(), 2, "two bands in use");
    if (edges.size() == 2) {
        check_equal(edges[0].band, 2, "first edge band");
        check_near(edges[0].mhz, 1e6 / 985, 1e-9, "band 2 hands over at 985 ps");
        check_near(edges[0].vc, lock_vc(780, 1e6 / 985), 1e-9, "band 2 slow edge vc");
        check_near(edges[0].vc, 0.381109, 1e-6, "band 2 slow edge vc by hand");
        check_equal(edges[1].band, 3, "second edge band");
        check_near(edges[1].mhz, 600, 1e-9, "band 3 runs to 600 MHz");
        check_near(edges[1].vc, 0.332343, 1e-6, "band 3 slow edge vc by hand");
    }

    // twice the delays: bands 0 to 2 in use, band 3 too slow for 600 MHz at vsearch
    std::vector<double> doubled;
    for (double base : lock_bases)
        doubled.push_back(2 * base);
    const auto slow = band_edges(lock_table(doubled), lock_window, Range{});
    check_equal(slow.size(), 3, "three bands in use at twice the delay");
    if (slow.size() == 3) {
        check_equal(slow[0].band, 0, "band 0 in use");
        check_near(slow[0].vc, lock_vc(1000, 1e6 / 1240), 1e-9, "band 0 hands over at 1240 ps");
        check_near(slow[2].mhz, 600, 1e-9, "band 2 runs to 600 MHz");
    }

    // bands numbered the other way: the handover goes by delay, not by number
    std::vector<double> reversed(lock_bases.rbegin(), lock_bases.rend());
    const auto flipped = band_edges(lock_table(reversed), lock_window, Range{});
    check_equal(flipped.size(), 2, "two bands in use, numbered the other way");
    if (flipped.size() == 2) {
        check_equal(flipped[0].band, 0, "slowest band numbered 0");
        check_near(flipped[0].mhz, 600, 1e-9, "band 0 runs to 600 MHz");
        check_equal(flipped[1].band, 1, "780 ps band numbered 1");
        check_near(flipped[1].vc, 0.381109, 1e-6, "780 ps band hands over at 985 ps");
    }

    // a lock point between rows further apart than the table's step
    auto sparse = lock_table(lock_bases);
    sparse.erase(std::remove_if(sparse.begin(), sparse.end(),
                                [](const DelayPoint& point) {
                                    return point.band == 2 && point.vc > 0.355 && point.vc < 0.395;
                                }),
                 sparse.end());
    auto gapped = lock_window;
    gapped.row_gap = 0.0105;
    check_throws([&] { band_edges(sparse, gapped, Range{}); }, "band 2 edge across a 50 mV gap");
    check(band_edges(lock_table(lock_bases), gapped, Range{}).size() == 2, "10 mV rows pass the gap");
    check_throws([&] { band_edges(lock_table(lock_bases), lock_window, Range{1200, 600}); },
                 "range upside down");
}

void test_tool_band_edges()
{
    const auto path = write_delay_table("edge_table.txt", lock_table(lock_bases));
    const auto dline = "dline '" + path + "' --vsearch 0.42 --vlow 0.12 --vhigh 0.58";
    check_tool_passes(dline, "edge_mhz_b2 = 1015.23");
    check_tool_passes(dline, "lock_vc_edge_b2 = 0.3811");
    check_tool_passes(dline, "lock_vc_edge_b3 = 0.3323");
    check_tool_passes(dline + " --floor 0.30", "lock_margin_mv = 32.3");
    check_tool_passes(dline + " --floor 0.30 --row-gap 0.0105", "lock_margin_mv = 32.3");
    check_tool_refuses(dline + " --floor 0.34", "lock_margin_mv = -7.7");
    check_tool_fails(dline + " --floor x");

    auto sparse = lock_table(lock_bases);
    sparse.erase(std::remove_if(sparse.begin(), sparse.end(),
                                [](const DelayPoint& point) { return point.vc > 0.305 && point.vc < 0.345; }),
                 sparse.end());
    const auto gapped = write_delay_table("edge_gap.txt", sparse);
    check_tool_passes("dline '" + gapped + "' --vsearch 0.42 --vlow 0.12 --vhigh 0.58", "band_at_600 = 3");
    check_tool_fails("dline '" + gapped + "' --vsearch 0.42 --vlow 0.12 --vhigh 0.58 --row-gap 0.0105");
}

// rows at 0.58 V and every 20 mV from 0.42 V down to the bottom
std::vector<DelayPoint> rows_of(const std::vector<double>& bases, double bottom)
{
    std::vector<DelayPoint> points;
    for (const auto& point : lock_table(bases))
        if ((point.vc <= 0.42 + 1e-9 && point.vc >= bottom - 1e-9 &&
             std::abs(std::remainder(point.vc - 0.42, 0.02)) < 1e-9) ||
            std::abs(point.vc - 0.58) < 1e-9)
            points.push_back(point);
    return points;
}

// search races

// race_good.txt: band 2 ties with the period at (900 - 40 / 833.334 * 833.333) / (1 - 40 / 833.334)
// = 903.36 ps, band 3 at 1278.63 ps, band 1 at 700 ps (held below its first row). Against the
// running bands of lock_table (500, 620, 780, 985 ps), the race picks band 1 at 1200 MHz where the
// running line gives band 2, and band 2 at 900 MHz where it gives band 3.
const double tie_two = (900 - 40 / 833.334 * 833.333) / (1 - 40 / 833.334);
const double tie_three = (1300 + 40 / 833.334 * 833.333) / (1 + 40 / 833.334);

void test_race_table()
{
    const auto races = read_race_table(case_file("race_good.txt"));
    check_equal(races.size(), 6, "six races");
    check_near(race_flight(races, 2, 833.333), 900, 1e-9, "band 2 at its first row");
    check_near(race_flight(races, 2, 1250), 920, 1e-3, "band 2 halfway");
    check_near(race_flight(races, 2, 500), 900, 1e-9, "band 2 held under its rows");
    check_near(race_flight(races, 2, 3000), 940, 1e-9, "band 2 held over its rows");
    check_near(race_flight(races, 3, 1250), 1280, 1e-3, "band 3 halfway, falling");
    check_near(race_crossing(races, 2), tie_two, 1e-9, "band 2 tie");
    check_near(race_crossing(races, 2), 903.36, 5e-3, "band 2 tie by hand");
    check_near(race_crossing(races, 3), 1278.63, 5e-3, "band 3 tie by hand");
    check_near(race_crossing(races, 1), 700, 1e-9, "band 1 tie held at its first row");

    // rows in either order give the same flights
    const auto swapped = read_race_table(case_file("race_slow_two.txt"));
    check_near(race_flight(swapped, 2, 1000), 1100, 1e-9, "band 2 rows given slow first");
    check_near(race_crossing(swapped, 2), 1100, 1e-9, "flat band 2 ties at its flight");

    check_equal(race_band(races, 1e6 / 1200), 1, "1200 MHz: band 2 slow, band 1 fast");
    check_equal(race_band(races, 1e6 / 1110), 1, "900.9 ps, just under band 2's tie");
    check_equal(race_band(races, 1e6 / 1100), 2, "909.1 ps, just over band 2's tie");
    check_equal(race_band(races, 1e6 / 900), 2, "900 MHz: band 3 slow");
    check_equal(race_band(races, 1e6 / 750), 3, "750 MHz: band 3 fast");
    check_equal(race_band(races, 1e6 / 600), 3, "600 MHz");
    check_equal(race_band(races, 650), 0, "650 ps, under band 1's 700 ps race");
    check_throws([&] { race_band(races, 0); }, "zero period");

    const auto slow = race_slow_periods(races, Range{});
    check(std::isnan(slow[0]), "band 0 unused from 600 to 1200 MHz");
    check_near(slow[1], tie_two, 1e-6, "band 1 hands over at band 2's tie");
    check_near(slow[2], tie_three, 1e-6, "band 2 hands over at band 3's tie");
    check_near(slow[3], 1e6 / 600, 1e-6, "band 3 runs to 600 MHz");

    // a title line before the header, as race_flights writes it
    const auto titled = read_race_table(case_file("race_titled.txt"));
    check_equal(titled.size(), 6, "six races under a title");
    check_near(race_crossing(titled, 2), tie_two, 1e-9, "band 2 tie under a title");

    const char* broken[] = {"race_missing_band.txt", "race_cut_mid_row.txt", "race_garbled.txt",
                            "race_band_zero.txt",    "race_bad_header.txt",  "race_same_period.txt",
                            "race_steep.txt",        "race_three_rows.txt",  "race_title_only.txt",
                            "race_title_inside.txt", "dline_good.txt",       "absent.txt"};
    for (const char* name : broken)
        check_throws([&] { read_race_table(case_file(name)); }, name);
}

void test_race_lock_points()
{
    const auto races = read_race_table(case_file("race_good.txt"));
    const auto table = lock_table(lock_bases);
    const auto locks = race_lock_points(table, races, lock_window, {1200, 900, 750, 600});
    const auto running = lock_points(table, lock_window, {1200, 900, 750, 600});
    const int bands[] = {1, 2, 3, 3};
    const int running_bands[] = {2, 3, 3, 3};
    const double mhz[] = {1200, 900, 750, 600};
    check_equal(locks.size(), 4, "four lock points");
    for (size_t i = 0; i < locks.size() && i < 4; ++i) {
        const auto label = std::to_string(static_cast<int>(mhz[i])) + " MHz";
        check_equal(locks[i].band, bands[i], label + " race band");
        check_equal(running[i].band, running_bands[i], label + " running band");
        check_near(locks[i].vc, lock_vc(lock_bases[bands[i]], mhz[i]), 1e-9, label + " lock vc");
    }
    check_near(locks.at(0).vc, 0.370714, 1e-6, "1200 MHz in band 1 by hand");
    check_near(locks.at(0).start_error_ps, 1e6 / 1200 - 620, 1e-9, "start error from the running band");

    const auto edges = race_band_edges(table, races, lock_window, Range{});
    check_equal(edges.size(), 3, "bands 1 to 3 in use");
    if (edges.size() == 3) {
        check_equal(edges[0].band, 1, "first edge in band 1");
        check_near(edges[0].vc, lock_vc(620, 1e6 / tie_two), 1e-9, "band 1 slow edge");
        check_near(edges[1].vc, lock_vc(780, 1e6 / tie_three), 1e-9, "band 2 slow edge");
        check_near(edges[2].mhz, 600, 1e-9, "band 3 to 600 MHz");
    }

    // a band that the race picks must reach the period within its rows
    auto short_band = table;
    short_band.erase(std::remove_if(short_band.begin(), short_band.end(),
                                    [](const DelayPoint& point) { return point.band == 1 && point.vc < 0.37; }),
                     short_band.end());
    check_throws([&] { race_band_edges(short_band, races, lock_window, Range{}); },
                 "band 1 cut above its slow edge");
    check(!lock_points(short_band, lock_window, {1200}).empty(), "the running pick needs no band 1");
}

void test_race_plan()
{
    TablePlan plan;
    plan.vsearch = 0.42;
    plan.step = 0.02;
    plan.vfloor = 0.12;
    const auto races = read_race_table(case_file("race_good.txt"));
    const auto first = race_plan_rows(rows_of(lock_bases, 0.40), races, plan);
    check_equal(first.size(), 3, "bands 1 to 3 one step down");
    for (size_t i = 0; i < first.size(); ++i) {
        check_equal(first[i].band, static_cast<long>(i) + 1, "band of request " + std::to_string(i));
        check_near(first[i].vc, 0.38, 1e-9, "request " + std::to_string(i) + " one step down");
    }
    // band 1 must pass 1.05 x 903.36 ps: 620 exp(6 x 0.06) = 888.7 ps at 0.36 V, 1001.4 at 0.34 V
    const auto later = race_plan_rows(rows_of(lock_bases, 0.36), races, plan);
    check(std::any_of(later.begin(), later.end(), [](const RowRequest& request) {
              return request.band == 1 && std::abs(request.vc - 0.34) < 1e-9;
          }), "band 1 still short at 0.36 V");
    const auto done = race_plan_rows(rows_of(lock_bases, 0.34), races, plan);
    check(std::none_of(done.begin(), done.end(), [](const RowRequest& request) { return request.band == 1; }),
          "band 1 covered at 0.34 V");
    plan.vfloor = 0.39;
    check_throws([&] { race_plan_rows(rows_of(lock_bases, 0.40), races, plan); }, "floor above the next row");
}

// With race_good.txt the races keep band 1 up to band 2's tie (903.36 ps), band 2 up to band 3's
// (1278.63 ps) and band 3 to 600 MHz, so the margins there are 620 - 451.68, 780 - 639.31 and
// 985 - 833.33 ps, least in band 2.
void test_half_period_margin()
{
    const auto races = read_race_table(case_file("race_good.txt"));
    const auto least = half_period_margin(lock_table(lock_bases), races, lock_window, Range{});
    check_equal(least.band, 2, "least in band 2");
    check_near(least.margin_ps, 780 - tie_three / 2, 1e-9, "band 2 margin");
    check_near(least.margin_ps, 140.687, 1e-3, "band 2 margin by hand");
    check_near(least.share_pct, 100 * (780 / tie_three - 0.5), 1e-9, "band 2 share of T");
    check_near(least.share_pct, 11.003, 1e-3, "band 2 share by hand");
    check_near(least.mhz, 1e6 / tie_three, 1e-9, "at band 3's tie");

    // the least in band 1, the first that the races keep, at 480 ps and 28.32 ps over half its slowest period
    const auto first = half_period_margin(lock_table({500, 480, 780, 985}), races, lock_window, Range{});
    check_equal(first.band, 1, "least in band 1");
    check_near(first.margin_ps, 480 - tie_two / 2, 1e-9, "band 1 margin");
    check_near(first.mhz, 1e6 / tie_two, 1e-9, "at band 2's tie");

    // the least in band 3, the last, at 870 ps against 833.33 ps at 600 MHz
    const auto last = half_period_margin(lock_table({500, 620, 780, 870}), races, lock_window, Range{});
    check_equal(last.band, 3, "least in band 3");
    check_near(last.margin_ps, 870 - 1e6 / 1200, 1e-9, "band 3 margin at 600 MHz");
    check_near(last.share_pct, 2.2, 1e-9, "band 3 share of T at 600 MHz");
    check_near(last.mhz, 600, 1e-9, "at 600 MHz");

    // band 2's flat 1100 ps race keeps band 1 up to 1100 ps, so its margin is 620 - 550 ps
    const auto flat = half_period_margin(lock_table(lock_bases), read_race_table(case_file("race_slow_two.txt")),
                                         lock_window, Range{});
    check_equal(flat.band, 1, "least in band 1 under a flat band 2 race");
    check_near(flat.margin_ps, 70, 1e-9, "band 1 margin under a flat band 2 race");

    auto missing = lock_table(lock_bases);
    missing.erase(std::remove_if(missing.begin(), missing.end(),
                                 [](const DelayPoint& point) { return point.band == 2; }),
                  missing.end());
    check_throws([&] { half_period_margin(missing, races, lock_window, Range{}); }, "band 2 missing");
    auto above = lock_window;
    above.vsearch = 0.70;
    check_throws([&] { half_period_margin(lock_table(lock_bases), races, above, Range{}); },
                 "vsearch above the table");
}

void test_tool_races()
{
    const auto path = write_delay_table("race_lock_table.txt", lock_table(lock_bases));
    const auto dline = "dline '" + path + "' --vsearch 0.42 --vlow 0.12 --vhigh 0.58 --races '";
    const auto good = dline + case_file("race_good.txt") + "'";
    for (const char* line :
         {"band_at_1200 = 1", "running_band_at_1200 = 2", "lock_vc_at_1200 = 0.3707", "band_at_900 = 2",
          "running_band_at_900 = 3", "band_at_600 = 3", "race_tie_mhz_b2 = 1106.98",
          "race_tie_mhz_b3 = 782.09", "race_tie_mhz_b1 = 1428.57", "edge_mhz_b1 = 1106.98",
          "lock_vc_edge_b1 = 0.3573", "edge_mhz_b2 = 782.09", "lock_vc_edge_b2 = 0.3376",
          "edge_mhz_b3 = 600.00"})
        check_tool_passes(good, line);

    // the least margin, with the lowest lock point last (band 3 at 600 MHz) and first (band 1)
    check_tool_passes(good + " --floor 0.30", "lock_margin_mv = 32.3");
    check_tool_passes(good + " --floor 0.30", "lock_margin_band = 3");
    check_tool_passes(good + " --floor 0.30 --frequencies 600,1200", "lock_margin_mv = 32.3");
    const auto slow_two = dline + case_file("race_slow_two.txt") + "' --floor 0.30";
    check_tool_passes(slow_two, "lock_margin_mv = 24.4");
    check_tool_passes(slow_two, "lock_margin_band = 1");
    check_tool_passes(slow_two, "lock_margin_mhz = 909.09");
    check_tool_passes(slow_two + " --frequencies 1200,600", "lock_margin_mv = 24.4");
    check_tool_refuses(good + " --floor 0.34", "lock_margin_mv = -7.7");
    check_tool_refuses(slow_two + " --floor 0.33", "lock_margin_mv = -5.6");

    for (const char* line : {"half_period_margin_ps = 140.69", "half_period_margin_pct = 11.00",
                             "half_period_margin_mhz = 782.09", "half_period_margin_band = 2"})
        check_tool_passes(good, line);
    check_tool_passes(slow_two, "half_period_margin_ps = 70.00");
    check_tool_passes(slow_two, "half_period_margin_band = 1");
    check_tool_refuses(good + " --floor 0.34", "half_period_margin_ps = 140.69");
    check_tool_passes(dline + case_file("race_titled.txt") + "'", "half_period_margin_ps = 140.69");

    for (const char* name : {"race_missing_band.txt", "race_cut_mid_row.txt", "race_garbled.txt",
                             "race_band_zero.txt", "race_bad_header.txt", "race_steep.txt",
                             "race_title_only.txt", "absent.txt"})
        check_tool_fails(dline + case_file(name) + "'");

    const auto band = [](const std::string& mhz) {
        return "race-band '" + case_file("race_good.txt") + "' --mhz " + mhz;
    };
    check_tool_passes(band("1200"), "race_band = 1");
    check_tool_passes(band("1100"), "race_band = 2");
    check_tool_passes(band("1110"), "race_band = 1");
    check_tool_passes(band("600"), "race_band = 3");
    check_tool_passes(band("1200"), "race_flight_b2_ps = 900.000");
    check_tool_fails(band("0"));
    check_tool_fails(band("x"));
    check_tool_fails("race-band '" + case_file("race_missing_band.txt") + "' --mhz 900");
    check_tool_fails("race-band '" + case_file("race_cut_mid_row.txt") + "' --mhz 900");

    const auto plan = write_delay_table("race_plan_table.txt", rows_of(lock_bases, 0.40));
    check_tool_prints("race-plan '" + plan + "' --races '" + case_file("race_good.txt") +
                          "' --vsearch 0.42 --step 0.02 --vfloor 0.12",
                      "1 0.3800\n2 0.3800\n3 0.3800\n");
    check_tool_fails("race-plan '" + plan + "' --races '" + case_file("race_garbled.txt") +
                     "' --vsearch 0.42 --step 0.02 --vfloor 0.12");
}

void test_table_plan()
{
    TablePlan plan;
    plan.vsearch = 0.42;
    plan.vhigh = 0.58;
    plan.step = 0.02;
    plan.vfloor = 0.12;
    plan.margin = 0.05;

    const auto first = plan_rows({}, plan);
    check_equal(first.size(), 8, "vsearch and vhigh in four bands");
    for (const auto& request : first)
        check(std::abs(request.vc - 0.42) < 1e-9 || std::abs(request.vc - 0.58) < 1e-9,
              "first rows at 0.42 or 0.58 V");

    auto points = rows_of(lock_bases, 0.42);
    auto next = plan_rows(points, plan);
    check_equal(next.size(), 2, "bands 2 and 3 go on down");
    for (const auto& request : next) {
        check(request.band == 2 || request.band == 3, "a band in use");
        check_near(request.vc, 0.40, 1e-9, "a step under vsearch");
    }

    // band 2 needs 1.05 * 985 ps, passed at 0.36 V, and band 3 1750 ps, passed at 0.32 V
    points = rows_of(lock_bases, 0.38);
    check_equal(plan_rows(points, plan).size(), 2, "band 2 short of 1034 ps at 0.38 V");
    points = rows_of(lock_bases, 0.36);
    next = plan_rows(points, plan);
    check_equal(next.size(), 1, "band 2 done at 0.36 V");
    if (next.size() == 1) {
        check_equal(next[0].band, 3, "band 3 goes on");
        check_near(next[0].vc, 0.34, 1e-9, "band 3 at 0.34 V next");
    }
    std::reverse(points.begin(), points.end());
    check_equal(plan_rows(points, plan).size(), 1, "rows in the other order");
    check(plan_rows(rows_of(lock_bases, 0.32), plan).empty(), "done at 0.32 V");

    // twice the delays: bands 0, 1 and 2 in use
    std::vector<double> doubled;
    for (double base : lock_bases)
        doubled.push_back(2 * base);
    next = plan_rows(rows_of(doubled, 0.42), plan);
    check_equal(next.size(), 3, "three bands in use at twice the delay");
    if (!next.empty())
        check_equal(next[0].band, 0, "band 0 in use at twice the delay");

    auto high_floor = plan;
    high_floor.vfloor = 0.35;
    check_throws([&] { plan_rows(rows_of(lock_bases, 0.36), high_floor); },
                 "band 3 short of its target above vfloor");
    auto missing = rows_of(lock_bases, 0.42);
    missing.erase(missing.begin());
    check_equal(plan_rows(missing, plan).size(), 1, "a missing row at vsearch asked for again");
    auto flat = rows_of(lock_bases, 0.42);
    flat.push_back({3, 0.40, 970});
    check_throws([&] { plan_rows(flat, plan); }, "delay that rises as vc falls");
}

void test_tool_table_plan()
{
    const std::string plan = " --vsearch 0.42 --vhigh 0.58 --step 0.02 --vfloor 0.12";
    check_tool_passes("table-plan '" + write_delay_table("plan_top.txt", rows_of(lock_bases, 0.42)) +
                          "'" + plan,
                      "3 0.4000");
    check_tool_passes("table-plan '" + write_delay_table("plan_empty.txt", {}) + "'" + plan, "0 0.5800");
    check_tool_fails("table-plan '" + write_delay_table("plan_short.txt", rows_of(lock_bases, 0.36)) +
                     "' --vsearch 0.42 --vhigh 0.58 --step 0.02 --vfloor 0.35");
    check_tool_fails("table-plan '" + case_file("dline_cut_mid_row.txt") + "'" + plan);
    check_tool_fails("table-plan '" + case_file("absent.txt") + "'" + plan);
    check_tool_fails("table-plan '" + case_file("dline_good.txt") + "' --vsearch 0.42 --vhigh 0.58 --step 0 --vfloor 0.12");
    check_tool_fails("table-plan '" + case_file("dline_good.txt") + "' --vsearch 0.42 --vhigh 0.42 --step 0.02 --vfloor 0.12");
}

void test_agreement()
{
    std::vector<Agreement> rows = {{0, 0.12, 1717, 1700}, {0, 0.53, 446.4, 450}, {0, 0.58, 401, 400}};
    check_near(rows[0].error_pct(), 1.0, 1e-9, "1717 against 1700 ps");
    check_near(rows[1].error_pct(), -0.8, 1e-9, "446.4 against 450 ps");
    check_near(worst_agreement(rows).error_pct(), 1.0, 1e-9, "worst of three");
    std::reverse(rows.begin(), rows.end());
    check_near(worst_agreement(rows).error_pct(), 1.0, 1e-9, "worst of three, other order");
    rows[2].short_ps = 1683;
    check_near(worst_agreement(rows).error_pct(), -1.0, 1e-9, "worst below the whole line");
    check_near(Agreement{0, 0.3, 800, 400}.error_pct(), 100, 1e-9, "twice the whole line");
    check_throws([] { worst_agreement({}); }, "no rows");

    const auto good = read_agreement(case_file("dline_agree_good.txt"));
    check_equal(good.size(), 3, "three rows read");
    check_near(worst_agreement(good).error_pct(), -0.5, 1e-9, "worst row of the case");
    for (const char* name : {"dline_agree_cut.txt", "dline_agree_garbled.txt", "dline_agree_header.txt",
                             "dline_agree_zero.txt", "absent.txt"})
        check_throws([&] { read_agreement(case_file(name)); }, name);
}

void test_tool_agreement()
{
    const auto agree = [](const std::string& name, const std::string& within) {
        return "agree '" + case_file(name) + "' --within " + within;
    };
    check_tool_passes(agree("dline_agree_good.txt", "1"), "agree_worst_pct = -0.500");
    check_tool_passes(agree("dline_agree_good.txt", "1"), "agree_worst_vc = 0.5319");
    check_tool_refuses(agree("dline_agree_good.txt", "0.4"), "agree_worst_pct = -0.500");
    check_tool_refuses(agree("dline_agree_double.txt", "1"), "agree_worst_pct = 100.000");
    for (const char* name : {"dline_agree_cut.txt", "dline_agree_garbled.txt", "dline_agree_header.txt",
                             "dline_agree_zero.txt", "absent.txt"})
        check_tool_fails(agree(name, "1"));
    check_tool_fails("agree '" + case_file("dline_agree_good.txt") + "'");
}

// hysteresis 40 mV about 0.35 V. Device a moves the centre by 10 mV for -10 mV, device b by
// -2.5 mV for 5 mV, which is -5 mV for one sigma, so sigma is the root of 125 mV^2.
void test_comparator_floor()
{
    std::vector<TripRow> rows = {{"nominal", 0, 0.33, 0.37}, {"a", -0.01, 0.34, 0.38}, {"b", 0.005, 0.3275, 0.3675}};
    const auto result = comparator_floor(rows, 0.35, 0.01);
    check_near(result.hysteresis, 0.04, 1e-12, "hysteresis");
    check_near(result.low, 0.33, 1e-12, "lower trip");
    check_near(result.high, 0.37, 1e-12, "upper trip");
    check_near(result.sigma, std::sqrt(125e-6), 1e-12, "offset sigma");
    check_near(result.floor, 0.35 + 0.02 + 3 * std::sqrt(125e-6), 1e-12, "floor");

    std::swap(rows[1], rows[2]);
    check_near(comparator_floor(rows, 0.35, 0.01).sigma, std::sqrt(125e-6), 1e-12, "devices in the other order");
    check_near(comparator_floor(rows, 0.35, 0.02).sigma, 2 * std::sqrt(125e-6), 1e-12, "twice the sigma");

    check_throws([&] { comparator_floor({rows[1], rows[0], rows[2]}, 0.35, 0.01); }, "nominal not first");
    check_throws([&] { comparator_floor({rows[0]}, 0.35, 0.01); }, "no device");
    check_throws([&] { comparator_floor({rows[0], rows[1], rows[1]}, 0.35, 0.01); }, "device twice");
    check_throws([&] { comparator_floor({rows[0], {"c", 0, 0.33, 0.37}}, 0.35, 0.01); }, "no shift");
    check_throws([&] { comparator_floor(rows, 0.35, 0); }, "zero sigma");
    check_throws([&] { comparator_floor({rows[0], {"c", -0.01, 0, 0.37}}, 0.35, 0.01); },
                 "a lower trip at 0 V from a broken run");

    check_equal(read_trips(case_file("dline_trips_good.txt")).size(), 3, "three rows read");
    for (const char* name : {"dline_trips_cut.txt", "dline_trips_garbled.txt", "dline_trips_crossed.txt",
                             "absent.txt"})
        check_throws([&] { read_trips(case_file(name)); }, name);
}

void test_tool_comparator()
{
    const auto comparator = [](const std::string& name) {
        return "comparator '" + case_file(name) + "' --vref 0.35 --sigma 0.01";
    };
    check_tool_passes(comparator("dline_trips_good.txt"), "cmp_hysteresis_mv = 40.00");
    check_tool_passes(comparator("dline_trips_good.txt"), "cmp_offset_sigma_mv = 11.18");
    check_tool_passes(comparator("dline_trips_good.txt"), "lock_floor_v = 0.4035");
    for (const char* name : {"dline_trips_cut.txt", "dline_trips_garbled.txt", "dline_trips_crossed.txt",
                             "dline_trips_no_nominal.txt", "dline_trips_broken_run.txt", "absent.txt"})
        check_tool_fails(comparator(name));
    check_tool_fails("comparator '" + case_file("dline_trips_good.txt") + "' --vref 0.35");
}

// worse of two figure sets

FigureSet figure_set(const std::string& source, const std::vector<std::string>& lines)
{
    FigureSet set;
    set.source = source;
    for (const auto& line : lines) {
        const auto fields = split_fields(line);
        Figure figure{fields.at(0), fields.at(2), 0};
        if (!parse_number(figure.text, figure.value))
            throw std::logic_error("bad figure in a test: " + line);
        set.figures.push_back(figure);
    }
    return set;
}

std::string worse_text(const FigureSet& first, const FigureSet& second, const std::string& rules)
{
    const auto worse = worse_figures(first, second, parse_rules(rules));
    return worse.size() == 1 ? worse.front().text : "(" + std::to_string(worse.size()) + " figures)";
}

// each pair is picked in both orders, so every rule sees the worse value first and second
void check_worse(const std::string& rule, const std::string& a, const std::string& b,
                 const std::string& expected)
{
    const auto first = figure_set("a", {"x = " + a});
    const auto second = figure_set("b", {"x = " + b});
    const auto label = rule + " of " + a + " and " + b;
    check(worse_text(first, second, "x:" + rule) == expected, label + " gives " + expected);
    check(worse_text(second, first, "x:" + rule) == expected, label + " in the other order");
}

void test_worse_rules()
{
    check_worse("larger", "21", "9", "21");
    check_worse("larger", "-3.25", "2.515", "2.515");
    check_worse("smaller", "612.3412", "55.18", "55.18");
    check_worse("smaller", "-3.25", "2.515", "-3.25");
    check_worse("magnitude", "-3.25", "2.515", "-3.25");
    check_worse("magnitude", "-1.5", "2.515", "2.515");
    check_worse("magnitude", "0.4", "-0.0001", "0.4");

    // ties keep the first set's text
    const auto whole = figure_set("a", {"x = 9"});
    const auto written = figure_set("b", {"x = 9.0"});
    check(worse_text(whole, written, "x:larger") == "9", "tie keeps the first");
    check(worse_text(written, whole, "x:smaller") == "9.0", "tie keeps the first, other order");
    check(worse_text(figure_set("a", {"x = -2"}), figure_set("b", {"x = 2"}), "x:magnitude") == "-2",
          "equal magnitudes keep the first");
}

void test_worse_order_and_names()
{
    const auto first = figure_set("a", {"power_mw = 0.4", "settle_cycles = 21"});
    const auto second = figure_set("b", {"settle_cycles = 9", "power_mw = 0.66"});
    const auto worse = worse_figures(first, second,
                                     parse_rules("settle_cycles:larger,power_mw:larger"));
    check_equal(worse.size(), 2, "one figure a rule");
    if (worse.size() == 2) {
        check(worse[0].name == "settle_cycles" && worse[0].text == "21", "rules' order, first");
        check(worse[1].name == "power_mw" && worse[1].text == "0.66", "rules' order, second");
    }

    const auto rules = parse_rules("x:larger,y:smaller,z:magnitude");
    check_equal(rules.size(), 3, "three rules");
    if (rules.size() == 3)
        check(rules[0].worse == Worse::larger && rules[1].worse == Worse::smaller &&
                  rules[2].worse == Worse::magnitude && rules[2].name == "z",
              "rule kinds and names");

    const char* bad_rules[] = {
        "",          "x",           "x:",          "x:bigger",          ":larger",
        "1x:larger", "x:larger,",   ",x:larger",   "x:larger,,y:larger", "x:larger,x:smaller",
        "x y:larger", "x:larger:smaller",
    };
    for (const char* list : bad_rules)
        check_throws([&] { parse_rules(list); }, std::string("rules '") + list + "'");

    const auto both = figure_set("a", {"x = 1", "y = 2"});
    const auto only_x = figure_set("b", {"x = 3"});
    check_throws([&] { worse_figures(both, only_x, parse_rules("x:larger,y:larger")); },
                 "figure missing from the second set");
    check_throws([&] { worse_figures(only_x, both, parse_rules("x:larger,y:larger")); },
                 "figure missing from the first set");
    check_throws([&] { worse_figures(both, only_x, parse_rules("x:larger")); },
                 "figure of the first set without a rule");
    check_throws([&] { worse_figures(only_x, both, parse_rules("x:larger")); },
                 "figure of the second set without a rule");
    check_throws([&] { worse_figures(only_x, only_x, parse_rules("x:larger,w:larger")); },
                 "rule for a figure in neither set");
}

const std::string loop_rules =
    "settle_cycles:larger,start_error_ps:smaller,static_phase_ps:magnitude,ripple_pp_ps:larger,"
    "power_mw:larger";

const char* broken_figures[] = {
    "worse_missing.txt",    "worse_duplicate.txt",   "worse_garbled.txt",
    "worse_no_equals.txt",  "worse_nan.txt",         "worse_blank_line.txt",
    "worse_extra.txt",      "worse_cut_mid_row.txt", "worse_cut_value.txt",
    "worse_empty.txt",      "absent.txt",            "wave_good.txt",
};

void test_worse_from_files()
{
    const auto low = read_figures(case_file("worse_600.txt"));
    check_equal(low.figures.size(), 5, "worse_600.txt figures");
    for (const char* name : broken_figures) {
        if (std::string(name) == "worse_missing.txt" || std::string(name) == "worse_extra.txt")
            continue;
        check_throws([&] { read_figures(case_file(name)); }, name);
    }
    const auto missing = read_figures(case_file("worse_missing.txt"));
    check_throws([&] { worse_figures(low, missing, parse_rules(loop_rules)); }, "worse_missing.txt");
    const auto extra = read_figures(case_file("worse_extra.txt"));
    check_throws([&] { worse_figures(extra, low, parse_rules(loop_rules)); }, "worse_extra.txt");
}

void test_tool_worse()
{
    const auto worse = [](const std::string& first, const std::string& second,
                          const std::string& rules = loop_rules) {
        return "worse '" + case_file(first) + "' --and '" + case_file(second) + "' --rules " + rules;
    };
    const std::string expected = "settle_cycles = 21\nstart_error_ps = 55.1800\n"
                                 "static_phase_ps = -3.2500\nripple_pp_ps = 0.2450\n"
                                 "power_mw = 0.6600\n";
    check_tool_prints(worse("worse_600.txt", "worse_1200.txt"), expected);
    check_tool_prints(worse("worse_1200.txt", "worse_600.txt"), expected);
    check_tool_prints(worse("worse_600.txt", "worse_1200.txt", "power_mw:smaller,settle_cycles:smaller,"
                            "start_error_ps:larger,static_phase_ps:larger,ripple_pp_ps:smaller"),
                      "power_mw = 0.4021\nsettle_cycles = 9\nstart_error_ps = 612.3412\n"
                      "static_phase_ps = 2.5150\nripple_pp_ps = 0.0010\n");

    for (const char* name : broken_figures) {
        check_tool_fails(worse("worse_600.txt", name));
        check_tool_fails(worse(name, "worse_1200.txt"));
    }
    const auto good = "worse '" + case_file("worse_600.txt") + "'";
    check_tool_fails(good + " --rules " + loop_rules);
    check_tool_fails(good + " --and '" + case_file("worse_1200.txt") + "'");
    check_tool_fails(worse("worse_600.txt", "worse_1200.txt", "settle_cycles:larger"));
    check_tool_fails(worse("worse_600.txt", "worse_1200.txt", loop_rules + ",band:larger"));
    check_tool_fails(worse("worse_600.txt", "worse_1200.txt", loop_rules + ",power_mw:larger"));
    check_tool_fails(worse("worse_600.txt", "worse_1200.txt",
                           "settle_cycles:most,start_error_ps:smaller,static_phase_ps:magnitude,"
                           "ripple_pp_ps:larger,power_mw:larger"));
    check_tool_fails(worse("worse_600.txt", "worse_1200.txt") + " --window 16");
}


// retime window edges

const double narrow_early = -30.2 * ps;
const double narrow_late = 20.9 * ps;
const double wide_early = -61.1 * ps;
const double wide_late = 72.4 * ps;

// a test at the offset given against the windows above, flags a few mV off the rails
WindowTest window_test(double offset)
{
    const bool in = offset >= narrow_early && offset <= narrow_late;
    const bool out = offset < wide_early || offset > wide_late;
    return {offset, in ? vdd - 0.004 : 0.003, out ? vdd - 0.002 : 0.005};
}

// the tests a search would make: on ph0, far out, a race, then 2.8 ps brackets around every edge
std::vector<WindowTest> window_search()
{
    std::vector<WindowTest> tests;
    for (double offset_ps : {0.0, 217.0, -33.1, -31.0, 18.6, -62.5, 74.0, -28.2, 21.4, -59.7, 71.2})
        tests.push_back(window_test(offset_ps * ps));
    return tests;
}

void check_window(const WindowEdges& edges, const std::string& label)
{
    check_near(edges.narrow_early, -29.6 * ps, 0.001 * ps, label + ": narrow early");
    check_near(edges.narrow_late, 20.0 * ps, 0.001 * ps, label + ": narrow late");
    check_near(edges.wide_early, -61.1 * ps, 0.001 * ps, label + ": wide early");
    check_near(edges.wide_late, 72.6 * ps, 0.001 * ps, label + ": wide late");
    check_near(edges.widest_bracket, 2.8 * ps, 0.001 * ps, label + ": widest bracket");
}

void test_window_known_answer()
{
    const auto tests = window_search();
    const auto edges = window_edges(tests, vdd);
    check_window(edges, "search order");
    check(std::fabs(edges.narrow_early - narrow_early) <= 1.5 * ps, "narrow early within half a bracket");
    check(std::fabs(edges.wide_late - wide_late) <= 1.5 * ps, "wide late within half a bracket");

    auto reversed = tests;
    std::reverse(reversed.begin(), reversed.end());
    check_window(window_edges(reversed, vdd), "reversed order");
    auto sorted = tests;
    std::sort(sorted.begin(), sorted.end(),
              [](const WindowTest& a, const WindowTest& b) { return a.offset < b.offset; });
    check_window(window_edges(sorted, vdd), "sorted order");

    // the same tests mirrored about ph0 swap the early and late edges and their signs
    auto mirrored = tests;
    for (auto& test : mirrored)
        test.offset = test.offset == 0 ? 0 : -test.offset;
    const auto flipped = window_edges(mirrored, vdd);
    check_near(flipped.narrow_early, -20.0 * ps, 0.001 * ps, "mirrored narrow early");
    check_near(flipped.narrow_late, 29.6 * ps, 0.001 * ps, "mirrored narrow late");
    check_near(flipped.wide_early, -72.6 * ps, 0.001 * ps, "mirrored wide early");
    check_near(flipped.wide_late, 61.1 * ps, 0.001 * ps, "mirrored wide late");
}

void test_window_nearest_tests()
{
    // a tighter test on either side of an edge sets the bracket, wherever it comes in the list
    auto tests = window_search();
    tests.insert(tests.begin(), window_test(-29.0 * ps));
    tests.push_back(window_test(-30.5 * ps));
    const auto edges = window_edges(tests, vdd);
    check_near(edges.narrow_early, -29.75 * ps, 0.001 * ps, "narrow early from the tightest pair");
    check_near(edges.widest_bracket, 2.8 * ps, 0.001 * ps, "widest bracket elsewhere");

    // brackets of exactly 3 ps pass
    tests = window_search();
    tests[7] = window_test(-28.0 * ps);
    check_near(window_edges(tests, vdd).widest_bracket, 3.0 * ps, 0.001 * ps, "bracket of 3 ps");
}

void test_window_failures()
{
    const auto base = window_search();

    // a bracket wider than 3 ps, with either of its tests dropped
    for (size_t drop : {3, 5, 7, 8, 9, 10}) {
        auto tests = base;
        tests.erase(tests.begin() + drop);
        check_throws([&] { window_edges(tests, vdd); }, "bracket without test " + std::to_string(drop));
    }
    auto wider = base;
    wider[7] = window_test(-27.9 * ps);
    check_throws([&] { window_edges(wider, vdd); }, "bracket of 3.1 ps");

    // no test outside an edge
    auto inside_only = base;
    inside_only.erase(inside_only.begin() + 1);
    inside_only.erase(inside_only.begin() + 5);
    check_throws([&] { window_edges(inside_only, vdd); }, "no test outside the late edges");

    // flags swapped between the windows, or an inside test beyond an outside one
    auto swapped = base;
    for (auto& test : swapped)
        std::swap(test.win_in, test.win_out);
    check_throws([&] { window_edges(swapped, vdd); }, "win_in and win_out swapped");
    auto crossed = base;
    crossed.push_back({-40.0 * ps, vdd, 0});
    check_throws([&] { window_edges(crossed, vdd); }, "inside test beyond an outside one");

    // a flag read halfway, and a narrow window outside the wide one
    auto unsettled = base;
    unsettled[4].win_in = 0.5 * vdd;
    check_throws([&] { window_edges(unsettled, vdd); }, "flag not settled");
    std::vector<WindowTest> outside_wide;
    for (double offset_ps : {0.0, 217.0, -31.0, -28.2, 18.6, 21.4, -27.0, -25.0, 15.0, 17.0})
        outside_wide.push_back({offset_ps * ps, 0, 0});
    for (size_t i = 0; i < outside_wide.size(); ++i) {
        const double x = outside_wide[i].offset;
        outside_wide[i].win_in = (x >= narrow_early && x <= narrow_late) ? vdd : 0;
        outside_wide[i].win_out = (x < -26 * ps || x > 16 * ps) ? vdd : 0;
    }
    check_throws([&] { window_edges(outside_wide, vdd); }, "narrow window outside the wide one");
    check_throws([&] { window_edges({}, vdd); }, "no tests");
    check_throws([&] { window_edges(base, 0); }, "no supply");
}

void test_tool_retime_window()
{
    const auto tool = [](const std::string& name) {
        return "retime-window '" + case_file(name) + "' --vdd 0.7";
    };
    check_tool_prints(tool("retime_window_good.txt"),
                      "narrow_early_ps = -29.60\nnarrow_late_ps = 20.00\nwide_early_ps = -61.10\n"
                      "wide_late_ps = 72.60\nwindow_bracket_ps = 2.80\n");
    for (const char* name : {"retime_window_cut.txt", "retime_window_garbled.txt",
                             "retime_window_no_header.txt", "retime_window_short_row.txt",
                             "retime_window_truncated.txt", "retime_window_empty.txt",
                             "retime_window_missing.txt"})
        check_tool_fails(tool(name));
    check_tool_fails("retime-window '" + case_file("retime_window_good.txt") + "'");
    check_tool_fails("retime-window '" + case_file("retime_window_good.txt") + "' --vdd x");
}

// retime sign sampler

// a race of the flip point's search, delay in ps from the period, signs as read a few mV off the rails
SignTest sign_test(int slot, double offset_ps, int before, int after)
{
    return {slot, period + offset_ps * ps, before ? vdd - 0.003 : 0.002, after ? vdd - 0.001 : 0.004};
}

// The fixed races at 1.6T, 0.9T, 1.2T and 0.4T, then a search whose flip points lie at +1.2 ps after
// a sign of 0 (bracket 0.8 ps) and -0.75 ps after a sign of 1 (bracket 0.9 ps).
std::vector<SignTest> sign_search()
{
    return {sign_test(3, 0.6 * period / ps, 1, 0), sign_test(6, -0.1 * period / ps, 0, 1),
            sign_test(8, 0.2 * period / ps, 1, 0), sign_test(10, -0.6 * period / ps, 0, 1),
            sign_test(22, -1.2, 1, 1), sign_test(24, -0.3, 1, 0), sign_test(26, 0.8, 0, 1),
            sign_test(28, 0.2, 1, 0), sign_test(30, 1.6, 0, 0)};
}

void check_flip(const SignFlip& flip, const std::string& label)
{
    check_near(flip.after_0, 1.2 * ps, 0.001 * ps, label + ": flip after 0");
    check_near(flip.after_1, -0.75 * ps, 0.001 * ps, label + ": flip after 1");
    check_near(flip.bracket_0, 0.8 * ps, 0.001 * ps, label + ": bracket after 0");
    check_near(flip.bracket_1, 0.9 * ps, 0.001 * ps, label + ": bracket after 1");
}

void test_sign_known_answer()
{
    const auto tests = sign_search();
    const auto flip = sign_flip(tests, period, vdd);
    check_flip(flip, "search order");

    auto reversed = tests;
    std::reverse(reversed.begin(), reversed.end());
    check_flip(sign_flip(reversed, period, vdd), "reversed order");
    auto sorted = tests;
    std::sort(sorted.begin(), sorted.end(),
              [](const SignTest& a, const SignTest& b) { return a.delay < b.delay; });
    check_flip(sign_flip(sorted, period, vdd), "sorted order");

    // the launch error is the period less the flip delay, so a flip before T reads positive
    check_near(launch_error(flip, tests[0], vdd), 0.75 * ps, 0.001 * ps, "launch error after a 1");
    check_near(launch_error(flip, tests[1], vdd), -1.2 * ps, 0.001 * ps, "launch error after a 0");

    // a period twice as long moves both flips by a whole period
    const auto doubled = sign_flip(tests, 2 * period, vdd);
    check_near(doubled.after_0, 1.2 * ps - period, 0.001 * ps, "flip after 0 against twice the period");
}

void test_sign_nearest_tests()
{
    // the nearest 1 and 0 on either side set each flip point, wherever they come in the list
    auto tests = sign_search();
    tests.insert(tests.begin(), sign_test(32, 1.0, 0, 1));
    tests.push_back(sign_test(34, 1.3, 0, 0));
    auto flip = sign_flip(tests, period, vdd);
    check_near(flip.after_0, 1.15 * ps, 0.001 * ps, "flip after 0 from the tightest pair");
    check_near(flip.bracket_0, 0.3 * ps, 0.001 * ps, "tightest bracket after 0");
    check_near(flip.after_1, -0.75 * ps, 0.001 * ps, "flip after 1 untouched");

    tests = sign_search();
    tests.push_back(sign_test(32, -0.9, 1, 1));
    tests.insert(tests.begin(), sign_test(34, -0.5, 1, 0));
    flip = sign_flip(tests, period, vdd);
    check_near(flip.after_1, -0.7 * ps, 0.001 * ps, "flip after 1 from the tightest pair");
    check_near(flip.bracket_1, 0.4 * ps, 0.001 * ps, "tightest bracket after 1");

    // brackets of exactly the resolution pass
    tests = sign_search();
    tests[8] = sign_test(30, 1.8, 0, 0);
    check_near(sign_flip(tests, period, vdd).bracket_0, 1.0 * ps, 0.001 * ps, "bracket of 1 ps");
}

void test_sign_failures()
{
    const auto base = sign_search();

    // a bracket wider than the resolution, or a side with no test
    auto wide = base;
    wide[8] = sign_test(30, 1.9, 0, 0);
    check_throws([&] { sign_flip(wide, period, vdd); }, "bracket of 1.1 ps");
    for (size_t drop : {4, 5, 6, 8}) {
        auto tests = base;
        tests.erase(tests.begin() + drop);
        check_throws([&] { sign_flip(tests, period, vdd); }, "flip without test " + std::to_string(drop));
    }

    // a 1 beyond a 0 after the same sign, and every sign turned over
    auto crossed = base;
    crossed[7] = sign_test(28, 0.2, 1, 1);
    check_throws([&] { sign_flip(crossed, period, vdd); }, "1 after a shorter delay gave 0");
    auto inverted = base;
    for (auto& test : inverted)
        test.after = vdd - test.after;
    check_throws([&] { sign_flip(inverted, period, vdd); }, "sign turned over");
    auto swapped = base;
    for (auto& test : swapped)
        std::swap(test.before, test.after);
    check_throws([&] { sign_flip(swapped, period, vdd); }, "signs before and after swapped");

    // a sign read halfway, before or after
    auto unsettled = base;
    unsettled[5].after = 0.5 * vdd;
    check_throws([&] { sign_flip(unsettled, period, vdd); }, "sign after not settled");
    unsettled = base;
    unsettled[2].before = 0.2 * vdd;
    check_throws([&] { sign_flip(unsettled, period, vdd); }, "sign before not settled");

    check_throws([&] { sign_flip({}, period, vdd); }, "no tests");
    check_throws([&] { sign_flip(base, period, 0); }, "no supply");
    check_throws([&] { sign_flip(base, 0, vdd); }, "no period");
}

SignRecord clock_record(const std::vector<ClockRises>& clocks, double listed, double low, double high)
{
    SignRecord record;
    record.clocks = clocks;
    record.listed_races = listed;
    record.all_low = low;
    record.all_high = high;
    return record;
}

void test_sign_clock()
{
    const std::vector<ClockRises> clocks = {{3, 1, 1}, {6, 1, 1}, {8, 1, 1}, {10, 1, 1}};
    check_equal(sign_clock_races(clock_record(clocks, 4, 4, 4)), 4, "four races");
    check_equal(sign_clock_races(clock_record({clocks[0]}, 1, 1, 1)), 1, "one race");

    // a runt through 10% only, a second rise, no rise, in either race of a pair
    for (const ClockRises bad : {ClockRises{6, 2, 1}, ClockRises{6, 1, 2}, ClockRises{6, 0, 0},
                                 ClockRises{6, 1, 0}}) {
        auto first = clocks;
        first[0] = bad;
        check_throws([&] { sign_clock_races(clock_record(first, 4, 4, 4)); }, "bad count in the first race");
        auto last = clocks;
        last[3] = bad;
        check_throws([&] { sign_clock_races(clock_record(last, 4, 4, 4)); }, "bad count in the last race");
    }

    // a rise outside the races at either level, counts that disagree with the list, no races
    check_throws([&] { sign_clock_races(clock_record(clocks, 4, 5, 4)); }, "stray rise through 10%");
    check_throws([&] { sign_clock_races(clock_record(clocks, 4, 4, 5)); }, "stray rise through 90%");
    check_throws([&] { sign_clock_races(clock_record(clocks, 4, 3, 3)); }, "fewer rises in all than races");
    check_throws([&] { sign_clock_races(clock_record(clocks, 5, 4, 4)); }, "a race not counted");
    check_throws([&] { sign_clock_races(clock_record({}, 0, 0, 0)); }, "no races");
}

void test_sign_record()
{
    const auto record = read_sign_record(case_file("retime_sign_good.log"));
    check_equal(static_cast<long>(record.tests.size()), 9, "sign tests read");
    check_equal(record.tests[4].slot, 22, "slot of the first search test");
    check_near(record.tests[4].delay, 832.133 * ps, 1e-6 * ps, "delay of the first search test");
    check(record.tests[4].before > 0.69 && record.tests[4].after > 0.69, "signs of the first search test");
    check_equal(static_cast<long>(record.clocks.size()), 9, "clock counts read");
    check_near(record.listed_races, 9, 0, "races listed");
    check_flip(sign_flip(record.tests, 833.333 * ps, vdd), "from the log");

    for (const char* name : {"retime_sign_cut.log", "retime_sign_cut_tests.log", "retime_sign_cut_row.log",
                             "retime_sign_short_row.log", "retime_sign_garbled.log", "retime_sign_dropped.log",
                             "retime_sign_twice.log", "retime_sign_empty.log", "retime_sign_missing.log"})
        check_throws([&] { read_sign_record(case_file(name)); }, name);
}

void test_tool_retime_sign()
{
    const auto tool = [](const std::string& name, const std::string& options) {
        return "retime-sign '" + case_file(name) + "'" + options;
    };
    const std::string options = " --period 833.333e-12 --vdd 0.7 --races 3:d1p6t,6:d0p9t,8:d1p2t";
    check_tool_prints(tool("retime_sign_good.log", options),
                      "sign_flip_after_0_ps = 1.2\nsign_flip_after_1_ps = -0.75\nsign_flip_bracket_ps = 0.9\n"
                      "sign_tests = 9\nlaunch_error_ps_d1p6t = 0.75\nlaunch_error_ps_d0p9t = -1.2\n"
                      "launch_error_ps_d1p2t = 0.75\nsign_clock_races = 9\nsign_clock_stray_rises = 0\n");
    check_tool_prints(tool("retime_sign_good.log", " --period 833.333e-12 --vdd 0.7 --races 6:d0p9t,3:d1p6t"),
                      "sign_flip_after_0_ps = 1.2\nsign_flip_after_1_ps = -0.75\nsign_flip_bracket_ps = 0.9\n"
                      "sign_tests = 9\nlaunch_error_ps_d0p9t = -1.2\nlaunch_error_ps_d1p6t = 0.75\n"
                      "sign_clock_races = 9\nsign_clock_stray_rises = 0\n");
    for (const char* name : {"retime_sign_cut.log", "retime_sign_cut_tests.log", "retime_sign_cut_row.log",
                             "retime_sign_short_row.log", "retime_sign_garbled.log", "retime_sign_dropped.log",
                             "retime_sign_twice.log", "retime_sign_wide.log", "retime_sign_unbracketed.log",
                             "retime_sign_not_monotone.log", "retime_sign_swapped.log", "retime_sign_stray.log",
                             "retime_sign_double_clock.log", "retime_sign_empty.log", "retime_sign_missing.log"})
        check_tool_fails(tool(name, options));
    check_tool_fails(tool("retime_sign_good.log", " --period 833.333e-12 --vdd 0.7"));
    check_tool_fails(tool("retime_sign_good.log", " --vdd 0.7 --races 3:d1p6t"));
    check_tool_fails(tool("retime_sign_good.log", " --period 833.333e-12 --races 3:d1p6t"));
    check_tool_fails(tool("retime_sign_good.log", " --period 833.333e-12 --vdd 0.7 --races 4:d1p6t"));
    check_tool_fails(tool("retime_sign_good.log", " --period 833.333e-12 --vdd 0.7 --races d1p6t"));
    check_tool_fails(tool("retime_sign_good.log", " --period 833.333e-12 --vdd 0.7 --races 3:"));
}

// bias step

struct BiasCase {
    double tau_n_up = 40 * ps;
    double tau_n_dn = 50 * ps;
    double tau_p_up = 55 * ps;
    double tau_p_dn = 45 * ps;
    double sense = 1;
};

const double bias_up_at = 50 * ps;
const double bias_down_at = 550 * ps;
const double bias_end = 1050 * ps;
const double bias_pulse = 20 * ps;

double ramp_share(double t, double at)
{
    return std::min(1.0, std::max(0.0, (t - at) / bias_pulse));
}

double first_order(double t, double at, double tau)
{
    return t <= at ? 0 : 1 - std::exp(-(t - at) / tau);
}

// vc ramps by 10 mV over a pulse, and each bias net follows as a first-order lag from the
// ramp's midpoint, vbn at 0.47 of the step and vbp at -0.40
Waveform bias_record(const BiasCase& c)
{
    Waveform wave;
    wave.names = {"time", "v(vc)", "v(vbn)", "v(vbp)"};
    wave.columns.resize(4);
    const double up = bias_up_at + bias_pulse / 2;
    const double down = bias_down_at + bias_pulse / 2;
    const double step = 0.01 * c.sense;
    for (int k = 0; k <= 1050; ++k) {
        const double t = k * ps;
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(0.5 + step * (ramp_share(t, bias_up_at) - ramp_share(t, bias_down_at)));
        wave.columns[2].push_back(0.39 + 0.47 * step *
                                             (first_order(t, up, c.tau_n_up) - first_order(t, down, c.tau_n_dn)));
        wave.columns[3].push_back(0.33 - 0.40 * step *
                                             (first_order(t, up, c.tau_p_up) - first_order(t, down, c.tau_p_dn)));
    }
    return wave;
}

BiasStep bias_step_of(const Waveform& wave, bool up)
{
    const BiasWindow window = up ? BiasWindow{bias_up_at, bias_down_at, 1}
                                 : BiasWindow{bias_down_at, bias_end, -1};
    return measure_bias_step(wave.time(), wave.signal("vc"), wave.signal("vbn"), wave.signal("vbp"),
                             window);
}

void check_share(double actual, double expected, double share, const std::string& what)
{
    check_near(actual, expected, share * expected, what);
}

void test_bias_known_answer()
{
    const auto wave = bias_record(BiasCase{});
    const auto up = bias_step_of(wave, true);
    const auto down = bias_step_of(wave, false);

    check_share(up.n.tau, 40 * ps, 0.02, "vbn, rising step");
    check_share(down.n.tau, 50 * ps, 0.02, "vbn, falling step");
    check_share(up.p.tau, 55 * ps, 0.02, "vbp, rising step");
    check_share(down.p.tau, 45 * ps, 0.02, "vbp, falling step");
    check_share(up.n.settle, 40 * ps * std::log(100.0), 0.02, "vbn 1% settling, rising step");
    check_share(down.p.settle, 45 * ps * std::log(100.0), 0.02, "vbp 1% settling, falling step");
    check_near(up.origin, 60 * ps, 0.01 * ps, "origin at the control's midpoint");
    check_near(up.control_change, 0.01, 1e-6, "control step");
    check_near(down.n.change, -0.0047, 1e-6, "vbn step, falling");
    check_near(up.p.change, -0.0040, 1e-6, "vbp step, rising");
}

void test_bias_doubled_time_constant()
{
    BiasCase doubled;
    doubled.tau_n_up = 80 * ps;
    doubled.tau_p_dn = 90 * ps;
    const auto wave = bias_record(doubled);
    const auto up = bias_step_of(wave, true);
    const auto down = bias_step_of(wave, false);
    check_share(up.n.tau, 80 * ps, 0.02, "doubled vbn, rising step");
    check_share(down.p.tau, 90 * ps, 0.02, "doubled vbp, falling step");
    check_share(down.n.tau, 50 * ps, 0.02, "vbn, falling step, left alone");
    check(up.n.tau > 1.5 * 40 * ps, "a doubled time constant is not taken for the original");
}

void test_bias_refused()
{
    BiasCase reversed;
    reversed.sense = -1;
    const auto down_first = bias_record(reversed);
    check_throws([&] { bias_step_of(down_first, true); }, "control stepping down in the up window");
    check_throws([&] { bias_step_of(down_first, false); }, "control stepping up in the down window");

    const auto wave = bias_record(BiasCase{});
    check_throws([&] {
        measure_bias_step(wave.time(), wave.signal("vc"), wave.signal("vbp"), wave.signal("vbn"),
                          {bias_up_at, bias_down_at, 1});
    }, "vbn and vbp swapped");

    BiasCase slow;
    slow.tau_p_dn = 150 * ps;
    const auto unsettled = bias_record(slow);
    check_throws([&] { bias_step_of(unsettled, false); }, "vbp not settled by the window's last share");

    auto flat = bias_record(BiasCase{});
    std::fill(flat.columns[2].begin(), flat.columns[2].end(), 0.39);
    check_throws([&] { bias_step_of(flat, true); }, "vbn that never moves");

    auto cut = bias_record(BiasCase{});
    for (auto& column : cut.columns)
        column.resize(800);
    check_throws([&] { bias_step_of(cut, false); }, "record ending inside the falling window");
    check_throws([&] {
        measure_bias_step(wave.time(), wave.signal("vc"), wave.signal("vbn"), wave.signal("vbp"),
                          {bias_down_at, bias_up_at, 1});
    }, "empty window");
}

void test_tool_bias_step()
{
    const auto tool = [](const std::string& name) {
        return "bias-step '" + case_file(name) +
               "' --control vc --bias-n xline.vbn --bias-p xline.vbp --up-at 50e-12"
               " --down-at 550e-12 --end 1050e-12";
    };
    check_tool_prints(tool("bias_step_good.txt"),
                      "bias_vc_v = 0.5000\nbias_vbn_v = 0.3900\nbias_vbp_v = 0.3300\n"
                      "bias_vc_step_mv_up = 10.000\nbias_vc_step_mv_dn = -10.000\n"
                      "bias_n_step_mv_up = 4.700\nbias_n_step_mv_dn = -4.700\n"
                      "bias_p_step_mv_up = -3.999\nbias_p_step_mv_dn = 3.999\n"
                      "bias_tau_n_ps_up = 40.00\nbias_tau_n_ps_dn = 50.00\nbias_tau_n_ps = 45.00\n"
                      "bias_tau_p_ps_up = 54.99\nbias_tau_p_ps_dn = 45.00\nbias_tau_p_ps = 49.99\n"
                      "bias_settle_n_ps_up = 184.23\nbias_settle_n_ps_dn = 229.99\n"
                      "bias_settle_n_ps = 229.99\nbias_settle_p_ps_up = 252.61\n"
                      "bias_settle_p_ps_dn = 207.21\nbias_settle_p_ps = 252.61\n");
    check_tool_passes(tool("bias_step_slow.txt"), "bias_tau_n_ps_up = 79.71");
    check_tool_passes(tool("bias_step_slow.txt"), "bias_settle_n_ps = 352.77");
    for (const char* name : {"bias_step_unsettled.txt", "bias_step_down_first.txt",
                             "bias_step_swapped.txt", "bias_step_no_vbp.txt", "bias_step_short.txt",
                             "bias_step_cut.txt", "bias_step_garbled.txt", "absent.txt"})
        check_tool_fails(tool(name));
    check_tool_fails("bias-step '" + case_file("bias_step_good.txt") +
                     "' --control vc --bias-n xline.vbn --bias-p xline.vbp --up-at 550e-12"
                     " --down-at 50e-12 --end 1050e-12");
    check_tool_fails("bias-step '" + case_file("bias_step_good.txt") +
                     "' --control vc --bias-n xline.vbn --bias-p xline.vbp --up-at 50e-12 --end 1050e-12");
}

// mismatch netlists

std::vector<double> offsets_in(const std::string& netlist)
{
    std::vector<double> offsets;
    std::istringstream lines(netlist);
    std::string line;
    while (std::getline(lines, line)) {
        const auto at = line.find("delvtrand=");
        if (at != std::string::npos)
            offsets.push_back(std::stod(line.substr(at + 10)));
    }
    return offsets;
}

double sample_sigma(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    const double mean = sum / values.size();
    double squares = 0;
    for (double value : values)
        squares += (value - mean) * (value - mean);
    return std::sqrt(squares / (values.size() - 1));
}

void test_gaussian_known_draws()
{
    Gaussian first(1);
    check_near(first.next(), -0.028249746096, 1e-9, "seed 1, first draw");
    check_near(first.next(), -1.065617648414, 1e-9, "seed 1, second draw");
    Gaussian twentieth(20);
    check_near(twentieth.next(), 1.749712866424, 1e-9, "seed 20, first draw");
}

void test_gaussian_sigma()
{
    for (std::uint64_t seed : {1, 7, 20}) {
        Gaussian draws(seed);
        std::vector<double> values;
        for (int i = 0; i < 20000; ++i)
            values.push_back(draws.next());
        double sum = 0;
        for (double value : values)
            sum += value;
        check_near(sum / values.size(), 0, 0.03, "mean of 20000 draws, seed " + std::to_string(seed));
        check_near(sample_sigma(values), 1, 0.03, "sigma of 20000 draws, seed " + std::to_string(seed));
    }
}

void test_mismatch_small_netlist()
{
    std::ifstream file(case_file("mismatch_small.sp"));
    std::ostringstream text;
    text << file.rdbuf();
    const auto result = write_mismatch(text.str(), "TOP", 1, 0.01);
    check_equal(result.devices, 5, "transistors under top");

    const auto offsets = offsets_in(result.netlist);
    check_equal(static_cast<long>(offsets.size()), 5, "offsets written");
    if (offsets.size() == 5) {
        // the copies are written ahead of top, whose own device draws first
        check_near(offsets[4], 0.01 * -0.028249746096, 1e-8, "top's own device takes the first draw");
        check_near(offsets[0], 0.01 * -1.065617648414, 1e-8, "x1's first device takes the second");
        check(offsets[0] != offsets[2], "the two copies of the cell differ");
    }
    check(result.netlist.find(".subckt cell_x1 a y vdd vss\n") != std::string::npos, "copy of the cell for x1");
    check(result.netlist.find(".subckt cell_x2 a y vdd vss\n") != std::string::npos, "copy of the cell for x2");
    check(result.netlist.find("x2 mid out vdd vss cell_x2\n") != std::string::npos, "x2 places its copy");
    check(result.netlist.find(".subckt top in out vdd vss\n") != std::string::npos, "continued header joined");
    check(result.netlist.find("Cw y vss 0.15f\n") != std::string::npos, "other lines kept");
    check(result.netlist.find('$') == std::string::npos, "comments dropped");

    check(write_mismatch(text.str(), "top", 1, 0.01).netlist == result.netlist, "same seed, same netlist");
    check(offsets_in(write_mismatch(text.str(), "top", 2, 0.01).netlist) != offsets, "another seed, other offsets");
}

void test_mismatch_sigma_through_tool()
{
    const auto path = scratch_file("mismatch_many.sp");
    {
        std::ofstream netlist(path);
        netlist << ".subckt many a y vdd vss\n";
        for (int i = 0; i < 4000; ++i)
            netlist << "N" << i << " y a vss vss nmos_lvt l=20n nfin=1\n";
        netlist << ".ends\n";
    }
    for (double sigma : {0.01, 0.02}) {
        std::string output;
        std::string errors;
        std::ostringstream arguments;
        arguments << "mismatch '" << path << "' --top many --seed 3 --sigma " << sigma;
        check_equal(run_tool(arguments.str(), output, errors), 0, "exit code of: " + arguments.str());
        const auto offsets = offsets_in(output);
        check_equal(static_cast<long>(offsets.size()), 4000, "offsets at sigma " + std::to_string(sigma));
        if (offsets.size() > 1)
            check_near(sample_sigma(offsets), sigma, 0.04 * sigma, "sample sigma over 4000 devices");
        check(output.rfind("* many with delvtrand of sigma", 0) == 0, "title line of the netlist");
    }
}

void test_mismatch_failures()
{
    const auto small = "'" + case_file("mismatch_small.sp") + "'";
    check_tool_passes("mismatch " + small + " --top top --seed 1 --sigma 0.01",
                      "* top with delvtrand of sigma 0.01 V on each of its 5 transistors, seed 1");
    check_tool_fails("mismatch '" + scratch_file("absent.sp") + "' --top top --seed 1 --sigma 0.01");
    check_tool_fails("mismatch " + small + " --top vcdl --seed 1 --sigma 0.01");
    check_tool_fails("mismatch " + small + " --top top --sigma 0.01");
    check_tool_fails("mismatch " + small + " --top top --seed 1.5 --sigma 0.01");
    check_tool_fails("mismatch " + small + " --top top --seed 1 --sigma 0");
    check_tool_fails("mismatch " + small + " --top top --seed 1 --sigma 10m");
    for (const auto* name : {"mismatch_unknown.sp", "mismatch_cut.sp", "mismatch_already.sp",
                             "mismatch_short_device.sp", "wave_empty.txt"})
        check_tool_fails("mismatch '" + case_file(name) + "' --top top --seed 1 --sigma 0.01");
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
    {"pulse width, known answer and refusals", test_pulse_width_known_answer},
    {"tool pulse width", test_tool_pulse_width},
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
    {"loop stop before a step", test_loop_stop_before_step},
    {"loop cycles before an event", test_loop_cycles_before},
    {"loop tool stop and flag", test_loop_tool_stop_and_flag},
    {"spacing worst tap", test_spacing_worst_tap},
    {"spacing uses chain span", test_spacing_uses_chain_span},
    {"spacing end taps", test_spacing_end_taps},
    {"spacing missing edges", test_spacing_missing_edges},
    {"spacing from a file", test_spacing_from_file},
    {"spacing failures", test_spacing_failures},
    {"gaussian, known draws", test_gaussian_known_draws},
    {"gaussian, sigma of many draws", test_gaussian_sigma},
    {"mismatch, small netlist", test_mismatch_small_netlist},
    {"tool mismatch, sigma and its double", test_mismatch_sigma_through_tool},
    {"tool mismatch refused", test_mismatch_failures},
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
    {"dline lock points", test_dline_lock_points},
    {"tool lock points", test_tool_lock_points},
    {"dline band edges", test_dline_band_edges},
    {"tool band edges and floor", test_tool_band_edges},
    {"race table and pick", test_race_table},
    {"race lock points and edges", test_race_lock_points},
    {"race table plan", test_race_plan},
    {"half period margin of the races' picks", test_half_period_margin},
    {"tool races", test_tool_races},
    {"line table plan", test_table_plan},
    {"tool line table plan", test_tool_table_plan},
    {"short deck agreement", test_agreement},
    {"tool short deck agreement", test_tool_agreement},
    {"comparator floor", test_comparator_floor},
    {"tool comparator floor", test_tool_comparator},
    {"worse rules in both orders", test_worse_rules},
    {"worse order and names", test_worse_order_and_names},
    {"worse from files", test_worse_from_files},
    {"tool worse", test_tool_worse},
    {"window edges, known answer in any order", test_window_known_answer},
    {"window edges from the nearest tests", test_window_nearest_tests},
    {"window edges refused", test_window_failures},
    {"tool retime window", test_tool_retime_window},
    {"sign flip, known answer in any order", test_sign_known_answer},
    {"sign flip from the nearest tests", test_sign_nearest_tests},
    {"sign flip refused", test_sign_failures},
    {"sign clock, one rise a race", test_sign_clock},
    {"sign record from a log", test_sign_record},
    {"tool retime sign", test_tool_retime_sign},
    {"bias step, known first-order answer", test_bias_known_answer},
    {"bias step, doubled time constant", test_bias_doubled_time_constant},
    {"bias step refused", test_bias_refused},
    {"tool bias step", test_tool_bias_step},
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
