#include "bringup.h"

#include "hal.h"
#include "pll_regs.h"

#define REF_NOMINAL_HZ 50000000u
#define REF_TOLERANCE_PPM 50000u
#define REF_WINDOW_US 100u

/* The timer runs from the board's crystal, whose tolerance, temperature drift
   and ageing together stay within 100 ppm, so a count over its interval can be
   off by that much on top of the window's phase. */
#define TIMER_TOLERANCE_PPM 100u

#define CPU_MHZ 100u
#define LOCK_POLLS 200u
#define LOCK_POLL_US 1u
#define REF_RETURN_POLLS 200u
#define RELOCK_POLLS 50u

/* A relock takes at least 32 REF cycles, 610 ns at the fastest reference the
   window accepts. A poll every 400 ns therefore sees LOCK low between a loss
   and the relock, and reads STEPS before the relock clears it. */
#define HOLD_POLL_CYCLES 40u

#define STEPS_FULL 255u

static unsigned long ppm_of(unsigned long value, unsigned long ppm)
{
    return (value * ppm + 999999ul) / 1000000ul;
}

/* Nothing on the chip knows absolute time, so REFCNT is counted across an
   interval of the processor's timer. The window accepts only counts that put
   REF inside 50 MHz +-5 % whatever the timer's error and the window's phase,
   one count either way. */
static int reference_in_range(struct bringup_report *report, int *in_range)
{
    const unsigned long nominal = REF_NOMINAL_HZ / 1000000u * REF_WINDOW_US;
    const unsigned long slow = nominal - ppm_of(nominal, REF_TOLERANCE_PPM);
    const unsigned long fast = nominal + ppm_of(nominal, REF_TOLERANCE_PPM);
    const unsigned long low = slow + ppm_of(slow, TIMER_TOLERANCE_PPM) + 1u;
    const unsigned long high = fast - ppm_of(fast, TIMER_TOLERANCE_PPM) - 1u;
    uint16_t first;
    uint16_t last;

    if (reg_read(PLL_REFCNT, &first) != HAL_DONE)
        return 0;
    wait_us(REF_WINDOW_US);
    if (reg_read(PLL_REFCNT, &last) != HAL_DONE)
        return 0;
    report->ref_count = (uint16_t)(last - first);
    *in_range = report->ref_count >= low && report->ref_count <= high;
    return 1;
}

static int read_status(uint16_t *status)
{
    return reg_read(PLL_STATUS, status) == HAL_DONE;
}

/* start-up or restart, then the search; 1 once LOCK is up */
static int wait_for_lock(struct bringup_report *report, uint16_t control)
{
    unsigned poll;
    uint16_t status = 0;
    uint16_t value;

    if (reg_write(PLL_CTRL, control) != HAL_DONE) {
        report->status = BRINGUP_NO_REF;
        return 0;
    }
    for (poll = 0; poll < LOCK_POLLS; ++poll) {
        wait_us(LOCK_POLL_US);
        if (!read_status(&status)) {
            report->status = BRINGUP_NO_REF;
            return 0;
        }
        if ((status & PLL_STATUS_STATE) >= PLL_STATE_RUN && (status & PLL_STATUS_CAL_FAIL))
            break;
        if (status & PLL_STATUS_LOCK)
            break;
    }

    if (reg_read(PLL_BAND, &value) == HAL_DONE)
        report->band = value;
    if (reg_read(PLL_COUNT, &value) == HAL_DONE)
        report->search_count = value;
    if (status & PLL_STATUS_CAL_FAIL) {
        report->status = BRINGUP_CAL_FAIL;
        return 0;
    }
    if (!(status & PLL_STATUS_LOCK)) {
        report->status = BRINGUP_NO_LOCK;
        return 0;
    }
    return 1;
}

/* STEPS saturates at 255 and clears when LOCK rises, so each lock's steps are
   added as they come and its last reading is taken before the relock */
static void count_steps(struct bringup_report *report, uint16_t steps)
{
    if (!report->steps_counting)
        return;
    if (steps >= report->steps_register) {
        report->drift_steps += steps - report->steps_register;
    } else {
        report->drift_steps += steps;
        ++report->steps_unseen;
    }
    report->steps_register = steps;
    if (steps >= STEPS_FULL)
        report->steps_saturated = 1;
}

/* STEPS clears on the REF edge after LOCK rises, so the first reading of a new
   lock is left to the next poll */
static void start_counting(struct bringup_report *report)
{
    report->steps_counting = 1;
    report->steps_register = 0;
}

/* REF back, LOL cleared, then the loop's own relock, and a new search when it
   does not come; 1 once LOCK is up again */
static int relock(struct bringup_report *report)
{
    unsigned poll;
    uint16_t status = 0;

    for (poll = 0; poll < REF_RETURN_POLLS; ++poll) {
        if (read_status(&status) && !(status & PLL_STATUS_REF_LOST)
            && reg_write(PLL_STATUS, PLL_STATUS_LOL) == HAL_DONE)
            break;
        wait_us(1);
    }
    if (poll == REF_RETURN_POLLS) {
        report->status = BRINGUP_NO_REF;
        return 0;
    }

    for (poll = 0; poll < RELOCK_POLLS; ++poll) {
        if (!read_status(&status))
            break;
        if (status & PLL_STATUS_LOCK) {
            ++report->relocks;
            if (!report->steps_counting)
                start_counting(report);
            return 1;
        }
        wait_us(1);
    }

    ++report->restarts;
    report->steps_counting = 0;
    if (!wait_for_lock(report, PLL_CTRL_EN | PLL_CTRL_START | PLL_CTRL_TRACK_EN)) {
        if (report->status == BRINGUP_NO_LOCK)
            report->status = BRINGUP_LOST_LOCK;
        return 0;
    }
    if (reg_write(PLL_STATUS, PLL_STATUS_LOL) != HAL_DONE) {
        report->status = BRINGUP_NO_REF;
        return 0;
    }
    ++report->relocks;
    start_counting(report);
    return 1;
}

void bringup_start(struct bringup_report *report)
{
    static const struct bringup_report cleared;
    int in_range = 0;

    *report = cleared;
    report->status = BRINGUP_NO_LOCK;

    /* the sequencer starts by itself out of reset, so stop it until REF is known */
    if (reg_write(PLL_CTRL, 0) != HAL_DONE || !reference_in_range(report, &in_range)) {
        report->status = BRINGUP_NO_REF;
        return;
    }
    if (!in_range) {
        report->status = BRINGUP_REF_OUT_OF_RANGE;
        return;
    }

    if (!wait_for_lock(report, PLL_CTRL_EN | PLL_CTRL_TRACK_EN))
        return;

    /* loss of lock is counted from here on */
    if (reg_write(PLL_STATUS, PLL_STATUS_LOL | PLL_STATUS_DRIFT_LIMIT) != HAL_DONE) {
        report->status = BRINGUP_NO_REF;
        return;
    }
    report->status = BRINGUP_LOCKED;
    start_counting(report);
}

void bringup_hold(struct bringup_report *report, unsigned microseconds)
{
    unsigned long polls = (unsigned long)microseconds * CPU_MHZ / HOLD_POLL_CYCLES;
    unsigned long poll;
    int ref_lost = 0;
    uint16_t status;
    uint16_t steps;
    uint16_t value;

    if (report->status != BRINGUP_LOCKED)
        return;

    for (poll = 0; poll < polls; ++poll) {
        wait_cycles(HOLD_POLL_CYCLES);

        /* STEPS before STATUS, so a reading taken with lock seen is of that lock */
        if (reg_read(PLL_STEPS, &steps) != HAL_DONE || !read_status(&status)) {
            report->status = BRINGUP_NO_REF;
            return;
        }
        if ((status & PLL_STATUS_LOL) && (status & PLL_STATUS_LOCK)) {
            /* relocked between two polls, so STEPS has cleared unseen */
            ++report->steps_unseen;
            report->steps_register = 0;
        }
        count_steps(report, steps);

        if ((status & PLL_STATUS_REF_LOST) && !ref_lost)
            ++report->ref_lost_events;
        ref_lost = (status & PLL_STATUS_REF_LOST) != 0;

        if (status & PLL_STATUS_CAL_FAIL) {
            report->status = BRINGUP_CAL_FAIL;
            return;
        }

        if ((status & PLL_STATUS_DRIFT_LIMIT) && !ref_lost) {
            ++report->drift_limit_events;
            if (reg_write(PLL_STATUS, PLL_STATUS_DRIFT_LIMIT) != HAL_DONE)
                ref_lost = 1;
        }

        /* the lock's steps are final once LOCK is seen low */
        if ((status & PLL_STATUS_LOL) || !(status & PLL_STATUS_LOCK) || ref_lost) {
            ++report->lol_events;
            if (!(status & PLL_STATUS_LOCK))
                report->steps_counting = 0;
            if (!relock(report))
                return;
            ref_lost = 0;
        }
    }

    if (reg_read(PLL_BAND, &value) == HAL_DONE)
        report->band = value;
    if (reg_read(PLL_STEPS, &steps) == HAL_DONE)
        count_steps(report, steps);
}
