#pragma once

#include "curve.h"
#include "params.h"

#include <vector>

namespace model {

// Each characterised band keeps its own tuning curve f(VC), held at its end
// values outside the characterised staircase. Between characterised codes the
// period is linear in code, as the ring's period is close to linear in its node
// capacitance, and between characterised temperatures the frequency is linear in
// temperature.
class Oscillator {
public:
    explicit Oscillator(const std::vector<VcoRow>& rows);

    double frequency(double code, double vc, double temp) const;
    double gain(double code, double vc, double temp) const;

    // rms error of each inner characterised code read from its neighbours, 0 with fewer than three codes
    double code_interpolation_error() const { return code_interpolation_error_; }
    int inner_codes() const { return inner_codes_; }

private:
    struct Band {
        int code;
        Curve tuning;
    };

    struct Table {
        double temp;
        std::vector<Band> bands;
    };

    struct Point {
        double frequency;
        double gain;
    };

    static Point band_point(const Band& band, double vc);
    static Point table_point(const Table& table, double code, double vc);
    Point point(double code, double vc, double temp) const;

    std::vector<Table> tables_;
    double code_interpolation_error_ = 0;
    int inner_codes_ = 0;
};

}
