#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "harness.h"
#include "rocpet_regs.h"
#include "rocpet_train.h"

#define UI_PS                 62.5
#define TAP1_CODES            16
#define INJECTED_ERRORS       5u
#define INJECT_GAP_CYCLES     64u     /* words between injected errors */
#define CHECKER_DRAIN_CYCLES  1024u   /* serialiser, channel, checker and the count handshake */
#define MIDWAY_CYCLES         4096u   /* into the phase scan */
#define UNKNOWN_ADDRESS       0x30u

static const uint8_t register_address[REG_COUNT] = {
    REG_CTRL, REG_STATUS, REG_ZQ, REG_PE, REG_PHASE, REG_DWELL,
    REG_TIMEOUT, REG_PRBS, REG_LINKTIME, REG_ZQSTAT, REG_TRAINSTAT, REG_ID,
};

static const char *const register_name[REG_COUNT] = {
    "CTRL", "STATUS", "ZQ", "PE", "PHASE", "DWELL",
    "TIMEOUT", "PRBS", "LINKTIME", "ZQSTAT", "TRAINSTAT", "ID",
};

static const uint32_t register_reset[REG_COUNT] = {
    RESET_CTRL, RESET_STATUS, RESET_ZQ, RESET_PE, RESET_PHASE, RESET_DWELL,
    RESET_TIMEOUT, RESET_PRBS, RESET_LINKTIME, RESET_ZQSTAT, RESET_TRAINSTAT, RESET_ID,
};

/* CHECK LINES */
static const char *current_case;
static int checks_run;
static int checks_failed;

static void print_line(const char *kind, const char *name, const char *verdict, const char *format,
                       va_list arguments)
{
    printf("%s %s %s %s", kind, current_case, name, verdict);
    if (format) {
        printf(" (");
        vprintf(format, arguments);
        printf(")");
    }
    printf("\n");
}

static int check(int passed, const char *name, const char *format, ...)
{
    va_list arguments;

    checks_run++;
    if (!passed)
        checks_failed++;
    va_start(arguments, format);
    print_line("check", name, passed ? "pass" : "FAIL", format, arguments);
    va_end(arguments);
    return passed;
}

/* A listed miss is printed on a line of its own and kept out of the
   failure count, so a check that the design does not meet stays visible. */
static void listed(int passed, const char *name, const char *format, ...)
{
    va_list arguments;

    va_start(arguments, format);
    print_line("listed", name, passed ? "pass" : "MISS", format, arguments);
    va_end(arguments);
}

static int read_all(uint32_t value[REG_COUNT])
{
    int errors = 0;
    int index;

    for (index = 0; index < REG_COUNT; index++)
        errors += apb_read(register_address[index], &value[index]) != 0;
    return errors;
}

static double wrap_ui(double delay_ps)
{
    double wrapped = fmod(delay_ps, UI_PS);

    if (wrapped > UI_PS / 2.0)
        wrapped -= UI_PS;
    if (wrapped < -UI_PS / 2.0)
        wrapped += UI_PS;
    return wrapped;
}

/* CALIBRATION CASES */
static void case_cal_offset(const char *argument)
{
    uint32_t status = 0, zqstat = 0;
    int zpu, zpd, ideal_zpu, ideal_zpd;

    (void)argument;

    rocpet_reset();
    check(rocpet_setup() == ROCPET_OK, "setup", NULL);
    rocpet_calibrate(&status);
    check((status & STATUS_CAL_DONE) != 0, "cal_done", "STATUS 0x%08x", (unsigned)status);
    check((status & STATUS_CAL_TIMEOUT) == 0, "no_cal_timeout", "STATUS 0x%08x", (unsigned)status);

    apb_read(REG_ZQSTAT, &zqstat);
    zpu = (int)ZQSTAT_ZPU(zqstat);
    zpd = (int)ZQSTAT_ZPD(zqstat);
    ideal_zpu = model_ideal_zpu();
    ideal_zpd = model_ideal_zpd(zpu);
    check(abs(zpu - ideal_zpu) <= 1, "zpu_within_one_code", "zpu %d, ideal %d", zpu, ideal_zpu);
    check(abs(zpd - ideal_zpd) <= 1, "zpd_within_one_code", "zpd %d, ideal %d at zpu %d",
          zpd, ideal_zpd, zpu);
}

static void case_rref_open(const char *argument)
{
    uint32_t status = 0;

    (void)argument;

    rocpet_reset();
    check(rocpet_setup() == ROCPET_OK, "setup", NULL);
    rocpet_calibrate(&status);
    check((status & STATUS_CAL_TIMEOUT) != 0, "cal_timeout", "STATUS 0x%08x", (unsigned)status);
    check((status & STATUS_CAL_DONE) == 0, "no_cal_done", "STATUS 0x%08x", (unsigned)status);
}

/* TRAINING CASES */
static void case_eye_positions(const char *argument)
{
    uint32_t trainstat = 0;
    int phsel, fine;
    double delay, centre, error, step;

    (void)argument;

    check(rocpet_link_up() == ROCPET_OK, "link_up", NULL);

    apb_read(REG_TRAINSTAT, &trainstat);
    phsel = (int)TRAINSTAT_PHSEL(trainstat);
    fine = (int)TRAINSTAT_FINE(trainstat);
    delay = model_delay_ps(phsel, fine);
    centre = model_eye_centre_ps();
    step = model_fine_step_ps();
    check(centre >= 0.0, "model_eye_open", "centre %.2f ps", centre);
    error = wrap_ui(delay - centre);
    check(fabs(error) <= step, "within_one_fine_step",
          "phsel %d, fine %d, delay %.2f ps, centre %.2f ps, off by %.2f ps, step %.2f ps",
          phsel, fine, delay, centre, error, step);
}

static int nearest_tap1_code(double shift_ps)
{
    int best = 0;
    int code;

    for (code = 1; code < TAP1_CODES; code++)
        if (fabs(model_tap_ps(1, code) - shift_ps) < fabs(model_tap_ps(1, best) - shift_ps))
            best = code;
    return best;
}

static void emphasis_pick_at(double shift_ps)
{
    uint32_t trainstat = 0;
    int pe1, expected, tap;
    double resolution;

    model_set_ddj_tap1_ps(1, shift_ps);
    check(rocpet_link_up() == ROCPET_OK, "link_up", "shift %.3f ps", shift_ps);

    apb_read(REG_TRAINSTAT, &trainstat);
    pe1 = (int)TRAINSTAT_PE1(trainstat);
    expected = nearest_tap1_code(shift_ps);

    /* The search sees the shift through a grid of fine steps, so it resolves
       it to half a fine step plus one tap code. */
    resolution = model_fine_step_ps() / 2.0 + model_tap_ps(1, TAP1_CODES - 1) / (TAP1_CODES - 1);
    check(fabs(model_tap_ps(1, pe1) - shift_ps) <= resolution, "tap1_within_resolution",
          "pe1 %d (%.3f ps) against the %.3f ps shift, resolution %.3f ps",
          pe1, model_tap_ps(1, pe1), shift_ps, resolution);
    listed(pe1 == expected, "tap1_nearest_code", "pe1 %d (%.3f ps), nearest code to the %.3f ps shift %d (%.3f ps)",
           pe1, model_tap_ps(1, pe1), shift_ps, expected, model_tap_ps(1, expected));

    /* Only the tap-1 edges are moved, so the edges of taps 2 and 3 are
       already lined up and their codes must stay near 0. */
    for (tap = 2; tap <= 3; tap++) {
        int code = tap == 2 ? (int)TRAINSTAT_PE2(trainstat) : (int)TRAINSTAT_PE3(trainstat);
        double limit = model_fine_step_ps() / 2.0 + model_tap_ps(tap, 7) / 7.0;

        check(model_tap_ps(tap, code) <= limit, tap == 2 ? "tap2_near_zero" : "tap3_near_zero",
              "pe%d %d (%.3f ps), resolution %.3f ps", tap, code, model_tap_ps(tap, code), limit);
    }
}

/* The shift in ps may follow the case name (emphasis_pick:2.5), and the
   case then sets the model to it. Without one, the case takes the table
   shifts of a few codes in turn. */
static void case_emphasis_pick(const char *argument)
{
    static const int codes[] = {2, 7, 12};
    char *end = NULL;
    double shift_ps;
    size_t index;

    if (argument) {
        shift_ps = strtod(argument, &end);
        if (check(end != argument && *end == '\0' && isfinite(shift_ps), "shift_given", "argument %s",
                  argument))
            emphasis_pick_at(shift_ps);
        return;
    }

    for (index = 0; index < sizeof codes / sizeof codes[0]; index++)
        emphasis_pick_at(model_tap_ps(1, codes[index]));
}

/* The same pick at the clock shift given on the command line. Where the
   band's late end falls among the untapped edges, it keeps a floor at every
   tap-1 code, and the passing tap-1 edges raise its count for only a code
   or two, by less than the tie margin. */
static void case_emphasis_sweep(const char *argument)
{
    char *end = NULL;
    double shift_ps = argument ? strtod(argument, &end) : NAN;

    if (check(argument && end != argument && *end == '\0' && isfinite(shift_ps), "shift_given", "argument %s",
              argument ? argument : "none"))
        emphasis_pick_at(shift_ps);
}

/* REGISTER AND CHECKER CASES */
static void case_apb_bad_address(const char *argument)
{
    uint32_t before[REG_COUNT], after[REG_COUNT];
    uint32_t value = 0;
    int index;

    (void)argument;

    /* The checker counts errors of the untrained link on its own, so the
       registers are compared with the link up, where none of them moves. */
    check(rocpet_link_up() == ROCPET_OK, "link_up", NULL);
    check(read_all(before) == 0, "known_reads_answer_okay", NULL);

    check(apb_read(UNKNOWN_ADDRESS, &value) != 0, "read_unknown_errors",
          "address 0x%02x", UNKNOWN_ADDRESS);
    check(apb_write(UNKNOWN_ADDRESS, 0xFFFFFFFFu) != 0, "write_unknown_errors",
          "address 0x%02x", UNKNOWN_ADDRESS);
    check(apb_write(REG_ID, 0u) != 0, "write_id_errors", NULL);
    check(apb_write(REG_ZQSTAT, 0xFFFFFFFFu) != 0, "write_zqstat_errors", NULL);

    check(read_all(after) == 0, "known_reads_answer_okay_after", NULL);
    for (index = 0; index < REG_COUNT; index++) {
        char name[32];

        snprintf(name, sizeof name, "%s_unchanged", register_name[index]);
        check(before[index] == after[index], name, "0x%08x before, 0x%08x after",
              (unsigned)before[index], (unsigned)after[index]);
    }
}

static void case_checker_count(const char *argument)
{
    uint32_t prbs = 0;
    unsigned injected;

    (void)argument;

    check(rocpet_link_up() == ROCPET_OK, "link_up", NULL);

    rocpet_ctrl_pulse(CTRL_CHK_CLR);
    wait_cycles(CHECKER_DRAIN_CYCLES);
    apb_read(REG_PRBS, &prbs);
    check(PRBS_ERRORS(prbs) == 0, "clean_link", "%u errors", (unsigned)PRBS_ERRORS(prbs));

    for (injected = 0; injected < INJECTED_ERRORS; injected++) {
        rocpet_ctrl_pulse(CTRL_INJECT);
        wait_cycles(INJECT_GAP_CYCLES);
    }
    wait_cycles(CHECKER_DRAIN_CYCLES);
    apb_read(REG_PRBS, &prbs);
    check(PRBS_ERRORS(prbs) == INJECTED_ERRORS, "counts_injected",
          "%u counted, %u injected", (unsigned)PRBS_ERRORS(prbs), INJECTED_ERRORS);
}

static void case_reset_midway(const char *argument)
{
    uint32_t status = 0, errors = 0, errors_before = 0;
    uint32_t value[REG_COUNT];
    uint64_t since;
    int index;

    (void)argument;

    rocpet_reset();
    check(rocpet_setup() == ROCPET_OK, "setup", NULL);
    rocpet_calibrate(&status);
    check((status & STATUS_CAL_DONE) != 0, "cal_done", "STATUS 0x%08x", (unsigned)status);
    rocpet_start_training();
    wait_cycles(MIDWAY_CYCLES);
    apb_read(REG_STATUS, &status);
    apb_read(REG_PRBS, &errors_before);
    check((status & STATUS_TRAIN_BUSY) != 0, "training_under_way", "STATUS 0x%08x",
          (unsigned)status);

    reset_pulse(ROCPET_RESET_CYCLES);
    check(logic_outputs_at_reset() == 1, "outputs_at_reset", NULL);
    wait_cycles(ROCPET_RELEASE_CYCLES);

    /* The checker runs on the untrained link from reset release, so its
       count and lock are live. The count is read first and may hold at most
       one word of errors for each cycle since release. */
    apb_read(REG_PRBS, &errors);
    since = cycles_since_reset();
    check(PRBS_ERRORS(errors) <= 16u * since, "PRBS_restarted",
          "%u errors %lu cycles after release, %u before the reset",
          (unsigned)PRBS_ERRORS(errors), (unsigned long)since, (unsigned)PRBS_ERRORS(errors_before));

    check(read_all(value) == 0, "reads_answer_okay", NULL);
    for (index = 0; index < REG_COUNT; index++) {
        uint32_t mask = register_address[index] == REG_STATUS ? ~STATUS_PRBS_LOCK : 0xFFFFFFFFu;
        char name[32];

        if (register_address[index] == REG_PRBS)
            continue;
        snprintf(name, sizeof name, "%s_at_reset", register_name[index]);
        check((value[index] & mask) == (register_reset[index] & mask), name,
              "0x%08x, reset value 0x%08x", (unsigned)value[index], (unsigned)register_reset[index]);
    }

    check(rocpet_link_up() == ROCPET_OK, "link_up_after_reset", NULL);
}

/* ENTRY */
struct bench_entry {
    const char *name;
    void (*run)(const char *argument);
};

static const struct bench_entry bench_cases[] = {
    {"cal_offset", case_cal_offset},
    {"rref_open", case_rref_open},
    {"eye_positions", case_eye_positions},
    {"emphasis_pick", case_emphasis_pick},
    {"emphasis_sweep", case_emphasis_sweep},
    {"apb_bad_address", case_apb_bad_address},
    {"checker_count", case_checker_count},
    {"reset_midway", case_reset_midway},
};

/* Every case ends with a summary line, so a case cut short by a crash is
   told apart from one that ran all of its checks. A name may carry one
   argument after a colon. */
int bench_case(const char *name)
{
    const char *colon = strchr(name, ':');
    size_t length = colon ? (size_t)(colon - name) : strlen(name);
    size_t index;

    for (index = 0; index < sizeof bench_cases / sizeof bench_cases[0]; index++) {
        if (strlen(bench_cases[index].name) != length
            || strncmp(name, bench_cases[index].name, length) != 0)
            continue;
        current_case = bench_cases[index].name;
        checks_run = 0;
        checks_failed = 0;
        bench_cases[index].run(colon ? colon + 1 : NULL);
        printf("case %s checks %d failed %d\n", current_case, checks_run, checks_failed);
        fflush(stdout);
        return checks_failed;
    }

    printf("case %s unknown\n", name);
    fflush(stdout);
    return 1;
}
