#include "runs.h"

#include "loop.h"
#include "pll_regs.h"

#include <algorithm>
#include <cmath>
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

// longer than any bounded wait of the bring-up code
const double bringup_bound = 2e-3;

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

RampRun run_ramp(const Params& params, const Oscillator& oscillator, double gap_into_ramp, double gap_length)
{
    const double cold = -40;
    const double hot = 125;
    const double half = 1e-3;
    // bring-up takes the 100 us REF check and the search, well inside this
    const double ramp_start_latest = 0.5e-3;

    double start = std::numeric_limits<double>::infinity();
    auto temperature = [&](double time) {
        double into = time - start;
        if (!(into > 0) || into >= 2 * half)
            return cold;
        return into < half ? cold + (hot - cold) * into / half : hot - (hot - cold) * (into - half) / half;
    };

    LoopSettings settings = settings_at(params.ref_hz, temperature);
    if (gap_length > 0)
        settings.reference_gaps.push_back({ramp_start_latest + gap_into_ramp, gap_length});
    Rig rig(params, oscillator, settings);
    attach(&rig.board);
    rig.release_reset();

    RampRun result{};
    bringup_start(&result.report);
    if (result.report.status != BRINGUP_LOCKED) {
        attach(nullptr);
        throw std::runtime_error("ramp: the loop did not lock at -40 C, bring-up status "
                                 + std::to_string(result.report.status));
    }
    if (gap_length > 0) {
        if (rig.loop.time() > ramp_start_latest) {
            attach(nullptr);
            throw std::runtime_error("ramp: bring-up ended after the REF gap was placed");
        }
        rig.loop.run_until(ramp_start_latest);
    }

    start = rig.loop.time();
    bringup_hold(&result.report, 2000);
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
    rig.board.set_deadline(rig.loop.time() + bringup_bound);

    BringupRun result{ref_hz, {}};
    bringup_start(&result.report);
    if (result.report.status == BRINGUP_LOCKED)
        bringup_hold(&result.report, 20);
    attach(nullptr);
    return result;
}

// The reset synchroniser needs REF edges, so the logic stays in reset and no
// write completes.
BringupRun run_without_reference(const Params& params, const Oscillator& oscillator)
{
    LoopSettings settings = settings_at(params.ref_hz, {});
    settings.reference_gaps.push_back({0, 1});
    Rig rig(params, oscillator, settings);
    attach(&rig.board);
    rig.logic.set_reset(true);
    rig.loop.controls_changed();
    rig.loop.run_until(100e-9);
    rig.logic.set_reset(false);
    rig.loop.controls_changed();
    rig.board.set_deadline(rig.loop.time() + bringup_bound);

    BringupRun result{0, {}};
    bringup_start(&result.report);
    if (result.report.status == BRINGUP_LOCKED)
        bringup_hold(&result.report, 20);
    attach(nullptr);
    return result;
}

GapRun run_reference_gap(const Params& params, const Oscillator& oscillator, double length)
{
    const double settle = 5e-6;
    const double search = 200e-6;

    // the same start twice: once to find LOCK, once with the gap after it
    LockRun first = run_lock(params, oscillator, params.ref_hz);
    if (first.lock_time < 0)
        throw std::runtime_error("refgap: LOCK did not rise before the gap");

    Rig probe(params, oscillator, params.ref_hz);
    probe.loop.set_divider(8, 1.5);
    probe.release_reset();
    // the gap starts a quarter period after a REF edge, while REF is high
    LoopSettings settings = settings_at(params.ref_hz, {});
    double period = 1 / params.ref_hz;
    double edges = std::ceil((probe.release_time + first.lock_time + settle - settings.first_reference) / period);
    double gap_start = settings.first_reference + edges * period + period / 4;
    settings.reference_gaps.push_back({gap_start, length});
    Rig rig(params, oscillator, settings);

    GapRun result{params.vdd, 0, false, false, false, -1, -1};
    double lock_fell = -1;
    double lock_rose = -1;
    rig.loop.on_outputs = [&](const ControlOutputs& outputs, double time) {
        if (time < gap_start)
            return;
        if (!outputs.lock && lock_fell < 0)
            lock_fell = time;
        if (outputs.lock && lock_fell >= 0 && lock_rose < 0)
            lock_rose = time;
    };
    rig.loop.set_divider(8, 1.5);
    rig.release_reset();
    rig.loop.run_until(gap_start - 3 * period);
    if (!rig.loop.outputs().lock)
        throw std::runtime_error("refgap: LOCK is not high before the gap");
    if (!rig.board.write(PLL_STATUS, PLL_STATUS_LOL))
        throw std::runtime_error("refgap: LOL could not be cleared before the gap");

    // status read without the processor's bus cycle, which would move the loop on
    auto status = [&rig] {
        rig.logic.set_bus(PLL_STATUS, 0, false, true);
        std::uint16_t value = rig.logic.read_data();
        rig.logic.set_bus(PLL_STATUS, 0, false, false);
        return value;
    };

    // VC and VINT at the pump's own step from the gap's start, so no pulse's peak
    // is missed, until 2 us after the relock
    const double after = 2e-6;
    double stop = gap_start + length + search;
    rig.loop.run_until(gap_start);
    while (rig.loop.time() < stop && (lock_rose < 0 || rig.loop.time() < lock_rose + after)) {
        rig.loop.run_until(rig.loop.time() + 0.25e-9);
        FilterState filter = rig.loop.filter();
        result.vc_min = std::min({result.vc_min, filter.vc, filter.vint});
        result.vc_max = std::max({result.vc_max, filter.vc, filter.vint});
        if (status() & PLL_STATUS_REF_LOST)
            result.ref_lost = true;
    }

    double returned = -1;
    for (double edge : rig.loop.reference_edges())
        if (edge >= gap_start + length) {
            returned = edge;
            break;
        }
    result.lol = (status() & PLL_STATUS_LOL) != 0;
    result.relocked = lock_rose >= 0 && returned >= 0;
    result.lock_drop = lock_fell >= 0 ? lock_fell - gap_start : -1;
    result.relock = result.relocked ? lock_rose - returned : search;
    return result;
}

}
