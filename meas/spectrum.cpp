#include "spectrum.h"

#include "measure.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>

namespace meas {

namespace {

const double pi = 3.14159265358979323846;

using Complex = std::complex<double>;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// integrals over s from 0 to 1 of exp(-j x s) and of s exp(-j x s)
// Below x = 0.1 the closed forms lose digits to cancellation, so the series stands in.
void segment_weights(double x, Complex& flat, Complex& slope)
{
    const Complex j(0, 1);
    if (std::fabs(x) < 0.1) {
        flat = 0;
        slope = 0;
        Complex power = 1;
        double factorial = 1;
        for (int n = 0; n < 10; ++n) {
            flat += power / (factorial * (n + 1));
            slope += power / (factorial * (n + 2));
            power *= -j * x;
            factorial *= n + 1;
        }
        return;
    }
    Complex rotation = std::exp(-j * x);
    flat = (1.0 - rotation) / (j * x);
    slope = (rotation * (1.0 + j * x) - 1.0) / (x * x);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, double at)
{
    auto after = std::lower_bound(time.begin(), time.end(), at);
    size_t i = after - time.begin();
    if (time[i] == at)
        return values[i];
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

}

Tone tone(const std::vector<double>& time, const std::vector<double>& values, double frequency,
          double start, double stop)
{
    if (!(frequency > 0))
        throw MeasureError("tone frequency must be positive");
    if (!(stop > start))
        throw MeasureError("window T0 to T1 is empty or reversed");

    int cycles = static_cast<int>(std::floor((stop - start) * frequency * (1 + 1e-12)));
    if (cycles < 1)
        throw MeasureError("window T0 to T1 holds no whole cycle at " + number(frequency) + " Hz");
    double end = start + cycles / frequency;
    if (start < time.front() || end > time.back())
        throw MeasureError("the whole cycles from " + number(start) + " to " + number(end)
                           + " s reach beyond the record, which holds " + number(time.front()) + " to "
                           + number(time.back()) + " s");

    // the record inside the window, with its ends interpolated
    std::vector<double> t = {start};
    std::vector<double> v = {interpolate(time, values, start)};
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] > start && time[i] < end) {
            t.push_back(time[i]);
            v.push_back(values[i]);
        }
    }
    t.push_back(end);
    v.push_back(interpolate(time, values, end));

    double omega = 2 * pi * frequency;
    const Complex j(0, 1);
    Complex sum = 0;
    for (size_t i = 1; i < t.size(); ++i) {
        double step = t[i] - t[i - 1];
        Complex flat, slope;
        segment_weights(omega * step, flat, slope);
        sum += step * std::exp(-j * omega * (t[i - 1] - start)) * (v[i - 1] * flat + (v[i] - v[i - 1]) * slope);
    }

    return {std::abs(sum) * 2 / (end - start), cycles};
}

double spur_dbc(double ripple_amplitude, double reference_hz, double kvco_hz_per_volt)
{
    if (!(reference_hz > 0))
        throw MeasureError("reference frequency must be positive");
    if (!(kvco_hz_per_volt > 0))
        throw MeasureError("oscillator gain must be positive");
    if (!(ripple_amplitude > 0))
        throw MeasureError("ripple amplitude is zero, so the spur has no level in dB");

    // narrow-band FM: each sideband is half the modulation index
    return 20 * std::log10(kvco_hz_per_volt * ripple_amplitude / (2 * reference_hz));
}

PhaseNoise parse_phase_noise(std::istream& input, const std::string& source)
{
    PhaseNoise record;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::string where = source + ":" + std::to_string(line_number) + ": ";
        line = line.substr(0, line.find('#'));

        std::vector<std::string> words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != 2)
            throw WaveformError(where + "expected 2 columns (offset in Hz, L in dBc/Hz), found "
                                + std::to_string(words.size()));

        double offset, level;
        if (!parse_number(words[0], offset) || !parse_number(words[1], level))
            throw WaveformError(where + "'" + line + "' is not two finite numbers");
        if (!(offset > 0))
            throw WaveformError(where + "offset " + words[0] + " is not positive");
        if (!record.offset_hz.empty() && !(offset > record.offset_hz.back()))
            throw WaveformError(where + "offset " + words[0] + " is not above the offset on the row before");

        record.offset_hz.push_back(offset);
        record.dbc_per_hz.push_back(level);
    }
    if (record.offset_hz.size() < 2)
        throw WaveformError(source + ": a phase-noise record needs at least 2 rows, found "
                            + std::to_string(record.offset_hz.size()));
    return record;
}

PhaseNoise read_phase_noise(const std::string& path)
{
    return read_file(path, parse_phase_noise);
}

double integrated_phase_noise(const PhaseNoise& record, double low_hz, double high_hz)
{
    const std::vector<double>& f = record.offset_hz;
    const std::vector<double>& level = record.dbc_per_hz;
    if (!(high_hz > low_hz))
        throw MeasureError("integration from " + number(low_hz) + " to " + number(high_hz) + " Hz is empty or reversed");
    if (low_hz < f.front() * (1 - 1e-9) || high_hz > f.back() * (1 + 1e-9))
        throw MeasureError("integration from " + number(low_hz) + " to " + number(high_hz)
                           + " Hz reaches beyond the record, which holds " + number(f.front()) + " to "
                           + number(f.back()) + " Hz");

    // S = S_i (f / f_i)^k on each segment
    double sum = 0;
    for (size_t i = 0; i + 1 < f.size(); ++i) {
        double a = std::max(low_hz, f[i]);
        double b = std::min(high_hz, f[i + 1]);
        if (!(b > a))
            continue;

        double density = std::pow(10, level[i] / 10);
        double k = (level[i + 1] - level[i]) / 10 / std::log10(f[i + 1] / f[i]);
        if (std::fabs(k + 1) < 1e-9)
            sum += density * f[i] * std::log(b / a);
        else
            sum += density * f[i] / (k + 1) * (std::pow(b / f[i], k + 1) - std::pow(a / f[i], k + 1));
    }
    return sum;
}

double rms_jitter(const PhaseNoise& record, double low_hz, double high_hz, double carrier_hz)
{
    if (!(carrier_hz > 0))
        throw MeasureError("carrier frequency must be positive");
    return std::sqrt(2 * integrated_phase_noise(record, low_hz, high_hz)) / (2 * pi * carrier_hz);
}

}
