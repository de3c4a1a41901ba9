#include "board.h"

#include "hal.h"

#include <algorithm>
#include <stdexcept>
#include <string>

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

// read data is combinational on re and addr, so a read takes one processor cycle and no REF edge
std::uint16_t Board::read(unsigned address)
{
    logic_.set_bus(address, 0, false, true);
    std::uint16_t data = logic_.read_data();
    logic_.set_bus(address, 0, false, false);
    wait(cpu_period);
    return data;
}

// A write is held until the next REF edge has taken it. With REF stopped the
// bus gives up after its time-out and withdraws the write.
bool Board::write(unsigned address, std::uint16_t data)
{
    logic_.set_bus(address, data, true, false);
    size_t edges = loop_.reference_edges().size();
    double deadline = loop_.time() + write_timeout;
    while (loop_.reference_edges().size() == edges && loop_.time() < deadline)
        loop_.run_until(std::min(loop_.next_reference_rising() + 1e-12, deadline));
    bool taken = loop_.reference_edges().size() > edges;
    logic_.set_bus(address, 0, false, false);
    loop_.controls_changed();
    check_deadline();
    return taken;
}

void Board::wait(double seconds)
{
    loop_.run_until(loop_.time() + seconds);
    check_deadline();
}

void Board::check_deadline() const
{
    if (loop_.time() > deadline_)
        throw std::runtime_error("the bring-up code still waits on the hardware at " + std::to_string(loop_.time() * 1e6)
                                 + " us");
}

}

extern "C" {

hal_result reg_read(unsigned address, uint16_t* data)
{
    *data = model::board().read(address);
    return HAL_DONE;
}

hal_result reg_write(unsigned address, uint16_t data)
{
    return model::board().write(address, data) ? HAL_DONE : HAL_TIMEOUT;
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
