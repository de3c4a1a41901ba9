#pragma once

#include "blocks.h"
#include "oscillator.h"
#include "params.h"

#include <functional>
#include <limits>
#include <map>
#include <vector>

namespace model {

struct ControlOutputs {
    int band = 0;
    bool hold = true;
    bool pump_enable = false;
    bool bias_enable = false;
    bool lock = false;
};

// whatever drives band, hold, pump and bias: the Verilated logic or a fixed setting
class Controller {
public:
    virtual ~Controller() = default;
    virtual void reference(bool level) = 0;
    virtual void divider(bool fb, bool fbq, bool q4) = 0;
    virtual void window(bool wlo, bool whi) = 0;
    virtual ControlOutputs outputs() const = 0;
};

// bias and pump on, HOLD low, at one band
ControlOutputs running_at(int band, bool pump_enable);

class FixedControl : public Controller {
public:
    explicit FixedControl(ControlOutputs outputs) : outputs_(outputs) {}
    void reference(bool) override {}
    void divider(bool, bool, bool) override {}
    void window(bool, bool) override {}
    ControlOutputs outputs() const override { return outputs_; }

private:
    ControlOutputs outputs_;
};

// REF held low from the start for the length, its edges on the same grid after
struct ReferenceGap {
    double start = 0;
    double length = 0;
};

struct LoopSettings {
    double ref_hz = 0;
    double first_reference = 5e-9;
    // added to the k-th reference edge (both edges of its cycle)
    std::function<double(long)> reference_shift;
    std::vector<ReferenceGap> reference_gaps;
    std::function<double(double)> temperature;

    // K_VCO scaled about the frequency at the pivot, band and temperature kept,
    // and the whole curve moved by a fixed frequency
    double kvco_scale = 1;
    double kvco_pivot = 0;
    double frequency_shift = 0;
    // added at a time, for a ring whose frequency at a fixed VC still moves
    std::function<double(double)> frequency_drift;

    // an ideal oscillator in place of the characterised one, for logic cases
    std::function<double(int band, double time)> fixed_oscillator;
};

class Loop {
public:
    Loop(const Params& params, const Oscillator& oscillator, Controller& controller, LoopSettings settings);

    void set_filter(FilterState state) { filter_ = state; }
    // divider count (VCO double cycles) and the VCO cycles left to the next count
    void set_divider(long count, double cycles_to_next);
    // divider state such that FB rises at the PFD at the given time, at today's frequency,
    // and starts low when that time is less than 16 VCO cycles away
    void set_first_feedback(double time);

    void run_until(double time);
    // the controller's outputs moved outside an event, for instance through its bus
    void controls_changed() { apply_outputs(time_); }
    double next_reference_rising() const;

    double time() const { return time_; }
    double reference_hz() const { return settings_.ref_hz; }
    FilterState filter() const;
    double frequency() const;
    double temperature() const;
    ControlOutputs outputs() const { return outputs_; }
    bool wlo() const { return wlo_.output(); }
    bool whi() const { return whi_.output(); }

    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }
    const std::vector<double>& band_changes() const { return band_changes_; }

    // called after each change of the controller's outputs
    std::function<void(const ControlOutputs&, double time)> on_outputs;

private:
    enum class Output { fb, fbq, q4 };
    enum class Lead { none, reference, feedback };

    double oscillator_frequency(double vc, double time) const;
    FilterState state_after(const FilterState& start, double current, double dt, double start_time) const;
    double vc_at(const FilterState& start, double current, double dt, double start_time) const;
    double window_crossing(const FilterState& start, double current, double dt) const;
    double cycles_between(const FilterState& start, double current, double start_time, double dt) const;
    double pump_current(double vc) const;
    double next_reference_time() const;
    double reference_rising_at(long k) const;
    bool in_reference_gap(double time) const;
    long next_reference_index(long k) const;
    double reference_gap_start(double after, double until) const;

    void divider_count(double time);
    void pfd_edge(Lead input, double time);
    void apply_outputs(double time);
    void notify_divider();

    const Params& params_;
    const Oscillator& oscillator_;
    Controller& controller_;
    LoopSettings settings_;
    Filter filter_model_;
    Pump pump_;
    PfdTransfer pfd_;
    Startup startup_;
    Comparator wlo_;
    Comparator whi_;
    double period_;

    double time_ = 0;
    FilterState filter_{0, 0};
    long count_ = 7;
    double cycles_to_next_ = 2;
    bool fb_ = false;
    bool fbq_ = false;
    bool q4_ = false;
    std::multimap<double, std::pair<Output, bool>> divider_changes_;

    long reference_index_ = 0;
    bool reference_high_ = false;

    Lead lead_ = Lead::none;
    double lead_time_ = 0;
    double up_until_ = -std::numeric_limits<double>::infinity();
    double down_until_ = -std::numeric_limits<double>::infinity();

    ControlOutputs outputs_;
    double bias_start_ = 0;

    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
    std::vector<double> band_changes_;
};

}
