#include "runs.h"

#include "loop.h"
#include "pll_regs.h"

#include <limits>
#include <stdexcept>

namespace model {

StepRun run_step(const Params& params, const Oscillator& oscillator, const StepRequest& request)
{
    if (request.band < 0 || request.band > 63)
        throw std::invalid_argument("band must lie in 0..63");
    if (!(request.duration > 0) || !(request.kvco_scale > 0))
        throw std::invalid_argument("run length and K_VCO scale must be positive");

    LoopSettings settings;
    settings.ref_hz = params.ref_hz;
    settings.first_reference = 5e-9;
    settings.kvco_scale = request.kvco_scale;
    settings.kvco_pivot = request.vc;
    if (request.start_hz > 0)
        settings.frequency_shift = request.start_hz - oscillator.frequency(request.band, request.vc, params.temp);
    if (!request.drift.empty()) {
        Curve drift = request.drift;
        double first_reference = settings.first_reference;
        settings.frequency_drift = [drift, first_reference](double time) { return drift(time - first_reference); };
    }

    // warm start, out of reset before the first REF edge
    Rig rig(params, oscillator, settings);
    rig.logic.set_warm(true, request.band);
    rig.logic.set_reset(false);
    rig.loop.controls_changed();
    rig.loop.set_filter({request.vc, request.vc});
    rig.loop.set_first_feedback(settings.first_reference + request.phase);

    // one period more, so that the last reference edge has its nearest FB edge
    double period = 1 / params.ref_hz;
    rig.loop.run_until(request.duration + period);
    int band_steps = 0;
    for (double change : rig.loop.band_changes())
        band_steps += change > 0;
    return {meas::phase_errors(rig.loop.reference_edges(), rig.loop.feedback_edges(), 0, request.duration),
            band_steps, rig.lock_time};
}

namespace {

LoopSettings settings_at(double ref_hz, std::function<double(double)> temperature)
{
    LoopSettings settings;
    settings.ref_hz = ref_hz;
    settings.temperature = std::move(temperature);
    return settings;
}

}

Rig::Rig(const Params& params, const Oscillator& oscillator, double ref_hz, std::function<double(double)> temperature)
    : Rig(params, oscillator, settings_at(ref_hz, std::move(temperature)))
{
}

Rig::Rig(const Params& params, const Oscillator& oscillator, LoopSettings settings)
    : window(logic), loop(params, oscillator, window, std::move(settings)), board(loop, logic)
{
    loop.on_outputs = [this](const ControlOutputs& outputs, double time) {
        if (outputs.lock && lock_time < 0)
            lock_time = time;
    };
}

void Rig::release_reset()
{
    logic.set_reset(true);
    loop.controls_changed();
    for (int cycle = 0; cycle < 2; ++cycle)
        loop.run_until(loop.next_reference_rising() + 1e-12);
    loop.run_until(loop.time() + 0.75 * (loop.next_reference_rising() - loop.time()));
    logic.set_reset(false);
    loop.controls_changed();
    release_time = loop.time();
}

void Rig::run_until_lock(double limit)
{
    while (lock_time < 0 && loop.time() < limit)
        loop.run_until(loop.time() + 100e-9);
}

LockRun run_lock(const Params& params, const Oscillator& oscillator, double ref_hz, int phase_cycles)
{
    Rig rig(params, oscillator, ref_hz);
    rig.loop.set_divider(8 + phase_cycles / 2, 1.5 - phase_cycles % 2);
    attach(&rig.board);
    rig.release_reset();
    rig.run_until_lock(rig.release_time + 100e-6);

    std::uint16_t status = rig.board.read(PLL_STATUS);
    LockRun result{rig.lock_time < 0 ? -1 : rig.lock_time - rig.release_time, rig.board.read(PLL_BAND),
                   rig.board.read(PLL_COUNT), (status & PLL_STATUS_CAL_FAIL) != 0, (status & PLL_STATUS_LOL) != 0};
    attach(nullptr);
    return result;
}

RampRun run_ramp(const Params& params, const Oscillator& oscillator)
{
    const double cold = -40;
    const double hot = 125;
    const double half = 1e-3;
    double start = std::numeric_limits<double>::infinity();
    auto temperature = [&](double time) {
        double into = time - start;
        if (!(into > 0) || into >= 2 * half)
            return cold;
        return into < half ? cold + (hot - cold) * into / half : hot - (hot - cold) * (into - half) / half;
    };

    Rig rig(params, oscillator, params.ref_hz, temperature);
    attach(&rig.board);
    rig.release_reset();

    RampRun result{};
    bringup_start(&result.report);
    if (result.report.status != BRINGUP_LOCKED) {
        attach(nullptr);
        throw std::runtime_error("ramp: the loop did not lock at -40 C, bring-up status "
                                 + std::to_string(result.report.status));
    }

    start = rig.loop.time();
    bringup_hold(&result.report, 2000, 1);
    double stop = rig.loop.time();
    attach(nullptr);

    std::vector<meas::PhaseCycle> cycles =
        meas::phase_errors(rig.loop.reference_edges(), rig.loop.feedback_edges(), start, stop - 1 / params.ref_hz);
    std::vector<double> errors;
    for (const meas::PhaseCycle& cycle : cycles)
        errors.push_back(cycle.phase_error);
    result.peak_error = meas::largest_magnitude(errors);
    for (double change : rig.loop.band_changes())
        result.band_steps += change >= start && change <= stop;
    return result;
}

BringupRun run_bringup(const Params& params, const Oscillator& oscillator, double ref_hz)
{
    Rig rig(params, oscillator, ref_hz);
    attach(&rig.board);
    rig.release_reset();

    BringupRun result{ref_hz, {}};
    bringup_start(&result.report);
    if (result.report.status == BRINGUP_LOCKED)
        bringup_hold(&result.report, 20, 1);
    attach(nullptr);
    return result;
}

}
