#include <algorithm>
#include <cctype>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Token {
    std::string text;
    int line;
};

struct Statement {
    std::vector<Token> tokens;
    int line;
};

struct Net {
    bool driven = false;
    int line = 0;
};

struct Instance {
    std::string name;
    std::string cell;
    std::size_t pins;
    int line;
};

struct Subckt {
    std::string name;
    std::string file;
    int line = 0;
    std::vector<std::string> ports;
    std::map<std::string, Net> nets;
    std::vector<Instance> instances;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string where(const std::string& file, int line)
{
    return file + ":" + std::to_string(line) + ": ";
}

// whitespace around '=' is dropped first, so "l = 20n" stays one parameter
std::vector<Token> split(const std::string& text, const std::string& file, int line)
{
    std::string joined;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (std::isspace(static_cast<unsigned char>(text[i]))) {
            std::size_t next = text.find_first_not_of(" \t\r", i);
            if (next != std::string::npos && text[next] == '=')
                continue;
            if (!joined.empty() && joined.back() == '=')
                continue;
        }
        joined += text[i];
    }

    std::vector<Token> tokens;
    std::string word;
    int depth = 0;
    for (char c : joined) {
        if (c == '{')
            ++depth;
        if (c == '}' && --depth < 0)
            throw InputError(where(file, line) + "unbalanced '}'");
        if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
            if (!word.empty())
                tokens.push_back({lower(word), line});
            word.clear();
            continue;
        }
        word += c;
    }
    if (depth != 0)
        throw InputError(where(file, line) + "unbalanced '{'");
    if (!word.empty())
        tokens.push_back({lower(word), line});
    return tokens;
}

std::vector<Statement> read_statements(const std::string& file)
{
    std::ifstream input(file);
    if (!input)
        throw InputError(file + ": cannot read");

    std::vector<Statement> statements;
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        const std::size_t comment = text.find('$');
        if (comment != std::string::npos)
            text.erase(comment);
        const std::size_t first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '*')
            continue;

        if (text[first] == '+') {
            if (statements.empty())
                throw InputError(where(file, line) + "continuation with no line to continue");
            for (Token& token : split(text.substr(first + 1), file, line))
                statements.back().tokens.push_back(token);
            continue;
        }
        if (first != 0)
            throw InputError(where(file, line) + "indented line");
        statements.push_back({split(text, file, line), line});
    }
    if (input.bad() || !input.eof())
        throw InputError(file + ": read failed");
    if (line == 0)
        throw InputError(file + ": empty");
    return statements;
}

bool is_parameter(const std::string& text)
{
    return text.find('=') != std::string::npos || text == "params:";
}

// positional words up to the first parameter, with nothing positional after it
std::vector<Token> positional(const Statement& statement, const std::string& file)
{
    std::vector<Token> words;
    bool parameters = false;
    for (const Token& token : statement.tokens) {
        if (is_parameter(token.text)) {
            parameters = true;
            continue;
        }
        if (parameters)
            throw InputError(where(file, token.line) + "'" + token.text + "' after the parameters");
        words.push_back(token);
    }
    return words;
}

void touch(Subckt& subckt, const Token& token, bool driven)
{
    Net& net = subckt.nets[token.text];
    if (net.line == 0)
        net.line = token.line;
    net.driven = net.driven || driven;
}

void add_element(Subckt& subckt, const Statement& statement, const std::string& file)
{
    const std::vector<Token> words = positional(statement, file);
    const std::string& name = words.at(0).text;
    const auto fail = [&](const std::string& message) {
        throw InputError(where(file, statement.line) + name + ": " + message);
    };

    switch (name[0]) {
    case 'm':
    case 'n':
        if (words.size() != 6)
            fail("a transistor needs drain, gate, source, bulk and model");
        touch(subckt, words[1], true);
        touch(subckt, words[2], false);
        touch(subckt, words[3], true);
        touch(subckt, words[4], true);
        break;
    case 'c':
        if (words.size() < 4)
            fail("a capacitor needs two nodes and a value");
        touch(subckt, words[1], false);
        touch(subckt, words[2], false);
        break;
    case 'r':
        if (words.size() < 4)
            fail("a resistor needs two nodes and a value");
        touch(subckt, words[1], true);
        touch(subckt, words[2], true);
        break;
    case 'x':
        if (words.size() < 3)
            fail("an instance needs pins and a subcircuit name");
        for (std::size_t i = 1; i + 1 < words.size(); ++i)
            touch(subckt, words[i], true);
        subckt.instances.push_back({name, words.back().text, words.size() - 2, statement.line});
        break;
    default:
        fail("unsupported element");
    }
}

std::vector<Subckt> read_file(const std::string& file)
{
    std::vector<Subckt> subckts;
    Subckt* open = nullptr;

    for (const Statement& statement : read_statements(file)) {
        const std::string& keyword = statement.tokens.at(0).text;
        if (keyword == ".subckt") {
            if (open)
                throw InputError(where(file, statement.line) + "subcircuit inside " + open->name);
            const std::vector<Token> words = positional(statement, file);
            if (words.size() < 3)
                throw InputError(where(file, statement.line) + ".subckt needs a name and ports");
            subckts.push_back({});
            open = &subckts.back();
            open->name = words[1].text;
            open->file = file;
            open->line = statement.line;
            for (std::size_t i = 2; i < words.size(); ++i) {
                open->ports.push_back(words[i].text);
                touch(*open, words[i], false);
            }
        } else if (keyword == ".ends") {
            if (!open)
                throw InputError(where(file, statement.line) + ".ends with no open subcircuit");
            if (statement.tokens.size() > 2 ||
                (statement.tokens.size() == 2 && statement.tokens[1].text != open->name))
                throw InputError(where(file, statement.line) + ".ends does not match " + open->name);
            open = nullptr;
        } else if (keyword == ".param") {
            continue;
        } else if (keyword[0] == '.') {
            throw InputError(where(file, statement.line) + "unsupported directive " + keyword);
        } else if (!open) {
            throw InputError(where(file, statement.line) + "element outside a subcircuit");
        } else {
            add_element(*open, statement, file);
        }
    }

    if (open)
        throw InputError(where(file, open->line) + open->name + " has no .ends");
    if (subckts.empty())
        throw InputError(file + ": no subcircuit");
    return subckts;
}

// node 0 is the simulator's ground, the only net that is global without being a port
int check(const std::vector<Subckt>& subckts)
{
    std::map<std::string, const Subckt*> cells;
    int faults = 0;
    const auto fault = [&](const Subckt& subckt, int line, const std::string& message) {
        std::cout << where(subckt.file, line) << "subckt " << subckt.name << ": " << message << "\n";
        ++faults;
    };

    for (const Subckt& subckt : subckts) {
        if (!cells.emplace(subckt.name, &subckt).second)
            fault(subckt, subckt.line, "defined twice");
    }

    for (const Subckt& subckt : subckts) {
        const std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());
        for (const auto& [name, net] : subckt.nets) {
            if (!net.driven && !ports.count(name) && name != "0")
                fault(subckt, net.line, "net " + name + " reaches only gates and capacitors and is not a port");
        }

        for (const Instance& instance : subckt.instances) {
            const auto cell = cells.find(instance.cell);
            if (cell != cells.end() && cell->second->ports.size() != instance.pins)
                fault(subckt, instance.line,
                      "instance " + instance.name + " has " + std::to_string(instance.pins) + " pins, " +
                          instance.cell + " has " + std::to_string(cell->second->ports.size()) + " ports");
        }
    }
    return faults;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << "usage: cuatro_erc FILE.sp ...\n";
        return 2;
    }

    std::vector<Subckt> subckts;
    bool unreadable = false;
    for (int i = 1; i < argc; ++i) {
        try {
            for (Subckt& subckt : read_file(argv[i]))
                subckts.push_back(std::move(subckt));
        } catch (const InputError& error) {
            std::cerr << error.what() << "\n";
            unreadable = true;
        }
    }

    const int faults = check(subckts);
    if (unreadable)
        return 2;
    if (faults > 0)
        return 1;
    std::cout << "erc: no faults in " << subckts.size() << " subcircuits\n";
    return 0;
}
