#pragma once

// written from the design document "Charge-transfer amplifier", sections
// "Slot table" and "Reset" (28 settling slots after power-down)

struct Phases {
    bool power_down, reset, clamp, precharge, track, init, transfer, strobe, valid;
};

constexpr int conversion_slots = 20;
constexpr int settle_slots = 28;

// slot table of one conversion (track is on in every slot)
struct SlotRow {
    int first, last;
    bool reset, clamp, precharge, transfer, strobe;
};

constexpr SlotRow slot_table[] = {
    // first last  reset  clamp  precharge  transfer  strobe
    {0,  3,  true,  true,  true,  false, false},
    {4,  5,  false, true,  true,  false, false},
    {6,  7,  false, false, true,  false, false},
    {8,  8,  false, false, false, false, false},
    {9,  16, false, false, false, true,  false},
    {17, 17, false, false, false, true,  true},
    {18, 19, false, true,  false, false, true},
};

// power-down and reset: sources off, clamps and out switches on
constexpr Phases powered_down_phases = {
    true, false, true, true, false, false, false, false, false};

// settling after release: reset, clamp, precharge and track held on
constexpr Phases settling_phases = {
    false, true, true, true, true, false, false, false, false};

class SequencerModel {
public:
    enum class Mode { held, powered_down, settling, init_conversion, conversion };

    // rst_n falling clears everything at once, without a clock
    void assert_reset()
    {
        mode = Mode::held;
        slot = 0;
        release_edges = 0;
        pd_first = true;
        pd_second = true;
    }

    // rising clock edge with rst_n and pd as they stand before it
    void clock(bool rst_n, bool pd)
    {
        if (!rst_n) {
            assert_reset();
            return;
        }

        // two edges through the reset synchroniser before the sequence runs
        if (release_edges < 2) {
            ++release_edges;
            return;
        }

        // pd reaches the sequence through two flops that read asserted out of reset
        bool pd_seen = pd_second;
        pd_second = pd_first;
        pd_first = pd;

        if (pd_seen) {
            mode = Mode::powered_down;
            slot = 0;
            return;
        }

        switch (mode) {
        case Mode::held:
        case Mode::powered_down:
            mode = Mode::settling;
            slot = 0;
            break;
        case Mode::settling:
            if (++slot == settle_slots) {
                mode = Mode::init_conversion;
                slot = 0;
            }
            break;
        case Mode::init_conversion:
            if (++slot == conversion_slots) {
                mode = Mode::conversion;
                slot = 0;
            }
            break;
        case Mode::conversion:
            if (++slot == conversion_slots)
                slot = 0;
            break;
        }
    }

    Phases outputs() const
    {
        switch (mode) {
        case Mode::held:
        case Mode::powered_down:
            return powered_down_phases;
        case Mode::settling:
            return settling_phases;
        default:
            break;
        }
        for (const SlotRow &row : slot_table) {
            if (slot >= row.first && slot <= row.last) {
                return {false, row.reset, row.clamp, row.precharge, true,
                        mode == Mode::init_conversion, row.transfer, row.strobe,
                        mode == Mode::conversion};
            }
        }
        return {};
    }

    Mode mode = Mode::held;
    int slot = 0;

private:
    int release_edges = 0;
    bool pd_first = true;
    bool pd_second = true;
};
