#include "logic.h"

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace model {

Logic::Logic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vpll_ctrl>(context_.get()))
{
    reference(false);
    divider(false, false, false);
    window(false, false);
    set_bus(0, 0, false, false);
    set_warm(false, 0);

    // an asynchronous reset acts on its falling edge, which the first value never makes
    set_reset(false);
    set_reset(true);
}

Logic::~Logic()
{
    top_->final();
}

void Logic::reference(bool level)
{
    top_->clk = level;
    top_->eval();
}

void Logic::divider(bool fb, bool fbq, bool q4)
{
    top_->fb = fb;
    top_->fbq = fbq;
    top_->q4 = q4;
    top_->eval();
}

void Logic::window(bool wlo, bool whi)
{
    top_->wlo = wlo;
    top_->whi = whi;
    top_->eval();
}

ControlOutputs Logic::outputs() const
{
    ControlOutputs outputs;
    outputs.band = top_->band;
    outputs.hold = top_->hold;
    outputs.pump_enable = top_->cp_en;
    outputs.bias_enable = top_->bias_en;
    outputs.lock = top_->lock;
    return outputs;
}

void Logic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    top_->eval();
}

void Logic::set_warm(bool warm, int band)
{
    top_->warm = warm;
    top_->band_init = band & 63;
    top_->eval();
}

void Logic::set_bus(unsigned address, std::uint16_t data, bool write, bool read)
{
    top_->addr = address & 15;
    top_->wdata = data;
    top_->we = write;
    top_->re = read;
    top_->eval();
}

std::uint16_t Logic::read_data() const
{
    return top_->rdata;
}

void ForcedWindow::window(bool wlo, bool whi)
{
    wlo_ = wlo;
    whi_ = whi;
    if (!forced_)
        inner_.window(wlo, whi);
}

void ForcedWindow::force(bool wlo, bool whi)
{
    forced_ = true;
    inner_.window(wlo, whi);
}

void ForcedWindow::release()
{
    forced_ = false;
    inner_.window(wlo_, whi_);
}

}
