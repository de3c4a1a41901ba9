#include "curve.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

Curve::Curve(std::vector<double> x, std::vector<double> y, Kind kind)
    : x_(std::move(x)), y_(std::move(y)), kind_(kind)
{
    if (x_.size() != y_.size() || x_.size() < 2)
        throw std::invalid_argument("curve needs at least two points");
    for (size_t i = 1; i < x_.size(); ++i)
        if (!(x_[i] > x_[i - 1]))
            throw std::invalid_argument("curve points must rise in x");

    size_t n = x_.size();
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    tangent_.assign(n, 0);
    tangent_[0] = secant[0];
    tangent_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        tangent_[i] = secant[i - 1] * secant[i] <= 0 ? 0 : (secant[i - 1] + secant[i]) / 2;

    // limit the tangents so that each segment stays monotone
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            tangent_[i] = tangent_[i + 1] = 0;
            continue;
        }
        double a = tangent_[i] / secant[i];
        double b = tangent_[i + 1] / secant[i];
        double length = std::hypot(a, b);
        if (length > 3) {
            tangent_[i] = 3 * a / length * secant[i];
            tangent_[i + 1] = 3 * b / length * secant[i];
        }
    }
}

size_t Curve::segment(double x) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), x);
    size_t index = upper == x_.begin() ? 0 : static_cast<size_t>(upper - x_.begin()) - 1;
    return std::min(index, x_.size() - 2);
}

double Curve::operator()(double x) const
{
    if (kind_ == linear && x <= x_.front())
        return y_.front();
    if (kind_ == linear && x >= x_.back())
        return y_.back();
    if (kind_ == smooth && x <= x_.front())
        return y_.front() + tangent_.front() * (x - x_.front());
    if (kind_ == smooth && x >= x_.back())
        return y_.back() + tangent_.back() * (x - x_.back());

    size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double s = (x - x_[i]) / h;
    if (kind_ != smooth)
        return y_[i] + s * (y_[i + 1] - y_[i]);

    // cubic hermite basis
    double s2 = s * s;
    double s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * y_[i] + (s3 - 2 * s2 + s) * h * tangent_[i]
        + (-2 * s3 + 3 * s2) * y_[i + 1] + (s3 - s2) * h * tangent_[i + 1];
}

double Curve::slope(double x) const
{
    if (kind_ == linear && (x <= x_.front() || x >= x_.back()))
        return 0;
    if (kind_ == smooth && x <= x_.front())
        return tangent_.front();
    if (kind_ == smooth && x >= x_.back())
        return tangent_.back();

    size_t i = segment(x);
    double h = x_[i + 1] - x_[i];
    double s = (x - x_[i]) / h;
    if (kind_ != smooth)
        return (y_[i + 1] - y_[i]) / h;

    double s2 = s * s;
    return (6 * s2 - 6 * s) * y_[i] / h + (3 * s2 - 4 * s + 1) * tangent_[i]
        + (-6 * s2 + 6 * s) * y_[i + 1] / h + (3 * s2 - 2 * s) * tangent_[i + 1];
}

}
