#ifndef PLL_HAL_H
#define PLL_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

uint16_t reg_read(unsigned address);
void reg_write(unsigned address, uint16_t data);

/* processor clock cycles, and microseconds of the processor's own timer */
void wait_cycles(unsigned cycles);
void wait_us(unsigned microseconds);

#ifdef __cplusplus
}
#endif

#endif
