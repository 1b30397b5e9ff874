#include "worse.h"

#include "error.h"
#include "waveform.h"

#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

namespace measure {

namespace {

bool valid_name(const std::string& name)
{
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name.front())))
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

Worse worse_of(const std::string& word)
{
    if (word == "larger")
        return Worse::larger;
    if (word == "smaller")
        return Worse::smaller;
    if (word == "magnitude")
        return Worse::magnitude;
    throw MeasureError("rule '" + word + "' is not larger, smaller or magnitude");
}

const Figure* find_figure(const FigureSet& set, const std::string& name)
{
    for (const auto& figure : set.figures)
        if (figure.name == name)
            return &figure;
    return nullptr;
}

bool first_is_worse(const Figure& first, const Figure& second, Worse worse)
{
    switch (worse) {
    case Worse::larger:
        return first.value >= second.value;
    case Worse::smaller:
        return first.value <= second.value;
    case Worse::magnitude:
        return std::abs(first.value) >= std::abs(second.value);
    }
    return true;
}

}

std::vector<WorseRule> parse_rules(const std::string& list)
{
    std::vector<WorseRule> rules;
    std::set<std::string> names;
    std::istringstream stream(list);
    std::string item;
    while (std::getline(stream, item, ',')) {
        const auto colon = item.find(':');
        if (colon == std::string::npos)
            throw MeasureError("rule '" + item + "' is not NAME:RULE");

        WorseRule rule;
        rule.name = item.substr(0, colon);
        rule.worse = worse_of(item.substr(colon + 1));
        if (!valid_name(rule.name))
            throw MeasureError("rule '" + item + "' has no valid figure name");
        if (!names.insert(rule.name).second)
            throw MeasureError("two rules for " + rule.name);
        rules.push_back(rule);
    }
    if (rules.empty() || list.back() == ',')
        throw MeasureError("rules must be a list of NAME:RULE separated by commas");
    return rules;
}

FigureSet read_figures(const std::string& path)
{
    FigureSet set;
    set.source = path;
    std::set<std::string> names;
    const auto lines = read_lines(path);
    for (size_t line = 0; line < lines.size(); ++line) {
        const auto place = path + ":" + std::to_string(line + 1) + ": ";
        const auto fields = split_fields(lines[line]);
        if (fields.size() != 3 || fields[1] != "=")
            throw MeasureError(place + "not a line of the form 'name = value'");

        Figure figure;
        figure.name = fields[0];
        figure.text = fields[2];
        if (!valid_name(figure.name))
            throw MeasureError(place + "'" + figure.name + "' is not a figure name");
        if (!parse_number(figure.text, figure.value))
            throw MeasureError(place + "value '" + figure.text + "' is not a number");
        if (!names.insert(figure.name).second)
            throw MeasureError(place + figure.name + " is given twice");
        set.figures.push_back(figure);
    }
    return set;
}

std::vector<Figure> worse_figures(const FigureSet& first, const FigureSet& second,
                                  const std::vector<WorseRule>& rules)
{
    // every figure of either set needs a rule, so that a misspelt name cannot drop a figure
    std::set<std::string> ruled;
    for (const auto& rule : rules)
        ruled.insert(rule.name);
    for (const auto* set : {&first, &second})
        for (const auto& figure : set->figures)
            if (!ruled.count(figure.name))
                throw MeasureError(set->source + ": no rule for " + figure.name);

    std::vector<Figure> worse;
    for (const auto& rule : rules) {
        const Figure* a = find_figure(first, rule.name);
        const Figure* b = find_figure(second, rule.name);
        for (const auto* set : {&first, &second})
            if (!find_figure(*set, rule.name))
                throw MeasureError(set->source + ": no " + rule.name);
        worse.push_back(first_is_worse(*a, *b, rule.worse) ? *a : *b);
    }
    return worse;
}

}
