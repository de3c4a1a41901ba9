#include "blocks.h"

#include <cmath>

namespace model {

FilterState Filter::advance(const FilterState& state, double current, double dt) const
{
    // total charge ramps with the current, the difference VC - VINT settles with tau
    double total = cp_ + cs_;
    double tau = r_ * cp_ * cs_ / total;
    double charge = cp_ * state.vc + cs_ * state.vint + current * dt;
    double difference_final = current * r_ * cs_ / total;
    double difference = difference_final + (state.vc - state.vint - difference_final) * std::exp(-dt / tau);
    return {(charge + cs_ * difference) / total, (charge - cp_ * difference) / total};
}

std::complex<double> Filter::impedance(double omega) const
{
    std::complex<double> s(0, omega);
    std::complex<double> series = r_ + 1.0 / (s * cs_);
    std::complex<double> shunt = 1.0 / (s * cp_);
    return series * shunt / (series + shunt);
}

namespace {

template <typename Row, typename Key, typename Value>
Curve curve_of(const std::vector<Row>& rows, Key key, Value value, Curve::Kind kind = Curve::linear)
{
    std::vector<double> x;
    std::vector<double> y;
    for (const Row& row : rows) {
        x.push_back(key(row));
        y.push_back(value(row));
    }
    return Curve(x, y, kind);
}

}

// The table ends at the rails, where each output device has no voltage left and
// its current is gone. Past a rail the end segment carries on, so the current
// turns against the rail as the device conducts backwards and VC stays inside.
Pump::Pump(const std::vector<PumpRow>& rows)
    : up_(curve_of(rows, [](const PumpRow& r) { return r.vc; }, [](const PumpRow& r) { return r.up; }, Curve::extended)),
      down_(curve_of(rows, [](const PumpRow& r) { return r.vc; }, [](const PumpRow& r) { return r.down; },
                     Curve::extended))
{
}

PfdTransfer::PfdTransfer(const std::vector<PfdRow>& rows)
    : up_(curve_of(rows, [](const PfdRow& r) { return r.offset; }, [](const PfdRow& r) { return r.up_on; })),
      down_(curve_of(rows, [](const PfdRow& r) { return r.offset; }, [](const PfdRow& r) { return r.down_on; }))
{
}

Startup::Startup(const std::vector<StartupRow>& rows)
    : vc_(curve_of(rows, [](const StartupRow& r) { return r.time; }, [](const StartupRow& r) { return r.vc; })),
      vint_(curve_of(rows, [](const StartupRow& r) { return r.time; }, [](const StartupRow& r) { return r.vint; }))
{
}

bool Comparator::would_change(double vint) const
{
    bool beyond_set = rising_ ? vint > set_ : vint < set_;
    bool beyond_clear = rising_ ? vint < clear_ : vint > clear_;
    return output_ ? beyond_clear : beyond_set;
}

bool Comparator::update(double vint)
{
    bool changed = would_change(vint);
    if (changed)
        output_ = !output_;
    return changed;
}

void Comparator::reset(double vint)
{
    output_ = rising_ ? vint > set_ : vint < set_;
}

}
