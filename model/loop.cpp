#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

// longest step while the pump drives the filter, and while it does not
const double pumping_step = 0.25e-9;
const double idle_step = 5e-9;
const double quadrature_step = 0.5e-9;

}

ControlOutputs running_at(int band, bool pump_enable)
{
    ControlOutputs outputs;
    outputs.band = band;
    outputs.hold = false;
    outputs.pump_enable = pump_enable;
    outputs.bias_enable = true;
    return outputs;
}

Loop::Loop(const Params& params, const Oscillator& oscillator, Controller& controller, LoopSettings settings)
    : params_(params), oscillator_(oscillator), controller_(controller), settings_(std::move(settings)),
      filter_model_(params), pump_(params.pump), pfd_(params.pfd), startup_(params.startup),
      wlo_(params.wlo_set, params.wlo_clear, false), whi_(params.whi_set, params.whi_clear, true)
{
    if (!(settings_.ref_hz > 0))
        throw std::invalid_argument("loop needs a reference frequency");
    if (params.divide != 16)
        throw std::invalid_argument("the divider is a synchronous /4 and a Johnson /4, so divide must be 16");
    period_ = 1 / settings_.ref_hz;
    outputs_ = controller_.outputs();
    if (outputs_.bias_enable)
        bias_start_ = -1;
    wlo_.reset(filter_.vint);
    whi_.reset(filter_.vint);
}

void Loop::set_divider(long count, double cycles_to_next)
{
    if (count < 0 || !(cycles_to_next > 0) || cycles_to_next > 2)
        throw std::invalid_argument("divider state out of range");
    count_ = count;
    cycles_to_next_ = cycles_to_next;

    // Johnson state left by the last rising Q4
    q4_ = count % 2 == 0;
    long last_rise = count - (count % 2);
    int step = static_cast<int>((last_rise / 2) % 4);
    fb_ = step == 0 || step == 1;
    fbq_ = step == 1 || step == 2;
    divider_changes_.clear();
    notify_divider();
}

void Loop::set_first_feedback(double time)
{
    // the count just before FB rises is one less than a multiple of 8; an edge
    // more than 16 VCO cycles away has others before it
    double cycles = frequency() * (time - params_.delay_fb - time_);
    if (!(cycles > 0) || cycles > 1e4)
        throw std::invalid_argument("first FB edge cannot be placed at the requested time");
    long whole = static_cast<long>(std::ceil(cycles / 2)) - 1;
    set_divider(8 * 10000 - 1 - whole, cycles - 2 * whole);
}

FilterState Loop::filter() const
{
    return filter_;
}

double Loop::temperature() const
{
    return settings_.temperature ? settings_.temperature(time_) : params_.temp;
}

double Loop::frequency() const
{
    return oscillator_frequency(filter_.vc, time_);
}

double Loop::oscillator_frequency(double vc, double time) const
{
    if (!outputs_.bias_enable)
        return 0;
    if (settings_.fixed_oscillator)
        return settings_.fixed_oscillator(outputs_.band, time);

    double temp = settings_.temperature ? settings_.temperature(time) : params_.temp;
    double f = oscillator_.frequency(outputs_.band, vc, temp);
    if (settings_.kvco_scale != 1) {
        double pivot = oscillator_.frequency(outputs_.band, settings_.kvco_pivot, temp);
        f = pivot + settings_.kvco_scale * (f - pivot);
    }
    double drift = settings_.frequency_drift ? settings_.frequency_drift(time) : 0;
    return std::max(f + settings_.frequency_shift + drift, 0.0);
}

// With HOLD high the preset switches hold VC and VINT on the measured start-up
// curve. With the bias off as well the preset source is gone and the model puts
// both nodes at 0 V, where the start-up curve begins.
FilterState Loop::state_after(const FilterState& start, double current, double dt, double start_time) const
{
    if (outputs_.hold)
        return outputs_.bias_enable ? startup_.at(start_time + dt - bias_start_) : FilterState{0, 0};
    return filter_model_.advance(start, current, dt);
}

double Loop::vc_at(const FilterState& start, double current, double dt, double start_time) const
{
    return state_after(start, current, dt, start_time).vc;
}

// earliest time into the step at which a window comparator turns over, or the whole step
double Loop::window_crossing(const FilterState& start, double current, double dt) const
{
    auto turns = [&](double x) {
        double vint = state_after(start, current, x, time_).vint;
        return wlo_.would_change(vint) || whi_.would_change(vint);
    };
    if (!turns(dt))
        return dt;
    double low = 0;
    double high = dt;
    while (high - low > 1e-15) {
        double middle = (low + high) / 2;
        (turns(middle) ? high : low) = middle;
    }
    return high;
}

double Loop::cycles_between(const FilterState& start, double current, double start_time, double dt) const
{
    static const double node = std::sqrt(0.6);
    static const double nodes[3] = {-node, 0, node};
    static const double weights[3] = {5.0 / 9, 8.0 / 9, 5.0 / 9};

    if (dt <= 0)
        return 0;
    int pieces = static_cast<int>(std::ceil(dt / quadrature_step));
    double h = dt / pieces;
    double cycles = 0;
    for (int piece = 0; piece < pieces; ++piece) {
        double middle = (piece + 0.5) * h;
        for (int i = 0; i < 3; ++i) {
            double s = middle + nodes[i] * h / 2;
            cycles += weights[i] * h / 2 * oscillator_frequency(vc_at(start, current, s, start_time), start_time + s);
        }
    }
    return cycles;
}

double Loop::pump_current(double vc) const
{
    if (outputs_.hold || !outputs_.pump_enable || !outputs_.bias_enable)
        return 0;
    double current = 0;
    if (up_until_ > time_)
        current += pump_.up(vc);
    if (down_until_ > time_)
        current -= pump_.down(vc);
    return current;
}

double Loop::reference_rising_at(long k) const
{
    return settings_.first_reference + k * period_ + (settings_.reference_shift ? settings_.reference_shift(k) : 0);
}

bool Loop::in_reference_gap(double time) const
{
    for (const ReferenceGap& gap : settings_.reference_gaps)
        if (time >= gap.start && time < gap.start + gap.length)
            return true;
    return false;
}

// first rising edge from the k-th on that no gap removes; a long gap is passed
// in one jump to the edge nearest its end, as REF left absent is a gap too
long Loop::next_reference_index(long k) const
{
    for (const ReferenceGap& gap : settings_.reference_gaps) {
        double edge = reference_rising_at(k);
        if (edge >= gap.start && edge < gap.start + gap.length)
            k = std::max(k, static_cast<long>((gap.start + gap.length - settings_.first_reference) / period_) - 1);
    }
    while (in_reference_gap(reference_rising_at(k)))
        ++k;
    return k;
}

// earliest gap start in (after, until], or infinity
double Loop::reference_gap_start(double after, double until) const
{
    double start = infinity;
    for (const ReferenceGap& gap : settings_.reference_gaps)
        if (gap.length > 0 && gap.start > after && gap.start <= until)
            start = std::min(start, gap.start);
    return start;
}

double Loop::next_reference_rising() const
{
    return reference_rising_at(next_reference_index(reference_index_));
}

// a gap that starts while REF is high ends the pulse there
double Loop::next_reference_time() const
{
    if (reference_high_) {
        double rising = reference_rising_at(reference_index_ - 1);
        double falling = rising + period_ / 2;
        return std::min(falling, reference_gap_start(rising, falling));
    }
    return next_reference_rising();
}

void Loop::run_until(double stop)
{
    while (time_ < stop) {
        double next = std::min(stop, next_reference_time());
        if (!divider_changes_.empty())
            next = std::min(next, divider_changes_.begin()->first);
        if (up_until_ > time_)
            next = std::min(next, up_until_);
        if (down_until_ > time_)
            next = std::min(next, down_until_);

        double current = pump_current(filter_.vc);
        next = std::min(next, time_ + (current != 0 ? pumping_step : idle_step));
        next = std::max(next, time_);
        double dt = next - time_;

        // pump current at the middle of the step, since it follows VC
        if (current != 0)
            current = pump_current(filter_model_.advance(filter_, current, dt / 2).vc);

        // a comparator turning over or a divider count inside the step ends it there
        dt = window_crossing(filter_, current, dt);
        next = time_ + dt;
        double cycles = cycles_between(filter_, current, time_, dt);
        bool counted = cycles >= cycles_to_next_;
        if (counted) {
            double low = 0;
            double high = dt;
            double f0 = oscillator_frequency(filter_.vc, time_);
            double x = f0 > 0 ? std::min(dt, cycles_to_next_ / f0) : dt / 2;
            for (int i = 0; i < 60; ++i) {
                double miss = cycles_between(filter_, current, time_, x) - cycles_to_next_;
                if (std::fabs(miss) < 1e-11)
                    break;
                if (miss > 0)
                    high = x;
                else
                    low = x;
                double f = oscillator_frequency(vc_at(filter_, current, x, time_), time_ + x);
                double guess = f > 0 ? x - miss / f : -1;
                x = guess > low && guess < high ? guess : (low + high) / 2;
            }
            dt = x;
            next = time_ + dt;
            cycles = cycles_to_next_;
        }

        filter_ = state_after(filter_, current, dt, time_);
        time_ = next;
        cycles_to_next_ -= cycles;
        if (counted) {
            cycles_to_next_ = 2;
            divider_count(time_);
        }

        // divider outputs due now
        while (!divider_changes_.empty() && divider_changes_.begin()->first <= time_) {
            auto [output, level] = divider_changes_.begin()->second;
            divider_changes_.erase(divider_changes_.begin());
            if (output == Output::fb) {
                bool rising = level && !fb_;
                fb_ = level;
                if (rising) {
                    feedback_edges_.push_back(time_);
                    pfd_edge(Lead::feedback, time_);
                }
            } else if (output == Output::fbq) {
                fbq_ = level;
            } else {
                q4_ = level;
            }
            notify_divider();
        }

        // reference edge due now
        if (next_reference_time() <= time_) {
            if (!reference_high_) {
                reference_high_ = true;
                reference_index_ = next_reference_index(reference_index_) + 1;
                reference_edges_.push_back(time_);
                pfd_edge(Lead::reference, time_);
            } else {
                reference_high_ = false;
            }
            controller_.reference(reference_high_);
            apply_outputs(time_);
        }

        // window comparators
        bool low_changed = wlo_.update(filter_.vint);
        bool high_changed = whi_.update(filter_.vint);
        if (low_changed || high_changed) {
            controller_.window(wlo_.output(), whi_.output());
            apply_outputs(time_);
        }
    }
}

void Loop::notify_divider()
{
    controller_.divider(fb_, fbq_, q4_);
    apply_outputs(time_);
}

void Loop::divider_count(double time)
{
    ++count_;
    bool q4 = count_ % 2 == 0;
    divider_changes_.emplace(time + params_.delay_q4, std::make_pair(Output::q4, q4));
    if (!q4)
        return;

    // FB and FBQ as a two-flop Johnson counter on the rising Q4
    switch ((count_ / 2) % 4) {
    case 0:
        divider_changes_.emplace(time + params_.delay_fb, std::make_pair(Output::fb, true));
        break;
    case 1:
        divider_changes_.emplace(time + params_.delay_fbq, std::make_pair(Output::fbq, true));
        break;
    case 2:
        divider_changes_.emplace(time + params_.delay_fb, std::make_pair(Output::fb, false));
        break;
    default:
        divider_changes_.emplace(time + params_.delay_fbq, std::make_pair(Output::fbq, false));
        break;
    }
}

// The PFD pairs the first edge after it went idle with the next edge of the
// other input, and each output stays on for the measured on-time of that
// offset. A leading output is only turned off once the lagging edge gives the
// offset, so an on-time shorter than the offset ends at the lagging edge.
void Loop::pfd_edge(Lead input, double time)
{
    bool is_reference = input == Lead::reference;
    double& own_until = is_reference ? up_until_ : down_until_;
    double& other_until = is_reference ? down_until_ : up_until_;

    if (lead_ != Lead::none && lead_ != input) {
        double offset = is_reference ? lead_time_ - time : time - lead_time_;
        OnTimes on = pfd_.on_times(offset);
        double own_on = is_reference ? on.up : on.down;
        double other_on = is_reference ? on.down : on.up;
        other_until = std::max(lead_time_ + other_on, time);
        if (own_on > 0)
            own_until = time + own_on;
        lead_ = Lead::none;
        return;
    }
    lead_ = input;
    lead_time_ = time;
    own_until = infinity;
}

void Loop::apply_outputs(double time)
{
    ControlOutputs next = controller_.outputs();
    if (next.bias_enable && !outputs_.bias_enable)
        bias_start_ = time;
    if (next.band != outputs_.band)
        band_changes_.push_back(time);

    bool changed = next.band != outputs_.band || next.hold != outputs_.hold
        || next.pump_enable != outputs_.pump_enable || next.bias_enable != outputs_.bias_enable
        || next.lock != outputs_.lock;
    outputs_ = next;

    // HOLD or the bias turning over moves the preset nodes at once
    if (outputs_.hold)
        filter_ = outputs_.bias_enable ? startup_.at(time - bias_start_) : FilterState{0, 0};

    if (changed && on_outputs)
        on_outputs(outputs_, time);
}

}
