#pragma once

#include "analysis.h"
#include "board.h"
#include "bringup.h"
#include "curve.h"
#include "logic.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"

#include <functional>
#include <vector>

namespace model {

struct StepRequest {
    int band = -1;
    double vc = 0;
    double phase = 0;
    double duration = 0;
    double kvco_scale = 1;
    // frequency at the start, where it is known from elsewhere; 0 keeps the model's own
    double start_hz = 0;
    // the ring's own drift at a fixed VC against time after the first REF edge
    Curve drift;
};

struct StepRun {
    std::vector<meas::PhaseCycle> cycles;
    int band_steps;
    double lock_time;
};

// the loop around the Verilated logic, with the processor's bus, held in reset from time 0
class Rig {
public:
    Rig(const Params& params, const Oscillator& oscillator, LoopSettings settings);
    Rig(const Params& params, const Oscillator& oscillator, double ref_hz,
        std::function<double(double)> temperature = {});

    // reset released in the low half of a REF cycle, a few cycles in
    void release_reset();
    void run_until_lock(double limit);

    Logic logic;
    ForcedWindow window;
    Loop loop;
    Board board;
    double release_time = 0;
    double lock_time = -1;
};

struct LockRun {
    double lock_time;
    int band;
    int count;
    bool cal_fail;
    bool lol;
};

// from reset release, the VCO's phase at rest set back by a number of its cycles
LockRun run_lock(const Params& params, const Oscillator& oscillator, double ref_hz, int phase_cycles = 0);

struct RampRun {
    bringup_report report;
    double peak_error;
    int band_steps;
};

// -40 to 125 to -40 C in 2 ms after lock at -40 C, the bring-up code polling the
// status; a REF gap starts at a time into the ramp where one is given
RampRun run_ramp(const Params& params, const Oscillator& oscillator, double gap_into_ramp = 0, double gap_length = 0);

struct BringupRun {
    double ref_hz;
    bringup_report report;
};

BringupRun run_bringup(const Params& params, const Oscillator& oscillator, double ref_hz);

// reset released with REF absent; the bring-up code must return within a bound
BringupRun run_without_reference(const Params& params, const Oscillator& oscillator);

struct GapRun {
    // over VC and VINT
    double vc_min;
    double vc_max;
    bool lol;
    bool ref_lost;
    bool relocked;
    // from the gap's start to LOCK low, and from REF's return to LOCK high
    double lock_drop;
    double relock;
};

// lock from reset, then REF held low for the length, 5 us after LOCK rose
GapRun run_reference_gap(const Params& params, const Oscillator& oscillator, double length);

// warm start of the logic with REF leading FB by the phase error
StepRun run_step(const Params& params, const Oscillator& oscillator, const StepRequest& request);

}
