#pragma once

#include <string>
#include <vector>

namespace measure {

// one sample of the lock windows: ph8's offset against ph0 and the two flags read after it
struct WindowTest {
    double offset = 0;
    double win_in = 0;
    double win_out = 0;
};

struct WindowEdges {
    double narrow_early = 0;
    double narrow_late = 0;
    double wide_early = 0;
    double wide_late = 0;
    double widest_bracket = 0;
};

const double window_resolution = 3e-12;

std::vector<WindowTest> read_window_tests(const std::string& path);

// Each edge lies halfway between the nearest tests either side of it, which must be no more
// than window_resolution apart. Offsets below zero make the early edges, the rest the late ones.
WindowEdges window_edges(const std::vector<WindowTest>& tests, double vdd);

// one race of the sign sampler: ph8's delay from the ph0 edge that launched it, and sign read
// before and after its sample
struct SignTest {
    int slot = 0;
    double delay = 0;
    double before = 0;
    double after = 0;
};

// rises of the sampler's clock through 10% and 90% of vdd, as the deck counted them
struct ClockRises {
    int slot = 0;
    double low = 0;
    double high = 0;
};

struct SignRecord {
    std::vector<SignTest> tests;
    std::vector<ClockRises> clocks;
    double listed_races = 0;
    double all_low = 0;
    double all_high = 0;
};

// flip points as ph8's delay from the launching edge less the period, after a sign of 0 and of 1
struct SignFlip {
    double after_0 = 0;
    double after_1 = 0;
    double bracket_0 = 0;
    double bracket_1 = 0;
};

const double sign_resolution = 1e-12;

// The deck's sign_test, sign_clock and closing count lines, every other line of the log skipped.
SignRecord read_sign_record(const std::string& path);

// Each flip point lies halfway between the longest delay that gave 1 and the shortest that gave
// 0 after the same sign, which must be no more than sign_resolution apart.
SignFlip sign_flip(const std::vector<SignTest>& tests, double period, double vdd);

// The period less the delay at the flip point that follows the race's own earlier sign. It is
// positive when the sampler reads a race as longer than it is, as the loop model adds it.
double launch_error(const SignFlip& flip, const SignTest& race, double vdd);

// Each race must clock the sampler once through both levels and nothing else may clock it.
// Returns the count of races.
int sign_clock_races(const SignRecord& record);

}
