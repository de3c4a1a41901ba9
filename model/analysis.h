#pragma once

#include "blocks.h"
#include "measure.h"
#include "oscillator.h"
#include "params.h"

#include <stdexcept>
#include <vector>

namespace model {

struct AnalysisError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// open loop Icp K_VCO Z(s) / (N s), K_VCO in Hz/V
struct OpenLoop {
    double pump_current;
    double kvco;
    int divide;
    Filter filter;

    double magnitude(double hertz) const;
    double phase_degrees(double hertz) const;
    double crossover() const;
    double phase_margin() const;
};

struct OperatingPoint {
    int band;
    double temp;
    double vc;
    double kvco;
    double pump_current;
    double crossover;
    double phase_margin;
};

struct Bandwidth {
    int points;
    double crossover_min;
    double crossover_max;
    double phase_margin_min;
    OperatingPoint lowest;
};

// every band and temperature whose VC for the target lies inside [vlo, vhi]
Bandwidth bandwidth_sweep(const Params& params, const Oscillator& oscillator, double temp_step);

struct StepFigures {
    double final_value;
    double tail_time_constant;
    double zero_cross;
    double undershoot;
};

// phase error against time, relative to the first cycle; REF leading is negative
StepFigures step_figures(const std::vector<meas::PhaseCycle>& cycles);

}
