#include "checks.h"
#include "measure.h"
#include "spectrum.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace checks;
using namespace meas;

namespace {

struct Trace {
    std::vector<double> time;
    std::vector<double> values;
};

// mid-level rising crossings at delay + k * period, falling at duty * period later
Trace square_wave(double frequency, double duty, double delay, double stop, double step)
{
    const double vdd = 1.2;
    const double edge = 100e-12;
    double period = 1 / frequency;
    double high = duty * period;

    Trace trace;
    for (double t = 0; t <= stop; t += step) {
        double u = std::fmod(t - delay + edge / 2, period);
        if (u < 0)
            u += period;

        double value = 0;
        if (u < edge)
            value = vdd * u / edge;
        else if (u < high)
            value = vdd;
        else if (u < high + edge)
            value = vdd * (1 - (u - high) / edge);

        trace.time.push_back(t);
        trace.values.push_back(value);
    }
    return trace;
}

Trace sine_wave(double frequency, double stop, double step)
{
    Trace trace;
    for (double t = 0; t <= stop; t += step) {
        trace.time.push_back(t);
        trace.values.push_back(0.6 + 0.6 * std::sin(2 * pi * frequency * t));
    }
    return trace;
}

std::vector<double> rising_in(const Trace& trace, double level, double start, double stop)
{
    return within(crossings(trace.time, trace.values, level, Edge::rising), start, stop);
}

std::vector<double> falling_of(const Trace& trace, double level)
{
    return crossings(trace.time, trace.values, level, Edge::falling);
}

void test_crossings()
{
    std::vector<double> time = {0, 1, 2, 3, 4};

    std::vector<double> ramp = {0, 1, 1, 0, 0};
    check_near(crossings(time, ramp, 0.25, Edge::rising).at(0), 0.25, 1e-15, "rising crossing interpolated");
    check_near(crossings(time, ramp, 0.25, Edge::falling).at(0), 2.75, 1e-15, "falling crossing interpolated");

    std::vector<double> touch_level = {0, 0.5, 1, 1, 1};
    check(crossings(time, touch_level, 0.5, Edge::rising).size() == 1, "sample on the level counts once");

    std::vector<double> touch_from_above = {1, 0.5, 1, 0.5, 1};
    check(crossings(time, touch_from_above, 0.5, Edge::rising).empty(), "touching the level from above is no edge");

    std::vector<double> times = {1, 2, 3, 4};
    check(within(times, 2, 3) == std::vector<double>({2, 3}), "window keeps its end points");
}

void test_square_wave()
{
    Trace square = square_wave(100e6, 0.3, 2 * ns, 100 * ns, 10e-12);
    std::vector<double> rising = rising_in(square, 0.6, 0, 100 * ns);

    check(rising.size() == 10, "square edges = 10");

    Frequency result = frequency(rising);
    check_near(result.hertz, 100e6, 1, "square frequency");
    check(result.cycles == 9, "square cycles = 9");
    check_near(duty_percent(rising, falling_of(square, 0.6)), 30, 1e-6, "square duty");

    // counting both edges would double the frequency, so the check above tells them apart
    std::vector<double> both = rising;
    std::vector<double> falling = within(falling_of(square, 0.6), 0, 100 * ns);
    both.insert(both.end(), falling.begin(), falling.end());
    std::sort(both.begin(), both.end());
    check(std::fabs(frequency(both).hertz - 100e6) > 50e6, "frequency from both edges differs");

    std::vector<double> from_falling = falling;
    check(std::fabs(duty_percent(from_falling, rising) - 30) > 10, "duty from falling edges differs");
}

void test_sine_wave()
{
    Trace sine = sine_wave(100e6, 100 * ns, 7e-12);

    std::vector<double> middle = rising_in(sine, 0.6, 0, 100 * ns);
    check_near(frequency(middle).hertz, 100e6, 100, "sine frequency at mid level");
    check_near(duty_percent(middle, falling_of(sine, 0.6)), 50, 0.01, "sine duty at mid level");

    // above 0.9 V for a third of the cycle
    std::vector<double> upper = rising_in(sine, 0.9, 0, 100 * ns);
    check_near(frequency(upper).hertz, 100e6, 100, "sine frequency at 0.9 V");
    check_near(duty_percent(upper, falling_of(sine, 0.9)), 100.0 / 3, 0.01, "sine duty at 0.9 V");
}

void test_phase_delay(double delay, const std::string& label)
{
    Trace reference = square_wave(100e6, 0.5, 2 * ns, 100 * ns, 10e-12);
    Trace feedback = square_wave(100e6, 0.3, 2 * ns + delay, 100 * ns, 10e-12);
    std::vector<double> reference_rising = crossings(reference.time, reference.values, 0.6, Edge::rising);
    std::vector<double> feedback_rising = crossings(feedback.time, feedback.values, 0.6, Edge::rising);

    std::vector<PhaseCycle> cycles = phase_errors(reference_rising, feedback_rising, 0, 100 * ns);
    PhaseSummary summary = summarize(cycles);
    check(summary.cycles == 10, label + " cycles = 10");
    check_near(summary.mean, -delay, 1e-15, label + " mean");
    check_near(summary.largest, -delay, 1e-15, label + " largest");
    check_near(summary.last, -delay, 1e-15, label + " last");
    check_near(cycles.front().reference_time, 2 * ns, 1e-15, label + " first reference edge");

    std::vector<double> feedback_falling = falling_of(feedback, 0.6);
    double mean_from_falling = summarize(phase_errors(reference_rising, feedback_falling, 0, 100 * ns)).mean;
    check(std::fabs(mean_from_falling + delay) > 1 * ns, label + " from falling feedback edges differs");
}

void test_phase_window()
{
    std::vector<double> reference = {10 * ns, 20 * ns, 30 * ns, 40 * ns, 50 * ns};

    // feedback at a fifth of the reference rate
    std::vector<double> sparse = {8.5 * ns, 58.5 * ns};
    check(phase_errors(reference, sparse, 0, 60 * ns).size() == 1, "only edges within half a period count");

    std::vector<double> far = {15.5 * ns};
    check_throws<MeasureError>([&] { phase_errors(reference, far, 0, 12 * ns); },
                               "feedback beyond half a period");
    check_throws<MeasureError>([&] { phase_errors(reference, {}, 0, 60 * ns); }, "no feedback edge");
    check_throws<MeasureError>([&] { phase_errors({10 * ns}, {10 * ns}, 0, 60 * ns); }, "single reference edge");
    check_throws<MeasureError>([&] { phase_errors(reference, reference, 60 * ns, 70 * ns); },
                               "no reference edge in the window");
}

void test_largest_magnitude()
{
    check(largest_magnitude({-5, 1, 2}) == -5, "largest negative first");
    check(largest_magnitude({1, 2, -5}) == -5, "largest negative last");
    check(largest_magnitude({5, -1, -2}) == 5, "largest positive first");
    check(largest_magnitude({-1, -2, 5}) == 5, "largest positive last");
    check_throws<MeasureError>([] { largest_magnitude({}); }, "largest of nothing");

    struct Case {
        std::string order;
        std::vector<double> errors;
        double mean;
    };
    const std::vector<Case> cases = {
        {"first", {3 * ns, 1 * ns, -0.5 * ns, 0.5 * ns}, 1 * ns},
        {"last", {0.5 * ns, -0.5 * ns, 1 * ns, -3 * ns}, -0.5 * ns},
    };

    std::vector<double> reference = {10 * ns, 20 * ns, 30 * ns, 40 * ns};
    for (const Case& known : cases) {
        std::vector<double> feedback;
        for (size_t k = 0; k < reference.size(); ++k)
            feedback.push_back(reference[k] - known.errors[k]);

        PhaseSummary summary = summarize(phase_errors(reference, feedback, 0, 50 * ns));
        std::string label = " with the largest error " + known.order;
        check(summary.cycles == 4, "phase cycles" + label);
        check_near(summary.largest, known.order == "first" ? 3 * ns : -3 * ns, 1e-18, "phase max" + label);
        check_near(summary.mean, known.mean, 1e-18, "phase mean" + label);
        check_near(summary.last, known.errors.back(), 1e-18, "phase last" + label);
    }

    check_throws<MeasureError>([] { frequency({1 * ns}); }, "frequency of one edge");
    check_throws<MeasureError>([] { duty_percent({1 * ns}, {2 * ns}); }, "duty of one edge");
}

// 0.6 V with a tone of that amplitude and phase at 50 MHz, a 1 mV harmonic and 5 mV at 800 MHz
Trace rippled(double amplitude, double phase, const std::vector<double>& steps, double stop)
{
    Trace trace;
    double t = 0;
    for (size_t k = 0; t <= stop; ++k) {
        trace.time.push_back(t);
        trace.values.push_back(0.6 + amplitude * std::sin(2 * pi * 50e6 * t + phase)
                               + 1e-3 * std::sin(2 * pi * 100e6 * t) + 5e-3 * std::cos(2 * pi * 800e6 * t));
        t += steps[k % steps.size()];
    }
    return trace;
}

void test_tone()
{
    Trace even = rippled(2e-3, 0, {25e-12}, 200 * ns);
    Tone whole = tone(even.time, even.values, 50e6, 20 * ns, 120 * ns);
    check_near(whole.amplitude, 2e-3, 1e-7, "tone over 5 cycles");
    check(whole.cycles == 5, "tone cycles = 5");

    // the partial cycle after the last whole one is left out, or the 0.6 V offset would leak in
    Tone trimmed = tone(even.time, even.values, 50e6, 23.3 * ns, 139.9 * ns);
    check_near(trimmed.amplitude, 2e-3, 1e-7, "tone over 5 whole cycles of a longer window");
    check(trimmed.cycles == 5, "tone cycles of a longer window = 5");

    Trace uneven = rippled(4e-3, 1.0, {20e-12, 33e-12, 7e-12}, 200 * ns);
    check_near(tone(uneven.time, uneven.values, 50e6, 10 * ns, 190 * ns).amplitude, 4e-3, 2e-7,
               "tone with phase on uneven steps");

    check_near(tone(even.time, even.values, 100e6, 20 * ns, 120 * ns).amplitude, 1e-3, 1e-7, "harmonic alone");

    check_throws<MeasureError>([&] { tone(even.time, even.values, 50e6, 20 * ns, 39 * ns); }, "tone under a cycle");
    check_throws<MeasureError>([&] { tone(even.time, even.values, 50e6, 120 * ns, 20 * ns); }, "tone window reversed");
    check_throws<MeasureError>([&] { tone(even.time, even.values, 50e6, 150 * ns, 260 * ns); },
                               "tone beyond the record");
    check_throws<MeasureError>([&] { tone(even.time, even.values, 0, 20 * ns, 120 * ns); }, "tone at 0 Hz");
}

void test_spur()
{
    check_near(spur_dbc(2e-3, 50e6, 284e6), -44.9130333, 1e-6, "spur of 2 mV at 284 MHz/V");
    check_near(spur_dbc(4e-3, 50e6, 284e6), -38.8924334, 1e-6, "spur of 4 mV at 284 MHz/V");
    check_near(spur_dbc(2e-3, 100e6, 568e6), -44.9130333, 1e-6, "spur scales with K over f_ref");

    check_throws<MeasureError>([] { spur_dbc(0, 50e6, 284e6); }, "spur of no ripple");
    check_throws<MeasureError>([] { spur_dbc(2e-3, 50e6, -284e6); }, "spur at negative gain");
    check_throws<MeasureError>([] { spur_dbc(2e-3, 0, 284e6); }, "spur at 0 Hz");
}

PhaseNoise parse_record(const std::string& text)
{
    std::istringstream input(text);
    return parse_phase_noise(input, "text");
}

void test_phase_noise()
{
    // -20 dB a decade through -100 dBc/Hz at 1 MHz: integral 1e2 (1/F1 - 1/F2)
    PhaseNoise slope = parse_record("# offset L\n1e3 -40\n1e4 -60\n\n1e5 -80 # comment\n1e6 -100\n1e7 -120\n1e8 -140\n");
    check(slope.offset_hz.size() == 6, "slope rows = 6");
    check_near(integrated_phase_noise(slope, 1e4, 1e7) / 9.99e-3, 1, 1e-9, "slope integral over whole segments");
    check_near(integrated_phase_noise(slope, 2e4, 5e6) / 4.98e-3, 1, 1e-9, "slope integral inside segments");
    check_near(rms_jitter(slope, 1e4, 1e7, 800e6) / 2.81208139e-11, 1, 1e-8, "slope jitter at 800 MHz");

    PhaseNoise flat = parse_record("1e3 -120\n1e8 -120\n");
    check_near(integrated_phase_noise(flat, 1e4, 1e7) / 9.99e-6, 1, 1e-9, "flat integral");

    // -10 dB a decade, where the power law integrates to a logarithm
    PhaseNoise flicker = parse_record("1e3 -60\n1e6 -90\n1e8 -110\n");
    check_near(integrated_phase_noise(flicker, 1e4, 1e7) / 6.90775528e-3, 1, 1e-8, "-10 dB a decade integral");

    // steep then flat, so both slopes count
    PhaseNoise kinked = parse_record("1e4 -60\n1e6 -100\n1e7 -100\n");
    check_near(integrated_phase_noise(kinked, 1e4, 1e7) / 1.08e-2, 1, 1e-9, "kinked integral");
    check_near(rms_jitter(kinked, 1e4, 1e7, 800e6) / 2.923863e-11, 1, 1e-6, "kinked jitter");

    check_throws<MeasureError>([&] { integrated_phase_noise(slope, 1e7, 1e4); }, "integral reversed");
    check_throws<MeasureError>([&] { integrated_phase_noise(slope, 1e4, 1e4); }, "integral empty");
    check_throws<MeasureError>([&] { integrated_phase_noise(kinked, 1e3, 1e7); }, "integral below the record");
    check_throws<MeasureError>([&] { integrated_phase_noise(kinked, 1e4, 2e7); }, "integral above the record");
    check_throws<MeasureError>([&] { rms_jitter(slope, 1e4, 1e7, 0); }, "jitter at 0 Hz");

    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"one row", "1e6 -100\n"},
        {"empty", ""},
        {"comments only", "# nothing\n"},
        {"three columns", "1e4 -60 0\n1e6 -100 0\n"},
        {"one column", "1e4\n1e6\n"},
        {"word", "1e4 -60\n1e6 low\n"},
        {"nan", "1e4 -60\n1e6 nan\n"},
        {"zero offset", "0 -60\n1e6 -100\n"},
        {"negative offset", "-1e4 -60\n1e6 -100\n"},
        {"decreasing offsets", "1e6 -100\n1e4 -60\n"},
        {"repeated offset", "1e4 -60\n1e4 -70\n1e6 -100\n"},
    };
    for (const auto& [label, text] : garbled)
        check_throws<WaveformError>([&] { parse_record(text); }, "phase noise " + label);

    check_throws<WaveformError>([] { read_phase_noise("tests/cases/missing.txt"); }, "phase noise missing file");
}

Waveform parse_text(const std::string& text)
{
    std::istringstream input(text);
    return parse_waveform(input, "text");
}

void test_reader()
{
    Waveform waveform = parse_text(" time v(ck) v(fb)\n"
                                   " 0.0e+00 0.0e+00 1.2e+00\n"
                                   " 1.0e-09 1.2e+00 0.0e+00\n"
                                   "\n");
    check(waveform.names == std::vector<std::string>({"time", "v(ck)", "v(fb)"}), "header names");
    check(waveform.time() == std::vector<double>({0, 1e-9}), "time column");
    check(waveform.signal("v(ck)") == std::vector<double>({0, 1.2}), "signal by name");
    check(waveform.signal("3") == std::vector<double>({1.2, 0}), "signal by column");
    check(waveform.signal("1") == waveform.time(), "column 1 is time");

    check_throws<WaveformError>([&] { waveform.signal("v(out)"); }, "unknown signal");
    check_throws<WaveformError>([&] { waveform.signal("0"); }, "column 0");
    check_throws<WaveformError>([&] { waveform.signal("4"); }, "column past the last");
    check_throws<WaveformError>([&] { parse_text("time a a\n0 1 2\n").signal("a"); }, "ambiguous name");

    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"non-number", "time v(ck)\n0 0\n1e-9 1.2x\n"},
        {"short row", "time v(ck)\n0 0\n1e-9\n"},
        {"long row", "time v(ck)\n0 0\n1e-9 1.2 0\n"},
        {"time backwards", "time v(ck)\n0 0\n2e-9 1.2\n1e-9 0\n"},
        {"time repeated", "time v(ck)\n0 0\n1e-9 1.2\n1e-9 0\n"},
        {"nan value", "time v(ck)\n0 0\n1e-9 nan\n"},
        {"infinite value", "time v(ck)\n0 0\n1e-9 inf\n"},
        {"empty file", ""},
        {"blank file", "\n  \n"},
        {"missing header", "0 0\n1e-9 1.2\n"},
        {"header without time", "t v(ck)\n0 0\n"},
        {"header only", "time v(ck)\n"},
        {"time only", "time\n0\n"},
    };
    for (const auto& [label, text] : garbled)
        check_throws<WaveformError>([&] { parse_text(text); }, "reader on " + label);

    check_throws<WaveformError>([] { read_waveform("tests/cases/missing.txt"); }, "reader on a missing file");
}


}

int main()
{
    run("crossings", test_crossings);
    run("square wave", test_square_wave);
    run("sine wave", test_sine_wave);
    run("feedback late", [] { test_phase_delay(1.5 * ns, "feedback 1.5 ns late"); });
    run("feedback early", [] { test_phase_delay(-1.5 * ns, "feedback 1.5 ns early"); });
    run("phase window", test_phase_window);
    run("largest magnitude", test_largest_magnitude);
    run("reader", test_reader);
    run("tone", test_tone);
    run("spur", test_spur);
    run("phase noise", test_phase_noise);

    return summary();
}
