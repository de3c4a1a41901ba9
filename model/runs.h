#pragma once

#include "analysis.h"
#include "oscillator.h"
#include "params.h"

#include <vector>

namespace model {

struct StepRequest {
    int band = -1;
    double vc = 0;
    double phase = 0;
    double duration = 0;
    double kvco_scale = 1;
};

// warm start with the pump on and REF leading FB by the phase error
std::vector<meas::PhaseCycle> run_step(const Params& params, const Oscillator& oscillator, const StepRequest& request);

}
