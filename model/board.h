#pragma once

#include "logic.h"
#include "loop.h"

#include <cstdint>
#include <limits>

namespace model {

// the processor's side of the register bus, acting on the loop model
class Board {
public:
    Board(Loop& loop, Logic& logic) : loop_(loop), logic_(logic) {}

    std::uint16_t read(unsigned address);
    // false when no REF edge took the write within the bus's time-out
    bool write(unsigned address, std::uint16_t data);
    void wait(double seconds);
    // a bring-up still waiting on the hardware past this time throws, so a hang is an error
    void set_deadline(double time) { deadline_ = time; }

    static constexpr double cpu_period = 10e-9;
    static constexpr double write_timeout = 1e-6;

private:
    void check_deadline() const;

    Loop& loop_;
    Logic& logic_;
    double deadline_ = std::numeric_limits<double>::infinity();
};

// the board that reg_read, reg_write, wait_cycles and wait_us act on
void attach(Board* board);

}
