#pragma once

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace mintx {

const char* const LOAD_NAMES[] = {"step_s", "bit_s", "r_ohm", "c_f"};
// index 0 fires with pol low, index 1 with pol high
const char* const SETS[] = {"pos", "neg"};
const char* const LOBES[] = {"a", "b", "c", "d"};
const char* const LOBE_FIELDS[] = {"delay_s", "rise_s", "fall_s", "amp_a", "shape"};

class ModelError : public std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] inline void fail(const char* format, ...) {
    va_list args;
    va_start(args, format);
    va_list again;
    va_copy(again, args);
    std::vector<char> text(std::vsnprintf(nullptr, 0, format, args) + 1);
    va_end(args);
    std::vsnprintf(text.data(), text.size(), format, again);
    va_end(again);
    throw ModelError(text.data());
}

struct Entry {
    double value = 0.0;
    int line = 0;
};

struct Params {
    std::map<std::string, Entry> entries;

    double operator[](const std::string& name) const { return entries.at(name).value; }
    int line(const std::string& name) const { return entries.at(name).line; }
    long steps_per_bit() const { return std::lround((*this)["bit_s"] / (*this)["step_s"]); }
};

inline std::vector<std::string> parameter_names() {
    std::vector<std::string> names(std::begin(LOAD_NAMES), std::end(LOAD_NAMES));
    for (const char* set : SETS)
        for (const char* lobe : LOBES)
            for (const char* field : LOBE_FIELDS) names.push_back(std::string(set) + "_" + lobe + "_" + field);
    return names;
}

inline std::string read_file(const std::string& path) {
    FILE* file = std::fopen(path.c_str(), "rb");
    if (!file) fail("%s: cannot read (%s)", path.c_str(), std::strerror(errno));
    std::string text;
    char buffer[65536];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, count);
    bool bad = std::ferror(file);
    std::fclose(file);
    if (bad) fail("%s: cannot read (%s)", path.c_str(), std::strerror(errno));
    return text;
}

// whitespace-separated fields of one line, with everything from '#' on dropped
inline std::vector<std::string> fields_of(const std::string& line) {
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

// plain decimals only, the same grammar that mintx.model accepts
inline bool is_number(const std::string& text) {
    size_t i = 0;
    size_t n = text.size();
    if (i < n && (text[i] == '+' || text[i] == '-')) ++i;
    size_t digits = 0;
    while (i < n && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    if (i < n && text[i] == '.') {
        ++i;
        while (i < n && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < n && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < n && (text[i] == '+' || text[i] == '-')) ++i;
        size_t exponent = 0;
        while (i < n && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++exponent;
        if (exponent == 0) return false;
    }
    return i == n;
}

inline void check_params(const std::string& path, const Params& params) {
    std::string missing;
    for (const std::string& name : parameter_names())
        if (!params.entries.count(name)) missing += (missing.empty() ? "" : ", ") + name;
    if (!missing.empty()) fail("%s: missing %s", path.c_str(), missing.c_str());

    // ranges
    auto positive = [&](const std::string& name) {
        if (!(params[name] > 0))
            fail("%s:%d: %s must be > 0, got %.6g", path.c_str(), params.line(name), name.c_str(), params[name]);
    };
    for (const char* name : LOAD_NAMES) positive(name);
    for (const char* set : SETS)
        for (const char* lobe : LOBES) {
            std::string prefix = std::string(set) + "_" + lobe + "_";
            positive(prefix + "rise_s");
            positive(prefix + "fall_s");
            std::string shape = prefix + "shape";
            if (!(params[shape] >= 1))
                fail("%s:%d: %s must be >= 1, got %.6g", path.c_str(), params.line(shape), shape.c_str(),
                     params[shape]);
        }

    double per_bit = params["bit_s"] / params["step_s"];
    if (std::fabs(per_bit - std::round(per_bit)) > 1e-6 * per_bit)
        fail("%s:%d: bit_s is %.9g steps, not a whole number", path.c_str(), params.line("bit_s"), per_bit);

    // every lobe lies between its edge and the earliest next edge
    for (const char* set : SETS)
        for (const char* lobe : LOBES) {
            std::string name = std::string(set) + "_" + lobe;
            std::string delay = name + "_delay_s";
            double start = params[delay] - params[name + "_rise_s"];
            double end = params[delay] + params[name + "_fall_s"];
            if (start < 0)
                fail("%s:%d: lobe %s starts at %.6g s, before the edge", path.c_str(), params.line(delay),
                     name.c_str(), start);
            if (end > params["bit_s"])
                fail("%s:%d: lobe %s ends at %.6g s, after bit_s %.6g s", path.c_str(), params.line(delay),
                     name.c_str(), end, params["bit_s"]);
        }
}

inline Params read_params(const std::string& path) {
    const std::vector<std::string> names = parameter_names();
    Params params;
    std::istringstream lines(read_file(path));
    std::string line;
    int number = 0;

    while (std::getline(lines, line)) {
        ++number;
        std::vector<std::string> fields = fields_of(line);
        if (fields.empty()) continue;
        if (fields.size() != 2)
            fail("%s:%d: expected a name and a value, found %zu fields", path.c_str(), number, fields.size());

        const std::string& name = fields[0];
        const std::string& text = fields[1];
        bool known = false;
        for (const std::string& candidate : names) known = known || candidate == name;
        if (!known) fail("%s:%d: unknown name '%s'", path.c_str(), number, name.c_str());
        auto previous = params.entries.find(name);
        if (previous != params.entries.end())
            fail("%s:%d: %s repeated (first on line %d)", path.c_str(), number, name.c_str(),
                 previous->second.line);
        if (!is_number(text))
            fail("%s:%d: %s value '%s' is not a number", path.c_str(), number, name.c_str(), text.c_str());
        double value = std::strtod(text.c_str(), nullptr);
        if (!std::isfinite(value))
            fail("%s:%d: %s value '%s' is not finite", path.c_str(), number, name.c_str(), text.c_str());
        params.entries[name] = Entry{value, number};
    }

    check_params(path, params);
    return params;
}

// Top is any Verilator model with mintx_model's real ports.
template <class Top>
void drive(Top& top, const Params& params) {
    top.step_s = params["step_s"];
    top.r_ohm = params["r_ohm"];
    top.c_f = params["c_f"];

    for (int set = 0; set < 2; ++set)
        for (int lobe = 0; lobe < 4; ++lobe) {
            std::string prefix = std::string(SETS[set]) + "_" + LOBES[lobe] + "_";
            int index = 4 * set + lobe;
            top.delay_s[index] = params[prefix + "delay_s"];
            top.rise_s[index] = params[prefix + "rise_s"];
            top.fall_s[index] = params[prefix + "fall_s"];
            top.amp_a[index] = params[prefix + "amp_a"];
            top.shape[index] = params[prefix + "shape"];
        }
}

// a field of an input file that must be 0 or 1
inline bool level_of(const std::string& text, const std::string& path, int number, const char* what) {
    if (text == "0" || text == "1") return text == "1";
    fail("%s:%d: %s '%s' is not 0 or 1", path.c_str(), number, what, text.c_str());
}

// binary outputs of the harnesses
inline FILE* open_output(const std::string& path) {
    FILE* file = std::fopen(path.c_str(), "wb");
    if (!file) fail("%s: cannot write (%s)", path.c_str(), std::strerror(errno));
    return file;
}

template <class Value>
void write_values(FILE* file, const std::string& path, const std::vector<Value>& values) {
    if (std::fwrite(values.data(), sizeof(Value), values.size(), file) != values.size())
        fail("%s: cannot write (%s)", path.c_str(), std::strerror(errno));
}

inline void close_output(FILE* file, const std::string& path) {
    if (std::fclose(file) != 0) fail("%s: cannot write (%s)", path.c_str(), std::strerror(errno));
}

// a harness's main: every input or output error exits 2 with its message
template <class Run>
int guarded(const char* name, Run run, int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const ModelError& error) {
        std::fprintf(stderr, "%s: %s\n", name, error.what());
        return 2;
    }
}

}  // namespace mintx
