#include "oscillator.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace model {

Oscillator::Oscillator(const std::vector<VcoRow>& rows)
{
    std::map<double, std::map<int, std::pair<std::vector<double>, std::vector<double>>>> grouped;
    for (const VcoRow& row : rows) {
        auto& [levels, frequencies] = grouped[row.temp][row.code];
        levels.push_back(row.vc);
        frequencies.push_back(row.freq);
    }
    if (grouped.empty())
        throw std::invalid_argument("oscillator needs characterised rows");

    for (auto& [temp, codes] : grouped) {
        Table table{temp, {}};
        for (auto& [code, curve] : codes) {
            std::vector<std::pair<double, double>> points;
            for (size_t i = 0; i < curve.first.size(); ++i)
                points.emplace_back(curve.first[i], curve.second[i]);
            std::sort(points.begin(), points.end());
            std::vector<double> levels;
            std::vector<double> frequencies;
            for (auto [level, f] : points) {
                levels.push_back(level);
                frequencies.push_back(f);
            }
            table.bands.push_back({code, Curve(levels, frequencies, Curve::smooth)});
        }
        tables_.push_back(std::move(table));
    }

    // each inner code from its two neighbours alone, at every level it was read
    double sum = 0;
    int count = 0;
    for (const Table& table : tables_) {
        for (size_t i = 1; i + 1 < table.bands.size(); ++i) {
            Table neighbours{table.temp, {table.bands[i - 1], table.bands[i + 1]}};
            ++inner_codes_;
            for (const VcoRow& row : rows) {
                if (row.temp != table.temp || row.code != table.bands[i].code)
                    continue;
                double error = table_point(neighbours, row.code, row.vc).frequency / row.freq - 1;
                sum += error * error;
                ++count;
            }
        }
    }
    code_interpolation_error_ = count ? std::sqrt(sum / count) : 0;
}

Oscillator::Point Oscillator::band_point(const Band& band, double vc)
{
    if (vc <= band.tuning.first())
        return {band.tuning(band.tuning.first()), 0};
    if (vc >= band.tuning.last())
        return {band.tuning(band.tuning.last()), 0};
    return {band.tuning(vc), band.tuning.slope(vc)};
}

// period T = (1 - s) T_a + s T_b, carried on past the end codes; dT/dVC = -f'/f^2
Oscillator::Point Oscillator::table_point(const Table& table, double code, double vc)
{
    const std::vector<Band>& bands = table.bands;
    if (bands.size() == 1)
        return band_point(bands.front(), vc);

    size_t upper = 1;
    while (upper + 1 < bands.size() && bands[upper].code < code)
        ++upper;
    const Band& low = bands[upper - 1];
    const Band& high = bands[upper];
    double share = (code - low.code) / (high.code - low.code);

    Point a = band_point(low, vc);
    Point b = band_point(high, vc);
    if (!(a.frequency > 0 && b.frequency > 0))
        throw std::runtime_error("oscillator: a characterised band does not run at " + std::to_string(vc) + " V");
    double period = (1 - share) / a.frequency + share / b.frequency;
    double period_slope = -(1 - share) * a.gain / (a.frequency * a.frequency)
        - share * b.gain / (b.frequency * b.frequency);
    if (!(period > 0))
        throw std::runtime_error("oscillator: code " + std::to_string(code) + " lies too far beyond the characterised codes");
    return {1 / period, -period_slope / (period * period)};
}

Oscillator::Point Oscillator::point(double code, double vc, double temp) const
{
    if (tables_.size() == 1 || temp <= tables_.front().temp)
        return table_point(tables_.front(), code, vc);
    if (temp >= tables_.back().temp)
        return table_point(tables_.back(), code, vc);

    size_t i = 1;
    while (tables_[i].temp < temp)
        ++i;
    const Table& low = tables_[i - 1];
    const Table& high = tables_[i];
    double share = (temp - low.temp) / (high.temp - low.temp);
    Point a = table_point(low, code, vc);
    Point b = table_point(high, code, vc);
    return {(1 - share) * a.frequency + share * b.frequency, (1 - share) * a.gain + share * b.gain};
}

double Oscillator::frequency(double code, double vc, double temp) const
{
    return point(code, vc, temp).frequency;
}

double Oscillator::gain(double code, double vc, double temp) const
{
    return point(code, vc, temp).gain;
}

}
