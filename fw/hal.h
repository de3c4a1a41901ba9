#ifndef PLL_HAL_H
#define PLL_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* A write is taken on a REF edge, so with REF absent it never completes. The
   bus gives up after its own time-out and the call says so. */
enum hal_result {
    HAL_DONE = 0,
    HAL_TIMEOUT = 1
};

enum hal_result reg_read(unsigned address, uint16_t *data);
enum hal_result reg_write(unsigned address, uint16_t data);

/* processor clock cycles, and microseconds of the processor's own timer */
void wait_cycles(unsigned cycles);
void wait_us(unsigned microseconds);

#ifdef __cplusplus
}
#endif

#endif
