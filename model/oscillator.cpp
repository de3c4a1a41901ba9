#include "oscillator.h"

#include <algorithm>
#include <cmath>
#include <map>

namespace model {

namespace {

struct Grid {
    std::vector<double> levels;
    std::map<int, Curve> log_frequency;
};

Grid grid_at(const std::vector<VcoRow>& rows, double temp)
{
    std::map<int, std::vector<double>> vc;
    std::map<int, std::vector<double>> log_f;
    for (const VcoRow& row : rows) {
        if (row.temp != temp)
            continue;
        vc[row.code].push_back(row.vc);
        log_f[row.code].push_back(std::log(row.freq));
    }

    Grid grid;
    grid.levels = vc.begin()->second;
    for (auto& [code, levels] : vc)
        grid.log_frequency.emplace(code, Curve(levels, log_f[code], Curve::linear));
    return grid;
}

// residual of ln f against ln g - ln(1 + code step), with ln g the mean over codes at each level
double residual(const Grid& grid, double step, std::vector<double>* log_g)
{
    const double reach = 1e-3;
    double sum = 0;
    if (log_g)
        log_g->clear();

    for (double level : grid.levels) {
        std::vector<double> values;
        for (const auto& [code, curve] : grid.log_frequency) {
            if (level < curve.first() - reach || level > curve.last() + reach)
                continue;
            values.push_back(curve(level) + std::log(1 + code * step));
        }
        double mean = 0;
        for (double value : values)
            mean += value / values.size();
        for (double value : values)
            sum += (value - mean) * (value - mean);
        if (log_g)
            log_g->push_back(mean);
    }
    return sum;
}

double best_step(const Grid& grid)
{
    // coarse scan, then golden section around the best point
    double best = 0;
    double best_value = residual(grid, 0, nullptr);
    for (int i = 1; i <= 200; ++i) {
        double step = 0.2 * i / 200;
        double value = residual(grid, step, nullptr);
        if (value < best_value) {
            best = step;
            best_value = value;
        }
    }

    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double low = std::max(0.0, best - 0.001);
    double high = best + 0.001;
    double a = high - ratio * (high - low);
    double b = low + ratio * (high - low);
    double value_a = residual(grid, a, nullptr);
    double value_b = residual(grid, b, nullptr);
    for (int i = 0; i < 60; ++i) {
        if (value_a < value_b) {
            high = b;
            b = a;
            value_b = value_a;
            a = high - ratio * (high - low);
            value_a = residual(grid, a, nullptr);
        } else {
            low = a;
            a = b;
            value_a = value_b;
            b = low + ratio * (high - low);
            value_b = residual(grid, b, nullptr);
        }
    }
    return (low + high) / 2;
}

}

Oscillator::Oscillator(const std::vector<VcoRow>& rows)
{
    std::vector<double> temps;
    for (const VcoRow& row : rows)
        temps.push_back(row.temp);
    std::sort(temps.begin(), temps.end());
    temps.erase(std::unique(temps.begin(), temps.end()), temps.end());

    for (double temp : temps) {
        Grid grid = grid_at(rows, temp);
        double step = best_step(grid);
        std::vector<double> log_g;
        residual(grid, step, &log_g);

        std::vector<double> g;
        for (double value : log_g)
            g.push_back(std::exp(value));
        fits_.push_back({temp, step, Curve(grid.levels, g, Curve::smooth)});
    }

    vc_first_ = fits_.front().g.first();
    vc_last_ = fits_.front().g.last();
    for (const Fit& fit : fits_) {
        vc_first_ = std::max(vc_first_, fit.g.first());
        vc_last_ = std::min(vc_last_, fit.g.last());
    }

    double sum = 0;
    for (const VcoRow& row : rows) {
        double error = frequency(row.code, row.vc, row.temp) / row.freq - 1;
        sum += error * error;
    }
    rms_error_ = std::sqrt(sum / rows.size());
}

Oscillator::Weights Oscillator::weights(double temp) const
{
    if (fits_.size() == 1 || temp <= fits_.front().temp)
        return {&fits_.front(), &fits_.front(), 0};
    if (temp >= fits_.back().temp)
        return {&fits_.back(), &fits_.back(), 0};

    size_t i = 1;
    while (fits_[i].temp < temp)
        ++i;
    const Fit& low = fits_[i - 1];
    const Fit& high = fits_[i];
    return {&low, &high, (temp - low.temp) / (high.temp - low.temp)};
}

double Oscillator::capacitance_step(double temp) const
{
    Weights w = weights(temp);
    return (1 - w.high_share) * w.low->step + w.high_share * w.high->step;
}

double Oscillator::frequency(double code, double vc, double temp) const
{
    Weights w = weights(temp);
    double g = (1 - w.high_share) * w.low->g(vc) + w.high_share * w.high->g(vc);
    return std::max(g, 0.0) / (1 + code * capacitance_step(temp));
}

double Oscillator::gain(double code, double vc, double temp) const
{
    Weights w = weights(temp);
    double slope = (1 - w.high_share) * w.low->g.slope(vc) + w.high_share * w.high->g.slope(vc);
    return slope / (1 + code * capacitance_step(temp));
}

}
