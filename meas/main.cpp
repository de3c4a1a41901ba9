#include "measure.h"
#include "spectrum.h"
#include "waveform.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace meas;

namespace {

const char* usage =
    "usage: meas freq|duty|edges FILE SIGNAL T0 T1 LEVEL\n"
    "       meas phase FILE REF FB T0 T1 LEVEL\n"
    "       meas spur FILE SIGNAL T0 T1 FREF KVCO\n"
    "       meas jitter FILE F1 F2 F0\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double parse_argument(const std::string& text, const std::string& what)
{
    // ngspice scale suffixes, meg ahead of g
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"", 1},
    };

    std::string lower = text;
    std::transform(lower.begin(), lower.end(), lower.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });

    for (const auto& [suffix, scale] : suffixes) {
        if (lower.size() <= suffix.size() || lower.compare(lower.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        double value;
        if (parse_number(lower.substr(0, lower.size() - suffix.size()), value))
            return value * scale;
    }
    throw UsageError(what + " '" + text + "' is not a number");
}

void check_window(const std::vector<double>& time, double start, double stop)
{
    if (!(stop > start))
        throw MeasureError("window T0 to T1 is empty or reversed");

    auto first = std::lower_bound(time.begin(), time.end(), start);
    if (first == time.end() || *first > stop)
        throw MeasureError("window T0 to T1 holds no sample of the file");

    if (stop > time.back() * (1 + 1e-9))
        std::fprintf(stderr, "meas: warning: T1 = %.9g s is after the last sample at %.9g s\n", stop, time.back());
}

void add_line(std::string& report, const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, " = %.9g\n", value);
    report += name + text;
}

void check_count(const std::vector<std::string>& arguments, size_t count)
{
    if (arguments.size() != count + 1)
        throw UsageError(arguments[0] + " takes " + std::to_string(count) + " arguments, got "
                         + std::to_string(arguments.size() - 1));
}

std::string run_spur(const std::vector<std::string>& arguments)
{
    check_count(arguments, 6);
    double start = parse_argument(arguments[3], "T0");
    double stop = parse_argument(arguments[4], "T1");
    double reference = parse_argument(arguments[5], "FREF");
    double kvco = parse_argument(arguments[6], "KVCO");

    Waveform waveform = read_waveform(arguments[1]);
    Tone ripple = tone(waveform.time(), waveform.signal(arguments[2]), reference, start, stop);

    std::string report;
    add_line(report, "ripple_v", ripple.amplitude);
    add_line(report, "ripple_cycles", ripple.cycles);
    add_line(report, "spur_dbc", spur_dbc(ripple.amplitude, reference, kvco));
    return report;
}

std::string run_jitter(const std::vector<std::string>& arguments)
{
    check_count(arguments, 4);
    double low = parse_argument(arguments[2], "F1");
    double high = parse_argument(arguments[3], "F2");
    double carrier = parse_argument(arguments[4], "F0");

    PhaseNoise record = read_phase_noise(arguments[1]);
    std::string report;
    add_line(report, "jitter_ps", rms_jitter(record, low, high, carrier) * 1e12);
    return report;
}

std::string run(const std::vector<std::string>& arguments)
{
    if (arguments.empty())
        throw UsageError("no command");

    const std::string& command = arguments[0];
    if (command == "spur")
        return run_spur(arguments);
    if (command == "jitter")
        return run_jitter(arguments);

    bool is_phase = command == "phase";
    if (command != "freq" && command != "duty" && command != "edges" && !is_phase)
        throw UsageError("unknown command '" + command + "'");

    size_t signal_count = is_phase ? 2 : 1;
    check_count(arguments, 4 + signal_count);

    size_t window_index = 2 + signal_count;
    double start = parse_argument(arguments[window_index], "T0");
    double stop = parse_argument(arguments[window_index + 1], "T1");
    double level = parse_argument(arguments[window_index + 2], "LEVEL");

    Waveform waveform = read_waveform(arguments[1]);
    const std::vector<double>& time = waveform.time();
    const std::vector<double>& values = waveform.signal(arguments[2]);
    check_window(time, start, stop);

    std::vector<double> rising = crossings(time, values, level, Edge::rising);
    std::string report;

    if (command == "freq") {
        Frequency result = frequency(within(rising, start, stop));
        add_line(report, "freq_hz", result.hertz);
        add_line(report, "cycles", result.cycles);
    }

    if (command == "duty") {
        std::vector<double> falling = crossings(time, values, level, Edge::falling);
        add_line(report, "duty_pct", duty_percent(within(rising, start, stop), falling));
    }

    if (command == "edges") {
        std::vector<double> inside = within(rising, start, stop);
        for (double edge : inside) {
            char text[48];
            std::snprintf(text, sizeof text, "edge %.9g\n", edge * 1e9);
            report += text;
        }
        add_line(report, "edges", inside.size());
    }

    if (is_phase) {
        const std::vector<double>& feedback = waveform.signal(arguments[3]);
        std::vector<PhaseCycle> cycles = phase_errors(rising, crossings(time, feedback, level, Edge::rising),
                                                      start, stop);
        for (const PhaseCycle& cycle : cycles) {
            char text[80];
            std::snprintf(text, sizeof text, "cycle %.9g %.9g\n", cycle.reference_time * 1e9,
                          cycle.phase_error * 1e9);
            report += text;
        }

        PhaseSummary summary = summarize(cycles);
        add_line(report, "phase_cycles", summary.cycles);
        add_line(report, "phase_mean_ns", summary.mean * 1e9);
        add_line(report, "phase_max_ns", summary.largest * 1e9);
        add_line(report, "phase_last_ns", summary.last * 1e9);
    }

    return report;
}

}

int main(int argc, char** argv)
{
    try {
        std::string report = run(std::vector<std::string>(argv + 1, argv + argc));
        std::fputs(report.c_str(), stdout);
        if (std::fflush(stdout) != 0) {
            std::perror("meas: writing the result");
            return 1;
        }
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "meas: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "meas: %s\n", error.what());
        return 1;
    }
}
