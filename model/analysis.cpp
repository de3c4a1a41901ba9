#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <complex>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

}

double OpenLoop::magnitude(double hertz) const
{
    double omega = 2 * pi * hertz;
    return pump_current * kvco * std::abs(filter.impedance(omega)) / (divide * omega);
}

double OpenLoop::phase_degrees(double hertz) const
{
    double omega = 2 * pi * hertz;
    // Z(j omega) / (j omega)
    return std::arg(filter.impedance(omega) / std::complex<double>(0, 1)) * 180 / pi;
}

double OpenLoop::crossover() const
{
    double low = 1e3;
    double high = 1e10;
    if (!(magnitude(low) > 1 && magnitude(high) < 1))
        throw AnalysisError("open loop does not cross unity between 1 kHz and 10 GHz");
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (magnitude(middle) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double OpenLoop::phase_margin() const
{
    return 180 + phase_degrees(crossover());
}

Bandwidth bandwidth_sweep(const Params& params, const Oscillator& oscillator, double temp_step)
{
    double target = params.ref_hz * params.divide;
    Filter filter(params);
    Pump pump(params.pump);

    Bandwidth result{0, 0, 0, 0, {}};
    int temps = static_cast<int>(std::round(165 / temp_step));
    for (int k = 0; k <= temps; ++k) {
        double temp = -40 + 165.0 * k / temps;
        for (int band = 0; band < 64; ++band) {
            double f_low = oscillator.frequency(band, params.vlo, temp);
            double f_high = oscillator.frequency(band, params.vhi, temp);
            if (!(f_low <= target && f_high >= target))
                continue;

            // each band rises with VC, so bisection finds the one crossing
            double low = params.vlo;
            double high = params.vhi;
            for (int i = 0; i < 60; ++i) {
                double middle = (low + high) / 2;
                if (oscillator.frequency(band, middle, temp) < target)
                    low = middle;
                else
                    high = middle;
            }
            double vc = (low + high) / 2;

            OpenLoop loop{(pump.up(vc) + pump.down(vc)) / 2, oscillator.gain(band, vc, temp), params.divide, filter};
            if (!(loop.kvco > 0))
                throw AnalysisError("oscillator gain is not positive at band " + std::to_string(band));
            OperatingPoint point{band, temp, vc, loop.kvco, loop.pump_current, loop.crossover(), loop.phase_margin()};

            if (result.points == 0) {
                result.crossover_min = result.crossover_max = point.crossover;
                result.phase_margin_min = point.phase_margin;
                result.lowest = point;
            }
            ++result.points;
            result.crossover_max = std::max(result.crossover_max, point.crossover);
            result.phase_margin_min = std::min(result.phase_margin_min, point.phase_margin);
            if (point.crossover < result.crossover_min) {
                result.crossover_min = point.crossover;
                result.lowest = point;
            }
        }
    }
    if (result.points == 0)
        throw AnalysisError("no band holds the target frequency inside the window at any temperature");
    return result;
}

namespace {

struct TailFit {
    double constant;
    double amplitude;
    double time_constant;
    double residual;
};

// least squares of c + a exp(-(t - t0) / tau) for a given tau
TailFit fit_with(const std::vector<double>& t, const std::vector<double>& y, double tau)
{
    double n = t.size();
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t i = 0; i < t.size(); ++i) {
        double x = std::exp(-(t[i] - t.front()) / tau);
        sx += x;
        sy += y[i];
        sxx += x * x;
        sxy += x * y[i];
    }
    double determinant = n * sxx - sx * sx;
    double a = determinant != 0 ? (n * sxy - sx * sy) / determinant : 0;
    double c = (sy - a * sx) / n;
    double residual = 0;
    for (size_t i = 0; i < t.size(); ++i) {
        double miss = y[i] - c - a * std::exp(-(t[i] - t.front()) / tau);
        residual += miss * miss;
    }
    return {c, a, tau, residual};
}

TailFit fit_tail(const std::vector<double>& t, const std::vector<double>& y)
{
    double span = t.back() - t.front();
    double shortest = (t[1] - t[0]) / 2;
    double longest = 20 * span;

    // scan in log tau, then golden section around the best
    const int scan = 200;
    TailFit best = fit_with(t, y, shortest);
    int best_index = 0;
    for (int i = 1; i <= scan; ++i) {
        double tau = shortest * std::pow(longest / shortest, static_cast<double>(i) / scan);
        TailFit fit = fit_with(t, y, tau);
        if (fit.residual < best.residual) {
            best = fit;
            best_index = i;
        }
    }

    double low = std::log(shortest) + std::log(longest / shortest) * std::max(0, best_index - 1) / scan;
    double high = std::log(shortest) + std::log(longest / shortest) * std::min(scan, best_index + 1) / scan;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 80; ++i) {
        double a = high - ratio * (high - low);
        double b = low + ratio * (high - low);
        if (fit_with(t, y, std::exp(a)).residual < fit_with(t, y, std::exp(b)).residual)
            high = b;
        else
            low = a;
    }
    TailFit refined = fit_with(t, y, std::exp((low + high) / 2));
    return refined.residual <= best.residual ? refined : best;
}

}

// The final value is the constant of c + a exp(-t / tau) fitted over the
// second half of the record, after the undershoot, where only the slow pole
// of the closed loop is left.
StepFigures step_figures(const std::vector<meas::PhaseCycle>& cycles)
{
    if (cycles.size() < 16)
        throw AnalysisError("step response needs at least 16 cycles, found " + std::to_string(cycles.size()));

    double start = cycles.front().reference_time;
    std::vector<double> t;
    std::vector<double> y;
    for (const meas::PhaseCycle& cycle : cycles) {
        t.push_back(cycle.reference_time - start);
        y.push_back(cycle.phase_error);
    }

    size_t half = t.size() / 2;
    std::vector<double> tail_t(t.begin() + half, t.end());
    std::vector<double> tail_y(y.begin() + half, y.end());
    TailFit tail = fit_tail(tail_t, tail_y);
    double final_value = tail.constant;

    double initial = y.front() - final_value;
    if (initial == 0)
        throw AnalysisError("step response starts at its final value");
    double sign = initial > 0 ? 1 : -1;

    size_t crossing = 0;
    for (size_t i = 1; i < y.size(); ++i) {
        if (sign * (y[i] - final_value) <= 0) {
            crossing = i;
            break;
        }
    }
    if (crossing == 0)
        throw AnalysisError("phase error never crosses its final value");

    double before = y[crossing - 1] - final_value;
    double after = y[crossing] - final_value;
    double zero_cross = t[crossing - 1] + (t[crossing] - t[crossing - 1]) * before / (before - after);

    // largest excursion past the final value, on a parabola through the peak
    size_t peak = crossing;
    for (size_t i = crossing; i < y.size(); ++i)
        if (-sign * (y[i] - final_value) > -sign * (y[peak] - final_value))
            peak = i;
    double undershoot = -sign * (y[peak] - final_value);
    if (peak > crossing && peak + 1 < y.size()) {
        double a = -sign * (y[peak - 1] - final_value);
        double b = undershoot;
        double c = -sign * (y[peak + 1] - final_value);
        double curvature = a - 2 * b + c;
        if (curvature < 0)
            undershoot = b - (a - c) * (a - c) / (8 * curvature);
    }
    if (peak + 1 >= y.size())
        throw AnalysisError("undershoot still grows at the end of the record");

    return {final_value, tail.time_constant, zero_cross, undershoot};
}

}
