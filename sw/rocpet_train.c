#include <stdio.h>

#include "harness.h"
#include "rocpet_regs.h"
#include "rocpet_train.h"

#define ROCPET_ID             RESET_ID
#define DWELL_WORDS           256u
#define DWELL_SETTLE_WORDS    16u
#define TIMEOUT_CAL_UNITS     200u
#define TIMEOUT_TRAIN_UNITS   600u

/* A search and its swapped repeat differ by twice the comparator offset
   and up to one code of rounding. At 4 sigma of zq_comp's offset that is
   11.7 codes at ss (2.28 mV sigma, 1.71 mV a replica code). */
#define ZQ_BUDGET_CODES       12u

/* Polls go on for this many units past the logic's own time-out, so that
   a time-out that never fires is reported here and not waited for. */
#define POLL_MARGIN_UNITS     64u

/* PE and PHASE fields */
#define PE_PE1_SHIFT          0
#define PE_PE2_SHIFT          8
#define PE_PE3_SHIFT          16
#define PHASE_PHSEL_SHIFT     0
#define PHASE_FINE_SHIFT      8

/* REGISTER ACCESS */
int rocpet_read(uint8_t address, uint32_t *value)
{
    return apb_read(address, value) ? ROCPET_ERR_APB : ROCPET_OK;
}

int rocpet_write(uint8_t address, uint32_t value)
{
    return apb_write(address, value) ? ROCPET_ERR_APB : ROCPET_OK;
}

/* The start and strobe bits of CTRL share the word with its enables, so
   the enables are read back and written with the pulse. */
int rocpet_ctrl_pulse(uint32_t bits)
{
    uint32_t ctrl;

    if (rocpet_read(REG_CTRL, &ctrl))
        return ROCPET_ERR_APB;
    return rocpet_write(REG_CTRL, (ctrl & CTRL_RW_MASK) | bits);
}

static int wait_status(uint32_t stop_mask, uint32_t poll_units, uint32_t *status)
{
    uint32_t poll;

    for (poll = 0; poll < poll_units; poll++) {
        if (rocpet_read(REG_STATUS, status))
            return ROCPET_ERR_APB;
        if (*status & stop_mask)
            return ROCPET_OK;
        wait_cycles(ROCPET_POLL_CYCLES);
    }
    return ROCPET_ERR_POLL;
}

/* RESET AND SET-UP */
void rocpet_reset(void)
{
    reset_pulse(ROCPET_RESET_CYCLES);
    wait_cycles(ROCPET_RELEASE_CYCLES);
}

int rocpet_setup(void)
{
    uint32_t id, zq;
    uint32_t dwell = PLACE(DWELL_WORDS, DWELL_WORDS_SHIFT, DWELL_WORDS_WIDTH)
                   | PLACE(DWELL_SETTLE_WORDS, DWELL_SETTLE_SHIFT, DWELL_SETTLE_WIDTH);
    uint32_t timeout = PLACE(TIMEOUT_CAL_UNITS, TIMEOUT_CAL_SHIFT, TIMEOUT_CAL_WIDTH)
                     | PLACE(TIMEOUT_TRAIN_UNITS, TIMEOUT_TRAIN_SHIFT, TIMEOUT_TRAIN_WIDTH);

    if (rocpet_read(REG_ID, &id))
        return ROCPET_ERR_APB;
    if (id != ROCPET_ID)
        return ROCPET_ERR_ID;

    if (rocpet_write(REG_DWELL, dwell) || rocpet_write(REG_TIMEOUT, timeout))
        return ROCPET_ERR_APB;

    if (rocpet_read(REG_ZQ, &zq))
        return ROCPET_ERR_APB;
    zq &= ~PLACE(0xFu, ZQ_BUDGET_SHIFT, ZQ_BUDGET_WIDTH);
    zq |= PLACE(ZQ_BUDGET_CODES, ZQ_BUDGET_SHIFT, ZQ_BUDGET_WIDTH);
    if (rocpet_write(REG_ZQ, zq))
        return ROCPET_ERR_APB;
    return rocpet_write(REG_CTRL, CTRL_TX_PRBS);
}

/* CALIBRATION */
int rocpet_calibrate(uint32_t *status)
{
    int result;

    if (rocpet_ctrl_pulse(CTRL_CAL_START))
        return ROCPET_ERR_APB;

    result = wait_status(STATUS_CAL_DONE | STATUS_CAL_TIMEOUT,
                         TIMEOUT_CAL_UNITS + POLL_MARGIN_UNITS, status);
    if (result)
        return result;
    return (*status & STATUS_CAL_DONE) ? ROCPET_OK : ROCPET_ERR_CAL;
}

/* Reset, set-up and calibration, the first steps of every bring-up. */
int rocpet_bring_up_calibration(uint32_t *status)
{
    int result;

    rocpet_reset();
    result = rocpet_setup();
    if (result == ROCPET_OK)
        result = rocpet_calibrate(status);
    return result;
}

/* TRAINING */
int rocpet_start_training(void)
{
    return rocpet_ctrl_pulse(CTRL_TRAIN_START);
}

int rocpet_wait_link(uint32_t *status)
{
    int result;

    result = wait_status(STATUS_LINK_UP | STATUS_TRAIN_TIMEOUT | STATUS_CAL_TIMEOUT,
                         TIMEOUT_TRAIN_UNITS + POLL_MARGIN_UNITS, status);
    if (result)
        return result;
    return (*status & STATUS_LINK_UP) ? ROCPET_OK : ROCPET_ERR_TRAIN;
}

/* FIXED CODES */
/* The override bits take effect only while no training runs, so training
   is not started here. */
int rocpet_force_codes(unsigned pe1, unsigned pe2, unsigned pe3, unsigned phsel, unsigned fine)
{
    uint32_t ctrl;
    uint32_t pe = PLACE(pe1, PE_PE1_SHIFT, 4) | PLACE(pe2, PE_PE2_SHIFT, 3) | PLACE(pe3, PE_PE3_SHIFT, 3);
    uint32_t phase = PLACE(phsel, PHASE_PHSEL_SHIFT, 3) | PLACE(fine, PHASE_FINE_SHIFT, 3);

    if (pe1 > 15u || pe2 > 7u || pe3 > 7u || phsel > 7u || fine > 7u)
        return ROCPET_ERR_CODE;
    if (rocpet_write(REG_PE, pe) || rocpet_write(REG_PHASE, phase))
        return ROCPET_ERR_APB;
    if (rocpet_read(REG_CTRL, &ctrl))
        return ROCPET_ERR_APB;
    if (rocpet_write(REG_CTRL, (ctrl & CTRL_RW_MASK) | CTRL_PE_OVR | CTRL_PHASE_OVR))
        return ROCPET_ERR_APB;

    /* one scan point's settle and count */
    wait_cycles(DWELL_SETTLE_WORDS + DWELL_WORDS);
    return ROCPET_OK;
}

/* CODES */
int rocpet_read_codes(struct rocpet_codes *codes)
{
    uint32_t zqstat, trainstat;

    if (rocpet_read(REG_STATUS, &codes->status)
        || rocpet_read(REG_ZQSTAT, &zqstat)
        || rocpet_read(REG_TRAINSTAT, &trainstat)
        || rocpet_read(REG_LINKTIME, &codes->linktime_cycles))
        return ROCPET_ERR_APB;

    codes->zpu = ZQSTAT_ZPU(zqstat);
    codes->zpd = ZQSTAT_ZPD(zqstat);
    codes->tries = ZQSTAT_TRIES(zqstat);
    codes->pe1 = TRAINSTAT_PE1(trainstat);
    codes->pe2 = TRAINSTAT_PE2(trainstat);
    codes->pe3 = TRAINSTAT_PE3(trainstat);
    codes->phsel = TRAINSTAT_PHSEL(trainstat);
    codes->fine = TRAINSTAT_FINE(trainstat);
    codes->slip = TRAINSTAT_SLIP(trainstat);
    return ROCPET_OK;
}

/* LINKTIME counts ck1 cycles of 1 ns. It is printed only with the link up,
   because it reads 0 until then and would pass for a fast link-up. */
void rocpet_print_codes(const struct rocpet_codes *codes)
{
    printf("zpu = %u\n", codes->zpu);
    printf("zpd = %u\n", codes->zpd);
    printf("pe1 = %u\n", codes->pe1);
    printf("pe2 = %u\n", codes->pe2);
    printf("pe3 = %u\n", codes->pe3);
    printf("phsel = %u\n", codes->phsel);
    printf("fine = %u\n", codes->fine);
    printf("slip = %u\n", codes->slip);
    printf("cal_done = %u\n", (codes->status & STATUS_CAL_DONE) ? 1u : 0u);
    printf("cal_timeout = %u\n", (codes->status & STATUS_CAL_TIMEOUT) ? 1u : 0u);
    printf("train_done = %u\n", (codes->status & STATUS_TRAIN_DONE) ? 1u : 0u);
    printf("train_timeout = %u\n", (codes->status & STATUS_TRAIN_TIMEOUT) ? 1u : 0u);
    printf("link_up = %u\n", (codes->status & STATUS_LINK_UP) ? 1u : 0u);
    if (codes->status & STATUS_LINK_UP)
        printf("linkup_us = %.3f\n", (double)codes->linktime_cycles / 1000.0);
}

/* LINK-UP */
int rocpet_link_up(void)
{
    struct rocpet_codes codes;
    uint32_t status = 0;
    int result;

    result = rocpet_bring_up_calibration(&status);
    if (result == ROCPET_OK)
        result = rocpet_start_training();
    if (result == ROCPET_OK)
        result = rocpet_wait_link(&status);

    if (rocpet_read_codes(&codes)) {
        printf("link_up = 0\n");
        return ROCPET_ERR_APB;
    }
    rocpet_print_codes(&codes);
    return result;
}
