#pragma once

#include "logic.h"
#include "loop.h"

#include <cstdint>

namespace model {

// the processor's side of the register bus, acting on the loop model
class Board {
public:
    Board(Loop& loop, Logic& logic) : loop_(loop), logic_(logic) {}

    std::uint16_t read(unsigned address);
    void write(unsigned address, std::uint16_t data);
    void wait(double seconds);

    static constexpr double cpu_period = 10e-9;

private:
    Loop& loop_;
    Logic& logic_;
};

// the board that reg_read, reg_write, wait_cycles and wait_us act on
void attach(Board* board);

}
