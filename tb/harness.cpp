#include "Vrocpet_top.h"
#include "Vrocpet_top__Dpi.h"
#include "harness.h"
#include "svdpi.h"
#include "verilated.h"

#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <utility>

namespace {

// CLOCKS
// ck1 rises at 0 ps of each 1 ns, ck2q a quarter of its period after ck2, so 125 ps after ck1,
// and rck2 at the phase that the model gives from the clock path at reset codes.
const int64_t CK1_PERIOD = 1000;
const int64_t CK2_PERIOD = 500;
const int64_t CK2Q_DELAY = 125;
const int64_t TIME_LIMIT = 2000000000;     // 2 ms of simulated time; training takes about 100 us

const uint8_t STATUS = 0x04;
const uint8_t LINKTIME = 0x20;
const uint8_t TRAINSTAT = 0x28;

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vrocpet_top> top;
svScope model_scope;

int64_t now = 0;
int64_t rck2_delay = 0;
uint64_t cycles_after_reset = 0;
FILE *trace = nullptr;

void fail(const char *message)
{
    std::fprintf(stderr, "rocpet_model: %s\n", message);
    std::fflush(stdout);
    std::exit(2);
}

int level_at(int64_t t, int64_t period, int64_t delay)
{
    int64_t phase = ((t - delay) % period + period) % period;
    return phase < period / 2;
}

int64_t next_edge(int64_t t, int64_t period, int64_t delay)
{
    int64_t half = period / 2;
    int64_t phase = ((t - delay) % half + half) % half;
    return t + (half - phase);
}

// One step to the next clock edge of any of the three clocks, every clock that toggles there set before eval.
bool step()
{
    int64_t next = next_edge(now, CK1_PERIOD, 0);
    int64_t edge = next_edge(now, CK2_PERIOD, CK2Q_DELAY);
    if (edge < next) next = edge;
    edge = next_edge(now, CK2_PERIOD, rck2_delay);
    if (edge < next) next = edge;
    now = next;
    if (now > TIME_LIMIT) fail("simulated time passed 2 ms without an end; stopped");

    int ck1 = level_at(now, CK1_PERIOD, 0);
    bool fell = top->ck1 && !ck1;
    if (ck1 && !top->ck1 && top->rst_n) cycles_after_reset++;
    top->ck1 = ck1;
    top->ck2q = level_at(now, CK2_PERIOD, CK2Q_DELAY);
    top->rck2 = level_at(now, CK2_PERIOD, rck2_delay);
    context->time(now);
    top->eval();
    if (context->gotFinish()) fail("the logic called $finish");
    return fell;
}

// Inputs change only just after a falling edge of ck1, half a cycle from the edge that samples them.
void to_ck1_fall()
{
    while (!step()) {
    }
}

void run_cycles(uint32_t count)
{
    for (uint32_t i = 0; i < count; i++) to_ck1_fall();
}

int apb_transfer(uint8_t address, int write, uint32_t data, uint32_t *read)
{
    top->psel = 1;
    top->penable = 0;
    top->pwrite = write;
    top->paddr = address;
    top->pwdata = write ? data : 0;
    top->eval();
    to_ck1_fall();

    top->penable = 1;
    top->eval();
    if (!top->pready) fail("PREADY low in an access phase; the harness does not insert wait states");
    int error = top->pslverr;
    if (read) *read = top->prdata;
    to_ck1_fall();

    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->eval();
    return error;
}

void set_model_scope()
{
    svSetScope(model_scope);
}

// OPTIONS
const char *const CODE_NAMES[5] = {"pe1", "pe2", "pe3", "phsel", "fine"};
const long CODE_LIMITS[5] = {15, 7, 7, 7, 7};

struct Options {
    std::string params;
    std::string case_name;
    std::string trace;
    std::string eye;
    bool calibrate_only = false;
    bool fixed_codes = false;
    long codes[5] = {0, 0, 0, 0, 0};       // pe1, pe2, pe3, phsel, fine
    bool rref_open = false;
    double comp_offset_mv = 0.0;
    bool clock_shift = false;
    double clock_shift_ps = 0.0;
    bool ddj = false;
    double ddj_tap1_ps = 0.0;
    bool seed_given = false;
    long seed = 1;
};

void usage()
{
    std::fprintf(stderr,
                 "usage: rocpet_model --params FILE [--case NAME | --calibrate-only | --codes PE1,PE2,PE3,PHSEL,FINE]\n"
                 "                    [--rref-open] [--comp-offset-mv X] [--clock-shift-ps X] [--ddj-tap1-ps X]\n"
                 "                    [--seed N] [--trace FILE] [--eye FILE]\n");
    std::exit(2);
}

void refuse(const std::string &message)
{
    std::fprintf(stderr, "rocpet_model: %s\n", message.c_str());
    std::exit(2);
}

double number(const char *option, const char *text)
{
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(text, &end);
    if (errno || end == text || *end || !std::isfinite(value)) {
        std::fprintf(stderr, "rocpet_model: %s takes a number, not '%s'\n", option, text);
        std::exit(2);
    }
    return value;
}

long integer(const char *option, const char *text)
{
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(text, &end, 10);
    if (errno || end == text || *end) {
        std::fprintf(stderr, "rocpet_model: %s takes an integer, not '%s'\n", option, text);
        std::exit(2);
    }
    return value;
}

// Five decimal integers separated by commas, each within its code's range.
void parse_codes(const char *text, long codes[5])
{
    std::string list = text;
    size_t start = 0;
    for (int i = 0; i < 5; i++) {
        size_t comma = list.find(',', start);
        if ((i < 4) != (comma != std::string::npos))
            refuse("--codes takes five integers PE1,PE2,PE3,PHSEL,FINE, not '" + list + "'");
        std::string field = list.substr(start, i < 4 ? comma - start : std::string::npos);
        char *end = nullptr;
        errno = 0;
        long value = std::strtol(field.c_str(), &end, 10);
        if (field.empty() || errno || *end || field.find_first_of(" \t+") != std::string::npos)
            refuse(std::string("--codes: ") + CODE_NAMES[i] + " is '" + field + "', not an integer");
        if (value < 0 || value > CODE_LIMITS[i])
            refuse(std::string("--codes: ") + CODE_NAMES[i] + " is " + std::to_string(value) + ", outside 0 to " +
                   std::to_string(CODE_LIMITS[i]));
        codes[i] = value;
        start = comma + 1;
    }
}

Options parse(int argc, char **argv)
{
    Options options;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        bool has_value = i + 1 < argc;
        if (option == "--rref-open") {
            options.rref_open = true;
            continue;
        }
        if (option == "--calibrate-only") {
            options.calibrate_only = true;
            continue;
        }
        if (!has_value) usage();
        const char *value = argv[++i];
        if (option == "--params") options.params = value;
        else if (option == "--case") options.case_name = value;
        else if (option == "--trace") options.trace = value;
        else if (option == "--eye") options.eye = value;
        else if (option == "--comp-offset-mv") options.comp_offset_mv = number(argv[i - 1], value);
        else if (option == "--clock-shift-ps") {
            options.clock_shift = true;
            options.clock_shift_ps = number(argv[i - 1], value);
        } else if (option == "--ddj-tap1-ps") {
            options.ddj = true;
            options.ddj_tap1_ps = number(argv[i - 1], value);
        } else if (option == "--seed") {
            options.seed_given = true;
            options.seed = integer(argv[i - 1], value);
        } else if (option == "--codes") {
            options.fixed_codes = true;
            parse_codes(value, options.codes);
        } else usage();
    }
    if (options.params.empty()) usage();

    // MODES
    if (options.fixed_codes && !options.case_name.empty()) refuse("--codes and --case exclude each other");
    if (options.calibrate_only) {
        if (options.fixed_codes) refuse("--codes and --calibrate-only exclude each other");
        if (!options.case_name.empty()) refuse("--case and --calibrate-only exclude each other");
        // These options act on the data path, whose tables --calibrate-only does not read.
        const std::pair<bool, const char *> data_options[] = {
            {!options.eye.empty(), "--eye"},   {!options.trace.empty(), "--trace"},
            {options.clock_shift, "--clock-shift-ps"}, {options.ddj, "--ddj-tap1-ps"},
            {options.seed_given, "--seed"},
        };
        for (const auto &data_option : data_options)
            if (data_option.first)
                refuse(std::string(data_option.second) + " needs the data path, which --calibrate-only does not run");
    }
    return options;
}

// The codes on the logic's ports and the calibration flags of STATUS.
void print_codes(uint32_t flags, bool data_codes)
{
    const unsigned ports[5] = {top->pe1, top->pe2, top->pe3, top->phsel, top->fine};
    std::printf("zpu = %d\n", (int)top->zpu);
    std::printf("zpd = %d\n", (int)top->zpd);
    if (data_codes)
        for (int i = 0; i < 5; i++) std::printf("%s = %u\n", CODE_NAMES[i], ports[i]);
    std::printf("cal_done = %u\n", flags & 1);
    std::printf("cal_timeout = %u\n", (flags >> 1) & 1);
}

uint32_t read_register(uint8_t address)
{
    uint32_t value = 0;
    if (apb_read(address, &value)) {
        std::fprintf(stderr, "rocpet_model: PSLVERR reading register 0x%02x\n", address);
        std::exit(2);
    }
    return value;
}

}  // namespace

// TRACE
// Called by the model each time the codes that steer the data change; the point is the time spent at the old codes.
void harness_scan_point(int phsel, int fine, int pe1, int pe2, int pe3, long long errors, long long bits,
                        double delay_ps)
{
    if (!trace) return;
    std::fprintf(trace, "%d %d %d %d %d %lld %lld %.3f %.3f\n", phsel, fine, pe1, pe2, pe3, errors, bits, delay_ps,
                 now / 1e6);
}

// SERVICES
extern "C" {

int apb_write(uint8_t address, uint32_t data)
{
    return apb_transfer(address, 1, data, nullptr);
}

int apb_read(uint8_t address, uint32_t *data)
{
    return apb_transfer(address, 0, 0, data);
}

void wait_cycles(uint32_t ck1_cycles)
{
    run_cycles(ck1_cycles);
}

uint64_t cycles_since_reset(void)
{
    return cycles_after_reset;
}

void reset_pulse(uint32_t ck1_cycles)
{
    top->rst_n = 0;
    top->eval();
    run_cycles(ck1_cycles);
    top->rst_n = 1;
    top->eval();
    cycles_after_reset = 0;
}

double model_delay_ps(int phsel, int fine)
{
    set_model_scope();
    return sv_delay_ps(phsel, fine);
}

double model_eye_centre_ps(void)
{
    set_model_scope();
    return sv_eye_centre_ps();
}

double model_fine_step_ps(void)
{
    set_model_scope();
    return sv_fine_step_ps();
}

int model_ideal_zpu(void)
{
    set_model_scope();
    return sv_ideal_zpu();
}

int model_ideal_zpd(int zpu)
{
    set_model_scope();
    return sv_ideal_zpd(zpu);
}

double model_tap_ps(int tap, int code)
{
    set_model_scope();
    return sv_tap_ps(tap, code);
}

void model_set_clock_shift_ps(double shift_ps)
{
    set_model_scope();
    sv_set_clock_shift_ps(shift_ps);
}

void model_set_comp_offset_mv(double offset_mv)
{
    set_model_scope();
    sv_set_comp_offset_mv(offset_mv);
}

void model_set_rref_open(int open)
{
    set_model_scope();
    sv_set_rref_open(open);
}

void model_set_ddj_tap1_ps(int on, double early_ps)
{
    set_model_scope();
    sv_set_ddj_tap1_ps(on, early_ps);
}

int model_write_eye(const char *path)
{
    set_model_scope();
    return sv_write_eye(path);
}

int logic_outputs_at_reset(void)
{
    struct Output {
        const char *name;
        unsigned value;
        unsigned reset;
    };
    const Output outputs[] = {
        {"zpu", top->zpu, 32},         {"zpd", top->zpd, 32},         {"pe1", top->pe1, 0},
        {"pe2", top->pe2, 0},          {"pe3", top->pe3, 0},          {"phsel", top->phsel, 0},
        {"fine", top->fine, 0},        {"zq_en", top->zq_en, 0},      {"zq_sel", top->zq_sel, 0},
        {"zq_swap", top->zq_swap, 0},  {"zq_strobe", top->zq_strobe, 0}, {"link_up", top->link_up, 0},
        {"pready", top->pready, 1},    {"pslverr", top->pslverr, 0},
    };
    int at_reset = 1;
    for (const Output &output : outputs) {
        if (output.value == output.reset) continue;
        std::printf("# %s is %u after reset, not %u\n", output.name, output.value, output.reset);
        at_reset = 0;
    }
    return at_reset;
}

}  // extern "C"

// MAIN
int main(int argc, char **argv)
{
    Options options = parse(argc, argv);

    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vrocpet_top>(context.get(), "TOP");
    model_scope = svGetScopeFromName("TOP.rocpet_top.model");
    if (!model_scope) fail("the model instance TOP.rocpet_top.model is missing");

    // POWER-UP
    // The first eval runs the initial blocks, which construct the model before it reads its parameters.
    top->ck1 = 0;
    top->ck2q = 0;
    top->rck2 = 0;
    top->rst_n = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    top->tx_word = 0;
    top->eval();

    // PARAMETERS AND OPTIONS
    set_model_scope();
    if (sv_load(options.params.c_str(), options.calibrate_only)) {
        std::fprintf(stderr, "rocpet_model: %s\n", sv_failure());
        return 2;
    }
    std::fprintf(stderr, "rocpet_model: parameters of corner %s from %s\n", sv_corner(), options.params.c_str());
    sv_set_rref_open(options.rref_open);
    sv_set_comp_offset_mv(options.comp_offset_mv);

    // Without the clock-path table rck2 keeps the phase of ck1; calibration runs on ck1 alone.
    if (!options.calibrate_only) {
        sv_set_clock_shift_ps(options.clock_shift_ps);
        sv_set_ddj_tap1_ps(options.ddj, options.ddj_tap1_ps);
        sv_set_seed((int)options.seed);
        rck2_delay = (int64_t)std::llround(sv_rck2_phase_ps()) % CK2_PERIOD;
    }

    if (!options.trace.empty()) {
        trace = std::fopen(options.trace.c_str(), "w");
        if (!trace) fail("cannot write the trace file");
        std::fprintf(trace, "# Scan points of the training, written by build/rocpet_model (model, corner %s).\n",
                     sv_corner());
        std::fprintf(trace, "phsel fine pe1 pe2 pe3 errors bits delay_ps end_us\n");
    }

    reset_pulse(4);

    int status;
    if (!options.case_name.empty()) {
        // BENCH CASE
        int failures = bench_case(options.case_name.c_str());
        std::printf("failures = %d\n", failures);
        status = failures < 0 || failures > 255 ? 255 : failures;
    } else if (options.calibrate_only) {
        // CALIBRATION ALONE
        uint32_t flags = 0;
        int result = rocpet_bring_up_calibration(&flags);
        flags = read_register(STATUS);
        print_codes(flags, false);
        if (result != 0) std::printf("# rocpet_bring_up_calibration returned %d\n", result);
        status = (flags & 1) && result == 0 ? 0 : 1;
    } else if (options.fixed_codes) {
        // FIXED CODES
        // The codes are forced even when calibration fails, so the eye file always shows them.
        uint32_t flags = 0;
        const long *codes = options.codes;
        int result = rocpet_bring_up_calibration(&flags);
        int forced = rocpet_force_codes((unsigned)codes[0], (unsigned)codes[1], (unsigned)codes[2],
                                        (unsigned)codes[3], (unsigned)codes[4]);
        const unsigned ports[5] = {top->pe1, top->pe2, top->pe3, top->phsel, top->fine};
        bool codes_held = true;

        for (int i = 0; i < 5; i++)
            if ((long)ports[i] != codes[i]) codes_held = false;
        flags = read_register(STATUS);
        print_codes(flags, true);
        if (result != 0) std::printf("# rocpet_bring_up_calibration returned %d\n", result);
        if (forced != 0) std::printf("# rocpet_force_codes returned %d\n", forced);
        if (!codes_held) std::printf("# the code outputs differ from --codes\n");
        status = (flags & 1) && result == 0 && forced == 0 && codes_held ? 0 : 1;
    } else {
        // LINK-UP
        int result = rocpet_link_up();
        uint32_t flags = read_register(STATUS);
        uint32_t cycles = read_register(LINKTIME);
        uint32_t training = read_register(TRAINSTAT);
        int link_up = (flags >> 4) & 1;

        std::printf("zpu = %d\n", (int)top->zpu);
        std::printf("zpd = %d\n", (int)top->zpd);
        std::printf("pe1 = %d\n", (int)top->pe1);
        std::printf("pe2 = %d\n", (int)top->pe2);
        std::printf("pe3 = %d\n", (int)top->pe3);
        std::printf("phsel = %d\n", (int)top->phsel);
        std::printf("fine = %d\n", (int)top->fine);
        std::printf("slip = %u\n", (training >> 24) & 0xf);
        std::printf("cal_done = %u\n", flags & 1);
        std::printf("cal_timeout = %u\n", (flags >> 1) & 1);
        std::printf("train_done = %u\n", (flags >> 2) & 1);
        std::printf("train_timeout = %u\n", (flags >> 3) & 1);
        std::printf("link_up = %d\n", link_up);
        std::printf("rd_rotation = %d\n", sv_rotation());
        if (link_up) std::printf("linkup_us = %.3f\n", cycles / 1000.0);
        else std::printf("# no link: linkup_us not given\n");
        if (result != 0) std::printf("# rocpet_link_up returned %d\n", result);
        status = link_up && result == 0 && !options.rref_open ? 0 : 1;
    }

    set_model_scope();
    sv_close_point();
    if (!options.eye.empty() && model_write_eye(options.eye.c_str()))
        fail("cannot write the eye file");
    if (trace) std::fclose(trace);
    std::printf("simulated_us = %.3f\n", now / 1e6);
    std::fflush(stdout);
    top->final();
    return status;
}
