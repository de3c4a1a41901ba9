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

    /* QEN as last asked for, set again after a restart's lock */
    int quadrature;
};

/* reference check, start-up and band search, then lock */
void bringup_start(struct bringup_report *report);

/* QEN on or off while the loop holds lock, the other CTRL fields written back as they read */
void bringup_quadrature(struct bringup_report *report, int enable);

/* polls the status for a time while the loop runs, counting each event and relocking after a loss */
void bringup_hold(struct bringup_report *report, unsigned microseconds);

#ifdef __cplusplus
}
#endif

#endif
