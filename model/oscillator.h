#pragma once

#include "curve.h"
#include "params.h"

#include <vector>

namespace model {

// f = g(VC, T) / (C0 + code dC), with C0 = 1 at every temperature, so that
// dC is the bank's step as a fraction of the node capacitance at code 0
class Oscillator {
public:
    explicit Oscillator(const std::vector<VcoRow>& rows);

    double frequency(double code, double vc, double temp) const;
    double gain(double code, double vc, double temp) const;
    double capacitance_step(double temp) const;

    double rms_error() const { return rms_error_; }
    double vc_first() const { return vc_first_; }
    double vc_last() const { return vc_last_; }

private:
    struct Fit {
        double temp;
        double step;
        Curve g;
    };

    struct Weights {
        const Fit* low;
        const Fit* high;
        double high_share;
    };

    Weights weights(double temp) const;

    std::vector<Fit> fits_;
    double rms_error_ = 0;
    double vc_first_ = 0;
    double vc_last_ = 0;
};

}
