#pragma once

#include "loop.h"

#include <cstdint>
#include <memory>

class Vpll_ctrl;
class VerilatedContext;

namespace model {

// the Verilated pll_ctrl, clocked by REF, with its bus and straps
class Logic : public Controller {
public:
    Logic();
    ~Logic() override;

    void reference(bool level) override;
    void divider(bool fb, bool fbq, bool q4) override;
    void window(bool wlo, bool whi) override;
    ControlOutputs outputs() const override;

    void set_reset(bool asserted);
    void set_warm(bool warm, int band);
    void set_bus(unsigned address, std::uint16_t data, bool write, bool read);
    std::uint16_t read_data() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
};

// the logic with the window comparator inputs held at chosen levels when forced
class ForcedWindow : public Controller {
public:
    explicit ForcedWindow(Controller& inner) : inner_(inner) {}

    void reference(bool level) override { inner_.reference(level); }
    void divider(bool fb, bool fbq, bool q4) override { inner_.divider(fb, fbq, q4); }
    void window(bool wlo, bool whi) override;
    ControlOutputs outputs() const override { return inner_.outputs(); }

    void force(bool wlo, bool whi);
    void release();

private:
    Controller& inner_;
    bool forced_ = false;
    bool wlo_ = false;
    bool whi_ = false;
};

}
