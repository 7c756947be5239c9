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
        Hold hold{steps, mintx::level_of(fields[1], path, number, "data"), mintx::level_of(fields[2], path, number, "pol")};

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

int run(int argc, char** argv) {
    if (argc != 4) fail("usage: mintx_model PARAMS STIM OUT");
    const std::string out_path = argv[3];
    const mintx::Params params = mintx::read_params(argv[1]);
    const std::vector<Hold> holds = read_stimulus(argv[2], params.steps_per_bit());

    FILE* out = mintx::open_output(out_path);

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
                mintx::write_values(out, out_path, trace);
                trace.clear();
            }
        }
        steps += hold.steps;
    }
    mintx::write_values(out, out_path, trace);
    top->final();
    mintx::close_output(out, out_path);

    std::printf("mintx_model: %ld rising edges, %ld steps\n", edges, steps);
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return mintx::guarded("mintx_model", run, argc, argv); }
