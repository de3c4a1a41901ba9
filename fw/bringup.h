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
    BRINGUP_LOST_LOCK = 4,
    BRINGUP_NO_REF = 5
};

struct bringup_report {
    enum bringup_status status;
    unsigned ref_count;
    unsigned band;
    unsigned search_count;

    /* events while holding lock */
    unsigned lol_events;
    unsigned ref_lost_events;
    unsigned drift_limit_events;
    unsigned relocks;
    unsigned restarts;

    /* band steps over every lock, and the state of their count */
    unsigned long drift_steps;
    unsigned steps_register;
    int steps_counting;
    unsigned steps_saturated;
    unsigned steps_unseen;
};

/* reference check, start-up and band search, then lock */
void bringup_start(struct bringup_report *report);

/* polls the status for a time while the loop runs, counting each event and relocking after a loss */
void bringup_hold(struct bringup_report *report, unsigned microseconds);

#ifdef __cplusplus
}
#endif

#endif
