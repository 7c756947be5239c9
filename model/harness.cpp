#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vmintx_model.h"
#include "verilated.h"

static_assert(__BYTE_ORDER__ == __ORDER_LITTLE_ENDIAN__, "OUT is written as little-endian doubles");

namespace {

const char* const LOAD_NAMES[] = {"step_s", "bit_s", "r_ohm", "c_f"};
const char* const LOBES[] = {"a", "b", "c", "d"};
const char* const LOBE_FIELDS[] = {"delay_s", "rise_s", "fall_s", "amp_a", "shape"};

struct Entry {
    double value = 0.0;
    int line = 0;
};

[[noreturn]] void fail(const char* format, ...) {
    va_list args;
    va_start(args, format);
    std::fputs("mintx_model: ", stderr);
    std::vfprintf(stderr, format, args);
    std::fputc('\n', stderr);
    va_end(args);
    std::exit(2);
}

std::vector<std::string> parameter_names() {
    std::vector<std::string> names(std::begin(LOAD_NAMES), std::end(LOAD_NAMES));
    for (const char* lobe : LOBES)
        for (const char* field : LOBE_FIELDS) names.push_back(std::string(lobe) + "_" + field);
    return names;
}

std::string read_file(const std::string& path) {
    FILE* file = std::fopen(path.c_str(), "rb");
    if (!file) fail("%s: cannot read (%s)", path.c_str(), std::strerror(errno));
    std::string text;
    char buffer[65536];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, count);
    if (std::ferror(file)) fail("%s: cannot read (%s)", path.c_str(), std::strerror(errno));
    std::fclose(file);
    return text;
}

// plain decimals only, the same grammar that mintx.model accepts
bool is_number(const std::string& text) {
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

std::map<std::string, Entry> read_params(const std::string& path) {
    const std::vector<std::string> names = parameter_names();
    std::map<std::string, Entry> params;
    std::istringstream lines(read_file(path));
    std::string line;
    int number = 0;

    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line.substr(0, line.find('#')));
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token) tokens.push_back(token);
        if (tokens.empty()) continue;
        if (tokens.size() != 2)
            fail("%s:%d: expected a name and a value, found %zu fields", path.c_str(), number, tokens.size());

        const std::string& name = tokens[0];
        const std::string& text = tokens[1];
        bool known = false;
        for (const std::string& candidate : names) known = known || candidate == name;
        if (!known) fail("%s:%d: unknown name '%s'", path.c_str(), number, name.c_str());
        auto previous = params.find(name);
        if (previous != params.end())
            fail("%s:%d: %s repeated (first on line %d)", path.c_str(), number, name.c_str(),
                 previous->second.line);
        if (!is_number(text))
            fail("%s:%d: %s value '%s' is not a number", path.c_str(), number, name.c_str(), text.c_str());
        double value = std::strtod(text.c_str(), nullptr);
        if (!std::isfinite(value))
            fail("%s:%d: %s value '%s' is not finite", path.c_str(), number, name.c_str(), text.c_str());
        params[name] = Entry{value, number};
    }

    std::string missing;
    for (const std::string& name : names)
        if (!params.count(name)) missing += (missing.empty() ? "" : ", ") + name;
    if (!missing.empty()) fail("%s: missing %s", path.c_str(), missing.c_str());

    // ranges
    auto positive = [&](const std::string& name) {
        const Entry& entry = params[name];
        if (!(entry.value > 0))
            fail("%s:%d: %s must be > 0, got %.6g", path.c_str(), entry.line, name.c_str(), entry.value);
    };
    for (const char* name : LOAD_NAMES) positive(name);
    for (const char* lobe : LOBES) {
        std::string prefix = std::string(lobe) + "_";
        positive(prefix + "rise_s");
        positive(prefix + "fall_s");
        const Entry& shape = params[prefix + "shape"];
        if (!(shape.value >= 1))
            fail("%s:%d: %sshape must be >= 1, got %.6g", path.c_str(), shape.line, prefix.c_str(), shape.value);
    }

    const Entry& bit = params["bit_s"];
    double per_bit = bit.value / params["step_s"].value;
    if (std::fabs(per_bit - std::round(per_bit)) > 1e-6 * per_bit)
        fail("%s:%d: bit_s is %.9g steps, not a whole number", path.c_str(), bit.line, per_bit);

    for (const char* lobe : LOBES) {
        std::string prefix = std::string(lobe) + "_";
        const Entry& delay = params[prefix + "delay_s"];
        double start = delay.value - params[prefix + "rise_s"].value;
        double end = delay.value + params[prefix + "fall_s"].value;
        if (start < 0)
            fail("%s:%d: lobe %s starts at %.6g s, before the bit", path.c_str(), delay.line, lobe, start);
        if (end > bit.value)
            fail("%s:%d: lobe %s ends at %.6g s, after bit_s %.6g s", path.c_str(), delay.line, lobe, end,
                 bit.value);
    }
    return params;
}

std::vector<unsigned char> read_bits(const std::string& path) {
    const std::string text = read_file(path);
    std::vector<unsigned char> bits;
    int line = 1;
    for (char character : text) {
        if (character == '0' || character == '1')
            bits.push_back(character == '1');
        else if (character == '\n')
            ++line;
        else if (!std::isspace(static_cast<unsigned char>(character))) {
            if (std::isprint(static_cast<unsigned char>(character)))
                fail("%s:%d: '%c' is not a bit", path.c_str(), line, character);
            fail("%s:%d: byte 0x%02x is not a bit", path.c_str(), line, static_cast<unsigned char>(character));
        }
    }
    if (bits.empty()) fail("%s: no bits", path.c_str());
    return bits;
}

void drive(Vmintx_model& top, std::map<std::string, Entry>& params) {
    top.step_s = params["step_s"].value;
    top.bit_s = params["bit_s"].value;
    top.r_ohm = params["r_ohm"].value;
    top.c_f = params["c_f"].value;

    top.a_delay_s = params["a_delay_s"].value;
    top.a_rise_s = params["a_rise_s"].value;
    top.a_fall_s = params["a_fall_s"].value;
    top.a_amp_a = params["a_amp_a"].value;
    top.a_shape = params["a_shape"].value;

    top.b_delay_s = params["b_delay_s"].value;
    top.b_rise_s = params["b_rise_s"].value;
    top.b_fall_s = params["b_fall_s"].value;
    top.b_amp_a = params["b_amp_a"].value;
    top.b_shape = params["b_shape"].value;

    top.c_delay_s = params["c_delay_s"].value;
    top.c_rise_s = params["c_rise_s"].value;
    top.c_fall_s = params["c_fall_s"].value;
    top.c_amp_a = params["c_amp_a"].value;
    top.c_shape = params["c_shape"].value;

    top.d_delay_s = params["d_delay_s"].value;
    top.d_rise_s = params["d_rise_s"].value;
    top.d_fall_s = params["d_fall_s"].value;
    top.d_amp_a = params["d_amp_a"].value;
    top.d_shape = params["d_shape"].value;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) fail("usage: mintx_model PARAMS BITS OUT");
    const std::string out_path = argv[3];
    std::map<std::string, Entry> params = read_params(argv[1]);
    const std::vector<unsigned char> bits = read_bits(argv[2]);
    const long steps_per_bit = std::lround(params["bit_s"].value / params["step_s"].value);

    FILE* out = std::fopen(out_path.c_str(), "wb");
    if (!out) fail("%s: cannot write (%s)", out_path.c_str(), std::strerror(errno));

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vmintx_model>(context.get());
    drive(*top, params);

    // reset
    top->data = 0;
    top->rst = 1;
    top->clk = 0;
    top->eval();
    top->clk = 1;
    top->eval();
    top->rst = 0;

    // v_out is sampled before each rising edge, so the first value is the idle level at t = 0
    std::vector<double> trace(steps_per_bit);
    for (unsigned char bit : bits) {
        top->data = bit;
        for (long step = 0; step < steps_per_bit; ++step) {
            top->clk = 0;
            top->eval();
            trace[step] = top->v_out;
            top->clk = 1;
            top->eval();
        }
        if (std::fwrite(trace.data(), sizeof(double), trace.size(), out) != trace.size())
            fail("%s: cannot write (%s)", out_path.c_str(), std::strerror(errno));
    }
    top->final();
    if (std::fclose(out) != 0) fail("%s: cannot write (%s)", out_path.c_str(), std::strerror(errno));

    std::printf("mintx_model: %zu bits, %ld steps\n", bits.size(), static_cast<long>(bits.size()) * steps_per_bit);
    return 0;
}
