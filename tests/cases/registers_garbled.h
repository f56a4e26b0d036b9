/* register header with a field whose value is not a number */
#define WURTAP_CTRL_ADDR        0x00u
#define WURTAP_CTRL_ENABLE_BIT  (1 << 0)
