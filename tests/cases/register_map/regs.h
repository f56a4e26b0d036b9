/* Small register map for the parser tests */
#ifndef WURTAP_REGS_H
#define WURTAP_REGS_H

#define WURTAP_CTRL_ADDR        0x00u
#define WURTAP_CTRL_ENABLE_BIT  0
#define WURTAP_RANGE_ADDR       0x04U   /* trailing comment */
#define WURTAP_RANGE_HIGH_SHIFT 8
// line comment
#define WURTAP_STATUS_ADDR      0x0Cu
#define WURTAP_CHAR_RESULT_DONE_BIT 31
#define WURTAP_STATE_CHARACTERIZE 6

#endif
