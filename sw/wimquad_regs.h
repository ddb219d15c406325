#ifndef WIMQUAD_REGS_H
#define WIMQUAD_REGS_H

/* register addresses */
#define WQ_ADDR_CTRL      0x00u
#define WQ_ADDR_STATUS    0x04u
#define WQ_ADDR_BAND      0x08u
#define WQ_ADDR_TRIM0     0x0Cu
#define WQ_ADDR_TRIM1     0x10u
#define WQ_ADDR_TRIM2     0x14u
#define WQ_ADDR_TRIM3     0x18u
#define WQ_ADDR_HIST0     0x1Cu
#define WQ_ADDR_HIST1     0x20u
#define WQ_ADDR_HIST2     0x24u
#define WQ_ADDR_HIST3     0x28u
#define WQ_ADDR_SCLK      0x2Cu
#define WQ_ADDR_LOCKCFG   0x30u
#define WQ_ADDR_HOLDWAIT  0x34u
#define WQ_ADDR_STEP      0x38u
#define WQ_ADDR_SPREAD01  0x3Cu
#define WQ_ADDR_SPREAD23  0x40u

/* CTRL fields */
#define WQ_CTRL_START_SHIFT       0
#define WQ_CTRL_START_BITS        1
#define WQ_CTRL_TRIM_EN_SHIFT     1
#define WQ_CTRL_TRIM_EN_BITS      1
#define WQ_CTRL_SOFT_RESET_SHIFT  2
#define WQ_CTRL_SOFT_RESET_BITS   1
#define WQ_CTRL_RATE_SHIFT        4
#define WQ_CTRL_RATE_BITS         6

/* STATUS fields */
#define WQ_STATUS_STATE_SHIFT        0
#define WQ_STATUS_STATE_BITS         4
#define WQ_STATUS_BAND_DONE_SHIFT    4
#define WQ_STATUS_BAND_DONE_BITS     1
#define WQ_STATUS_LOCKED_SHIFT       5
#define WQ_STATUS_LOCKED_BITS        1
#define WQ_STATUS_LOL_SHIFT          6
#define WQ_STATUS_LOL_BITS           1
#define WQ_STATUS_TRIM_DONE_SHIFT    7
#define WQ_STATUS_TRIM_DONE_BITS     1
#define WQ_STATUS_TRIM_FAIL_SHIFT    8
#define WQ_STATUS_TRIM_FAIL_BITS     1
#define WQ_STATUS_FAIL_CAUSE_SHIFT   9
#define WQ_STATUS_FAIL_CAUSE_BITS    3
#define WQ_STATUS_WRITE_ERROR_SHIFT  12
#define WQ_STATUS_WRITE_ERROR_BITS   1
#define WQ_STATUS_TRIM_ENDING_SHIFT  13
#define WQ_STATUS_TRIM_ENDING_BITS   2
#define WQ_STATUS_AVERAGING_SHIFT    15
#define WQ_STATUS_AVERAGING_BITS     2

/* BAND and TRIM0 to TRIM3 fields */
#define WQ_BAND_BAND_SHIFT   0
#define WQ_BAND_BAND_BITS    3
#define WQ_TRIM_CODE_SHIFT   0
#define WQ_TRIM_CODE_BITS    6

/* STATUS state */
#define WQ_STATE_IDLE     0u
#define WQ_STATE_HOLD     1u
#define WQ_STATE_SEARCH   2u
#define WQ_STATE_ACQUIRE  3u
#define WQ_STATE_LOCKED   4u
#define WQ_STATE_SCLK     5u
#define WQ_STATE_STEP     6u
#define WQ_STATE_TRIM     7u
#define WQ_STATE_FINE     8u
#define WQ_STATE_DONE     9u
#define WQ_STATE_FAIL     10u

/* STATUS fail_cause */
#define WQ_CAUSE_NONE         0u
#define WQ_CAUSE_NO_FB        1u
#define WQ_CAUSE_SCLK_RATIO   2u
#define WQ_CAUSE_RANGE        3u
#define WQ_CAUSE_STEP         4u
#define WQ_CAUSE_TIMEOUT      5u
#define WQ_CAUSE_NO_SCLK      6u
#define WQ_CAUSE_SCLK_SPREAD  7u

#define WQ_FIELD(word, name) \
    (((word) >> WQ_##name##_SHIFT) & ((1u << WQ_##name##_BITS) - 1u))
#define WQ_PLACE(value, name) \
    (((uint32_t)(value) & ((1u << WQ_##name##_BITS) - 1u)) << WQ_##name##_SHIFT)

#endif
