/* Services of the Verilator harness to the C training code and the bench cases. */
#ifndef ROCPET_HARNESS_H
#define ROCPET_HARNESS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* APB: each call runs the setup and access phases on ck1; the return value is PSLVERR */
int apb_write(uint8_t address, uint32_t data);
int apb_read(uint8_t address, uint32_t *data);

/* Time */
void wait_cycles(uint32_t ck1_cycles);
uint64_t cycles_since_reset(void);
void reset_pulse(uint32_t ck1_cycles);     /* rst_n low for this many cycles, then released */

/* Model state for the bench cases */
double model_delay_ps(int phsel, int fine);  /* select(phsel) + fine(fine) from the clock-path table */
double model_eye_centre_ps(void);           /* sampling delay on the same axis at the centre of the model's eye, modulo one UI */
double model_fine_step_ps(void);            /* mean fine step of the clock-path table */
int model_ideal_zpu(void);                  /* code that puts the pull-up replica node nearest vmid, no offset */
int model_ideal_zpd(int zpu);               /* same for the pull-down against the pull-up at zpu */
double model_tap_ps(int tap, int code);     /* tap_k(code) of the tx_pe table, tap 1 to 3; -1 out of range */
int model_write_eye(const char *path);      /* the model's eye at the current codes, as --eye writes it; 0 when written */

/* Model options, as the command line sets them at start; a case may change them while it runs */
void model_set_rref_open(int open);
void model_set_comp_offset_mv(double offset_mv);     /* added to zq_comp's offset */
void model_set_clock_shift_ps(double shift_ps);      /* added to every sampling instant */
void model_set_ddj_tap1_ps(int on, double early_ps); /* ideal steps, tap-1 example edges early by early_ps */

/* Outputs of the logic seen by the harness, for reset checks */
int logic_outputs_at_reset(void);           /* 1 when every output of rocpet_logic holds its reset value */

/* Entry points written in C */
int rocpet_link_up(void);                   /* sw/: reset, calibration, training, link-up; 0 on link-up */
int rocpet_bring_up_calibration(uint32_t *status);  /* sw/: reset, set-up, calibration; 0 on cal_done */
int rocpet_force_codes(unsigned pe1, unsigned pe2, unsigned pe3, unsigned phsel, unsigned fine);  /* sw/: override */
int bench_case(const char *name);           /* tb/: one self-checking case; the number of failed checks */

#ifdef __cplusplus
}
#endif

#endif
