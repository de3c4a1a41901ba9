#include "board.h"

#include "hal.h"

#include <stdexcept>

namespace model {

namespace {

Board* attached = nullptr;

Board& board()
{
    if (!attached)
        throw std::logic_error("no board is attached to the HAL");
    return *attached;
}

}

void attach(Board* board)
{
    attached = board;
}

// read data is combinational on re and addr, so a read takes one processor cycle
std::uint16_t Board::read(unsigned address)
{
    logic_.set_bus(address, 0, false, true);
    std::uint16_t data = logic_.read_data();
    logic_.set_bus(address, 0, false, false);
    wait(cpu_period);
    return data;
}

// a write is held until the next REF edge has taken it
void Board::write(unsigned address, std::uint16_t data)
{
    logic_.set_bus(address, data, true, false);
    loop_.run_until(loop_.next_reference_rising() + 1e-12);
    logic_.set_bus(address, 0, false, false);
    loop_.controls_changed();
}

void Board::wait(double seconds)
{
    loop_.run_until(loop_.time() + seconds);
}

}

extern "C" {

uint16_t reg_read(unsigned address)
{
    return model::board().read(address);
}

void reg_write(unsigned address, uint16_t data)
{
    model::board().write(address, data);
}

void wait_cycles(unsigned cycles)
{
    model::board().wait(cycles * model::Board::cpu_period);
}

void wait_us(unsigned microseconds)
{
    model::board().wait(microseconds * 1e-6);
}

}
