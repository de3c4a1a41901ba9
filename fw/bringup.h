#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

enum bringup_status {
    BRINGUP_LOCKED = 0,
    BRINGUP_REF_OUT_OF_RANGE = 1,
    BRINGUP_CAL_FAIL = 2,
    BRINGUP_NO_LOCK = 3,
    BRINGUP_LOST_LOCK = 4
};

struct bringup_report {
    enum bringup_status status;
    unsigned ref_count;
    unsigned band;
    unsigned search_count;
    unsigned lol_events;
    unsigned drift_steps;
};

/* reference check, start-up and band search, then lock */
void bringup_start(struct bringup_report *report);

/* polls the status while the loop runs, counting and clearing each loss of lock */
void bringup_hold(struct bringup_report *report, unsigned polls, unsigned poll_us);

#ifdef __cplusplus
}
#endif

#endif
