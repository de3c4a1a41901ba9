#include "params.h"
#include "pll_regs.h"
#include "runs.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

using namespace model;

namespace {

const double ns = 1e-9;
const double us = 1e-6;

int cases = 0;
int failures = 0;

void report(const std::string& name, bool pass, const std::string& figure)
{
    ++cases;
    failures += !pass;
    std::printf("%-28s %-4s %s\n", name.c_str(), pass ? "pass" : "MISS", figure.c_str());
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

struct Corner {
    Params params;
    std::unique_ptr<Oscillator> oscillator;
};

std::map<std::string, Corner> corners;

const Corner& corner(const std::string& name)
{
    return corners.at(name);
}

// band and VC that hold 16 REF on the fitted oscillator at the corner's temperature
std::pair<int, double> operating_point(const Corner& at)
{
    double target = at.params.divide * at.params.ref_hz;
    for (int band = 63; band >= 0; --band) {
        const Oscillator& osc = *at.oscillator;
        if (osc.frequency(band, at.params.vmid, at.params.temp) < target)
            continue;
        double low = at.params.vlo;
        double high = at.params.vmid;
        for (int i = 0; i < 60; ++i) {
            double middle = (low + high) / 2;
            (osc.frequency(band, middle, at.params.temp) < target ? low : high) = middle;
        }
        return {band, low};
    }
    throw std::runtime_error("no band reaches the target at VMID");
}

// ideal oscillator of the bench: 16 REF times a ratio picked by the band in use
LoopSettings ideal_settings(const Params& params, std::function<double(int)> ratio)
{
    LoopSettings settings;
    settings.ref_hz = params.ref_hz;
    double target = params.divide * params.ref_hz;
    settings.fixed_oscillator = [target, ratio](int band, double) { return target * ratio(band); };
    return settings;
}

// warm start through reset, FB placed so that REF comes the given offset after FB
void warm_start(Rig& rig, int band, double vc, double ref_after_fb)
{
    rig.logic.set_warm(true, band);
    rig.loop.controls_changed();
    rig.loop.set_filter({vc, vc});
    double feedback = rig.loop.next_reference_rising() - ref_after_fb;
    rig.loop.set_first_feedback(feedback > 1 * ns ? feedback : feedback + 1 / rig.loop.reference_hz());
    rig.release_reset();
}

std::uint16_t status(Rig& rig)
{
    return rig.board.read(PLL_STATUS);
}

bool has(std::uint16_t value, unsigned mask)
{
    return (value & mask) != 0;
}

// lock from reset at each corner
void lock_cases()
{
    for (const char* name : {"tt", "ss", "ff"}) {
        const Corner& at = corner(name);
        LockRun run = run_lock(at.params, *at.oscillator, at.params.ref_hz);
        bool pass = run.lock_time > 0 && run.lock_time < 20 * us && !run.cal_fail && !run.lol;
        report(std::string("lock_") + name, pass,
               format("lock_us=%.3f band=%g count=%g", run.lock_time > 0 ? run.lock_time / us : -1, run.band, run.count));
    }
}

// search count with FB at a fixed ratio to REF, every band alike
void search_cases()
{
    const Params& params = corner("tt").params;
    const Oscillator& osc = *corner("tt").oscillator;
    struct Expect {
        double ratio;
        int low;
        int high;
    };
    for (Expect expect : {Expect{0.9, 57, 59}, Expect{1.0, 63, 65}, Expect{1.01, 63, 66}, Expect{1.1, 69, 71},
                          Expect{1.9, 121, 123}}) {
        Rig rig(params, osc, ideal_settings(params, [&](int) { return expect.ratio; }));
        rig.release_reset();
        double limit = rig.loop.time() + 20 * us;
        while ((status(rig) & PLL_STATUS_STATE) < PLL_STATE_RUN && rig.loop.time() < limit)
            rig.loop.run_until(rig.loop.time() + 200 * ns);
        int count = rig.board.read(PLL_COUNT);
        report(format("search_fb_%.2f_ref", expect.ratio), count >= expect.low && count <= expect.high,
               format("count=%g expected %g to %g", count, expect.low, expect.high));
    }
}

// per-bit divider delays unlike each other
Params staggered()
{
    Params params = corner("tt").params;
    params.delay_fb = 135e-12;
    params.delay_fbq = 260e-12;
    params.delay_q4 = 40e-12;
    return params;
}

// REF held at an offset from FB
void stagger_cases()
{
    Params params = staggered();
    const Oscillator& osc = *corner("tt").oscillator;

    for (double offset : {-100e-12, -40e-12, 0.0, 40e-12, 100e-12, -3e-9, 3e-9}) {
        Rig rig(params, osc, ideal_settings(params, [](int) { return 1.0; }));
        warm_start(rig, 20, params.vmid, offset);
        rig.loop.run_until(rig.loop.time() + 200 * 20 * ns);
        std::uint16_t value = status(rig);
        bool pass = rig.lock_time > 0 && has(value, PLL_STATUS_LOCK) && !has(value, PLL_STATUS_LOL);
        report(format("stagger_ref_%+.0f_ps", offset / 1e-12), pass,
               format("lock_cycles=%.0f lol=%g", (rig.lock_time - rig.release_time) / (20 * ns),
                      has(value, PLL_STATUS_LOL)));
    }
}

// REF at each edge of FB, FBQ and their retimed copies, 20 ps either side in turn
void divider_edge_case()
{
    Params params = staggered();
    const Oscillator& osc = *corner("tt").oscillator;

    // edges after the rising FB edge: retimed copies follow Q4's falling edge
    double skew_q4 = params.delay_q4 - params.delay_fb;
    double skew_fbq = params.delay_fbq - params.delay_fb;
    std::vector<double> edges = {0, 2.5 * ns + skew_q4, 5 * ns + skew_fbq, 7.5 * ns + skew_q4,
                                 10 * ns, 12.5 * ns + skew_q4, 15 * ns + skew_fbq, 17.5 * ns + skew_q4};
    // positions either side of the edge both within 5 ns
    std::vector<bool> expect_lock = {true, true, false, false, false, false, false, true};

    int good = 0;
    std::string misses;
    for (size_t k = 0; k < edges.size(); ++k) {
        LoopSettings settings = ideal_settings(params, [](int) { return 1.0; });
        settings.reference_shift = [](long cycle) { return cycle % 2 ? 20e-12 : -20e-12; };
        Rig rig(params, osc, settings);
        double offset = edges[k] > 10 * ns ? edges[k] - 20 * ns : edges[k];
        // the first REF edge is itself shifted by -20 ps
        warm_start(rig, 20, params.vmid, offset - 20e-12);
        rig.loop.run_until(rig.loop.time() + 200 * 20 * ns);
        std::uint16_t value = status(rig);
        bool pass = !has(value, PLL_STATUS_LOL) && has(value, PLL_STATUS_LOCK) == expect_lock[k];
        good += pass;
        if (!pass)
            misses += format(" %.2f ns", offset / ns);
    }
    report("ref_at_divider_edges", good == static_cast<int>(edges.size()),
           format("%g of %g edges as expected", good, edges.size()) + misses);
}

// a band written by hand that leaves FB 10 % fast
void slip_case()
{
    const Params& params = corner("tt").params;
    const Oscillator& osc = *corner("tt").oscillator;
    Rig rig(params, osc, ideal_settings(params, [](int band) { return band == 20 ? 1.0 : 1.1; }));
    warm_start(rig, 20, params.vmid, 0);
    rig.loop.run_until(rig.loop.time() + 60 * 20 * ns);
    bool locked = has(status(rig), PLL_STATUS_LOCK);

    rig.board.write(PLL_BAND, 24);
    rig.board.write(PLL_CTRL, PLL_CTRL_EN | PLL_CTRL_TRACK_EN | PLL_CTRL_MANUAL);
    double written = rig.loop.time();
    double lost = -1;
    while (rig.loop.time() < written + 200 * 20 * ns) {
        rig.loop.run_until(rig.loop.time() + 20 * ns);
        if (has(status(rig), PLL_STATUS_LOL)) {
            lost = rig.loop.time();
            break;
        }
    }
    report("slip_10pct_after_band_write", locked && lost > 0,
           format("locked_before=%g lol_after_cycles=%.0f", locked, lost > 0 ? (lost - written) / (20 * ns) : -1));
}

// a reference below every band ends the search in CAL_FAIL
void cal_fail_case()
{
    const Corner& at = corner("tt");
    Rig rig(at.params, *at.oscillator, 20e6);
    rig.release_reset();
    double limit = rig.loop.time() + 60 * us;
    std::uint16_t value = 0;
    while (rig.loop.time() < limit) {
        rig.loop.run_until(rig.loop.time() + 500 * ns);
        value = status(rig);
        if ((value & PLL_STATUS_STATE) >= PLL_STATE_RUN)
            break;
    }
    report("cal_fail_20mhz", has(value, PLL_STATUS_CAL_FAIL),
           format("status=%g band=%g count=%g", value, rig.board.read(PLL_BAND), rig.board.read(PLL_COUNT)));

    // then RUN at the band the search ended on, with the watchdog armed
    bool ref_lost = false;
    for (int step = 0; step < 100; ++step) {
        rig.loop.run_until(rig.loop.time() + 100 * ns);
        ref_lost = ref_lost || has(status(rig), PLL_STATUS_REF_LOST);
    }
    report("cal_fail_20mhz_watchdog", has(value, PLL_STATUS_CAL_FAIL) && !ref_lost,
           format("ref_lost_in_10_us_of_run=%g band=%g", ref_lost, rig.board.read(PLL_BAND)));
}

// window held by force after lock; FB stays on frequency whatever the band
void drift_cases()
{
    const Params& params = corner("tt").params;
    const Oscillator& osc = *corner("tt").oscillator;
    struct Drift {
        const char* name;
        int band;
        bool high;
        int expect_band;
        bool expect_limit;
    };
    for (Drift drift : {Drift{"drift_step_faster", 30, true, 29, false}, Drift{"drift_step_slower", 30, false, 31, false},
                        Drift{"drift_limit_code_0", 0, true, 0, true}, Drift{"drift_limit_code_63", 63, false, 63, true}}) {
        Rig rig(params, osc, ideal_settings(params, [](int) { return 1.0; }));
        warm_start(rig, drift.band, params.vmid, 0);
        rig.loop.run_until(rig.loop.time() + 60 * 20 * ns);
        bool locked = has(status(rig), PLL_STATUS_LOCK);

        // one step within 16 held cycles and the synchroniser, then the 128-cycle pause
        rig.window.force(!drift.high, drift.high);
        rig.loop.controls_changed();
        rig.loop.run_until(rig.loop.time() + 100 * 20 * ns);
        rig.window.release();
        rig.loop.controls_changed();
        std::uint16_t value = status(rig);
        int band = rig.board.read(PLL_BAND);
        int steps = rig.board.read(PLL_STEPS);
        bool pass = locked && band == drift.expect_band && has(value, PLL_STATUS_DRIFT_LIMIT) == drift.expect_limit;
        report(drift.name, pass,
               format("band=%g steps=%g drift_limit=%g", band, steps, has(value, PLL_STATUS_DRIFT_LIMIT)));
    }
}

// reset in the middle of lock, then a fresh start-up
void reset_case()
{
    const Corner& at = corner("tt");
    Rig rig(at.params, *at.oscillator, at.params.ref_hz);
    rig.release_reset();
    rig.run_until_lock(rig.release_time + 30 * us);
    bool first = rig.lock_time > 0;
    rig.loop.run_until(rig.loop.time() + 2 * us);

    rig.logic.set_reset(true);
    rig.loop.controls_changed();
    ControlOutputs during = rig.loop.outputs();
    rig.lock_time = -1;
    rig.release_reset();
    rig.run_until_lock(rig.release_time + 30 * us);
    bool pass = first && during.hold && !during.lock && !during.pump_enable && rig.lock_time > 0;
    report("reset_mid_lock", pass,
           format("hold_in_reset=%g relock_us=%.3f", during.hold,
                  rig.lock_time > 0 ? (rig.lock_time - rig.release_time) / us : -1));
}

// warm start on the fitted oscillator: no HOLD, no search, lock from the preset
void warm_case()
{
    const Corner& at = corner("tt");
    auto [band, vc] = operating_point(at);
    Rig rig(at.params, *at.oscillator, at.params.ref_hz);
    bool held = false;
    auto watch = rig.loop.on_outputs;
    rig.loop.on_outputs = [&](const ControlOutputs& outputs, double time) {
        watch(outputs, time);
        held = held || outputs.hold || !outputs.pump_enable;
    };
    warm_start(rig, band, vc, -1 * ns);
    rig.run_until_lock(rig.release_time + 10 * us);
    int band_after = rig.board.read(PLL_BAND);
    bool pass = rig.lock_time > 0 && !held && band_after == band;
    report("warm_start", pass,
           format("band=%g lock_us=%.3f hold_seen=%g", band_after,
                  rig.lock_time > 0 ? (rig.lock_time - rig.release_time) / us : -1, held));
}

// each register written and read back through the bus
void register_case()
{
    const Params& params = corner("tt").params;
    const Oscillator& osc = *corner("tt").oscillator;
    Rig rig(params, osc, ideal_settings(params, [](int band) { return band == 20 ? 1.0 : 1.1; }));
    warm_start(rig, 20, params.vmid, 0);
    rig.loop.run_until(rig.loop.time() + 60 * 20 * ns);

    int good = 0;
    int checks = 0;
    std::string misses;
    auto expect = [&](const char* what, bool condition) {
        ++checks;
        good += condition;
        if (!condition)
            misses += std::string(" ") + what;
    };

    // REFCNT counts REF cycles between two reads
    std::uint16_t first = rig.board.read(PLL_REFCNT);
    rig.loop.run_until(rig.loop.time() + 100 * 20 * ns);
    std::uint16_t second = rig.board.read(PLL_REFCNT);
    expect("refcnt", std::abs((second - first) - 100) <= 1);
    rig.board.write(PLL_REFCNT, 0);
    expect("refcnt_read_only", rig.board.read(PLL_REFCNT) != 0);

    expect("nref_reset", rig.board.read(PLL_NREF) == 64);
    rig.board.write(PLL_NREF, 80);
    expect("nref", rig.board.read(PLL_NREF) == 80);
    rig.board.write(PLL_NREF, 64);

    expect("ctrl_reset", rig.board.read(PLL_CTRL) == (PLL_CTRL_EN | PLL_CTRL_TRACK_EN));
    rig.board.write(PLL_CTRL, PLL_CTRL_EN | PLL_CTRL_MANUAL);
    expect("ctrl", rig.board.read(PLL_CTRL) == (PLL_CTRL_EN | PLL_CTRL_MANUAL));

    // manual band in RUN; FB 10 % off away from band 20 also sets LOL
    std::uint16_t before = status(rig);
    expect("status_locked", has(before, PLL_STATUS_LOCK) && (before & PLL_STATUS_STATE) == PLL_STATE_LOCKED);
    rig.board.write(PLL_BAND, 45);
    rig.loop.run_until(rig.loop.time() + 60 * 20 * ns);
    expect("band", rig.board.read(PLL_BAND) == 45);
    expect("status_lol", has(status(rig), PLL_STATUS_LOL));
    rig.board.write(PLL_BAND, 20);
    rig.loop.run_until(rig.loop.time() + 60 * 20 * ns);
    rig.board.write(PLL_STATUS, PLL_STATUS_LOL);
    expect("status_lol_clear", !has(status(rig), PLL_STATUS_LOL));

    expect("count_read_only", (rig.board.write(PLL_COUNT, 0x55), rig.board.read(PLL_COUNT) == 0));
    expect("steps_read_only", (rig.board.write(PLL_STEPS, 0x55), rig.board.read(PLL_STEPS) == 0));
    expect("unused_address", rig.board.read(9) == 0);

    report("registers", good == checks, format("%g of %g checks", good, checks) + misses);
}

// the pump enabled at the end of the search at every FB phase against REF
void pump_phase_case()
{
    const Corner& at = corner("tt");
    int good = 0;
    double worst = 0;
    std::vector<double> offsets;
    std::string misses;
    const int phases = 32;
    for (int phase = 0; phase < phases; ++phase) {
        Rig rig(at.params, *at.oscillator, at.params.ref_hz);
        double enabled = -1;
        auto watch = rig.loop.on_outputs;
        rig.loop.on_outputs = [&](const ControlOutputs& outputs, double time) {
            watch(outputs, time);
            if (outputs.pump_enable && enabled < 0)
                enabled = time;
        };
        // half a VCO cycle apart over one FB period
        double shift = 0.5 * phase;
        rig.loop.set_divider(8 + static_cast<long>(shift / 2), 2 - std::fmod(shift, 2.0));
        rig.release_reset();
        rig.run_until_lock(rig.release_time + 40 * us);
        rig.loop.run_until(rig.loop.time() + 5 * us);
        std::uint16_t value = status(rig);
        bool pass = rig.lock_time > 0 && rig.lock_time - rig.release_time < 20 * us && !has(value, PLL_STATUS_LOL);
        good += pass;
        if (!pass)
            misses += format(" %g", phase);
        if (rig.lock_time > 0)
            worst = std::max(worst, rig.lock_time - rig.release_time);

        // REF against the last FB edge at the first REF edge with the pump on
        const std::vector<double>& references = rig.loop.reference_edges();
        const std::vector<double>& feedbacks = rig.loop.feedback_edges();
        auto reference = std::lower_bound(references.begin(), references.end(), enabled);
        auto feedback = std::upper_bound(feedbacks.begin(), feedbacks.end(), *reference);
        if (enabled > 0 && reference != references.end() && feedback != feedbacks.begin())
            offsets.push_back(*reference - *(feedback - 1));
    }
    std::sort(offsets.begin(), offsets.end());
    double widest_gap = offsets.empty() ? 20 * ns : offsets.front() + 20 * ns - offsets.back();
    for (size_t i = 1; i < offsets.size(); ++i)
        widest_gap = std::max(widest_gap, offsets[i] - offsets[i - 1]);
    report("pump_enable_every_phase", good == phases,
           format("%g of 32 lock without LOL, slowest %.3f us, widest gap between phases %.2f ns", good, worst / us,
                  widest_gap / ns)
               + misses);
}

// LOCK changes as the loop sees them
struct LockWatch {
    std::vector<std::pair<double, bool>> changes;

    void attach(Rig& rig)
    {
        auto watch = rig.loop.on_outputs;
        rig.loop.on_outputs = [this, watch](const ControlOutputs& outputs, double time) {
            watch(outputs, time);
            if (changes.empty() || changes.back().second != outputs.lock)
                changes.push_back({time, outputs.lock});
        };
    }

    // first change to the level at or after a time, or -1
    double first(bool level, double after) const
    {
        for (auto [time, lock] : changes)
            if (lock == level && time >= after)
                return time;
        return -1;
    }
};

// REF stopped low while locked, from a rising edge of its grid
void reference_gap_cases()
{
    const Corner& at = corner("tt");
    auto [band, vc] = operating_point(at);
    double period = 1 / at.params.ref_hz;

    for (double length : {200 * ns, 1 * us}) {
        LoopSettings settings;
        settings.ref_hz = at.params.ref_hz;
        double start = settings.first_reference + 150 * period;
        settings.reference_gaps.push_back({start, length});
        Rig rig(at.params, *at.oscillator, settings);
        LockWatch watch;
        watch.attach(rig);
        warm_start(rig, band, vc, -1 * ns);

        rig.loop.run_until(start - 100 * ns);
        std::uint16_t before = status(rig);

        // the last edge is the falling one half a period before the gap
        rig.loop.run_until(start + length - 20 * ns);
        std::uint16_t during = status(rig);
        double last_edge = start - period / 2;
        double dropped = watch.first(false, start - period);

        // relock once REF is back, and LOL held by its flop
        double back = start + length;
        rig.loop.run_until(back + 60 * period);
        std::uint16_t returned = status(rig);
        double relocked = -1;
        while (rig.loop.time() < back + 40 * us) {
            rig.loop.run_until(rig.loop.time() + 100 * ns);
            relocked = watch.first(true, back);
            if (relocked > 0)
                break;
        }
        rig.loop.run_until(rig.loop.time() + 200 * ns);
        std::uint16_t after = status(rig);

        double drop_ns = dropped > 0 ? (dropped - last_edge) / ns : -1;
        bool pass = has(before, PLL_STATUS_LOCK) && !has(before, PLL_STATUS_REF_LOST)
            && has(during, PLL_STATUS_REF_LOST) && has(during, PLL_STATUS_LOL) && !has(during, PLL_STATUS_LOCK)
            && dropped > 0 && drop_ns <= 100 && has(returned, PLL_STATUS_LOL) && relocked > 0
            && has(after, PLL_STATUS_LOCK) && !has(after, PLL_STATUS_REF_LOST) && has(after, PLL_STATUS_LOL);
        std::string figures = format("lock_low_ns=%.2f after_last_rising=%.2f", drop_ns,
                                     dropped > 0 ? drop_ns + period / 2 / ns : -1)
            + format(" ref_lost=%g lol=%g", has(during, PLL_STATUS_REF_LOST), has(during, PLL_STATUS_LOL))
            + format(" lol_after_return=%g relock_us=%.3f", has(returned, PLL_STATUS_LOL),
                     relocked > 0 ? (relocked - back) / us : -1)
            + format(" ref_lost_after=%g", has(after, PLL_STATUS_REF_LOST));
        report(format("ref_gap_%.0f_ns", length / ns), pass, figures);
    }
}

// FB at twice REF passes every phase test, and the FB count refuses it
void harmonic_case()
{
    const Params& params = corner("tt").params;
    const Oscillator& osc = *corner("tt").oscillator;
    Rig rig(params, osc, ideal_settings(params, [](int) { return 2.0; }));
    warm_start(rig, 20, params.vmid, 0);
    bool ref_lost = false;
    for (int step = 0; step < 20; ++step) {
        rig.loop.run_until(rig.loop.time() + 20 * 20 * ns);
        ref_lost = ref_lost || has(status(rig), PLL_STATUS_REF_LOST);
    }
    report("fb_2x_ref", rig.lock_time < 0 && !ref_lost,
           format("lock_seen=%g over 400 cycles ref_lost=%g", rig.lock_time > 0, ref_lost));
}

// start-up from reset to lock, with a step between release and lock
struct StartRun {
    int band = -1;
    int count = -1;
    int nref = -1;
    double lock_us = -1;
    bool cal_fail = true;
};

StartRun cold_start(const std::function<void(Rig&)>& step)
{
    const Corner& at = corner("tt");
    Rig rig(at.params, *at.oscillator, at.params.ref_hz);
    rig.release_reset();
    step(rig);
    rig.run_until_lock(rig.release_time + 40 * us);
    StartRun run;
    run.band = rig.board.read(PLL_BAND);
    run.count = rig.board.read(PLL_COUNT);
    run.nref = rig.board.read(PLL_NREF);
    run.lock_us = rig.lock_time > 0 ? (rig.lock_time - rig.release_time) / us : -1;
    run.cal_fail = has(status(rig), PLL_STATUS_CAL_FAIL);
    return run;
}

std::string start_figures(const StartRun& run)
{
    return format("band=%g count=%g nref=%g", run.band, run.count, run.nref)
        + format(" lock_us=%.3f cal_fail=%g", run.lock_us, run.cal_fail);
}

// NREF written in the search, and NREF outside 8 to 127
void nref_cases()
{
    StartRun plain = cold_start([](Rig&) {});

    // cycle 50 of the first window: two synchroniser cycles, the start, 64 bias cycles, 8 settle cycles
    StartRun written = cold_start([](Rig& rig) {
        rig.loop.run_until(rig.release_time + (2 + 1 + 64 + 8 + 50) * 20 * ns);
        rig.board.write(PLL_NREF, 80);
    });
    bool pass = written.lock_us > 0 && !written.cal_fail && written.band == plain.band && written.nref == 80
        && written.count >= 63 && written.count <= 65;
    report("nref_written_in_search", pass, start_figures(written) + format(" band_undisturbed=%g", plain.band));

    for (int value : {0, 255}) {
        StartRun refused = cold_start([value](Rig& rig) {
            rig.board.write(PLL_NREF, value);
            rig.board.write(PLL_CTRL, PLL_CTRL_EN | PLL_CTRL_START | PLL_CTRL_TRACK_EN);
        });
        pass = refused.nref == 64 && refused.lock_us > 0 && !refused.cal_fail && refused.band == plain.band
            && refused.count >= 63 && refused.count <= 65;
        report(format("nref_%g_refused", value), pass, start_figures(refused));
    }
}

// reset released a picosecond before and after a REF edge
void reset_edge_cases()
{
    const Corner& at = corner("tt");
    double period = 1 / at.params.ref_hz;
    // HOLD falls on the 547th REF edge from the first after release: two synchroniser
    // edges, the start, 64 bias cycles and six search steps of 8 + 64 + 8
    const int hold_edges = 2 + 1 + 64 + 6 * 80;

    for (double side : {-1e-12, 1e-12}) {
        Rig rig(at.params, *at.oscillator, at.params.ref_hz);
        double hold_low = -1;
        auto watch = rig.loop.on_outputs;
        rig.loop.on_outputs = [&](const ControlOutputs& outputs, double time) {
            watch(outputs, time);
            if (!outputs.hold && hold_low < 0)
                hold_low = time;
        };
        rig.logic.set_reset(true);
        rig.loop.controls_changed();
        rig.loop.run_until(rig.loop.next_reference_rising() + 1e-12);
        rig.loop.run_until(rig.loop.next_reference_rising() + side);
        rig.logic.set_reset(false);
        rig.loop.controls_changed();
        rig.release_time = rig.loop.time();
        double first_edge = rig.loop.next_reference_rising();
        if (first_edge < rig.release_time)
            first_edge += period;

        rig.loop.run_until(rig.release_time + 10 * period);
        unsigned state = status(rig) & PLL_STATUS_STATE;
        rig.run_until_lock(rig.release_time + 40 * us);
        double edges = hold_low > 0 ? (hold_low - first_edge) / period + 1 : -1;
        bool pass = state == PLL_STATE_BIAS && std::fabs(edges - hold_edges) < 1e-3 && rig.lock_time > 0;
        report(format("reset_release_%+.0f_ps", side / 1e-12), pass,
               format("state_after_10=%g hold_low_at_edge=%.3f lock_us=%.3f", state, edges,
                      rig.lock_time > 0 ? (rig.lock_time - rig.release_time) / us : -1));
    }
}

// warm start at REF 5 ns early, aligned and 5 ns late: no REF_LOST and no LOL
void warm_watchdog_case()
{
    const Corner& at = corner("tt");
    auto [band, vc] = operating_point(at);
    int good = 0;
    std::string misses;
    for (double offset : {-5 * ns, 0.0, 5 * ns}) {
        Rig rig(at.params, *at.oscillator, at.params.ref_hz);
        warm_start(rig, band, vc, offset);
        bool ref_lost = false;
        bool lol = false;
        for (int step = 0; step < 100; ++step) {
            rig.loop.run_until(rig.loop.time() + 100 * ns);
            std::uint16_t value = status(rig);
            ref_lost = ref_lost || has(value, PLL_STATUS_REF_LOST);
            lol = lol || has(value, PLL_STATUS_LOL);
        }
        bool pass = !ref_lost && !lol && has(status(rig), PLL_STATUS_LOCK);
        good += pass;
        if (!pass)
            misses += format(" %+.0f ns ref_lost=%g lol=%g", offset / ns, ref_lost, lol);
    }
    report("warm_start_watchdog", good == 3, format("%g of 3 offsets without REF_LOST or LOL over 10 us", good) + misses);
}

void run(const std::string& name, const std::function<void()>& test)
{
    try {
        test();
    } catch (const std::exception& error) {
        report(name, false, std::string("stopped: ") + error.what());
    }
}

}

int main(int argc, char** argv)
{
    std::string folder = argc > 1 ? argv[1] : "tests/cases";
    try {
        for (const char* name : {"tt", "ss", "ff"}) {
            Corner& at = corners[name];
            at.params = read_params(folder + "/params_" + name + ".txt");
            at.oscillator = std::make_unique<Oscillator>(at.params.vco);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench: %s\n", error.what());
        return 2;
    }

    run("lock", lock_cases);
    run("search", search_cases);
    run("stagger", stagger_cases);
    run("ref_at_divider_edges", divider_edge_case);
    run("slip_10pct_after_band_write", slip_case);
    run("cal_fail_20mhz", cal_fail_case);
    run("drift", drift_cases);
    run("reset_mid_lock", reset_case);
    run("warm_start", warm_case);
    run("registers", register_case);
    run("pump_enable_every_phase", pump_phase_case);
    run("ref_gap", reference_gap_cases);
    run("fb_2x_ref", harmonic_case);
    run("nref", nref_cases);
    run("reset_release", reset_edge_cases);
    run("warm_start_watchdog", warm_watchdog_case);

    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return failures == 0 ? 0 : 1;
}
