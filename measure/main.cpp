#include "bias.h"
#include "dline.h"
#include "edges.h"
#include "error.h"
#include "flights.h"
#include "loop.h"
#include "mismatch.h"
#include "pump.h"
#include "retime.h"
#include "spacing.h"
#include "waveform.h"
#include "worse.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace measure;

namespace {

struct Arguments {
    std::string file;
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return values.count(name) > 0; }
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    int count_or(const std::string& name, int fallback) const;
};

struct Command {
    std::set<std::string> options;
    std::set<std::string> flags;
    std::function<void(const Arguments&)> run;
    bool file = true;
};

std::string Arguments::text(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw MeasureError("missing --" + name);
    return found->second;
}

double Arguments::number(const std::string& name) const
{
    double value = 0;
    if (!parse_number(text(name), value))
        throw MeasureError("--" + name + " needs a number, not '" + text(name) + "'");
    return value;
}

double Arguments::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Arguments::count_or(const std::string& name, int fallback) const
{
    const double value = number_or(name, fallback);
    if (value < 1 || value > 1e6 || std::floor(value) != value)
        throw MeasureError("--" + name + " needs a whole number of at least 1");
    return static_cast<int>(value);
}

Arguments parse_arguments(int argc, char** argv, const Command& command)
{
    Arguments arguments;
    int first = 2;
    if (command.file) {
        if (argc < 3)
            throw MeasureError("missing input file");
        arguments.file = argv[first++];
    }
    for (int i = first; i < argc; ++i) {
        const std::string word = argv[i];
        const std::string name = word.rfind("--", 0) == 0 ? word.substr(2) : "";
        if (command.flags.count(name)) {
            arguments.flags.insert(name);
        } else if (command.options.count(name) && i + 1 < argc) {
            arguments.values[name] = argv[++i];
        } else {
            throw MeasureError("unexpected argument '" + word + "'");
        }
    }
    return arguments;
}

std::vector<std::string> split_list(const std::string& list)
{
    std::vector<std::string> items;
    std::istringstream stream(list);
    std::string item;
    while (std::getline(stream, item, ','))
        items.push_back(item);
    return items;
}

void print_count(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}

void print_value(const std::string& name, double value, const char* format = "%.4f")
{
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

std::vector<double> signal_edges(const Waveform& wave, const std::string& name,
                                 double threshold, Edge edge)
{
    return crossings(wave.time(), wave.signal(name), threshold, edge);
}

void run_edges(const Arguments& arguments)
{
    const auto wave = read_waveform(arguments.file, arguments.number("end"));
    const Edge edge = arguments.flags.count("falling") ? Edge::falling : Edge::rising;
    const auto edges = signal_edges(wave, arguments.text("signal"),
                                    arguments.number("threshold"), edge);

    print_count("edges", static_cast<long>(edges.size()));
    for (size_t k = 0; k < edges.size(); ++k)
        print_value("edge_" + std::to_string(k), edges[k], "%.9e");
}

void run_pulse_width(const Arguments& arguments)
{
    const double to = arguments.number("to");
    const auto wave = read_waveform(arguments.file, to);
    const double width = pulse_width(wave.time(), wave.signal(arguments.text("signal")),
                                     arguments.number("threshold"), arguments.number("from"), to);
    print_value(arguments.text("name"), width * 1e12, "%.2f");
}

void run_loop(const Arguments& arguments)
{
    const auto wave = read_waveform(arguments.file, arguments.number("end"));
    const double threshold = arguments.number("threshold");
    const auto reference = signal_edges(wave, arguments.text("ref"), threshold, Edge::rising);
    const auto feedback = signal_edges(wave, arguments.text("fb"), threshold, Edge::rising);

    LoopSettings settings;
    settings.release = arguments.number("release");
    settings.data_end = wave.time().back();
    settings.window = arguments.count_or("window", settings.window);
    settings.band = arguments.number_or("band", settings.band);

    // the figures end at the stop time, and a flag's first rise is counted in reference cycles
    if (arguments.has("stop")) {
        const double stop = arguments.number("stop");
        if (!(stop > settings.release && stop <= settings.data_end))
            throw MeasureError("--stop must lie after the release and within the data");
        settings.data_end = stop;
    }
    std::vector<double> flag;
    if (arguments.has("flag")) {
        flag = signal_edges(wave, arguments.text("flag"), threshold, Edge::rising);
        if (flag.empty())
            throw MeasureError(arguments.text("flag") + " never rises");
    }
    const auto result = measure_loop(reference, feedback, settings);
    const int flag_cycle = flag.empty() ? 0 : cycles_before(reference, settings.release, flag.front());

    print_value("start_error_ps", result.start_error * 1e12);
    print_value("static_phase_ps", result.static_phase * 1e12);
    print_value("ripple_pp_ps", result.ripple * 1e12);
    print_count("settle_cycles", result.settle_cycles);
    print_value("final_phase_ps", result.final_phase * 1e12);
    print_count("cycles", result.paired);
    print_count("settled", result.settled ? 1 : 0);
    print_value("first_error_ps", result.errors.front() * 1e12);
    if (!flag.empty()) {
        print_count("flag_cycle", flag_cycle);
        print_value("flag_time_s", flag.front(), "%.9e");
    }
}

void run_spacing(const Arguments& arguments)
{
    const auto wave = read_waveform(arguments.file, arguments.number("end"));
    const double threshold = arguments.number("threshold");

    TapEdges rising;
    TapEdges falling;
    for (const auto& tap : split_list(arguments.text("taps"))) {
        rising.push_back(signal_edges(wave, tap, threshold, Edge::rising));
        falling.push_back(signal_edges(wave, tap, threshold, Edge::falling));
    }
    const auto result = measure_spacing(rising, falling, arguments.number("from"),
                                        wave.time().back());

    print_value("spacing_ps", result.worst * 1e12);
    print_count("spacing_tap", result.tap);
    print_count("chains", result.chains);
}

void run_mismatch(const Arguments& arguments)
{
    std::ifstream file(arguments.file);
    if (!file)
        throw MeasureError("cannot read " + arguments.file);
    std::ostringstream text;
    text << file.rdbuf();

    const double seed = arguments.number("seed");
    if (seed < 0 || seed > 1e9 || std::floor(seed) != seed)
        throw MeasureError("--seed needs a whole number from 0 to 1e9");
    const auto top = arguments.text("top");
    const double sigma = arguments.number("sigma");
    const auto result = write_mismatch(text.str(), top, static_cast<std::uint64_t>(seed), sigma);

    std::printf("* %s with delvtrand of sigma %g V on each of its %d transistors, seed %.0f\n",
                top.c_str(), sigma, result.devices, seed);
    std::fputs(result.netlist.c_str(), stdout);
}

DlineSettings dline_settings(const Arguments& arguments)
{
    DlineSettings settings;
    settings.vsearch = arguments.number("vsearch");
    settings.vlow = arguments.number("vlow");
    settings.vhigh = arguments.number("vhigh");
    settings.row_gap = arguments.number_or("row-gap", INFINITY);
    return settings;
}

std::vector<double> number_list(const Arguments& arguments, const std::string& name,
                                const std::string& fallback)
{
    std::vector<double> numbers;
    for (const auto& item : split_list(arguments.has(name) ? arguments.text(name) : fallback)) {
        double value = 0;
        if (!parse_number(item, value))
            throw MeasureError("--" + name + " needs numbers, not '" + item + "'");
        numbers.push_back(value);
    }
    if (numbers.empty())
        throw MeasureError("--" + name + " is empty");
    return numbers;
}

std::string frequency_label(double mhz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", mhz);
    std::string label = text;
    for (auto& c : label)
        if (c == '.')
            c = 'p';
    return label;
}

void run_dline(const Arguments& arguments)
{
    const auto settings = dline_settings(arguments);
    const double floor = arguments.number_or("floor", NAN);
    const auto points = read_delay_table(arguments.file);
    if (arguments.has("search-within"))
        check_search_rows(points, settings.vsearch, arguments.number("search-within"));
    const auto result = measure_dline(points, settings);
    const auto frequencies = number_list(arguments, "frequencies", "600,750,900,1200");
    std::vector<RaceRow> races;
    if (arguments.has("races"))
        races = read_race_table(arguments.text("races"));
    const auto locks = races.empty() ? lock_points(points, settings, frequencies)
                                     : race_lock_points(points, races, settings, frequencies);

    print_value("fmax_mhz", result.fmax_mhz, "%.3f");
    print_value("fmin_mhz", result.fmin_mhz, "%.3f");
    print_value("overlap_pct", result.overlap_pct, "%.3f");
    print_count("overlap_pair", result.overlap_pair);
    for (int b = 0; b < band_count; ++b)
        print_value("margin_fast_b" + std::to_string(b) + "_pct", result.margin_fast_pct[b], "%.3f");
    for (int b = 0; b + 1 < band_count; ++b)
        print_value("margin_slow_b" + std::to_string(b) + "_pct", result.margin_slow_pct[b], "%.3f");
    print_value("margin_least_pct", result.margin_least_pct, "%.3f");
    for (int b = 0; b < band_count; ++b)
        print_value("band" + std::to_string(b) + "_search_delay_ps", result.search_delay_ps[b], "%.3f");

    if (!races.empty()) {
        for (int b = 1; b < band_count; ++b)
            print_value("race_tie_mhz_b" + std::to_string(b), 1e6 / race_crossing(races, b), "%.2f");
        for (const auto& lock : lock_points(points, settings, frequencies))
            print_count("running_band_at_" + frequency_label(lock.mhz), lock.band);
    }

    double least_start_error = INFINITY;
    LockPoint lowest;
    lowest.vc = INFINITY;
    for (const auto& lock : locks) {
        const auto label = frequency_label(lock.mhz);
        print_count("band_at_" + label, lock.band);
        print_value("lock_vc_at_" + label, lock.vc, "%.4f");
        least_start_error = std::min(least_start_error, lock.start_error_ps);
        if (lock.vc < lowest.vc)
            lowest = lock;
    }
    print_value("least_start_error_ps", least_start_error, "%.3f");

    const auto edges = races.empty() ? band_edges(points, settings, Range{})
                                     : race_band_edges(points, races, settings, Range{});
    for (const auto& edge : edges) {
        const auto band = std::to_string(edge.band);
        print_value("edge_mhz_b" + band, edge.mhz, "%.2f");
        print_value("lock_vc_edge_b" + band, edge.vc, "%.4f");
        if (edge.vc < lowest.vc)
            lowest = {edge.mhz, edge.band, edge.vc, 0};
    }

    if (!races.empty()) {
        const auto half = half_period_margin(points, races, settings, Range{});
        print_value("half_period_margin_ps", half.margin_ps, "%.2f");
        print_value("half_period_margin_pct", half.share_pct, "%.2f");
        print_value("half_period_margin_mhz", half.mhz, "%.2f");
        print_count("half_period_margin_band", half.band);
    }

    if (std::isnan(floor))
        return;
    const double margin_mv = 1e3 * (lowest.vc - floor);
    print_value("lock_margin_mv", margin_mv, "%.1f");
    print_value("lock_margin_mhz", lowest.mhz, "%.2f");
    print_count("lock_margin_band", lowest.band);
    std::fflush(stdout);
    if (margin_mv < 0)
        throw MeasureError("a lock point lies " + std::to_string(-margin_mv) +
                           " mV under the comparator's floor");
}

void run_table_plan(const Arguments& arguments)
{
    TablePlan plan;
    plan.vsearch = arguments.number("vsearch");
    plan.vhigh = arguments.number("vhigh");
    plan.step = arguments.number("step");
    plan.vfloor = arguments.number("vfloor");
    plan.margin = arguments.number_or("margin", plan.margin);
    for (const auto& request : plan_rows(read_delay_table(arguments.file), plan))
        std::printf("%d %.4f\n", request.band, request.vc);
}

void run_race_plan(const Arguments& arguments)
{
    TablePlan plan;
    plan.vsearch = arguments.number("vsearch");
    plan.step = arguments.number("step");
    plan.vfloor = arguments.number("vfloor");
    plan.margin = arguments.number_or("margin", plan.margin);
    const auto races = read_race_table(arguments.text("races"));
    for (const auto& request : race_plan_rows(read_delay_table(arguments.file), races, plan))
        std::printf("%d %.4f\n", request.band, request.vc);
}

void run_race_band(const Arguments& arguments)
{
    const auto races = read_race_table(arguments.file);
    const double mhz = arguments.number("mhz");
    if (!(mhz > 0))
        throw MeasureError("--mhz must be positive");
    print_count("race_band", race_band(races, 1e6 / mhz));
    for (int b = 1; b < band_count; ++b)
        print_value("race_flight_b" + std::to_string(b) + "_ps", race_flight(races, b, 1e6 / mhz), "%.3f");
}

void run_agree(const Arguments& arguments)
{
    const double within = arguments.number("within");
    const auto rows = read_agreement(arguments.file);
    const auto& worst = worst_agreement(rows);
    print_count("agree_rows", static_cast<long>(rows.size()));
    print_value("agree_worst_pct", worst.error_pct(), "%.3f");
    print_count("agree_worst_band", worst.band);
    print_value("agree_worst_vc", worst.vc, "%.4f");
    std::fflush(stdout);
    if (!(std::abs(worst.error_pct()) <= within))
        throw MeasureError("the short deck is off the whole line by more than " +
                           std::to_string(within) + "%");
}

void run_comparator(const Arguments& arguments)
{
    const auto result = comparator_floor(read_trips(arguments.file), arguments.number("vref"),
                                         arguments.number("sigma"));
    print_value("cmp_trip_low_v", result.low, "%.4f");
    print_value("cmp_trip_high_v", result.high, "%.4f");
    print_value("cmp_hysteresis_mv", 1e3 * result.hysteresis, "%.2f");
    print_value("cmp_offset_sigma_mv", 1e3 * result.sigma, "%.2f");
    print_value("lock_floor_v", result.floor, "%.4f");
}

int band_of(const Arguments& arguments)
{
    const double band = arguments.number_or("band", 0);
    if (band < 0 || band >= band_count || std::floor(band) != band)
        throw MeasureError("--band must be a whole number from 0 to " +
                           std::to_string(band_count - 1));
    return static_cast<int>(band);
}

void run_flights(const Arguments& arguments)
{
    const int band = band_of(arguments);
    const auto wave = read_waveform(arguments.file, arguments.number("end"));
    const double threshold = arguments.number("threshold");
    const auto launch = signal_edges(wave, arguments.text("launch"), threshold, Edge::rising);
    const auto arrival = signal_edges(wave, arguments.text("arrival"), threshold, Edge::rising);
    const auto& control = wave.signal(arguments.text("control"));

    const auto flights = measure_flights(wave.time(), control, launch, arrival,
                                         arguments.number_or("from", wave.time().front()));
    for (const auto& flight : flights)
        std::printf("%d %.4f %.3f\n", band, flight.control, flight.delay() * 1e12);
}

void run_worse(const Arguments& arguments)
{
    const auto rules = parse_rules(arguments.text("rules"));
    const auto worse = worse_figures(read_figures(arguments.file),
                                     read_figures(arguments.text("and")), rules);
    for (const auto& figure : worse)
        std::printf("%s = %s\n", figure.name.c_str(), figure.text.c_str());
}

void run_retime_window(const Arguments& arguments)
{
    const auto edges = window_edges(read_window_tests(arguments.file), arguments.number("vdd"));
    print_value("narrow_early_ps", edges.narrow_early * 1e12, "%.2f");
    print_value("narrow_late_ps", edges.narrow_late * 1e12, "%.2f");
    print_value("wide_early_ps", edges.wide_early * 1e12, "%.2f");
    print_value("wide_late_ps", edges.wide_late * 1e12, "%.2f");
    print_value("window_bracket_ps", edges.widest_bracket * 1e12, "%.2f");
}

// races as SLOT:TAG, each printed as launch_error_ps_TAG
std::vector<std::pair<int, std::string>> race_tags(const std::string& list)
{
    std::vector<std::pair<int, std::string>> races;
    for (const auto& item : split_list(list)) {
        const auto colon = item.find(':');
        double slot = 0;
        if (colon == std::string::npos || colon + 1 == item.size() ||
            !parse_number(item.substr(0, colon), slot) || slot < 0 || std::floor(slot) != slot)
            throw MeasureError("--races needs SLOT:TAG items, not '" + item + "'");
        races.push_back({static_cast<int>(slot), item.substr(colon + 1)});
    }
    if (races.empty())
        throw MeasureError("--races is empty");
    return races;
}

void run_retime_sign(const Arguments& arguments)
{
    const double vdd = arguments.number("vdd");
    const auto record = read_sign_record(arguments.file);
    const auto flip = sign_flip(record.tests, arguments.number("period"), vdd);
    const int races = sign_clock_races(record);

    std::vector<std::pair<std::string, double>> errors;
    for (const auto& [slot, tag] : race_tags(arguments.text("races"))) {
        const auto race = std::find_if(record.tests.begin(), record.tests.end(),
                                       [slot = slot](const SignTest& test) { return test.slot == slot; });
        if (race == record.tests.end())
            throw MeasureError("no sign test on edge " + std::to_string(slot) + " for " + tag);
        errors.push_back({"launch_error_ps_" + tag, launch_error(flip, *race, vdd)});
    }

    print_value("sign_flip_after_0_ps", flip.after_0 * 1e12, "%.4g");
    print_value("sign_flip_after_1_ps", flip.after_1 * 1e12, "%.4g");
    print_value("sign_flip_bracket_ps", std::max(flip.bracket_0, flip.bracket_1) * 1e12, "%.4g");
    print_count("sign_tests", static_cast<long>(record.tests.size()));
    for (const auto& [name, error] : errors)
        print_value(name, error * 1e12, "%.4g");
    print_count("sign_clock_races", races);
    print_value("sign_clock_stray_rises", record.all_low - races, "%.4g");
}

void run_bias_step(const Arguments& arguments)
{
    const double up_at = arguments.number("up-at");
    const double down_at = arguments.number("down-at");
    const double end = arguments.number("end");
    if (!(up_at < down_at && down_at < end))
        throw MeasureError("the steps must come in the order --up-at, --down-at, --end");
    const auto wave = read_waveform(arguments.file, end);
    const auto& control = wave.signal(arguments.text("control"));
    const auto& bias_n = wave.signal(arguments.text("bias-n"));
    const auto& bias_p = wave.signal(arguments.text("bias-p"));

    const auto up = measure_bias_step(wave.time(), control, bias_n, bias_p, {up_at, down_at, 1});
    const auto down = measure_bias_step(wave.time(), control, bias_n, bias_p, {down_at, end, -1});

    print_value("bias_vc_v", up.control_before, "%.4f");
    print_value("bias_vbn_v", up.n.before, "%.4f");
    print_value("bias_vbp_v", up.p.before, "%.4f");
    print_value("bias_vc_step_mv_up", 1e3 * up.control_change, "%.3f");
    print_value("bias_vc_step_mv_dn", 1e3 * down.control_change, "%.3f");
    print_value("bias_n_step_mv_up", 1e3 * up.n.change, "%.3f");
    print_value("bias_n_step_mv_dn", 1e3 * down.n.change, "%.3f");
    print_value("bias_p_step_mv_up", 1e3 * up.p.change, "%.3f");
    print_value("bias_p_step_mv_dn", 1e3 * down.p.change, "%.3f");
    print_value("bias_tau_n_ps_up", up.n.tau * 1e12, "%.2f");
    print_value("bias_tau_n_ps_dn", down.n.tau * 1e12, "%.2f");
    print_value("bias_tau_n_ps", (up.n.tau + down.n.tau) / 2 * 1e12, "%.2f");
    print_value("bias_tau_p_ps_up", up.p.tau * 1e12, "%.2f");
    print_value("bias_tau_p_ps_dn", down.p.tau * 1e12, "%.2f");
    print_value("bias_tau_p_ps", (up.p.tau + down.p.tau) / 2 * 1e12, "%.2f");
    print_value("bias_settle_n_ps_up", up.n.settle * 1e12, "%.2f");
    print_value("bias_settle_n_ps_dn", down.n.settle * 1e12, "%.2f");
    print_value("bias_settle_n_ps", std::max(up.n.settle, down.n.settle) * 1e12, "%.2f");
    print_value("bias_settle_p_ps_up", up.p.settle * 1e12, "%.2f");
    print_value("bias_settle_p_ps_dn", down.p.settle * 1e12, "%.2f");
    print_value("bias_settle_p_ps", std::max(up.p.settle, down.p.settle) * 1e12, "%.2f");
}

std::map<std::string, Command> with_pump_commands(std::map<std::string, Command> table)
{
    for (const auto& [name, pump] : pump_commands())
        table[name] = {pump.options, {}, [run = pump.run](const Arguments& arguments) {
                           run(arguments.file, PumpOptions{arguments.values});
                       }};
    return table;
}

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = with_pump_commands({
        {"edges", {{"signal", "threshold", "end"}, {"falling"}, run_edges}},
        {"pulse-width", {{"signal", "threshold", "from", "to", "name"}, {}, run_pulse_width}},
        {"loop", {{"ref", "fb", "threshold", "release", "end", "window", "band", "stop", "flag"}, {},
                  run_loop}},
        {"spacing", {{"taps", "threshold", "from", "end"}, {}, run_spacing}},
        {"mismatch", {{"top", "seed", "sigma"}, {}, run_mismatch}},
        {"dline", {{"vsearch", "vlow", "vhigh", "frequencies", "search-within", "row-gap", "floor", "races"},
                   {}, run_dline}},
        {"table-plan", {{"vsearch", "vhigh", "step", "vfloor", "margin"}, {}, run_table_plan}},
        {"race-plan", {{"races", "vsearch", "step", "vfloor", "margin"}, {}, run_race_plan}},
        {"race-band", {{"mhz"}, {}, run_race_band}},
        {"agree", {{"within"}, {}, run_agree}},
        {"comparator", {{"vref", "sigma"}, {}, run_comparator}},
        {"flights", {{"launch", "arrival", "control", "threshold", "end", "from", "band"}, {},
                     run_flights}},
        {"worse", {{"and", "rules"}, {}, run_worse}},
        {"retime-window", {{"vdd"}, {}, run_retime_window}},
        {"retime-sign", {{"period", "vdd", "races"}, {}, run_retime_sign}},
        {"bias-step", {{"control", "bias-n", "bias-p", "up-at", "down-at", "end"}, {}, run_bias_step}},
    });
    return table;
}

const char* usage =
    "usage: cuatro_measure edges FILE --signal S --threshold V --end T [--falling]\n"
    "       cuatro_measure pulse-width FILE --signal S --threshold V --from T1 --to T2 --name NAME\n"
    "       cuatro_measure loop FILE --ref S --fb S --threshold V --release T0 --end T"
    " [--window 16] [--band 2e-12] [--stop T1] [--flag S]\n"
    "       cuatro_measure spacing FILE --taps PH0,...,PH8 --threshold V --from T1 --end T\n"
    "       cuatro_measure mismatch NETLIST --top SUBCKT --seed N --sigma V\n"
    "       cuatro_measure dline TABLE --vsearch V --vlow V1 --vhigh V2"
    " [--frequencies 600,750,900,1200] [--search-within DV] [--row-gap DV] [--floor V] [--races RACES]\n"
    "       cuatro_measure table-plan TABLE --vsearch V --vhigh V2 --step DV --vfloor V0 [--margin 0.05]\n"
    "       cuatro_measure race-plan TABLE --races RACES --vsearch V --step DV --vfloor V0 [--margin 0.05]\n"
    "       cuatro_measure race-band RACES --mhz F\n"
    "       cuatro_measure agree ROWS --within PERCENT\n"
    "       cuatro_measure comparator TRIPS --vref V --sigma V\n"
    "       cuatro_measure flights FILE --launch S --arrival S --control S --threshold V --end T"
    " [--from T1] [--band B]\n"
    "       cuatro_measure worse FIGURES --and FIGURES --rules NAME:larger|smaller|magnitude,...\n"
    "       cuatro_measure retime-window TESTS --vdd V\n"
    "       cuatro_measure retime-sign LOG --period T --vdd V --races SLOT:TAG,...\n"
    "       cuatro_measure bias-step FILE --control S --bias-n S --bias-p S --up-at T1 --down-at T2"
    " --end T\n";

}

int main(int argc, char** argv)
{
    if (argc < 2 || !commands().count(argv[1])) {
        std::fputs(usage, stderr);
        for (const auto& command : pump_commands())
            std::fprintf(stderr, "       cuatro_measure %s\n", command.second.usage.c_str());
        return 2;
    }

    try {
        const auto& command = commands().at(argv[1]);
        command.run(parse_arguments(argc, argv, command));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cuatro_measure %s: %s\n", argv[1], error.what());
        return 2;
    }
    return 0;
}
