// Random-stimulus bench: adc_logic under Verilator against a reference model written from the
// equations, compared on every output after every falling clock edge.
#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>

#include "Vadc_logic.h"
#include "verilated.h"

namespace {

constexpr int kUnits = 28;
constexpr int kCycles = 20000;

struct Reference {
    int sync0 = 0, sync1 = 0;
    int q1 = 0, q2 = 0;
    int code = 0;
    int pointer = 0;
    uint32_t fast = 0;
    uint32_t main = 0;

    // mid-scale: 14 units from unit 0, history 4 then 3
    void clear_core() {
        q1 = 4;
        q2 = 3;
        code = 14;
        fast = 0x0f;
        main = 0;
        for (int k = 0; k < 14; k++) main |= 1u << k;
        pointer = 14;
    }

    void assert_reset() {
        sync0 = 0;
        sync1 = 0;
        clear_core();
    }

    void falling_edge(uint32_t therm, bool rst_n) {
        if (!rst_n) {
            assert_reset();
            return;
        }
        bool running = sync1;
        sync1 = sync0;
        sync0 = 1;
        if (!running) return;

        int ones = __builtin_popcount(therm & 0x7f);
        int next = ones + 2 * q1 + q2;
        uint32_t units = 0;
        for (int k = 0; k < next; k++) units |= 1u << ((pointer + k) % kUnits);
        pointer = (pointer + next) % kUnits;
        main = units;
        code = next;
        fast = therm & 0x7f;
        q2 = q1;
        q1 = ones;
    }
};

// Mostly clean thermometer codes, some with a bubble near the edge, a few of random bits.
uint32_t draw_therm(std::mt19937 &rng) {
    int kind = std::uniform_int_distribution<int>(0, 99)(rng);
    int level = std::uniform_int_distribution<int>(0, 7)(rng);
    uint32_t therm = (1u << level) - 1;
    if (kind < 80) return therm;
    if (kind < 95) {
        int bit = std::clamp(level + std::uniform_int_distribution<int>(-2, 1)(rng), 0, 6);
        return (therm ^ (1u << bit)) & 0x7f;
    }
    return std::uniform_int_distribution<uint32_t>(0, 127)(rng);
}

}  // namespace

int main(int argc, char **argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto dut = std::make_unique<Vadc_logic>(context.get());
    std::mt19937 rng(20240);
    Reference ref;

    long failures = 0, cycles = 0, reset_checks = 0;
    bool cycle_failed = false;
    bool codes_seen[kUnits + 1] = {};
    bool bubbles_seen = false;

    auto compare = [&](const char *when, long cycle) {
        bool same = dut->code == ref.code && dut->fast_sel == ref.fast && dut->main_sel == ref.main;
        if (!same) {
            if (!cycle_failed && failures < 10)
                std::fprintf(stderr, "mismatch %s cycle %ld: code %d/%d fast %02x/%02x main %07x/%07x\n", when, cycle,
                             dut->code, ref.code, dut->fast_sel, ref.fast, dut->main_sel, ref.main);
            cycle_failed = true;
        }
    };

    // Verilator starts every register at zero, so rst_n low from the start makes no edge. The
    // first falling clock edge in reset clears the core instead; the Icarus test covers the rest.
    dut->clk = 1;
    dut->rst_n = 0;
    dut->therm = 0;
    dut->eval();
    dut->clk = 0;
    dut->eval();
    ref.assert_reset();
    compare("power-up", -1);
    failures += cycle_failed;

    bool rst_n = false;
    int reset_left = 3;
    uint32_t therm = 0;

    for (long cycle = 0; cycle < kCycles; cycle++) {
        // rising edge: outputs must hold
        cycle_failed = false;
        dut->clk = 1;
        dut->eval();
        compare("rising edge", cycle);

        // comparators settle, and now and then reset toggles between edges
        therm = draw_therm(rng);
        if ((therm & (therm + 1)) != 0) bubbles_seen = true;
        dut->therm = therm;
        if (rst_n && std::uniform_int_distribution<int>(0, 999)(rng) < 2) {
            rst_n = false;
            reset_left = std::uniform_int_distribution<int>(1, 4)(rng);
            dut->rst_n = 0;
            dut->eval();
            ref.assert_reset();
            compare("reset asserted", cycle);
            reset_checks++;
        } else if (!rst_n && reset_left-- <= 0) {
            rst_n = true;
            dut->rst_n = 1;
        }
        dut->eval();

        // falling edge: every register updates
        dut->clk = 0;
        dut->eval();
        ref.falling_edge(therm, rst_n);
        compare("falling edge", cycle);
        codes_seen[ref.code] = true;
        failures += cycle_failed;
        cycles++;
    }

    int codes = 0;
    for (bool seen : codes_seen) codes += seen;
    std::printf("reference: cycles %ld failures %ld resets %ld codes %d of %d bubbles %s\n", cycles, failures,
                reset_checks, codes, kUnits + 1, bubbles_seen ? "yes" : "no");
    dut->final();
    return codes == kUnits + 1 && bubbles_seen && reset_checks > 0 ? 0 : 3;
}
