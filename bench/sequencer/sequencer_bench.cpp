#include <cstdio>
#include <cstdlib>
#include <memory>
#include <random>
#include <vector>

#include "Vsequencer.h"
#include "verilated.h"

#include "reference.h"

namespace {

struct Segment {
    long cycles;
    bool rst_n, pd;
};

const char *const output_names[] = {
    "power_down", "reset", "clamp", "precharge", "track",
    "init", "transfer", "strobe", "valid"};

Phases rtl_outputs(const Vsequencer &top)
{
    return {bool(top.power_down), bool(top.reset), bool(top.clamp),
            bool(top.precharge), bool(top.track), bool(top.init),
            bool(top.transfer), bool(top.strobe), bool(top.valid)};
}

void as_array(const Phases &phases, bool (&values)[9])
{
    const bool list[9] = {phases.power_down, phases.reset, phases.clamp,
                          phases.precharge, phases.track, phases.init,
                          phases.transfer, phases.strobe, phases.valid};
    for (int i = 0; i < 9; ++i)
        values[i] = list[i];
}

const char *mode_name(SequencerModel::Mode mode)
{
    switch (mode) {
    case SequencerModel::Mode::held: return "reset";
    case SequencerModel::Mode::powered_down: return "power-down";
    case SequencerModel::Mode::settling: return "settling";
    case SequencerModel::Mode::init_conversion: return "init";
    case SequencerModel::Mode::conversion: return "conversion";
    }
    return "?";
}

bool in_conversion(SequencerModel::Mode mode)
{
    return mode == SequencerModel::Mode::init_conversion
           || mode == SequencerModel::Mode::conversion;
}

// random but seeded pd and rst_n, as runs of whole cycles
std::vector<Segment> make_stimulus(unsigned seed, long cycles)
{
    std::mt19937 random(seed);
    auto uniform = [&](long low, long high) {
        return std::uniform_int_distribution<long>(low, high)(random);
    };
    auto pulse = [&]() {
        long pick = uniform(0, 9);
        if (pick < 5) return uniform(1, 3);
        if (pick < 8) return uniform(4, 40);
        return uniform(41, 600);
    };

    std::vector<Segment> segments;
    long total = 0;
    auto add = [&](long length, bool rst_n, bool pd) {
        segments.push_back({length, rst_n, pd});
        total += length;
    };

    add(4, false, true);
    add(10, true, true);
    while (total < cycles) {
        long pick = uniform(0, 99);
        if (pick < 35) {
            // quiet stretch of whole conversions
            add(uniform(100, 1500), true, false);
        } else if (pick < 55) {
            // power-down at any slot
            add(uniform(1, 400), true, false);
            add(pulse(), true, true);
        } else if (pick < 67) {
            // reset while converting or waking
            add(uniform(1, 400), true, false);
            add(pulse(), false, false);
        } else if (pick < 79) {
            // reset during power-down
            add(uniform(1, 100), true, true);
            add(pulse(), false, true);
            add(uniform(1, 100), true, true);
        } else if (pick < 89) {
            // wake-up cut short by pd or by a reset
            add(uniform(1, 80), true, false);
            if (uniform(0, 1))
                add(pulse(), true, true);
            else
                add(pulse(), false, uniform(0, 1));
        } else {
            // pd chatter of one to three cycles
            for (long count = uniform(2, 8); count > 0; --count) {
                add(uniform(1, 3), true, false);
                add(uniform(1, 3), true, true);
            }
        }
    }
    return segments;
}

}  // namespace

int main(int argc, char **argv)
{
    unsigned seed = argc > 1 ? unsigned(std::strtoul(argv[1], nullptr, 10)) : 1;
    long cycles = argc > 2 ? std::strtol(argv[2], nullptr, 10) : 1000000;
    std::printf("seed %u, %ld cycles\n", seed, cycles);

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vsequencer>(context.get());
    SequencerModel model;

    long failures = 0;
    long mismatches = 0;
    long compares = 0;
    const int shown = 10;

    // table must cover every slot once
    for (int slot = 0; slot < conversion_slots; ++slot) {
        int rows = 0;
        for (const SlotRow &row : slot_table)
            rows += slot >= row.first && slot <= row.last;
        if (rows != 1) {
            std::printf("slot table: slot %d is in %d rows\n", slot, rows);
            ++failures;
        }
    }

    auto compare = [&](long cycle, const char *edge) {
        bool expected[9], seen[9];
        as_array(model.outputs(), expected);
        as_array(rtl_outputs(*top), seen);
        ++compares;
        for (int i = 0; i < 9; ++i) {
            if (expected[i] == seen[i])
                continue;
            if (mismatches < shown)
                std::printf("mismatch: cycle %ld after %s edge, %s is %d, model %d (%s slot %d)\n",
                            cycle, edge, output_names[i], int(seen[i]), int(expected[i]),
                            mode_name(model.mode), model.slot);
            ++mismatches;
        }
    };

    long conversions = 0, wakeups = 0;
    long resets_powered_down = 0, resets_waking = 0, resets_converting = 0;
    long pd_in_conversion = 0, pd_in_settling = 0;

    std::vector<Segment> stimulus = make_stimulus(seed, cycles);
    std::size_t segment = 0;
    long left = stimulus[0].cycles;

    bool rst_n = false, pd = true;
    model.assert_reset();
    top->clk = 0;
    top->rst_n = 0;
    top->pd = 1;
    top->eval();

    for (long cycle = 0; cycle < cycles; ++cycle) {
        // inputs change at the falling edge
        if (left == 0) {
            ++segment;
            left = stimulus[segment].cycles;
        }
        --left;
        bool next_rst_n = stimulus[segment].rst_n;
        pd = stimulus[segment].pd;
        if (rst_n && !next_rst_n) {
            switch (model.mode) {
            case SequencerModel::Mode::held:
            case SequencerModel::Mode::powered_down: ++resets_powered_down; break;
            case SequencerModel::Mode::settling: ++resets_waking; break;
            default: ++resets_converting; break;
            }
            model.assert_reset();
        }
        rst_n = next_rst_n;
        top->clk = 0;
        top->rst_n = rst_n;
        top->pd = pd;
        top->eval();
        if (cycle > 0)
            compare(cycle, "falling");

        // rising edge
        SequencerModel::Mode mode = model.mode;
        int slot = model.slot;
        model.clock(rst_n, pd);
        if (model.mode == SequencerModel::Mode::powered_down) {
            if (in_conversion(mode))
                ++pd_in_conversion;
            else if (mode == SequencerModel::Mode::settling)
                ++pd_in_settling;
        }
        if (mode == SequencerModel::Mode::init_conversion
            && model.mode == SequencerModel::Mode::conversion) {
            ++wakeups;
        }
        if (mode == SequencerModel::Mode::conversion && slot == conversion_slots - 1
            && model.mode == SequencerModel::Mode::conversion)
            ++conversions;
        top->clk = 1;
        top->eval();
        compare(cycle, "rising");
    }
    top->final();

    long resets = resets_powered_down + resets_waking + resets_converting;
    std::printf("compares %ld, output mismatches %ld\n", compares, mismatches);
    std::printf("conversions %ld, wake-ups %ld\n", conversions, wakeups);
    std::printf("pd asserted in %ld conversions and %ld settling stretches\n",
                pd_in_conversion, pd_in_settling);
    std::printf("resets %ld: %ld in power-down, %ld while settling, %ld while converting\n",
                resets, resets_powered_down, resets_waking, resets_converting);
    failures += mismatches;

    // a run that exercised too little fails
    auto enough = [&](const char *what, long count, long least) {
        if (count < least) {
            std::printf("too few %s: %ld, at least %ld needed\n", what, count, least);
            ++failures;
        }
    };
    enough("conversions", conversions, 20000);
    enough("wake-ups", wakeups, 500);
    enough("resets in power-down", resets_powered_down, 150);
    enough("resets while settling", resets_waking, 15);
    enough("resets while converting", resets_converting, 150);
    enough("pd assertions in a conversion", pd_in_conversion, 300);

    std::printf("failures = %ld\n", failures);
    return 0;
}
