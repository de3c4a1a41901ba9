#include "checks.h"
#include "analysis.h"
#include "blocks.h"
#include "loop.h"
#include "oscillator.h"
#include "params.h"
#include "runs.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace checks;
using namespace model;

namespace {

std::string base_text;

void test_filter()
{
    Filter filter(16.5e3, 28.9e-12, 0.83e-12);
    double tau = 16.5e3 * 28.9e-12 * 0.83e-12 / (28.9e-12 + 0.83e-12);
    double current = 50e-6;

    // charge is conserved and the difference settles with tau
    FilterState start{0.6, 0.6};
    FilterState after = filter.advance(start, current, tau);
    double charge = 0.83e-12 * (after.vc - 0.6) + 28.9e-12 * (after.vint - 0.6);
    check_near(charge, current * tau, 1e-22, "filter charge after one time constant");
    double settled = current * 16.5e3 * 28.9e-12 / (28.9e-12 + 0.83e-12);
    check_near(after.vc - after.vint, settled * (1 - std::exp(-1.0)), 1e-9, "filter difference after tau");

    // a pulse charges VC first, and it then shares with VINT
    FilterState pulse = filter.advance(start, current, 1 * ns);
    check(pulse.vc > pulse.vint && pulse.vint > 0.6, "pump current raises VC ahead of VINT");
    FilterState shared = filter.advance(pulse, 0, 1e-6);
    check_near(shared.vc, shared.vint, 1e-9, "VC and VINT meet once the pump is off");
    check_near(shared.vc - 0.6, current * 1 * ns / (28.9e-12 + 0.83e-12), 1e-9, "shared charge of a 1 ns pulse");

    FilterState sinking = filter.advance(start, -current, 1 * ns);
    check(sinking.vc < 0.6 && sinking.vint < 0.6, "a sunk current lowers VC and VINT");

    // impedance: R + 1/sCs in parallel with 1/sCp
    double omega = 2 * pi * 2e6;
    std::complex<double> s(0, omega);
    std::complex<double> series = 16.5e3 + 1.0 / (s * 28.9e-12);
    std::complex<double> expected = series / (1.0 + s * 0.83e-12 * series);
    check_near(std::abs(filter.impedance(omega)), std::abs(expected), 1e-6, "filter impedance at 2 MHz");
}

// loop of the design table built for a crossover fc and a ratio gamma
OpenLoop design_loop(double crossover, double gamma, double pump, double kvco, int divide)
{
    double r = 2 * pi * crossover * divide / (pump * kvco * (1 - 1 / (gamma * gamma)));
    double cs = gamma / (2 * pi * crossover * r);
    double cp = cs / (gamma * gamma - 1);
    return {pump, kvco, divide, Filter(r, cs, cp)};
}

void test_open_loop()
{
    OpenLoop loop = design_loop(2e6, 6, 50e-6, 250e6, 16);
    check_near(loop.crossover(), 2e6, 2e6 * 1e-6, "crossover of the gamma 6 design");
    double margin = (std::atan(6.0) - std::atan(1.0 / 6)) * 180 / pi;
    check_near(loop.phase_margin(), margin, 1e-6, "phase margin of the gamma 6 design");
    check_near(margin, 71.08, 0.01, "atan 6 - atan(1/6)");

    OpenLoop narrow = design_loop(1.3e6, 4, 50e-6, 170e6, 16);
    check_near(narrow.crossover(), 1.3e6, 1.3e6 * 1e-6, "crossover of a gamma 4 design");
    check_near(narrow.phase_margin(), (std::atan(4.0) - std::atan(0.25)) * 180 / pi, 1e-6,
               "phase margin of a gamma 4 design");

    // twice the pump current moves the crossover up and the margin down
    OpenLoop doubled = loop;
    doubled.pump_current *= 2;
    check(doubled.crossover() > 1.6 * loop.crossover() && doubled.crossover() < 2.2 * loop.crossover(),
          "crossover follows the pump current");
    check(doubled.phase_margin() < loop.phase_margin() - 2, "margin falls past the geometric mean");

    // half the divide ratio is the same as twice the gain
    OpenLoop halved = loop;
    halved.divide = 8;
    check_near(halved.crossover(), doubled.crossover(), 1, "divide ratio enters as 1/N");
}

// e(t) = c + a exp(-t / slow) + b exp(-t / fast): zero of the last two terms at
// ln(-b/a) / (1/fast - 1/slow), peak at ln(b slow / (-a fast)) / (1/fast - 1/slow)
std::vector<meas::PhaseCycle> two_pole_record(double c, double a, double b, double sign, int cycles)
{
    const double slow = 400 * ns;
    const double fast = 80 * ns;
    std::vector<meas::PhaseCycle> record;
    for (int k = 0; k < cycles; ++k) {
        double t = 20 * ns * k;
        double error = c + sign * (a * std::exp(-t / slow) + b * std::exp(-t / fast));
        record.push_back({7 * ns + t, error});
    }
    return record;
}

void test_step_figures()
{
    double rate = 1 / (80 * ns) - 1 / (400 * ns);
    double zero = std::log(6.0) / rate;
    double peak = std::log(30.0) / rate;
    double undershoot = 0.2 * ns * std::exp(-peak / (400 * ns)) - 1.2 * ns * std::exp(-peak / (80 * ns));

    StepFigures figures = step_figures(two_pole_record(0.05 * ns, 0.2 * ns, -1.2 * ns, 1, 100));
    check_near(figures.final_value, 0.05 * ns, 0.5e-12, "final value of a known step");
    check_near(figures.zero_cross, zero, 1 * ns, "zero crossing of a known step");
    check_near(figures.undershoot, undershoot, 1e-12, "undershoot of a known step");
    check_near(undershoot, 68.4e-12, 0.1e-12, "undershoot of the known step itself");

    // REF lagging gives the same figures, and an offset does not move them
    StepFigures lagging = step_figures(two_pole_record(-0.08 * ns, 0.2 * ns, -1.2 * ns, -1, 100));
    check_near(lagging.final_value, -0.08 * ns, 0.5e-12, "final value with REF lagging");
    check_near(lagging.zero_cross, zero, 1 * ns, "zero crossing with REF lagging");
    check_near(lagging.undershoot, undershoot, 1e-12, "undershoot with REF lagging");

    // a record cut before the tail has settled still finds the constant of the tail
    StepFigures short_record = step_figures(two_pole_record(0.03 * ns, 0.2 * ns, -1.2 * ns, 1, 60));
    check_near(short_record.final_value, 0.03 * ns, 1e-12, "final value from an unsettled tail");
    check_near(short_record.zero_cross, zero, 1 * ns, "zero crossing from an unsettled tail");

    bool refused = false;
    try {
        step_figures(two_pole_record(0, 0.2 * ns, -1.2 * ns, 1, 10));
    } catch (const AnalysisError&) {
        refused = true;
    }
    check(refused, "a record of 10 cycles is refused");
}

void test_oscillator()
{
    // period exactly linear in code, (1 + 0.02 code) / g, over a staircase from 0 V to 1.2 V
    std::vector<VcoRow> rows;
    auto g = [](double vc, double temp) { return 1.2e9 * (1 - 0.001 * temp) * (1 + 0.4 * (vc - 0.6) - 0.2 * (vc - 0.6) * (vc - 0.6)); };
    for (double temp : {-40.0, 27.0, 125.0})
        for (int code : {0, 1, 2, 4, 8, 16, 32, 63})
            for (int i = 0; i <= 12; ++i) {
                double vc = 0.1 * i;
                rows.push_back({temp, code, vc, g(vc, temp) / (1 + 0.02 * code)});
            }

    Oscillator oscillator(rows);
    check_near(oscillator.code_interpolation_error(), 0, 1e-9, "inner codes read from their neighbours");
    check_near(oscillator.frequency(40, 0.6, 27), g(0.6, 27) / 1.8, 1e3, "frequency of an unmeasured code");
    check_near(oscillator.frequency(20, 0.61, 27), g(0.61, 27) / 1.4, 2e5, "frequency between VC levels");
    check_near(oscillator.gain(0, 0.6, 27), 0.4 * 1.2e9 * (1 - 0.027), 5e6, "gain at code 0");
    check_near(oscillator.gain(40, 0.6, 27), 0.4 * 1.2e9 * (1 - 0.027) / 1.8, 3e6, "gain at code 40");
    check_near(oscillator.frequency(10, 0.6, 76), (g(0.6, 27) + g(0.6, 125)) / 2 / 1.2, 1e3,
               "frequency between temperatures");
    check(oscillator.frequency(63, 0.6, 27) < oscillator.frequency(0, 0.6, 27), "code 63 is the slowest band");

    // VC beyond the staircase holds the end levels
    check_near(oscillator.frequency(8, -0.3, 27), g(0, 27) / 1.16, 1e3, "VC below 0 V holds the 0 V frequency");
    check_near(oscillator.frequency(8, 1.5, 27), g(1.2, 27) / 1.16, 1e3, "VC above VDD holds the VDD frequency");
    check_near(oscillator.gain(8, 1.5, 27), 0, 0, "no gain beyond the staircase");

    // each band keeps its own gain, which no single law across codes gives
    std::vector<VcoRow> own;
    auto band = [](int code, double vc) { return 800e6 * (1 + (0.3 + 0.01 * code) * (vc - 0.6)) / (1 + 0.02 * (code - 34)); };
    for (int code : {34, 35, 36})
        for (int i = 0; i <= 12; ++i)
            own.push_back({27, code, 0.1 * i, band(code, 0.1 * i)});
    Oscillator three(own);
    double secant = (three.frequency(35, 0.6, 27) - three.frequency(35, 0.5, 27)) / 0.1;
    check_near(secant, 800e6 * 0.65 / 1.02, 1e3, "secant of a characterised band is its own");
    check_near(three.gain(35, 0.6, 27), 800e6 * 0.65 / 1.02, 0.01 * 800e6 * 0.65, "gain of a characterised band");
    check_near(three.frequency(35, 0.6, -40), three.frequency(35, 0.6, 125), 0, "one temperature serves every temperature");
    check_near(1 / three.frequency(37, 0.6, 27), 1.06 / 800e6, 1e-15, "period carried on past the last code");
    check(three.inner_codes() == 1, "three codes have one inner code");
}

void test_params()
{
    std::istringstream good(base_text);
    Params params = parse_params(good, "design");
    check(params.corner == "tt" && params.divide == 16, "corner and divide ratio of the design file");
    check_near(params.delay_fbq, 140e-12, 1e-18, "FBQ delay of the design file");
    check(params.pfd.front().offset < params.pfd.back().offset, "pfd rows sorted");

    auto parse = [](const std::string& text) {
        std::istringstream stream(text);
        return parse_params(stream, "case");
    };
    auto without = [](const std::string& prefix) {
        std::istringstream stream(base_text);
        std::string result;
        for (std::string line; std::getline(stream, line);)
            if (line.rfind(prefix, 0) != 0)
                result += line + "\n";
        return result;
    };
    auto replace = [](const std::string& from, const std::string& to) {
        std::string text = base_text;
        text.replace(text.find(from), from.size(), to);
        return text;
    };

    check_throws<ParamError>([&] { parse(""); }, "an empty file");
    check_throws<ParamError>([&] { parse(without("vhi ")); }, "a file without vhi");
    check_throws<ParamError>([&] { parse(without("div_delay fbq")); }, "a file without the FBQ delay");
    check_throws<ParamError>([&] { parse(without("pump ")); }, "a file without the pump table");
    check_throws<ParamError>([&] { parse(without("startup ")); }, "a file without the start-up table");
    check_throws<ParamError>([&] { parse(without("vco -40 63 ")); }, "a file without code 63 at -40 C");
    check_throws<ParamError>([&] { parse(without("vco 27 8 0 ") + "vco 27 8 0.1 1e9\n"); }, "a repeated VC level");
    auto above = [](double lowest) {
        std::istringstream stream(base_text);
        std::string result;
        for (std::string line; std::getline(stream, line);) {
            std::istringstream words(line);
            std::string key;
            double temp = 0, code = 0, vc = 0;
            words >> key >> temp >> code >> vc;
            if (key != "vco" || temp != 27 || code != 8 || vc >= lowest)
                result += line + "\n";
        }
        return result;
    };
    check_throws<ParamError>([&] { parse(above(0.05)); }, "a staircase for the whole loop that starts above 0 V");
    auto parse_step_response = [](const std::string& text) {
        std::istringstream stream(text);
        return parse_params(stream, "case", Use::step_response);
    };
    parse_step_response(above(0.3));
    check_throws<ParamError>([&] { parse_step_response(above(0.4)); }, "a staircase that starts above vlo");
    check_throws<ParamError>([&] { parse(replace("filter_r 16500", "filter_r 16.5k")); }, "a number with a suffix");
    check_throws<ParamError>([&] { parse(replace("filter_r 16500", "filter_r 16500 ohm")); }, "a row with an extra field");
    check_throws<ParamError>([&] { parse(replace("divide 16", "divide 16.5")); }, "a fractional divide ratio");
    check_throws<ParamError>([&] { parse(replace("vdd 1.2", "vdd 1.2\nvdd 1.3")); }, "a key given twice");
    check_throws<ParamError>([&] { parse(replace("vdd 1.2", "vdd 1.2\nbandgap 1.1")); }, "an unknown key");
    check_throws<ParamError>([&] { parse(replace("vdd 1.2", "vdd nan")); }, "a value that is not finite");
    check_throws<ParamError>([&] { parse(replace("wlo_set 0.355", "wlo_set 0.395")); }, "WLO thresholds in the wrong order");

    Params extra = parse(replace("vdd 1.2", "vdd 1.2\nx_pump_tau_ps 110 120"));
    check_near(extra.vdd, 1.2, 0, "extra x_ keys are ignored");

    // a step response reads whatever bands and temperatures were characterised
    auto bands_only = [&](const std::string& kept) {
        std::istringstream stream(base_text);
        std::string text;
        for (std::string line; std::getline(stream, line);)
            if (line.rfind("vco ", 0) != 0 || line.rfind(kept, 0) == 0)
                text += line + "\n";
        return text;
    };
    auto parse_step = [](const std::string& text) {
        std::istringstream stream(text);
        return parse_params(stream, "case", Use::step_response);
    };
    check_throws<ParamError>([&] { parse(bands_only("vco 27 ")); }, "the whole loop without -40 and 125 C");
    check(parse_step(bands_only("vco 27 ")).vco.size() == parse(base_text).vco.size() / 3,
          "a step response with the ring at 27 C alone");
    check_throws<ParamError>([&] { parse_step(bands_only("vco 27 0 ")); }, "a step response with one band");
}

void test_loop_open()
{
    std::istringstream stream(base_text);
    Params params = parse_params(stream, "design");
    Oscillator oscillator(params.vco);

    // pump off: FB runs at f / 16, so the phase error walks by a fixed step a cycle
    FixedControl control(running_at(30, false));
    LoopSettings settings;
    settings.ref_hz = params.ref_hz;
    Loop loop(params, oscillator, control, settings);
    loop.set_filter({0.6, 0.6});
    loop.set_first_feedback(6 * ns);
    loop.run_until(400 * ns);

    double f = oscillator.frequency(30, 0.6, params.temp);
    const std::vector<double>& edges = loop.feedback_edges();
    check(edges.size() >= 20, "FB edges of a free-running loop");
    check_near(edges.front(), 6 * ns, 1e-15, "first FB edge where it was placed");
    check_near((edges.back() - edges.front()) / (edges.size() - 1), 16 / f, 1e-15, "FB period is 16 VCO periods");
    check_near(loop.filter().vc, 0.6, 1e-12, "VC stays put with the pump off");
}

// REF levels as the controller sees them
class ReferenceRecord : public FixedControl {
public:
    ReferenceRecord(const Loop*& loop) : FixedControl(running_at(30, false)), loop_(loop) {}
    void reference(bool level) override { levels.push_back({loop_->time(), level}); }

    std::vector<std::pair<double, bool>> levels;

private:
    const Loop*& loop_;
};

void test_reference_gap()
{
    std::istringstream stream(base_text);
    Params params = parse_params(stream, "design");
    Oscillator oscillator(params.vco);

    // gap from 4 ns into the fourth REF pulse for 100 ns
    const Loop* current = nullptr;
    ReferenceRecord record(current);
    LoopSettings settings;
    settings.ref_hz = 50e6;
    settings.fixed_oscillator = [&](int, double) { return 800e6; };
    double start = settings.first_reference + 3 * 20 * ns + 4 * ns;
    settings.reference_gaps.push_back({start, 100 * ns});
    Loop loop(params, oscillator, record, settings);
    current = &loop;
    loop.set_filter({0.6, 0.6});
    loop.run_until(300 * ns);

    const std::vector<double>& edges = loop.reference_edges();
    check(edges.size() == 10, "15 REF rising edges before 300 ns less the 5 inside the gap");
    bool inside = false;
    for (double edge : edges)
        inside = inside || (edge >= start && edge < start + 100 * ns);
    check(!inside, "no REF rising edge inside the gap");
    check(edges.size() >= 5 && std::fabs(edges[3] - (settings.first_reference + 60 * ns)) < 1e-15,
          "last REF edge before the gap on its grid");
    check(edges.size() >= 5 && std::fabs(edges[4] - (settings.first_reference + 180 * ns)) < 1e-15,
          "first REF edge after the gap on the same grid");

    bool low_at_start = false;
    bool edge_inside = false;
    for (auto [time, level] : record.levels) {
        if (std::fabs(time - start) < 1e-15 && !level)
            low_at_start = true;
        if (time > start && time < start + 100 * ns)
            edge_inside = true;
    }
    check(low_at_start, "REF falls where the gap starts during a pulse");
    check(!edge_inside, "REF held low through the gap");
    check(std::fabs(loop.next_reference_rising() - (settings.first_reference + 300 * ns)) < 1e-15,
          "next REF edge after the run on the grid");
}

// design file with its VCO rows replaced: relative tuning slope picked by temperature
Params with_tuning(double slope_cold, double slope_hot)
{
    std::istringstream stream(base_text);
    std::string text;
    for (std::string line; std::getline(stream, line);)
        if (line.rfind("vco ", 0) != 0)
            text += line + "\n";

    std::ostringstream rows;
    for (double temp : {-40.0, 27.0, 125.0}) {
        double slope = temp < 0 ? slope_cold : temp > 100 ? slope_hot : (slope_cold + slope_hot) / 2;
        for (int code : {0, 1, 2, 4, 8, 16, 32, 63})
            for (int i = 0; i <= 8; ++i) {
                double vc = 0.15 * i;
                rows << "vco " << temp << " " << code << " " << vc << " "
                     << 1.33e9 * (1 + slope * (vc - 0.6)) / (1 + 0.022 * code) << "\n";
            }
    }
    std::istringstream input(text + rows.str());
    return parse_params(input, "tuning");
}

void test_lowest_bandwidth()
{
    // the lowest crossover sits where the ring tunes least, whichever end of the range that is
    Params cold_flat = with_tuning(0.2, 0.4);
    Bandwidth cold = bandwidth_sweep(cold_flat, Oscillator(cold_flat.vco), 5);
    check_near(cold.lowest.temp, -40, 0, "lowest bandwidth at -40 C when the cold ring tunes least");
    Params hot_flat = with_tuning(0.4, 0.2);
    Bandwidth hot = bandwidth_sweep(hot_flat, Oscillator(hot_flat.vco), 5);
    check_near(hot.lowest.temp, 125, 0, "lowest bandwidth at 125 C when the hot ring tunes least");

    for (const Bandwidth* result : {&cold, &hot}) {
        check(result->crossover_min < result->crossover_max, "bandwidth range has two ends");
        check_near(result->lowest.crossover, result->crossover_min, 0, "lowest point carries the lowest crossover");
        check(result->phase_margin_min <= result->lowest.phase_margin, "margin is the worst over every point");
    }
    check_near(cold.crossover_min, hot.crossover_min, 1e-6 * cold.crossover_min, "mirrored tuning, same lowest crossover");
}

void test_comparators()
{
    Comparator low(0.355, 0.385, false);
    low.reset(0.6);
    check(!low.output(), "WLO clear at VMID");
    check(!low.update(0.36) && !low.output(), "WLO holds inside the hysteresis");
    check(low.update(0.35) && low.output(), "WLO rises below its set level");
    check(!low.update(0.38) && low.output(), "WLO stays up below its clear level");
    check(low.update(0.39) && !low.output(), "WLO clears above its clear level");

    Comparator high(0.845, 0.815, true);
    high.reset(0.6);
    check(!high.update(0.84) && !high.output(), "WHI holds inside the hysteresis");
    check(high.update(0.85) && high.output(), "WHI rises above its set level");
    check(!high.update(0.82) && high.output(), "WHI stays up above its clear level");
    check(high.update(0.81) && !high.output(), "WHI clears below its clear level");
}

void test_curve_ends()
{
    Curve held({0, 1, 2}, {0, 2, 3}, Curve::linear);
    Curve extended({0, 1, 2}, {0, 2, 3}, Curve::extended);
    check_near(held(3), 3, 0, "a linear curve holds its end value");
    check_near(extended(3), 4, 1e-12, "an extended curve carries on its last segment");
    check_near(extended(-1), -2, 1e-12, "an extended curve carries on its first segment");
    check_near(extended.slope(-1), 2, 1e-12, "slope before the first point");
    check_near(extended(0.5), held(0.5), 0, "both kinds agree between the points");
}

// With one PFD input missing the other holds its output on, as when REF stops,
// and the pump drives VC into the rail, where its current runs out.
void check_rails(const Params& params, const std::string& corner)
{
    Oscillator oscillator(params.vco);
    Pump pump(params.pump);
    check(std::fabs(pump.up(params.vdd)) < 0.02 * pump.up(params.vmid), corner + ": no UP current at VDD");
    check(std::fabs(pump.down(0)) < 0.02 * pump.down(params.vmid), corner + ": no DN current at 0 V");
    check(pump.up(params.vdd + 0.01) < 0 && pump.down(-0.01) < 0, corner + ": the current turns back past each rail");

    for (bool reference_missing : {true, false}) {
        FixedControl control(running_at(30, true));
        LoopSettings settings;
        settings.ref_hz = params.ref_hz;
        if (reference_missing)
            settings.reference_gaps.push_back({0, 1});
        else
            settings.fixed_oscillator = [](int, double) { return 0.0; };
        Loop loop(params, oscillator, control, settings);
        loop.set_filter({params.vmid, params.vmid});
        if (reference_missing)
            loop.set_first_feedback(10 * ns);

        double low = params.vdd;
        double high = 0;
        for (int step = 0; step < 4000; ++step) {
            loop.run_until(loop.time() + 1 * ns);
            low = std::min({low, loop.filter().vc, loop.filter().vint});
            high = std::max({high, loop.filter().vc, loop.filter().vint});
        }
        if (reference_missing) {
            check(low >= -1e-6 && loop.filter().vc < 0.02, corner + ": REF missing takes VC down to 0 V and no further");
        } else {
            check(high <= params.vdd + 1e-6 && loop.filter().vc > params.vdd - 0.02,
                  corner + ": FB missing takes VC up to VDD and no further");
        }
    }
}

// every corner's design file: the rails, and the loop inside its design range
void test_corners(const std::vector<std::string>& texts)
{
    for (const std::string& text : texts) {
        std::istringstream stream(text);
        Params params = parse_params(stream, "design");
        check_rails(params, params.corner);
        Bandwidth bandwidth = bandwidth_sweep(params, Oscillator(params.vco), 5);
        check(bandwidth.crossover_min > 1e6 && bandwidth.crossover_max < 4e6,
              params.corner + ": crossover within 1 to 4 MHz from the design values");
        check(bandwidth.phase_margin_min > 60, params.corner + ": phase margin above 60 degrees from the design values");
    }
}

// FB on frequency whatever VC does, so every cycle sees the same offset
void test_pump_charge()
{
    std::istringstream stream(base_text);
    Params params = parse_params(stream, "design");
    Oscillator oscillator(params.vco);
    double charge_per_cycle = 50e-6 * 1 * ns / (params.filter_cs + params.filter_cp);

    for (double lead : {1 * ns, -1 * ns}) {
        FixedControl control(running_at(30, true));
        LoopSettings settings;
        settings.ref_hz = params.ref_hz;
        settings.fixed_oscillator = [&](int, double) { return params.divide * params.ref_hz; };
        Loop loop(params, oscillator, control, settings);
        loop.set_filter({0.6, 0.6});
        loop.set_first_feedback(settings.first_reference + lead);
        loop.run_until(settings.first_reference + 9.5 / params.ref_hz);

        // ten pulses, shared onto both capacitors after the last one
        loop.run_until(loop.time() + 5 * ns);
        double expected = 0.6 + (lead > 0 ? 10 : -10) * charge_per_cycle;
        check_near(loop.filter().vint, expected, 0.05 * 10 * charge_per_cycle,
                   lead > 0 ? "ten cycles of REF 1 ns ahead raise VINT" : "ten cycles of FB 1 ns ahead lower VINT");
    }
}

void test_step_response()
{
    std::istringstream stream(base_text);
    Params params = parse_params(stream, "design");
    Oscillator oscillator(params.vco);

    // VC for 800 MHz in band 30, so the step is a pure phase step
    double low = params.vlo;
    double high = params.vhi;
    for (int i = 0; i < 60; ++i) {
        double middle = (low + high) / 2;
        (oscillator.frequency(30, middle, params.temp) < 800e6 ? low : high) = middle;
    }

    StepRequest request;
    request.band = 30;
    request.vc = low;
    request.phase = 1 * ns;
    request.duration = 1500 * ns;
    std::vector<meas::PhaseCycle> cycles = run_step(params, oscillator, request).cycles;
    check_near(cycles.front().phase_error, -1 * ns, 0.02 * ns, "first cycle shows REF 1 ns ahead");
    check_near(cycles.back().phase_error, 0, 0.05 * ns, "phase error settles");

    // time scale of the loop: the zero crossing lies near 0.3 / fc
    Bandwidth bandwidth = bandwidth_sweep(params, oscillator, 5);
    check(bandwidth.points > 0, "operating points of the design file");
    StepFigures figures = step_figures(cycles);
    check(figures.zero_cross > 50 * ns && figures.zero_cross < 300 * ns, "zero crossing of the 1 ns step");
    check(figures.undershoot > 0.05 * ns && figures.undershoot < 0.2 * ns, "undershoot of the 1 ns step");
    check(figures.tail_time_constant > 200 * ns && figures.tail_time_constant < 800 * ns,
          "slow time constant near 0.763 / fc");
}


}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: test_model PARAMS [PARAMS of other corners]\n");
        return 2;
    }
    std::vector<std::string> texts;
    for (int i = 1; i < argc; ++i) {
        std::ifstream file(argv[i]);
        std::stringstream text;
        text << file.rdbuf();
        if (!file) {
            std::fprintf(stderr, "test_model: cannot read %s\n", argv[i]);
            return 2;
        }
        texts.push_back(text.str());
    }
    base_text = texts.front();

    run("filter", test_filter);
    run("open loop", test_open_loop);
    run("step figures", test_step_figures);
    run("oscillator", test_oscillator);
    run("params", test_params);
    run("open loop run", test_loop_open);
    run("reference gap", test_reference_gap);
    run("lowest bandwidth", test_lowest_bandwidth);
    run("comparators", test_comparators);
    run("curve ends", test_curve_ends);
    run("corners", [&] { test_corners(texts); });
    run("pump charge", test_pump_charge);
    run("step response", test_step_response);

    return summary();
}
