#ifndef WIMQUAD_REGS_H
#define WIMQUAD_REGS_H
#define WQ_ADDR_CTRL      0x00u
#define WQ_ADDR_STATUS    (0x04u)
#define WQ_CTRL_START_SHIFT 0
#define WQ_CTRL_START_BITS 1
#define WQ_STATE_IDLE 0u
#define WQ_CAUSE_NONE 0u
#endif
