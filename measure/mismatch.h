#pragma once

#include <cstdint>
#include <string>

namespace measure {

// splitmix64 with Box-Muller, so that a seed gives the same draws on every host
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed);
    double next();

private:
    std::uint64_t next_word();
    double next_uniform();

    std::uint64_t state;
    double spare = 0;
    bool has_spare = false;
};

struct MismatchResult {
    std::string netlist;
    int devices = 0;
};

// TEXT holds the subcircuits. The one named TOP is written out with a copy of each subcircuit
// that it places, one copy an instance, and every transistor (N or M line) below it takes its
// own delvtrand from a Gaussian of SIGMA volts.
MismatchResult write_mismatch(const std::string& text, const std::string& top, std::uint64_t seed,
                              double sigma);

}
