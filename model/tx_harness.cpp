#include <cerrno>
#include <cstdio>
#include <cstring>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vmintx_tx_model.h"
#include "params.hpp"
#include "verilated.h"

static_assert(__BYTE_ORDER__ == __ORDER_LITTLE_ENDIAN__, "OUT is written as little-endian doubles");

namespace {

using mintx::fail;

struct Cycle {
    bool rst_n;
    bool mode1;
    bool mode0;
    bool din;
};

// one line a clock cycle: rst_n, mode (two bits, mode1 first) and din
std::vector<Cycle> read_cycles(const std::string& path) {
    std::vector<Cycle> cycles;
    std::istringstream lines(mintx::read_file(path));
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::vector<std::string> fields = mintx::fields_of(line);
        if (fields.empty()) continue;
        if (fields.size() != 3)
            fail("%s:%d: expected 'rst_n mode din', found %zu fields", path.c_str(), number, fields.size());
        const std::string& mode = fields[1];
        if (mode.size() != 2)
            fail("%s:%d: mode '%s' is not two bits", path.c_str(), number, mode.c_str());
        cycles.push_back(Cycle{mintx::level_of(fields[0], path, number, "rst_n"),
                               mintx::level_of(mode.substr(0, 1), path, number, "mode1"),
                               mintx::level_of(mode.substr(1, 1), path, number, "mode0"),
                               mintx::level_of(fields[2], path, number, "din")});
    }
    if (cycles.empty()) fail("%s: no cycles", path.c_str());
    return cycles;
}

void apply(Vmintx_tx_model& top, const Cycle& cycle) {
    top.rst_n = cycle.rst_n;
    top.mode1 = cycle.mode1;
    top.mode0 = cycle.mode0;
    top.din = cycle.din;
}

int run(int argc, char** argv) {
    if (argc != 5) fail("usage: mintx_tx_model PARAMS CYCLES OUT LEVELS");
    const mintx::Params params = mintx::read_params(argv[1]);
    const std::vector<Cycle> cycles = read_cycles(argv[2]);
    const std::string out_path = argv[3];
    const std::string levels_path = argv[4];
    const long period = params.steps_per_bit();
    if (period % 2) fail("%s: a clock period of %ld steps has no middle", argv[1], period);

    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vmintx_tx_model>(context.get());
    mintx::drive(*top, params);

    // model reset, with the modulator's clock low and its first cycle's inputs applied
    apply(*top, cycles[0]);
    top->clk = 0;
    top->step_rst = 1;
    top->step_clk = 0;
    top->eval();
    top->step_clk = 1;
    top->eval();
    top->step_rst = 0;

    // The clock is high in the first half of each cycle. Inputs change at its falling edge, half a
    // cycle before the rising edge that samples them, and clk moves while step_clk is low so the
    // model sees data only after the modulator has settled.
    FILE* out = mintx::open_output(out_path);
    FILE* levels = mintx::open_output(levels_path);
    std::vector<double> trace;
    std::vector<unsigned char> states;
    trace.reserve(period);
    states.reserve(period);
    for (size_t index = 0; index < cycles.size(); ++index) {
        for (long step = 0; step < period; ++step) {
            if (step == period / 2 && index + 1 < cycles.size()) apply(*top, cycles[index + 1]);
            top->clk = step < period / 2;
            top->step_clk = 0;
            top->eval();
            trace.push_back(top->v_out);
            states.push_back(top->data | top->pol << 1 | top->clk << 2);
            top->step_clk = 1;
            top->eval();
        }
        mintx::write_values(out, out_path, trace);
        mintx::write_values(levels, levels_path, states);
        trace.clear();
        states.clear();
    }
    top->final();
    mintx::close_output(out, out_path);
    mintx::close_output(levels, levels_path);

    std::printf("mintx_tx_model: %zu cycles, %ld steps\n", cycles.size(), static_cast<long>(cycles.size()) * period);
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return mintx::guarded("mintx_tx_model", run, argc, argv); }
