#include "mismatch.h"

#include "error.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <vector>

namespace measure {

Gaussian::Gaussian(std::uint64_t seed) : state(seed) {}

std::uint64_t Gaussian::next_word()
{
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

double Gaussian::next_uniform()
{
    // 53 bits, never zero, so that the log below is finite
    return (static_cast<double>(next_word() >> 11) + 0.5) / 9007199254740992.0;
}

double Gaussian::next()
{
    if (has_spare) {
        has_spare = false;
        return spare;
    }
    const double radius = std::sqrt(-2 * std::log(next_uniform()));
    const double angle = 2 * M_PI * next_uniform();
    spare = radius * std::sin(angle);
    has_spare = true;
    return radius * std::cos(angle);
}

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

struct Subcircuit {
    std::string header;
    std::vector<std::string> body;
};

// logical lines: continuations joined, comments and blank lines dropped
std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const auto comment = line.find('$');
        if (comment != std::string::npos)
            line.erase(comment);
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line.erase(0, first);
        if (line[0] == '+') {
            if (lines.empty())
                throw MeasureError("continuation with nothing before it on line " + std::to_string(number));
            lines.back() += " " + line.substr(1);
            continue;
        }
        lines.push_back(line);
    }
    return lines;
}

std::map<std::string, Subcircuit> subcircuits_of(const std::string& text)
{
    std::map<std::string, Subcircuit> found;
    Subcircuit* open = nullptr;
    std::string open_name;
    for (const auto& line : logical_lines(text)) {
        const auto words = words_of(line);
        const auto keyword = lower(words[0]);
        if (keyword == ".subckt") {
            if (open)
                throw MeasureError("subcircuit " + open_name + " has no .ends before the next .subckt");
            if (words.size() < 3)
                throw MeasureError("a .subckt line without a name and ports: " + line);
            open_name = lower(words[1]);
            if (found.count(open_name))
                throw MeasureError("subcircuit " + open_name + " is defined twice");
            open = &found[open_name];
            open->header = line;
        } else if (keyword == ".ends") {
            if (!open)
                throw MeasureError(".ends with no subcircuit open");
            open = nullptr;
        } else if (open) {
            open->body.push_back(line);
        }
    }
    if (open)
        throw MeasureError("subcircuit " + open_name + " has no .ends");
    return found;
}

bool is_parameter(const std::string& word)
{
    return word.find('=') != std::string::npos;
}

struct Writer {
    const std::map<std::string, Subcircuit>& subcircuits;
    Gaussian draws;
    double sigma;
    std::ostringstream out;
    int devices = 0;

    // writes NAME as RENAMED, after the copies of the subcircuits that it places
    void write(const std::string& name, const std::string& renamed, const std::string& path)
    {
        const auto& circuit = subcircuits.at(name);
        std::vector<std::string> body;
        std::vector<std::string> children;
        for (const auto& line : circuit.body) {
            auto words = words_of(line);
            const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
            if (kind == 'n' || kind == 'm') {
                if (words.size() < 6)
                    throw MeasureError("transistor " + words[0] + " in " + name + " has too few terminals");
                for (const auto& word : words)
                    if (lower(word).rfind("delvtrand=", 0) == 0)
                        throw MeasureError("transistor " + words[0] + " in " + name + " already has delvtrand");
                char value[64];
                std::snprintf(value, sizeof value, " delvtrand=%.6e", sigma * draws.next());
                body.push_back(line + value);
                ++devices;
            } else if (kind == 'x') {
                size_t last = words.size() - 1;
                while (last > 0 && is_parameter(words[last]))
                    --last;
                if (last < 1)
                    throw MeasureError("instance " + words[0] + " in " + name + " names no subcircuit");
                const auto child = lower(words[last]);
                if (!subcircuits.count(child))
                    throw MeasureError("instance " + words[0] + " in " + name + " places " + child +
                                       ", which is not in the netlist");
                const auto copy = child + "_" + path + lower(words[0]);
                children.push_back(child);
                children.push_back(copy);
                words[last] = copy;
                std::string rewritten;
                for (const auto& word : words)
                    rewritten += (rewritten.empty() ? "" : " ") + word;
                body.push_back(rewritten);
            } else {
                body.push_back(line);
            }
        }

        // each copy draws after its parent's own devices, in the order of placement
        for (size_t i = 0; i < children.size(); i += 2)
            write(children[i], children[i + 1], children[i + 1].substr(children[i].size() + 1) + "_");

        auto header = words_of(circuit.header);
        header[1] = renamed;
        std::string line;
        for (const auto& word : header)
            line += (line.empty() ? "" : " ") + word;
        out << line << "\n";
        for (const auto& device : body)
            out << device << "\n";
        out << ".ends\n";
    }
};

}

MismatchResult write_mismatch(const std::string& text, const std::string& top, std::uint64_t seed,
                              double sigma)
{
    if (!(sigma > 0) || sigma > 0.1)
        throw MeasureError("sigma must lie between 0 and 0.1 V");
    const auto subcircuits = subcircuits_of(text);
    const auto name = lower(top);
    if (!subcircuits.count(name))
        throw MeasureError("no subcircuit " + top + " in the netlist");

    Writer writer{subcircuits, Gaussian(seed), sigma, {}, 0};
    writer.write(name, name, "");
    if (writer.devices == 0)
        throw MeasureError("no transistor under " + top);
    return {writer.out.str(), writer.devices};
}

}
