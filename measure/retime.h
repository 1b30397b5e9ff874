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

}
