#pragma once

#include "curve.h"
#include "params.h"

#include <complex>

namespace model {

struct FilterState {
    double vc;
    double vint;
};

// R in series with C_S from VC, C_P from VC to ground, pump current into VC
class Filter {
public:
    Filter(double r, double cs, double cp) : r_(r), cs_(cs), cp_(cp) {}
    explicit Filter(const Params& params) : Filter(params.filter_r, params.filter_cs, params.filter_cp) {}

    FilterState advance(const FilterState& state, double current, double dt) const;
    std::complex<double> impedance(double omega) const;

    double r() const { return r_; }
    double cs() const { return cs_; }
    double cp() const { return cp_; }

private:
    double r_;
    double cs_;
    double cp_;
};

class Pump {
public:
    explicit Pump(const std::vector<PumpRow>& rows);
    double up(double vc) const { return up_(vc); }
    double down(double vc) const { return down_(vc); }

private:
    Curve up_;
    Curve down_;
};

struct OnTimes {
    double up;
    double down;
};

class PfdTransfer {
public:
    explicit PfdTransfer(const std::vector<PfdRow>& rows);
    // offset by which REF leads FB, held at the ends of the table
    OnTimes on_times(double offset) const { return {up_(offset), down_(offset)}; }

private:
    Curve up_;
    Curve down_;
};

// VC and VINT after the bias starts with HOLD high
class Startup {
public:
    explicit Startup(const std::vector<StartupRow>& rows);
    FilterState at(double since_bias) const { return {vc_(since_bias), vint_(since_bias)}; }
    FilterState settled() const { return at(vc_.last()); }

private:
    Curve vc_;
    Curve vint_;
};

class Comparator {
public:
    Comparator(double set, double clear, bool rising) : set_(set), clear_(clear), rising_(rising) {}
    // true when the output changed
    bool update(double vint);
    bool would_change(double vint) const;
    bool output() const { return output_; }
    void reset(double vint);

private:
    double set_;
    double clear_;
    bool rising_;
    bool output_ = false;
};

}
