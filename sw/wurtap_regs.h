/* wurtap register map, APB offsets and fields */
#ifndef WURTAP_REGS_H
#define WURTAP_REGS_H

/* Control */
#define WURTAP_CTRL_ADDR                0x00u
#define WURTAP_CTRL_ENABLE_BIT          0
#define WURTAP_CTRL_FREEZE_BIT          1
#define WURTAP_CTRL_RESTART_BIT         2   /* write 1 for one restart, reads 0 */
#define WURTAP_CTRL_CHARACTERIZE_BIT    3
#define WURTAP_CTRL_CHAR_SLAVE_BIT      4   /* sweep the slave against segment 3 */

/* Coarse codes where the search may stop */
#define WURTAP_RANGE_ADDR               0x04u
#define WURTAP_RANGE_LOW_SHIFT          0
#define WURTAP_RANGE_LOW_WIDTH          4
#define WURTAP_RANGE_HIGH_SHIFT         8
#define WURTAP_RANGE_HIGH_WIDTH         4

/* Override: the enable and its code cross to the loop as one word */
#define WURTAP_OVERRIDE_ADDR            0x08u
#define WURTAP_OVERRIDE_CODE_SHIFT      0
#define WURTAP_OVERRIDE_CODE_WIDTH      8
#define WURTAP_OVERRIDE_ENABLE_BIT      8

/* Status. NO_CLOCK and TIMEOUT hold until written with 1. */
#define WURTAP_STATUS_ADDR              0x0Cu
#define WURTAP_STATUS_LOCKED_BIT        0
#define WURTAP_STATUS_LOST_BIT          1
#define WURTAP_STATUS_RANGE_ERROR_BIT   2
#define WURTAP_STATUS_NO_CLOCK_BIT      3
#define WURTAP_STATUS_TIMEOUT_BIT       4
#define WURTAP_STATUS_BUSY_BIT          5   /* a write is still crossing to the loop */
#define WURTAP_STATUS_STATE_SHIFT       8
#define WURTAP_STATUS_STATE_WIDTH       3

/* Code in use */
#define WURTAP_CODE_ADDR                0x10u
#define WURTAP_CODE_CODE_SHIFT          0
#define WURTAP_CODE_CODE_WIDTH          8

/* Characterization sweep */
#define WURTAP_CHAR_CONFIG_ADDR         0x14u
#define WURTAP_CHAR_CONFIG_FIRST_SHIFT  0
#define WURTAP_CHAR_CONFIG_FIRST_WIDTH  8
#define WURTAP_CHAR_CONFIG_LAST_SHIFT   8
#define WURTAP_CHAR_CONFIG_LAST_WIDTH   8
#define WURTAP_CHAR_CONFIG_SAMPLES_SHIFT 16
#define WURTAP_CHAR_CONFIG_SAMPLES_WIDTH 8

#define WURTAP_CHAR_RESULT_ADDR         0x18u
#define WURTAP_CHAR_RESULT_LOCK_CODE_SHIFT    0
#define WURTAP_CHAR_RESULT_LOCK_CODE_WIDTH    8
#define WURTAP_CHAR_RESULT_WIDTH_SHIFT        8
#define WURTAP_CHAR_RESULT_WIDTH_WIDTH        8
#define WURTAP_CHAR_RESULT_TRANSITIONS_SHIFT  16
#define WURTAP_CHAR_RESULT_TRANSITIONS_WIDTH  8
#define WURTAP_CHAR_RESULT_DONE_BIT           31

/* Sequencer states in STATUS */
#define WURTAP_STATE_IDLE               0
#define WURTAP_STATE_SETTLE             1
#define WURTAP_STATE_SEARCH             2
#define WURTAP_STATE_TRACK              3
#define WURTAP_STATE_RANGE_ERROR        4
#define WURTAP_STATE_OVERRIDE           5
#define WURTAP_STATE_CHARACTERIZE       6

#endif
