#ifndef REUMON_BUS_H
#define REUMON_BUS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

uint32_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint32_t value);

int bus_next(int *write, int *address, int *wdata);
void bus_complete(int rdata);

#ifdef __cplusplus
}
#endif

#endif
