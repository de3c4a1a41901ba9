#ifndef PLL_REGS_H
#define PLL_REGS_H

#define PLL_CTRL 0u
#define PLL_STATUS 1u
#define PLL_BAND 2u
#define PLL_COUNT 3u
#define PLL_NREF 4u
#define PLL_STEPS 5u
#define PLL_REFCNT 6u

#define PLL_CTRL_EN 0x0001u
#define PLL_CTRL_START 0x0002u
#define PLL_CTRL_TRACK_EN 0x0004u
#define PLL_CTRL_MANUAL 0x0008u

#define PLL_STATUS_STATE 0x0007u
#define PLL_STATUS_LOCK 0x0008u
#define PLL_STATUS_LOL 0x0010u
#define PLL_STATUS_CAL_FAIL 0x0020u
#define PLL_STATUS_DRIFT_LIMIT 0x0040u

#define PLL_STATE_OFF 0u
#define PLL_STATE_BIAS 1u
#define PLL_STATE_SEARCH 2u
#define PLL_STATE_RUN 3u
#define PLL_STATE_LOCKED 4u

#endif
