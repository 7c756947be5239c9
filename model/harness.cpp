#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vmintx_model.h"
#include "params.hpp"
#include "verilated.h"

static_assert(__BYTE_ORDER__ == __ORDER_LITTLE_ENDIAN__, "OUT is written as little-endian doubles");

namespace {

using mintx::fail;

struct Hold {
    long steps;
    int data;
    int pol;
};

bool is_level(const std::string& text) { return text == "0" || text == "1"; }

long whole_steps(const std::string& text) {
    if (text.empty() || text.size() > 18) return 0;
    for (char character : text)
        if (!std::isdigit(static_cast<unsigned char>(character))) return 0;
    return std::strtol(text.c_str(), nullptr, 10);
}

std::vector<Hold> read_stimulus(const std::string& path, long steps_per_bit) {
    std::istringstream lines(mintx::read_file(path));
    std::vector<Hold> holds;
    std::string line;
    int number = 0;
    long step = 0;
    long last_edge = -1;
    int data_before = 0;

    while (std::getline(lines, line)) {
        ++number;
        std::vector<std::string> fields = mintx::fields_of(line);
        if (fields.empty()) continue;
        if (fields.size() != 3)
            fail("%s:%d: expected steps, data and pol, found %zu fields", path.c_str(), number, fields.size());
        long steps = whole_steps(fields[0]);
        if (steps <= 0)
            fail("%s:%d: steps '%s' is not a positive whole number", path.c_str(), number, fields[0].c_str());
        if (!is_level(fields[1]))
            fail("%s:%d: data '%s' is not 0 or 1", path.c_str(), number, fields[1].c_str());
        if (!is_level(fields[2]))
            fail("%s:%d: pol '%s' is not 0 or 1", path.c_str(), number, fields[2].c_str());
        Hold hold{steps, fields[1] == "1", fields[2] == "1"};

        // data is low before the first step
        if (hold.data && !data_before) {
            if (last_edge >= 0 && step - last_edge < steps_per_bit)
                fail("%s:%d: rising edge %ld steps after the one before, bit_s is %ld steps", path.c_str(), number,
                     step - last_edge, steps_per_bit);
            last_edge = step;
        }
        data_before = hold.data;
        step += steps;
        holds.push_back(hold);
    }
    if (holds.empty()) fail("%s: no steps", path.c_str());
    return holds;
}

void write_values(FILE* out, const std::string& path, const std::vector<double>& values) {
    if (std::fwrite(values.data(), sizeof(double), values.size(), out) != values.size())
        fail("%s: cannot write (%s)", path.c_str(), std::strerror(errno));
}

int run(int argc, char** argv) {
    if (argc != 4) fail("usage: mintx_model PARAMS STIM OUT");
    const std::string out_path = argv[3];
    const mintx::Params params = mintx::read_params(argv[1]);
    const std::vector<Hold> holds = read_stimulus(argv[2], params.steps_per_bit());

    FILE* out = std::fopen(out_path.c_str(), "wb");
    if (!out) fail("%s: cannot write (%s)", out_path.c_str(), std::strerror(errno));

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vmintx_model>(context.get());
    mintx::drive(*top, params);

    // reset
    top->data = 0;
    top->pol = 0;
    top->rst = 1;
    top->clk = 0;
    top->eval();
    top->clk = 1;
    top->eval();
    top->rst = 0;

    // v_out is sampled before each rising clock edge, so the first value is the idle level at t = 0
    std::vector<double> trace;
    trace.reserve(1 << 16);
    long steps = 0;
    long edges = 0;
    int data_before = 0;
    for (const Hold& hold : holds) {
        edges += hold.data && !data_before;
        data_before = hold.data;
        top->data = hold.data;
        top->pol = hold.pol;
        for (long step = 0; step < hold.steps; ++step) {
            top->clk = 0;
            top->eval();
            trace.push_back(top->v_out);
            top->clk = 1;
            top->eval();
            if (trace.size() == trace.capacity()) {
                write_values(out, out_path, trace);
                trace.clear();
            }
        }
        steps += hold.steps;
    }
    write_values(out, out_path, trace);
    top->final();
    if (std::fclose(out) != 0) fail("%s: cannot write (%s)", out_path.c_str(), std::strerror(errno));

    std::printf("mintx_model: %ld rising edges, %ld steps\n", edges, steps);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const mintx::ModelError& error) {
        std::fprintf(stderr, "mintx_model: %s\n", error.what());
        return 2;
    }
}
