/* Register map of rocpet_logic as seen over APB. */
#ifndef ROCPET_REGS_H
#define ROCPET_REGS_H

/* ADDRESSES */
#define REG_CTRL        0x00u
#define REG_STATUS      0x04u
#define REG_ZQ          0x08u
#define REG_PE          0x0Cu
#define REG_PHASE       0x10u
#define REG_DWELL       0x14u
#define REG_TIMEOUT     0x18u
#define REG_PRBS        0x1Cu
#define REG_LINKTIME    0x20u
#define REG_ZQSTAT      0x24u
#define REG_TRAINSTAT   0x28u
#define REG_ID          0x2Cu

#define REG_COUNT       12
#define REG_STRIDE      4u

/* CTRL */
#define CTRL_CAL_START      (1u << 0)
#define CTRL_TRAIN_START    (1u << 1)
#define CTRL_TX_PRBS        (1u << 2)
#define CTRL_ZQ_OVR         (1u << 4)
#define CTRL_PE_OVR         (1u << 5)
#define CTRL_PHASE_OVR      (1u << 6)
#define CTRL_INJECT         (1u << 8)
#define CTRL_CHK_CLR        (1u << 9)
#define CTRL_RW_MASK        (CTRL_TX_PRBS | CTRL_ZQ_OVR | CTRL_PE_OVR | CTRL_PHASE_OVR)

/* STATUS */
#define STATUS_CAL_DONE       (1u << 0)
#define STATUS_CAL_TIMEOUT    (1u << 1)
#define STATUS_TRAIN_DONE     (1u << 2)
#define STATUS_TRAIN_TIMEOUT  (1u << 3)
#define STATUS_LINK_UP        (1u << 4)
#define STATUS_CAL_BUSY       (1u << 5)
#define STATUS_TRAIN_BUSY     (1u << 6)
#define STATUS_PRBS_LOCK      (1u << 7)

/* FIELDS */
#define FIELD(value, shift, width)   (((value) >> (shift)) & ((1u << (width)) - 1u))
#define PLACE(value, shift, width)   (((uint32_t)(value) & ((1u << (width)) - 1u)) << (shift))

#define ZQ_BUDGET_SHIFT       16
#define ZQ_BUDGET_WIDTH       4
#define DWELL_WORDS_SHIFT     0
#define DWELL_WORDS_WIDTH     16
#define DWELL_SETTLE_SHIFT    16
#define DWELL_SETTLE_WIDTH    8
#define TIMEOUT_CAL_SHIFT     0
#define TIMEOUT_CAL_WIDTH     16
#define TIMEOUT_TRAIN_SHIFT   16
#define TIMEOUT_TRAIN_WIDTH   16
#define TIMEOUT_UNIT_CYCLES   256u

#define ZQSTAT_ZPU(value)         FIELD(value, 0, 6)
#define ZQSTAT_ZPD(value)         FIELD(value, 8, 6)
#define ZQSTAT_TRIES(value)       FIELD(value, 16, 8)
#define TRAINSTAT_PE1(value)      FIELD(value, 0, 4)
#define TRAINSTAT_PE2(value)      FIELD(value, 4, 3)
#define TRAINSTAT_PE3(value)      FIELD(value, 8, 3)
#define TRAINSTAT_PHSEL(value)    FIELD(value, 12, 3)
#define TRAINSTAT_FINE(value)     FIELD(value, 16, 3)
#define TRAINSTAT_SLIP(value)     FIELD(value, 24, 4)
#define PRBS_ERRORS(value)        FIELD(value, 0, 16)

/* RESET VALUES */
#define RESET_CTRL        0x00000004u
#define RESET_STATUS      0x00000000u
#define RESET_ZQ          0x10062020u   /* settle 16, budget 6, zpd 32, zpu 32 */
#define RESET_PE          0x00000000u
#define RESET_PHASE       0x00000000u
#define RESET_DWELL       0x00100100u   /* settle 16 words, 256 words */
#define RESET_TIMEOUT     0x025800C8u   /* train 600, cal 200 */
#define RESET_PRBS        0x00000000u
#define RESET_LINKTIME    0x00000000u
#define RESET_ZQSTAT      0x00002020u
#define RESET_TRAINSTAT   0x00000000u
#define RESET_ID          0x524F4350u   /* "ROCP" */

#endif
