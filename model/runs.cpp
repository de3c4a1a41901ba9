#include "runs.h"

#include "loop.h"

#include <stdexcept>

namespace model {

std::vector<meas::PhaseCycle> run_step(const Params& params, const Oscillator& oscillator, const StepRequest& request)
{
    if (request.band < 0 || request.band > 63)
        throw std::invalid_argument("band must lie in 0..63");
    if (!(request.duration > 0) || !(request.kvco_scale > 0))
        throw std::invalid_argument("run length and K_VCO scale must be positive");

    FixedControl control(running_at(request.band, true));

    LoopSettings settings;
    settings.ref_hz = params.ref_hz;
    settings.first_reference = 5e-9;
    settings.kvco_scale = request.kvco_scale;
    settings.kvco_pivot = request.vc;

    Loop loop(params, oscillator, control, settings);
    loop.set_filter({request.vc, request.vc});
    loop.set_first_feedback(settings.first_reference + request.phase);

    // one period more, so that the last reference edge has its nearest FB edge
    double period = 1 / params.ref_hz;
    loop.run_until(request.duration + period);
    return meas::phase_errors(loop.reference_edges(), loop.feedback_edges(), 0, request.duration);
}

}
