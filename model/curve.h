#pragma once

#include <cstddef>
#include <vector>

namespace model {

// Piecewise curve through sorted points. Smooth curves are monotone cubics
// (Fritsch and Carlson) carried on with the end slopes outside the points;
// linear curves hold their end values, and extended ones carry on their end
// segments.
class Curve {
public:
    enum Kind { linear, extended, smooth };

    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y, Kind kind);

    double operator()(double x) const;
    double slope(double x) const;
    double first() const { return x_.front(); }
    double last() const { return x_.back(); }
    bool empty() const { return x_.empty(); }

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> tangent_;
    Kind kind_ = linear;
};

}
