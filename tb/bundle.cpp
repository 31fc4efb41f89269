#include "Vrocpet_bundle.h"
#include "Vrocpet_bundle__Dpi.h"
#include "harness.h"
#include "svdpi.h"
#include "verilated.h"

extern "C" {
#include "rocpet_regs.h"
#include "rocpet_train.h"
}

#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

namespace {

const int LANES = 16;
const double UI_PS = 62.5;

// CLOCKS
// As in the lane's harness: ck1 at 0 ps of each 1 ns, ck2q 125 ps after it, rck2 at the clock path's phase.
const int64_t CK1_PERIOD = 1000;
const int64_t CK2_PERIOD = 500;
const int64_t CK2Q_DELAY = 125;
const int64_t TIME_LIMIT = 2000000000;

// Each lane leaves reset this many ck1 cycles after the one before, so its PRBS7 starts 80 bits further on.
const uint32_t RELEASE_STAGGER = 5;

// SEARCH POINTS
// A code change makes the decided stream skip or repeat bits, so the checker relocks before the count.
const uint32_t SETTLE_CYCLES = 32;
const uint32_t COUNT_CYCLES = 256;
const uint32_t SNAPSHOT_CYCLES = 16;   // the error count reaches ck1 a few cycles late

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vrocpet_bundle> top;
svScope scopes[LANES];

int64_t now = 0;
int64_t rck2_delay = 0;
int selected = 0;
uint64_t cycles_after_reset = 0;

void fail(const std::string &message)
{
    std::fprintf(stderr, "rocpet_bundle: %s\n", message.c_str());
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
    if (ck1 && !top->ck1) cycles_after_reset++;
    top->ck1 = ck1;
    top->ck2q = level_at(now, CK2_PERIOD, CK2Q_DELAY);
    top->rck2 = level_at(now, CK2_PERIOD, rck2_delay);
    context->time(now);
    top->eval();
    if (context->gotFinish()) fail("the logic called $finish");
    return fell;
}

void to_ck1_fall()
{
    while (!step()) {
    }
}

void run_cycles(uint32_t count)
{
    for (uint32_t i = 0; i < count; i++) to_ck1_fall();
}

// APB TO THE SELECTED LANE
int apb_transfer(uint8_t address, int write, uint32_t data, uint32_t *read)
{
    top->psel = 1u << selected;
    top->penable = 0;
    top->pwrite = write;
    top->paddr = address;
    top->pwdata = write ? data : 0;
    top->eval();
    to_ck1_fall();

    top->penable = 1;
    top->eval();
    if (!((top->pready >> selected) & 1u)) fail("PREADY low in an access phase");
    int error = (top->pslverr >> selected) & 1u;
    if (read) *read = top->prdata[selected];
    to_ck1_fall();

    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->eval();
    return error;
}

// OPTIONS
struct Options {
    std::string params;
    std::string eye_dir;
    long seed = 1;
    double spread_ui = 1.0;
    long check_words = 4096;
};

void usage()
{
    std::fprintf(stderr, "usage: rocpet_bundle --params FILE [--seed N] [--spread-ui X] [--check-words N] "
                         "[--eye-dir DIR]\n");
    std::exit(2);
}

double number(const char *option, const char *text)
{
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(text, &end);
    if (errno || end == text || *end || !std::isfinite(value))
        fail(std::string(option) + " takes a number, not '" + text + "'");
    return value;
}

long integer(const char *option, const char *text)
{
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(text, &end, 10);
    if (errno || end == text || *end) fail(std::string(option) + " takes an integer, not '" + text + "'");
    return value;
}

Options parse(int argc, char **argv)
{
    Options options;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (i + 1 >= argc) usage();
        const char *value = argv[++i];
        if (option == "--params") options.params = value;
        else if (option == "--eye-dir") options.eye_dir = value;
        else if (option == "--seed") options.seed = integer(argv[i - 1], value);
        else if (option == "--spread-ui") options.spread_ui = number(argv[i - 1], value);
        else if (option == "--check-words") options.check_words = integer(argv[i - 1], value);
        else usage();
    }
    if (options.params.empty()) usage();
    if (options.spread_ui < 0.0 || options.spread_ui > 4.0) fail("--spread-ui must lie between 0 and 4");
    if (options.check_words < 256 || options.check_words > 60000) fail("--check-words must lie between 256 and 60000");
    return options;
}

// SKEW DRAW
// A fixed 64-bit generator, so a seed gives the same skews with every compiler and library.
uint64_t mix(uint64_t state)
{
    state += 0x9E3779B97F4A7C15ull;
    state = (state ^ (state >> 30)) * 0xBF58476D1CE4E5B9ull;
    state = (state ^ (state >> 27)) * 0x94D049BB133111EBull;
    return state ^ (state >> 31);
}

double skew_ps(long seed, int lane, double spread_ui)
{
    uint64_t draw = mix(mix((uint64_t)seed) + (uint64_t)lane);
    double uniform = (double)(draw >> 11) / 9007199254740992.0;
    return (2.0 * uniform - 1.0) * spread_ui * UI_PS;
}

}  // namespace

// SERVICES
// The C training code reaches the lane chosen by select_lane; reset acts on that lane alone.
void harness_scan_point(int, int, int, int, int, long long, long long, double)
{
}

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
    top->rst_n &= ~(1u << selected);
    top->eval();
    run_cycles(ck1_cycles);
    top->rst_n |= 1u << selected;
    top->eval();
}

}  // extern "C"

namespace {

struct Lane {
    double skew_ps = 0.0;
    long scan[8] = {0, 0, 0, 0, 0, 0, 0, 0};
    long wide[8] = {0, 0, 0, 0, 0, 0, 0, 0};      // at full emphasis
    bool scanned = false;
    bool widened = false;
    bool fine_found = false;
    unsigned fine = 0;
    unsigned slip = 0;
    bool slip_trained = false;
    int rotation = 0;
    bool calibrated = false;
    bool link_up = false;
    bool locked = false;
    unsigned errors = 0;
    long bits = 0;
};

Lane lanes[LANES];

void select_lane(int lane)
{
    selected = lane;
    svSetScope(scopes[lane]);
}

std::string register_name(int lane, uint8_t address)
{
    char name[48];
    std::snprintf(name, sizeof name, "register 0x%02x of lane %d", address, lane);
    return name;
}

uint32_t read_lane(int lane, uint8_t address)
{
    uint32_t value = 0;
    select_lane(lane);
    if (rocpet_read(address, &value)) fail("PSLVERR reading " + register_name(lane, address));
    return value;
}

void write_lane(int lane, uint8_t address, uint32_t value)
{
    select_lane(lane);
    if (rocpet_write(address, value)) fail("PSLVERR writing " + register_name(lane, address));
}

void pulse_lane(int lane, uint32_t bits)
{
    select_lane(lane);
    if (rocpet_ctrl_pulse(bits)) fail("PSLVERR on CTRL of lane " + std::to_string(lane));
}

uint32_t phase_word(unsigned phsel, unsigned fine)
{
    return PLACE(phsel, 0, 3) | PLACE(fine, 8, 3);
}

// FINE SCAN
// Every chosen lane steps its fine code from 0 to 7 at the bundle's phase and counts PRBS7 errors.
void scan_fine(const bool chosen[LANES], unsigned phase, bool widened)
{
    for (unsigned code = 0; code < 8; code++) {
        for (int lane = 1; lane < LANES; lane++)
            if (chosen[lane]) write_lane(lane, REG_PHASE, phase_word(phase, code));
        run_cycles(SETTLE_CYCLES);
        for (int lane = 1; lane < LANES; lane++)
            if (chosen[lane]) pulse_lane(lane, CTRL_CHK_CLR);
        run_cycles(COUNT_CYCLES + SNAPSHOT_CYCLES);
        for (int lane = 1; lane < LANES; lane++) {
            if (!chosen[lane]) continue;
            long errors = PRBS_ERRORS(read_lane(lane, REG_PRBS));
            if (widened) lanes[lane].wide[code] = errors;
            else lanes[lane].scan[code] = errors;
        }
    }
    for (int lane = 1; lane < LANES; lane++) {
        if (!chosen[lane]) continue;
        if (widened) lanes[lane].widened = true;
        else lanes[lane].scanned = true;
    }
}

// WIDENED BAND
// The crossing at the trained codes lies between the widened run's first erroring point and the clean
// point before it, and both are avoided. A run that starts at code 0 has no clean point before it, so
// the crossing may lie anywhere up to its end, and the whole run is avoided.
void widened_band(const long wide[8], long avoid[8])
{
    int first = -1;
    for (int code = 0; code < 8 && first < 0; code++)
        if (wide[code] != 0) first = code;
    if (first < 0) return;
    if (first > 0) {
        avoid[first - 1] = 1;
        avoid[first] = 1;
        return;
    }
    for (int code = 0; code < 8 && wide[code] != 0; code++) avoid[code] = 1;
}

// FINE CHOICE
// The clean code farthest from every erroring code of the scan; ties go to the middle of the range.
// A scan without errors leaves the whole range in the eye, and its middle code is taken.
bool choose_fine(const long scan[8], unsigned *fine)
{
    int best = -1;
    int best_distance = -1;
    double best_middle = 0.0;
    for (int code = 0; code < 8; code++) {
        if (scan[code] != 0) continue;
        int distance = 8;
        for (int other = 0; other < 8; other++)
            if (scan[other] != 0 && std::abs(other - code) < distance) distance = std::abs(other - code);
        double middle = std::fabs(code - 3.5);
        if (distance > best_distance || (distance == best_distance && middle < best_middle)) {
            best = code;
            best_distance = distance;
            best_middle = middle;
        }
    }
    if (best < 0) return false;
    *fine = (unsigned)best;
    return true;
}

std::string counts(const long scan[8])
{
    std::string text;
    for (int code = 0; code < 8; code++) text += (code ? "," : "") + std::to_string(scan[code]);
    return text;
}

}  // namespace

// MAIN
int main(int argc, char **argv)
{
    Options options = parse(argc, argv);

    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vrocpet_bundle>(context.get(), "TOP");

    top->ck1 = 0;
    top->ck2q = 0;
    top->rck2 = 0;
    top->rst_n = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    top->eval();

    // PARAMETERS AND SKEWS
    // The data line of each lane arrives skew_ps late against the shared clock line, which the model
    // takes as a sampling instant skew_ps early. Each lane draws its own receive divider state.
    for (int lane = 0; lane < LANES; lane++) {
        std::string name = "TOP.rocpet_bundle.lanes[" + std::to_string(lane) + "].model";
        scopes[lane] = svGetScopeFromName(name.c_str());
        if (!scopes[lane]) fail("the model instance " + name + " is missing");
        svSetScope(scopes[lane]);
        if (sv_load(options.params.c_str(), 0)) fail(sv_failure());
        lanes[lane].skew_ps = skew_ps(options.seed, lane, options.spread_ui);
        sv_set_rref_open(0);
        sv_set_comp_offset_mv(0.0);
        sv_set_ddj_tap1_ps(0, 0.0);
        sv_set_clock_shift_ps(-lanes[lane].skew_ps);
        sv_set_seed((int)(options.seed * LANES + lane + 1));
        lanes[lane].rotation = sv_rotation();
    }
    svSetScope(scopes[0]);
    std::fprintf(stderr, "rocpet_bundle: parameters of corner %s from %s\n", sv_corner(), options.params.c_str());
    rck2_delay = (int64_t)std::llround(sv_rck2_phase_ps()) % CK2_PERIOD;

    // RESET
    // The lanes leave reset one after another, so each sends PRBS7 from its own offset.
    top->rst_n = 0;
    top->eval();
    run_cycles(ROCPET_RESET_CYCLES);
    uint64_t released = cycles_after_reset;
    for (int lane = 0; lane < LANES; lane++) {
        top->rst_n |= 1u << lane;
        top->eval();
        run_cycles(RELEASE_STAGGER);
    }
    run_cycles(ROCPET_RELEASE_CYCLES);

    // SET-UP AND CALIBRATION
    // Every lane calibrates its own driver at once.
    for (int lane = 0; lane < LANES; lane++) {
        select_lane(lane);
        if (rocpet_setup() != ROCPET_OK) fail("set-up of lane " + std::to_string(lane) + " failed");
    }
    for (int lane = 0; lane < LANES; lane++) pulse_lane(lane, CTRL_CAL_START);
    uint32_t poll_limit = (RESET_TIMEOUT & 0xFFFFu) + 64u;
    for (uint32_t poll = 0;; poll++) {
        bool pending = false;
        for (int lane = 0; lane < LANES; lane++) {
            uint32_t status = read_lane(lane, REG_STATUS);
            lanes[lane].calibrated = status & STATUS_CAL_DONE;
            if (!(status & (STATUS_CAL_DONE | STATUS_CAL_TIMEOUT))) pending = true;
        }
        if (!pending) break;
        if (poll > poll_limit) fail("calibration of the bundle did not end");
        run_cycles(ROCPET_POLL_CYCLES);
    }

    // SHARED PHASE
    // Lane 0 runs the whole training; its phsel sets the bundle's clock phase and its fine its own stage.
    struct rocpet_codes reference;
    uint32_t status = 0;
    select_lane(0);
    int trained = rocpet_start_training();
    if (trained == ROCPET_OK) trained = rocpet_wait_link(&status);
    select_lane(0);
    if (rocpet_read_codes(&reference)) fail("PSLVERR reading the codes of lane 0");
    lanes[0].link_up = trained == ROCPET_OK && (reference.status & STATUS_LINK_UP);
    lanes[0].fine = reference.fine;
    lanes[0].fine_found = lanes[0].link_up;
    lanes[0].slip = reference.slip;
    lanes[0].slip_trained = lanes[0].link_up;
    unsigned phase = reference.phsel;
    uint32_t emphasis = PLACE(reference.pe1, 0, 4) | PLACE(reference.pe2, 8, 3) | PLACE(reference.pe3, 16, 3);

    // FINE SEARCH
    // The other lanes hold lane 0's emphasis codes and the bundle's phase through the override
    // registers and count PRBS7 errors at each fine code of their own stage, all lanes at once.
    if (lanes[0].link_up) {
        bool all[LANES];
        bool clean[LANES];
        for (int lane = 0; lane < LANES; lane++) all[lane] = lane != 0;
        for (int lane = 1; lane < LANES; lane++) {
            write_lane(lane, REG_PE, emphasis);
            write_lane(lane, REG_PHASE, phase_word(phase, 0));
            write_lane(lane, REG_CTRL, CTRL_TX_PRBS | CTRL_PE_OVR | CTRL_PHASE_OVR);
        }
        scan_fine(all, phase, false);

        // A band narrower than a fine step can fall between two points, so a scan without errors is
        // repeated with tap 1 at full code, which delays the tap-1 edges by about two fine steps and
        // widens the band. The crossing at the trained codes lies at the band's early end.
        bool any_clean = false;
        for (int lane = 0; lane < LANES; lane++) {
            clean[lane] = false;
            if (lane == 0) continue;
            clean[lane] = true;
            for (int code = 0; code < 8; code++)
                if (lanes[lane].scan[code] != 0) clean[lane] = false;
            any_clean = any_clean || clean[lane];
        }
        if (any_clean) {
            for (int lane = 1; lane < LANES; lane++)
                if (clean[lane])
                    write_lane(lane, REG_PE, PLACE(15u, 0, 4) | PLACE(reference.pe2, 8, 3) | PLACE(reference.pe3, 16, 3));
            scan_fine(clean, phase, true);
            for (int lane = 1; lane < LANES; lane++)
                if (clean[lane]) write_lane(lane, REG_PE, emphasis);
        }

        for (int lane = 1; lane < LANES; lane++) {
            long avoid[8];
            for (int code = 0; code < 8; code++) avoid[code] = lanes[lane].scan[code];
            if (lanes[lane].widened) widened_band(lanes[lane].wide, avoid);
            lanes[lane].fine_found = choose_fine(avoid, &lanes[lane].fine);
            write_lane(lane, REG_PHASE, phase_word(phase, lanes[lane].fine));
        }
        run_cycles(SETTLE_CYCLES);
    }
    double bundle_us = (cycles_after_reset - released) / 1000.0;

    // PRBS7 CHECK
    for (int lane = 0; lane < LANES; lane++) pulse_lane(lane, CTRL_CHK_CLR);
    run_cycles((uint32_t)options.check_words + SNAPSHOT_CYCLES);
    for (int lane = 0; lane < LANES; lane++) {
        lanes[lane].errors = PRBS_ERRORS(read_lane(lane, REG_PRBS));
        lanes[lane].locked = read_lane(lane, REG_STATUS) & STATUS_PRBS_LOCK;
        lanes[lane].bits = options.check_words * 16;
    }

    // EYES
    if (!options.eye_dir.empty())
        for (int lane = 0; lane < LANES; lane++) {
            svSetScope(scopes[lane]);
            std::string path = options.eye_dir + "/eye_lane" + std::to_string(lane) + ".txt";
            if (sv_write_eye(path.c_str())) fail("cannot write " + path);
        }

    // REPORT
    int linked = 0;
    int aligned = 0;
    long bundle_errors = 0;
    long bundle_bits = 0;
    std::printf("# Bundle on the model, corner %s, skew seed %ld, spread +-%.3f UI.\n", sv_corner(), options.seed,
                options.spread_ui);
    std::printf("lane skew_ps fine slip rotation scan_errors widened_errors errors bits lock linked\n");
    for (int lane = 0; lane < LANES; lane++) {
        Lane &row = lanes[lane];
        bool good = row.calibrated && row.fine_found && row.locked && row.errors == 0 &&
                    (lane != 0 || row.link_up);
        std::string scan = row.scanned ? counts(row.scan) : "-";
        std::string wide = row.widened ? counts(row.wide) : "-";
        std::printf("%d %.3f %u %s %d %s %s %u %ld %d %d\n", lane, row.skew_ps, row.fine,
                    row.slip_trained ? std::to_string(row.slip).c_str() : "-", row.rotation, scan.c_str(),
                    wide.c_str(), row.errors, row.bits, row.locked ? 1 : 0, good ? 1 : 0);
        linked += good;
        aligned += (top->link_up >> lane) & 1u;
        bundle_errors += row.errors;
        bundle_bits += row.bits;
    }
    std::printf("bundle_phsel = %u\n", phase);
    std::printf("pe1 = %u\n", reference.pe1);
    std::printf("pe2 = %u\n", reference.pe2);
    std::printf("pe3 = %u\n", reference.pe3);
    std::printf("zpu = %u\n", reference.zpu);
    std::printf("zpd = %u\n", reference.zpd);
    if (lanes[0].link_up) std::printf("lane0_linkup_us = %.3f\n", reference.linktime_cycles / 1000.0);
    std::printf("lanes_linked = %d\n", linked);
    std::printf("lanes_word_aligned = %d\n", aligned);
    std::printf("bundle_errors = %ld\n", bundle_errors);
    std::printf("bundle_bits = %ld\n", bundle_bits);
    if (linked == LANES) std::printf("bundle_linkup_us = %.3f\n", bundle_us);
    else std::printf("# bundle not linked: bundle_linkup_us not given\n");
    std::printf("simulated_us = %.3f\n", now / 1e6);
    std::fflush(stdout);
    top->final();
    return linked == LANES && bundle_errors == 0 ? 0 : 1;
}
