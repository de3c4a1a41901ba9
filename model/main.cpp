#include "analysis.h"
#include "oscillator.h"
#include "params.h"
#include "runs.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* usage =
    "usage: pll_model PARAMS bw|lock|ramp|bringup|refgap\n"
    "       pll_model PARAMS kvco --band B --vc-low V --vc-high V\n"
    "       pll_model PARAMS step --band B --vc V --phase-ns P --ns T [--kvco-scale K] [--start-hz F]\n"
    "                             [--drift FILE] [--out FILE]\n"
    "       pll_model PARAMS agree --transistor FILE --band B --vc V --phase-ns P --ns T [--kvco-scale K]\n"
    "                              [--start-hz F] [--drift FILE]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.9g\n", name.c_str(), value);
}

class Options {
public:
    Options(const std::vector<std::string>& words, const std::vector<std::string>& allowed)
    {
        for (size_t i = 0; i < words.size(); i += 2) {
            const std::string& name = words[i];
            bool known = false;
            for (const std::string& option : allowed)
                known = known || option == name;
            if (!known)
                throw UsageError("unknown option '" + name + "'");
            if (i + 1 >= words.size())
                throw UsageError("option " + name + " needs a value");
            if (!values_.emplace(name, words[i + 1]).second)
                throw UsageError("option " + name + " is given twice");
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("option " + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!meas::parse_number(text(name), value))
            throw UsageError("option " + name + " takes a number, got '" + text(name) + "'");
        return value;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

private:
    std::map<std::string, std::string> values_;
};

void bandwidth(const Params& params, const Oscillator& oscillator)
{
    Bandwidth result = bandwidth_sweep(params, oscillator, 5);
    print("bw_min_mhz", result.crossover_min / 1e6);
    print("bw_max_mhz", result.crossover_max / 1e6);
    print("pm_min_deg", result.phase_margin_min);
    print("bw_points", result.points);
    print("lowbw_band", result.lowest.band);
    print("lowbw_temp_c", result.lowest.temp);
    print("lowbw_vc_v", result.lowest.vc);
    print("lowbw_kvco_hz_per_v", result.lowest.kvco);
    print("lowbw_icp_a", result.lowest.pump_current);
    print("lowbw_fc_hz", result.lowest.crossover);
    print("lowbw_pm_deg", result.lowest.phase_margin);
    if (oscillator.inner_codes() > 0)
        print("vco_code_interpolation_rms_pct", 100 * oscillator.code_interpolation_error());
}

std::string cycle_lines(const std::vector<meas::PhaseCycle>& cycles)
{
    std::string text;
    for (const meas::PhaseCycle& cycle : cycles) {
        char line[80];
        std::snprintf(line, sizeof line, "cycle %.9g %.9g\n", cycle.reference_time * 1e9, cycle.phase_error * 1e9);
        text += line;
    }
    return text;
}

// lines 'KEYWORD X Y' with X rising; summary lines 'name = value' are skipped
std::vector<std::pair<double, double>> read_pairs(const std::string& path, const std::string& keyword,
                                                  const std::string& what)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the " + what);

    std::vector<std::pair<double, double>> pairs;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty() || (words.size() == 3 && words[1] == "="))
            continue;

        double x;
        double y;
        std::string place = path + ":" + std::to_string(number) + ": ";
        if (words.size() != 3 || words[0] != keyword || !meas::parse_number(words[1], x)
            || !meas::parse_number(words[2], y))
            throw std::runtime_error(place + "expected '" + keyword + " TIME_NS VALUE'");
        if (!pairs.empty() && x <= pairs.back().first)
            throw std::runtime_error(place + keyword + " times must rise");
        pairs.emplace_back(x, y);
    }
    if (pairs.empty())
        throw std::runtime_error(path + ": no " + keyword + " lines");
    return pairs;
}

// cycle lines as the phase measurement writes them
std::vector<meas::PhaseCycle> read_record(const std::string& path)
{
    std::vector<meas::PhaseCycle> cycles;
    for (auto [time, error] : read_pairs(path, "cycle", "phase record"))
        cycles.push_back({time * 1e-9, error * 1e-9});
    return cycles;
}

// drift lines: time after the first REF edge (ns) and frequency added (Hz)
Curve read_drift(const std::string& path)
{
    std::vector<double> times;
    std::vector<double> shifts;
    for (auto [time, shift] : read_pairs(path, "drift", "drift table")) {
        times.push_back(time * 1e-9);
        shifts.push_back(shift);
    }
    if (times.size() < 2)
        throw std::runtime_error(path + ": a drift table needs two lines at least");
    return Curve(times, shifts, Curve::linear);
}

StepRequest step_request(const Options& options)
{
    StepRequest request;
    double band = options.number("--band");
    if (band != std::floor(band) || band < 0 || band > 63)
        throw UsageError("--band takes a band code 0..63");
    request.band = static_cast<int>(band);
    request.vc = options.number("--vc");
    request.phase = options.number("--phase-ns") * 1e-9;
    request.duration = options.number("--ns") * 1e-9;
    request.kvco_scale = options.number("--kvco-scale", 1);
    request.start_hz = options.number("--start-hz", 0);
    if (!(request.duration > 0) || !(request.kvco_scale > 0) || request.start_hz < 0)
        throw UsageError("--ns and --kvco-scale must be positive, and --start-hz too where given");
    if (options.has("--drift"))
        request.drift = read_drift(options.text("--drift"));
    return request;
}

void step(const Params& params, const Oscillator& oscillator, const Options& options)
{
    StepRun run = run_step(params, oscillator, step_request(options));
    const std::vector<meas::PhaseCycle>& cycles = run.cycles;
    StepFigures figures = step_figures(cycles);

    if (options.has("--out")) {
        std::ofstream out(options.text("--out"));
        out << cycle_lines(cycles);
        if (!out.good())
            throw std::runtime_error(options.text("--out") + ": cannot write the phase record");
    } else {
        std::fputs(cycle_lines(cycles).c_str(), stdout);
    }
    print("zero_cross_ns", figures.zero_cross * 1e9);
    print("undershoot_ps", figures.undershoot * 1e12);
    print("final_ps", figures.final_value * 1e12);
    print("tail_tau_ns", figures.tail_time_constant * 1e9);
    print("step_lock_ns", run.lock_time * 1e9);
    print("step_band_steps", run.band_steps);
}

void agree(const Params& params, const Oscillator& oscillator, const Options& options)
{
    StepRequest request = step_request(options);
    StepFigures transistor = step_figures(read_record(options.text("--transistor")));
    StepFigures model = step_figures(run_step(params, oscillator, request).cycles);
    double table_hz = oscillator.frequency(request.band, request.vc, params.temp);

    double crossing = std::fabs(model.zero_cross - transistor.zero_cross) / std::fabs(transistor.zero_cross);
    double undershoot = std::fabs(model.undershoot - transistor.undershoot) / std::fabs(transistor.undershoot);
    print("model_zero_cross_ns", model.zero_cross * 1e9);
    print("model_undershoot_ps", model.undershoot * 1e12);
    print("transistor_zero_cross_ns", transistor.zero_cross * 1e9);
    print("transistor_undershoot_ps", transistor.undershoot * 1e12);

    // final values and slow poles of both fits, and where the model starts
    print("model_final_ps", model.final_value * 1e12);
    print("model_tail_tau_ns", model.tail_time_constant * 1e9);
    print("transistor_final_ps", transistor.final_value * 1e12);
    print("transistor_tail_tau_ns", transistor.tail_time_constant * 1e9);
    print("model_table_mhz", table_hz / 1e6);
    print("model_start_mhz", (request.start_hz > 0 ? request.start_hz : table_hz) / 1e6);
    print("agree_pct", 100 * std::max(crossing, undershoot));
}

// secant gain of a band at the corner's temperature, as the loop bench takes it from the transistors
void kvco(const Params& params, const Oscillator& oscillator, const Options& options)
{
    double band = options.number("--band");
    if (band != std::floor(band) || band < 0 || band > 63)
        throw UsageError("--band takes a band code 0..63");
    double low = options.number("--vc-low");
    double high = options.number("--vc-high");
    if (!(high > low))
        throw UsageError("--vc-high must lie above --vc-low");

    double f_low = oscillator.frequency(band, low, params.temp);
    double f_high = oscillator.frequency(band, high, params.temp);
    print("model_f_low_mhz", f_low / 1e6);
    print("model_f_high_mhz", f_high / 1e6);
    print("model_kvco_mhz_per_v", (f_high - f_low) / (high - low) / 1e6);
}

void lock(const Params& params, const Oscillator& oscillator)
{
    LockRun run = run_lock(params, oscillator, params.ref_hz);
    print("search_band", run.band);
    print("search_count", run.count);
    print("search_cal_fail", run.cal_fail);
    print("lock_lol", run.lol);
    if (run.lock_time < 0)
        throw std::runtime_error("lock: LOCK did not rise within 100 us of reset release");
    print("lock_us", run.lock_time * 1e6);
}

void ramp(const Params& params, const Oscillator& oscillator)
{
    RampRun run = run_ramp(params, oscillator);
    print("ramp_lol_flags", run.report.lol_events);
    print("ramp_peak_ns", std::fabs(run.peak_error) * 1e9);
    print("ramp_band_steps", run.band_steps);
    print("ramp_steps_counted", run.report.drift_steps);
    print("ramp_steps_unseen", run.report.steps_unseen);
    print("ramp_steps_saturated", run.report.steps_saturated);
    print("ramp_drift_limits", run.report.drift_limit_events);
    print("ramp_end_status", run.report.status);
}

// status names keep the decimal point out of the figure name
std::string status_name(double ref_hz)
{
    char text[32];
    std::snprintf(text, sizeof text, "status_%gmhz", ref_hz / 1e6);
    std::string name = text;
    for (char& c : name)
        if (c == '.')
            c = 'p';
    return name;
}

// The window accepts a reference only where the count proves it inside 50 MHz
// +-5 % whatever the timer's error, so the edges themselves end in the error status.
void bringup(const Params& params, const Oscillator& oscillator)
{
    const std::vector<double> good = {47.6e6, 50e6, 52.4e6};
    std::vector<double> all = {20e6, 47.5e6, 47.6e6, 50e6, 52.4e6, 52.5e6, 56e6, 60e6};

    int errors = 0;
    int wrong_accept = 0;
    int oor = 0;
    for (double ref_hz : all) {
        BringupRun run = run_bringup(params, oscillator, ref_hz);
        print(status_name(ref_hz), run.report.status);
        bool is_good = std::find(good.begin(), good.end(), ref_hz) != good.end();
        if (is_good) {
            errors += run.report.status != BRINGUP_LOCKED;
            print(status_name(ref_hz) + "_count", run.report.search_count);
        } else {
            wrong_accept += run.report.status != BRINGUP_REF_OUT_OF_RANGE;
        }
        if (ref_hz == 60e6)
            oor = run.report.status == BRINGUP_REF_OUT_OF_RANGE;
    }

    // no REF at all: every write times out and the code returns
    BringupRun absent = run_without_reference(params, oscillator);
    print("status_no_ref", absent.report.status);
    errors += absent.report.status != BRINGUP_NO_REF;

    // a 1 us REF gap halfway through the ramp: one loss, REF_LOST seen, and a relock
    RampRun gap = run_ramp(params, oscillator, 1e-3, 1e-6);
    print("ramp_gap_lol_flags", gap.report.lol_events);
    print("ramp_gap_ref_lost", gap.report.ref_lost_events);
    print("ramp_gap_relocks", gap.report.relocks);
    print("ramp_gap_restarts", gap.report.restarts);
    print("ramp_gap_steps_unseen", gap.report.steps_unseen);
    print("ramp_gap_steps_counted", gap.report.drift_steps);
    print("ramp_gap_band_steps", gap.band_steps);
    print("ramp_gap_end_status", gap.report.status);
    errors += gap.report.status != BRINGUP_LOCKED || gap.report.lol_events != 1 || gap.report.ref_lost_events != 1
        || gap.report.relocks != 1 || gap.report.steps_unseen != 0
        || gap.report.drift_steps != static_cast<unsigned long>(gap.band_steps);

    // a reference outside the window that is not refused is a failed step too
    print("bringup_bad_ref_accepted", wrong_accept);
    print("bringup_errors", errors + wrong_accept);
    print("oor_error_status", oor);
}

void reference_gap(const Params& params, const Oscillator& oscillator)
{
    GapRun run = run_reference_gap(params, oscillator, 1e-6);
    print("ref_gap_vc_min_v", run.vc_min);
    print("ref_gap_vc_max_v", run.vc_max);
    print("ref_gap_vc_max_pct", 100 * run.vc_max / params.vdd);
    print("ref_gap_lol", run.lol);
    print("ref_gap_ref_lost", run.ref_lost);
    print("ref_gap_lock_drop_ns", run.lock_drop * 1e9);
    print("ref_gap_relocked", run.relocked);
    if (!run.relocked)
        std::fprintf(stderr, "pll_model: LOCK did not rise again within %.0f us of REF's return\n", run.relock * 1e6);
    print("ref_gap_relock_us", run.relock * 1e6);
}

void run(const std::vector<std::string>& arguments)
{
    if (arguments.size() < 2)
        throw UsageError("needs a parameter file and a command");
    const std::string& command = arguments[1];
    std::vector<std::string> rest(arguments.begin() + 2, arguments.end());

    const std::vector<std::string> step_options = {"--band", "--vc", "--phase-ns", "--ns", "--kvco-scale",
                                                   "--start-hz", "--drift", "--out"};
    const std::vector<std::string> agree_options = {"--transistor", "--band", "--vc", "--phase-ns", "--ns",
                                                    "--kvco-scale", "--start-hz", "--drift"};
    const std::vector<std::string> kvco_options = {"--band", "--vc-low", "--vc-high"};
    bool known = command == "bw" || command == "step" || command == "agree" || command == "kvco"
        || command == "lock" || command == "ramp" || command == "bringup" || command == "refgap";
    if (!known)
        throw UsageError("unknown command '" + command + "'");
    Options options(rest, command == "step"    ? step_options
                          : command == "agree" ? agree_options
                          : command == "kvco"  ? kvco_options
                                               : std::vector<std::string>{});

    bool step_response = command == "step" || command == "agree" || command == "kvco";
    Params params = read_params(arguments[0], step_response ? Use::step_response : Use::whole_loop);
    Oscillator oscillator(params.vco);

    if (command == "bw")
        bandwidth(params, oscillator);
    else if (command == "step")
        step(params, oscillator, options);
    else if (command == "agree")
        agree(params, oscillator, options);
    else if (command == "kvco")
        kvco(params, oscillator, options);
    else if (command == "lock")
        lock(params, oscillator);
    else if (command == "ramp")
        ramp(params, oscillator);
    else if (command == "refgap")
        reference_gap(params, oscillator);
    else
        bringup(params, oscillator);
}

}

int main(int argc, char** argv)
{
    try {
        run(std::vector<std::string>(argv + 1, argv + argc));
        if (std::fflush(stdout) != 0) {
            std::perror("pll_model: writing the result");
            return 1;
        }
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "pll_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pll_model: %s\n", error.what());
        return 1;
    }
}
