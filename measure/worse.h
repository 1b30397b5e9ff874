#pragma once

#include <string>
#include <vector>

namespace measure {

// larger and smaller pick by value, magnitude by absolute value
enum class Worse { larger, smaller, magnitude };

struct WorseRule {
    std::string name;
    Worse worse = Worse::larger;
};

struct Figure {
    std::string name;
    std::string text;
    double value = 0;
};

struct FigureSet {
    std::string source;
    std::vector<Figure> figures;
};

std::vector<WorseRule> parse_rules(const std::string& list);

FigureSet read_figures(const std::string& path);

// one figure a rule, in the rules' order, each taken as written from the set that holds the worse value
std::vector<Figure> worse_figures(const FigureSet& first, const FigureSet& second,
                                  const std::vector<WorseRule>& rules);

}
