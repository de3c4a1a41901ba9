#include "bringup.h"

#include "hal.h"
#include "pll_regs.h"

#define REF_NOMINAL_HZ 50000000u
#define REF_TOLERANCE_PCT 5u
#define REF_WINDOW_US 100u
#define LOCK_POLLS 200u
#define LOCK_POLL_US 1u

/* Nothing on the chip knows absolute time, so REFCNT is counted across an
   interval of the processor's timer. One count either side is allowed for the
   unknown phase of the window. */
static int reference_in_range(unsigned *count)
{
    const unsigned nominal = REF_NOMINAL_HZ / 1000000u * REF_WINDOW_US;
    const unsigned low = nominal - nominal * REF_TOLERANCE_PCT / 100u;
    const unsigned high = nominal + nominal * REF_TOLERANCE_PCT / 100u;
    uint16_t first;
    uint16_t last;

    first = reg_read(PLL_REFCNT);
    wait_us(REF_WINDOW_US);
    last = reg_read(PLL_REFCNT);
    *count = (uint16_t)(last - first);
    return *count + 1u >= low && *count <= high + 1u;
}

void bringup_start(struct bringup_report *report)
{
    unsigned poll;
    uint16_t status = 0;

    report->status = BRINGUP_NO_LOCK;
    report->band = 0;
    report->search_count = 0;
    report->lol_events = 0;
    report->drift_steps = 0;

    /* the sequencer starts by itself out of reset, so stop it until REF is known */
    reg_write(PLL_CTRL, 0);
    if (!reference_in_range(&report->ref_count)) {
        report->status = BRINGUP_REF_OUT_OF_RANGE;
        return;
    }

    /* start-up and search */
    reg_write(PLL_CTRL, PLL_CTRL_EN | PLL_CTRL_TRACK_EN);
    for (poll = 0; poll < LOCK_POLLS; ++poll) {
        wait_us(LOCK_POLL_US);
        status = reg_read(PLL_STATUS);
        if ((status & PLL_STATUS_STATE) >= PLL_STATE_RUN && (status & PLL_STATUS_CAL_FAIL))
            break;
        if (status & PLL_STATUS_LOCK)
            break;
    }

    report->band = reg_read(PLL_BAND);
    report->search_count = reg_read(PLL_COUNT);
    if (status & PLL_STATUS_CAL_FAIL) {
        report->status = BRINGUP_CAL_FAIL;
        return;
    }
    if (!(status & PLL_STATUS_LOCK))
        return;

    /* loss of lock is counted from here on */
    reg_write(PLL_STATUS, PLL_STATUS_LOL);
    report->status = BRINGUP_LOCKED;
}

void bringup_hold(struct bringup_report *report, unsigned polls, unsigned poll_us)
{
    unsigned poll;
    uint16_t status;

    for (poll = 0; poll < polls; ++poll) {
        wait_us(poll_us);
        status = reg_read(PLL_STATUS);
        if (status & PLL_STATUS_LOL) {
            ++report->lol_events;
            reg_write(PLL_STATUS, PLL_STATUS_LOL);
        }
    }

    status = reg_read(PLL_STATUS);
    report->band = reg_read(PLL_BAND);
    report->drift_steps = reg_read(PLL_STEPS);
    if (report->status == BRINGUP_LOCKED && (report->lol_events > 0 || !(status & PLL_STATUS_LOCK)))
        report->status = BRINGUP_LOST_LOCK;
}
