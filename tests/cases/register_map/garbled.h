#ifndef WURTAP_REGS_H
#define WURTAP_REGS_H
#define WURTAP_CTRL_ADDR        0x00u
#define WURTAP_RANGE_ADDR       (WURTAP_CTRL_ADDR + 4)
#endif
