/* Training steps of the link, built on the APB services of the harness. */
#ifndef ROCPET_TRAIN_H
#define ROCPET_TRAIN_H

#include <stdint.h>

struct rocpet_codes {
    uint32_t status;
    unsigned zpu, zpd, tries;
    unsigned pe1, pe2, pe3;
    unsigned phsel, fine, slip;
    uint32_t linktime_cycles;
};

/* Return values of rocpet_link_up and its steps */
#define ROCPET_OK             0
#define ROCPET_ERR_APB        1   /* an access answered PSLVERR */
#define ROCPET_ERR_ID         2   /* ID does not read "ROCP" */
#define ROCPET_ERR_CAL        3   /* calibration ended without cal_done */
#define ROCPET_ERR_TRAIN      4   /* training ended without link_up */
#define ROCPET_ERR_POLL       5   /* no status change within the polling bound */
#define ROCPET_ERR_CODE       6   /* a code out of its range */

#define ROCPET_RESET_CYCLES   16u
#define ROCPET_RELEASE_CYCLES 8u    /* the logic releases its reset two ck1 edges after rst_n */
#define ROCPET_POLL_CYCLES    256u

int rocpet_read(uint8_t address, uint32_t *value);
int rocpet_write(uint8_t address, uint32_t value);
int rocpet_ctrl_pulse(uint32_t bits);

void rocpet_reset(void);
int rocpet_setup(void);
int rocpet_calibrate(uint32_t *status);
int rocpet_bring_up_calibration(uint32_t *status);
int rocpet_force_codes(unsigned pe1, unsigned pe2, unsigned pe3, unsigned phsel, unsigned fine);
int rocpet_start_training(void);
int rocpet_wait_link(uint32_t *status);
int rocpet_read_codes(struct rocpet_codes *codes);
void rocpet_print_codes(const struct rocpet_codes *codes);

#endif
