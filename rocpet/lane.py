import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from rocpet import eyeplot, lanecalc, measure, spice

UI = 62.5e-12
HALF_WORD = 8
WORD_PERIOD = HALF_WORD * UI          # ck2q period
PHASE_STEP = UI / 4                   # spacing of the eight bench phases
EDGE = 10e-12                         # bench source edges before the kit buffers
RAMP = 100e-12                        # supply ramp at power-up
PHASES_ON = 300e-12                   # bench phases start
START = 1.2e-9                        # dividers and ck2q settle before the first launch
LATENCY_BOUND = 1.6e-9                # words read before this much after the first launch are start-up
AGGRESSOR_OFFSETS = (42, 85)          # PRBS7 offsets of the two aggressors
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/tx_pe.sp", "spice/tx_ser.sp", "spice/tx_lane.sp", "spice/rx_lane.sp",
          "spice/rocpet_lane.sp", "bench/channel.sp"]
LEAVES = ["tx_clkin", "div2", "ck_retime", "ser2_5latch", "pe_detect", "pe_delay", "pe_capbank",
          "ser2_pe", "tx_predrv", "tx_driver", "clk_phmux", "clk_finedly", "rx_term", "rx_clkbuf",
          "slicer", "srlatch", "des_1to2", "des_2to4"]
BEHAVIOURAL_LEVELS = {"tx_ser", "tx_pe", "rx_lane"}


@dataclass
class Codes:
    zpu: int = 32
    zpd: int = 32
    pe1: int = 0
    pe2: int = 0
    pe3: int = 0
    phsel: int = 0
    fine: int = 0


# DECK

def msb_first(value, width):
    if not 0 <= value < (1 << width):
        raise lanecalc.LaneError(f"code {value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def tie(bit, supply):
    return supply if bit else "0"


def code_nets(codes, data_supply, clock_supply):
    nets = [tie(b, data_supply) for b in msb_first(codes.pe1, 4)]
    nets += [tie(b, data_supply) for b in msb_first(codes.pe2, 3)]
    nets += [tie(b, data_supply) for b in msb_first(codes.pe3, 3)]
    nets += [tie(b, data_supply) for b in msb_first(codes.zpu, 6)]
    nets += [tie(b, data_supply) for b in msb_first(codes.zpd, 6)]
    nets += [tie(b, clock_supply) for b in msb_first(codes.phsel, 3)]
    nets += [tie(b, clock_supply) for b in msb_first(codes.fine, 3)]
    return nets


def pwl(changes, vdd, initial):
    """A PWL source text from (time, bit) changes with bench edges."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, bit in changes:
        if bit == level:
            continue
        points.append((time, level * vdd))
        points.append((time + EDGE, bit * vdd))
        level = bit
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points) + ")"


def launch_data(words, change_times, vdd):
    """hw from kit buffers: word j appears at change_times[j], word 0 is there from the start."""
    lines = []
    for bit in range(HALF_WORD):
        values = [word[bit] for word in words]
        changes = [(change_times[j], values[j]) for j in range(1, len(words))]
        lines.append(f"Vd{bit} ds{bit} 0 {pwl(changes, vdd, values[0])}")
        lines.append(f"Xdb{bit} 0 vdd_bench ds{bit} hw{bit} BUFx2_ASAP7_75t_R")
    return lines


def bench_delays(vdd):
    """Delays of the bench's own kit cells at the corner.

    clock_to_q is the kit flop that stands for the RTL launch flop, and
    buffer_delay the data buffer, so the lane drives hw from kit buffers at the
    ck2q edges of its short run plus the flop's clock-to-output. Eight extracted
    kit flops would cost three times the rest of the bench. phase_skew is how
    much later the phase buffer passes a falling edge than a rising one; the
    phase sources are made that much shorter so the phases reach tx_clkin at 50 %.
    """
    deck = spice.deck_head("bench cells", [ROOT / "spice/tx_clkin.sp"]) + f"""
Vbench vdd_bench 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vck cks 0 pulse(0 {{vdd}} 200p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p 240p 500p)
Xcb 0 vdd_bench cks ck BUFx4_ASAP7_75t_R
Vd ds 0 pwl(0 0 450p 0 {450 + EDGE * 1e12:.1f}p {vdd})
Xdb 0 vdd_bench ds d BUFx2_ASAP7_75t_R
Xflop 0 vdd_bench ck d qn DFFHQNx1_ASAP7_75t_R
Cq qn 0 {{0.5f*cscale}}
Xpb 0 vdd_bench ds p BUFx2_ASAP7_75t_R
Cp p 0 {{0.5f*cscale}}
Vph phs 0 pulse(0 {{vdd}} 100p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {(UI - EDGE) * 1e12:.3f}p {2 * UI * 1e12:.3f}p)
Xphb 0 vdd_bench phs ph BUFx4_ASAP7_75t_R
Xclkin ph spine vdd 0 tx_clkin
.meas tran clock_to_q trig v(ck) val='vdd/2' rise=2 targ v(qn) val='vdd/2' fall=1
.meas tran buffer_delay trig at=450p targ v(p) val='vdd/2' rise=1
.meas tran phase_rise trig v(phs) val='vdd/2' rise=4 targ v(ph) val='vdd/2' rise=4
.meas tran phase_fall trig v(phs) val='vdd/2' fall=4 targ v(ph) val='vdd/2' fall=4
.control
tran 0.5p 1000p
.endc
.end
"""
    result = spice.run("bench_cells", deck, raw=False)
    return {"clock_to_q": result.measure("clock_to_q"), "buffer_delay": result.measure("buffer_delay"),
            "phase_skew": result.measure("phase_fall") - result.measure("phase_rise")}


def aggressor(name, bits, first_edge, vdd, codes):
    """An aggressor: tx_driver at the lane's codes, its gates driven by kit inverters, on vdd_agg.

    Kit inverters stand in for tx_predrv here because two more pre-drivers cost a
    third of the lane's run time, and an aggressor needs only the driver's edges.
    """
    changes = [(first_edge + n * UI, bit) for n, bit in enumerate(bits)]
    pull_up = ["gpb"] + [f"gp{b}" for b in reversed(range(6))]
    pull_down = ["gnb"] + [f"gn{b}" for b in reversed(range(6))]
    up_on = [1] + msb_first(codes.zpu, 6)
    down_on = [1] + msb_first(codes.zpd, 6)
    gates = []
    for gate, on in zip(pull_up, up_on):
        gates.append(f"{name}_up" if on else "vdd_agg")
    for gate, on in zip(pull_down, down_on):
        gates.append(f"{name}_down" if on else "0")
    return [
        f"V{name} {name}_s 0 {pwl(changes, vdd, bits[0])}",
        f"X{name}u 0 vdd_agg {name}_s {name}_up INVx8_ASAP7_75t_R",
        f"X{name}d 0 vdd_agg {name}_s {name}_down INVx8_ASAP7_75t_R",
        f"X{name}x {' '.join(gates)} {name}_near vdd_agg 0 tx_driver",
        f"C{name}n {name}_near 0 {{150f*cscale}}",
        f"X{name}t {name}_far {name}_vref vdd_agg 0 rx_term",
        f"C{name}f {name}_far 0 {{150f*cscale}}",
    ]


SAVED = ["v(tx_pad_d)", "v(rx_pad_d)", "v(vref)", "v(rck)", "v(rckb)", "v(dec_e)", "v(dec_o)",
         "v(rck2)", "v(ck2q)", "v(rx_pad_ck)", "v(agga_near)", "v(aggb_near)"]
SAVED += [f"v(rd{i})" for i in range(8)]
SAVED += ["i(vtx)", "i(vclk)", "i(vrx)", "i(vagg)"]


def lane_deck(name, codes, words, change_times, aggressor_bits, aggressor_edges, stop, vdd, netlist, behavioural,
              phase_skew):
    levels = [ROOT / p for p in LEVELS if Path(p).stem not in behavioural]
    lines = [spice.deck_head(f"ROCPET lane, {name}", levels, netlist).rstrip("\n")]

    # The lane powers up from zero, because a large deck of latches and dynamic
    # nodes has no operating point that ngspice can find reliably.
    lines.append("* SUPPLIES")
    for domain in ["tx", "clk", "rx", "agg", "bench"]:
        lines.append(f"V{domain} vdd_{domain} 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})")

    lines.append("* BENCH PHASES")
    for k in range(8):
        delay = PHASES_ON + k * PHASE_STEP
        lines.append(f"Vph{k} phs{k} 0 pulse(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.1f}p "
                     f"{EDGE * 1e12:.1f}p {(UI - EDGE - phase_skew) * 1e12:.3f}p {2 * UI * 1e12:.3f}p)")
        lines.append(f"Xphb{k} 0 vdd_bench phs{k} ph{k} BUFx4_ASAP7_75t_R")

    lines.append("* HALF-WORD")
    lines += launch_data(words, change_times, vdd)

    lines.append("* LANE")
    phases = " ".join(f"ph{k}" for k in reversed(range(8)))
    half_word = " ".join(f"hw{k}" for k in reversed(range(8)))
    rd = " ".join(f"rd{k}" for k in reversed(range(8)))
    lines.append(f"Xlane {phases} {half_word} {' '.join(code_nets(codes, 'vdd_tx', 'vdd_clk'))} "
                 f"tx_pad_d tx_pad_ck rx_pad_d rx_pad_ck ck2q ck1 vref rck rckb dec_e dec_o rck2 {rd} "
                 f"vdd_tx vdd_clk vdd_rx 0 rocpet_lane")

    lines.append("* CHANNEL AND AGGRESSORS")
    lines.append("Xch agga_near tx_pad_d aggb_near tx_pad_ck agga_far rx_pad_d aggb_far rx_pad_ck 0 channel")
    for label, bits, first in zip(["agga", "aggb"], aggressor_bits, aggressor_edges):
        lines += aggressor(label, bits, first, vdd, codes)

    # The replica reference and the clock buffer's self-biased inputs settle over
    # nanoseconds from zero, so they start at their own level.
    lines.append(".ic v(vref)={vdd/2}")
    for node in ["x1", "a1", "x2", "a"]:
        lines.append(f".ic v(xlane.xrx.xclkbuf.{node})={{vdd/2}}")
    lines.append(".control")
    lines.append(f"tran 0.5p {stop * 1e12:.1f}p 0 1p uic")
    lines.append(f"write {name}.raw " + " ".join(SAVED))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# WAVEFORMS

def vector(waves, name):
    for key in (name, name.replace("v(", "").rstrip(")")):
        if key in waves:
            return waves[key]
    raise lanecalc.LaneError(f"the run saved no {name}")


def rising(t, v, vdd, after=0.0):
    edges = measure.crossings(t, v, vdd / 2, +1)
    return edges[edges > after]


def read_clocked(t, waves, names, clock_edges, vdd, period):
    """Values of NAMES at the quiet phase after each clock edge, one row per edge."""
    switching = np.concatenate([measure.crossings(t, vector(waves, n), vdd / 2, 0) for n in names])
    if switching.size == 0:
        raise lanecalc.LaneError(f"{', '.join(names)} never switched")
    offset, _ = lanecalc.quiet_phase(switching, clock_edges[0], period)
    times = clock_edges + offset
    times = times[times < t[-1]]
    rows = np.column_stack([measure.sample(t, vector(waves, n), times, vdd / 2) for n in names])
    return times, rows


def serial_decisions(t, waves, vdd):
    """Latch decisions in arrival order, with the sampling edge of each."""
    # Edges before START include the clock buffer's start-up, which lies off the clock grid and
    # would set the quiet phase of the decisions against a wrong reference edge.
    even_edges = rising(t, vector(waves, "v(rck)"), vdd, after=START)
    odd_edges = rising(t, vector(waves, "v(rckb)"), vdd, after=START)
    _, even = read_clocked(t, waves, ["v(dec_e)"], even_edges, vdd, 2 * UI)
    _, odd = read_clocked(t, waves, ["v(dec_o)"], odd_edges, vdd, 2 * UI)
    edges = np.concatenate([even_edges[:len(even)], odd_edges[:len(odd)]])
    latch = np.array([0] * len(even) + [1] * len(odd))
    bits = np.concatenate([even[:, 0], odd[:, 0]]).astype(int)
    order = np.argsort(edges)
    return edges[order], bits[order], latch[order]


def pad_grid(t, difference, start):
    """Start of the UI grid at a pad: half a UI before the centre of its crossings."""
    crossings = measure.crossings(t, difference, 0.0, 0)
    crossings = crossings[crossings > start]
    if crossings.size < 8:
        raise lanecalc.LaneError("too few crossings at the pad")
    centre, _ = lanecalc.quiet_phase(crossings, 0.0, UI)
    return centre - UI / 2, crossings


# BLOCK RUNS AT THE CORNER

def impedance_codes():
    from rocpet.benches import driver
    chosen = driver.calibrated_codes(driver.impedance_table())
    print(f"zpu_ohm = {chosen['zpu_ohm']:.3f}")
    print(f"zpd_ohm = {chosen['zpd_ohm']:.3f}")
    return chosen["zpu_code"], chosen["zpd_code"]


def clock_delays():
    """Delay added by each phase select and by each fine code, over select 0 and code 0."""
    from rocpet.benches import clkpath
    table = clkpath.delay_table()
    selects = np.array(table["select_ps"]) * 1e-12
    fines = np.array(table["fine_ps"]) * 1e-12
    return np.mod(selects - selects[0], 2 * UI), fines - fines[0]


def emphasis_shifts():
    from rocpet.benches import serpe
    return serpe.lane_shifts()


# LANE

def prbs_words(count, offset=0):
    bits = measure.prbs7(count * HALF_WORD + offset)[offset:]
    return [bits[j * HALF_WORD:(j + 1) * HALF_WORD] for j in range(count)], bits


def run_lane(name, codes, words, change_times, stop, vdd, netlist, aggressor_edges, behavioural, phase_skew):
    count = len(words) * HALF_WORD + 64
    aggressor_bits = [measure.prbs7(count + offset)[offset:] for offset in AGGRESSOR_OFFSETS]
    deck = lane_deck(name, codes, words, change_times, aggressor_bits, aggressor_edges,
                     stop, vdd, netlist, behavioural, phase_skew)
    result = spice.run(name, deck)
    waves = spice.read_raw(result.raw)
    return waves


def pre_run(codes, vdd, netlist, word_count, behavioural, phase_skew):
    words, _ = prbs_words(word_count)
    stop = START + word_count * WORD_PERIOD + 1.5e-9
    times = [START + j * WORD_PERIOD for j in range(word_count)]
    waves = run_lane("lane_short", codes, words, times, stop, vdd, netlist, [START, START], behavioural, phase_skew)
    t = waves["time"]
    launches = rising(t, vector(waves, "v(ck2q)"), vdd, after=START)
    if launches.size < 4:
        raise lanecalc.LaneError("ck2q did not start in the short run")
    return t, waves, launches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rocpet.lane")
    parser.add_argument("--words", type=int, default=36, help="half-words launched in the full run")
    parser.add_argument("--behavioural", default="", help="blocks swapped for bench models, comma separated")
    parser.add_argument("--codes", default="", help="fixed codes name=value, comma separated, instead of block runs")
    args = parser.parse_args(argv)

    corner = spice.corner()
    vdd = corner.vdd
    behavioural = {b.strip() for b in args.behavioural.split(",") if b.strip()}
    netlist = behavioural_netlist(behavioural) if behavioural else None

    # CODES
    codes = Codes()
    fixed = dict(item.split("=") for item in args.codes.split(",") if item)
    if fixed:
        codes = replace(codes, **{k: int(v) for k, v in fixed.items()})
    else:
        codes.zpu, codes.zpd = impedance_codes()

    # BENCH CELLS
    bench = bench_delays(vdd)
    print(f"launch_clock_to_q_ps = {bench['clock_to_q'] * 1e12:.2f}")
    print(f"phase_buffer_skew_ps = {bench['phase_skew'] * 1e12:.2f}")

    # SHORT RUN
    t, waves, launches = pre_run(codes, vdd, netlist, 10, behavioural, bench["phase_skew"])
    tx_grid, _ = pad_grid(t, vector(waves, "v(tx_pad_d)") - vdd / 2, START)
    aggressor_edges = []
    for name in ["v(agga_near)", "v(aggb_near)"]:
        grid, _ = pad_grid(t, vector(waves, name) - vdd / 2, START)
        aggressor_edges.append(START + lanecalc.wrap(tx_grid - grid, UI))

    rx_difference = vector(waves, "v(rx_pad_d)") - vector(waves, "v(vref)")
    rx_grid, crossings = pad_grid(t, rx_difference, START + 1e-9)
    even_edges = rising(t, vector(waves, "v(rck)"), vdd, after=START + 1e-9)
    sample_phase = float(np.median(lanecalc.phases(even_edges, rx_grid, UI)))
    wanted = UI / 2 - sample_phase
    if not fixed:
        selects, fines = clock_delays()
        codes.phsel, codes.fine, _ = lanecalc.choose_phase(wanted, selects, fines, UI)
        codes.pe1, codes.pe2, codes.pe3 = emphasis_codes(t, rx_difference, rx_grid, crossings)
    print(f"short_run_sample_phase_ps = {sample_phase * 1e12:.2f}")
    for key, value in vars(codes).items():
        print(f"code_{key} = {value}")

    # FULL RUN
    words, sent = prbs_words(args.words)
    period = np.diff(launches)
    if np.max(np.abs(period - WORD_PERIOD)) > 1e-12:
        raise lanecalc.LaneError("ck2q is not periodic in the short run")
    launches = launches[0] + WORD_PERIOD * np.arange(args.words)
    change_times = launches + bench["clock_to_q"] - bench["buffer_delay"]
    stop = launches[0] + args.words * WORD_PERIOD + LATENCY_BOUND + WORD_PERIOD
    waves = run_lane("lane", codes, words, change_times, stop, vdd, netlist, aggressor_edges, behavioural,
                     bench["phase_skew"])
    report(waves, words, sent, launches, vdd)


def pad_edges(t, difference, grid, crossings):
    """Crossing offsets from their UI boundaries, with the tap inputs of each edge."""
    first = grid + UI * np.ceil((crossings[0] - grid) / UI)
    count = int((t[-1] - first) / UI) - 1
    bits = measure.sample(t, difference, first + (np.arange(count) + 0.5) * UI, 0.0).astype(int).tolist()
    offsets, features = [], []
    for crossing in crossings:
        index = int(round((crossing - first) / UI))
        if index < 4 or index >= count or bits[index] == bits[index - 1]:
            continue
        offsets.append(crossing - (first + index * UI))
        features.append(lanecalc.edge_features(bits, index))
    return np.array(offsets), np.array(features)


def emphasis_codes(t, difference, grid, crossings):
    """Tap codes whose measured edge shifts cancel the pad's data-dependent jitter at code 0."""
    offsets, features = pad_edges(t, difference, grid, crossings)
    _, taps = lanecalc.ddj_fit(offsets, features)
    shifts = emphasis_shifts()
    codes = []
    for tap, (early, table) in enumerate(zip(taps, shifts), start=1):
        print(f"ddj_tap{tap}_ps = {early * 1e12:.3f}")
        codes.append(lanecalc.choose_tap_code(-early, table))
    return codes


def report(waves, words, sent, launches, vdd):
    t = waves["time"]
    full_launches = rising(t, vector(waves, "v(ck2q)"), vdd, after=START)
    if abs(full_launches[0] - launches[0]) > 2e-12:
        raise lanecalc.LaneError("ck2q started differently in the full run, so the launch data was mistimed")
    first_launch = launches[0]

    # WORDS AT RD
    rck2_edges = rising(t, vector(waves, "v(rck2)"), vdd, after=first_launch + LATENCY_BOUND)
    _, rows = read_clocked(t, waves, [f"v(rd{i})" for i in range(8)], rck2_edges, vdd, WORD_PERIOD)
    received = rows.astype(int).reshape(-1).tolist()
    shift, errors, compared = measure.align(sent, received, 100)
    print(f"bit_errors = {errors}")
    print(f"bits = {compared}")

    # LATCH DECISIONS
    edges, decisions, latch = serial_decisions(t, waves, vdd)
    keep = edges > first_launch + LATENCY_BOUND
    latch_shift, latch_errors, latch_bits = measure.align(sent, decisions[keep].tolist(), 100)
    print(f"latch_bit_errors = {latch_errors}")
    print(f"latch_bits = {latch_bits}")

    # EYE AT THE RX PAD
    difference = vector(waves, "v(rx_pad_d)") - vector(waves, "v(vref)")
    grid, _ = pad_grid(t, difference, first_launch + LATENCY_BOUND)
    first = grid + UI * np.ceil((first_launch + LATENCY_BOUND - grid) / UI)
    count = int((t[-1] - first) / UI) - 1
    centres = first + (np.arange(count) + 0.5) * UI
    pad_bits = measure.sample(t, difference, centres, 0.0)
    pad_shift, pad_errors, _ = measure.align(sent, pad_bits.astype(int).tolist(), 100)
    print(f"pad_bit_errors = {pad_errors}")
    count = min(count, len(sent) - pad_shift)
    bits = sent[pad_shift:pad_shift + count]
    eye = measure.eye(t, difference, 0.0, UI, first, bits)
    eyeplot.write_eye(spice.workdir() / "eye.png", t, difference, first, UI,
                      f"RX pad at {spice.corner().name}, {count} UI, transistors", eye)
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.2f}")

    # SAMPLING-POINT MARGINS
    for name, clock in [("even", "v(rck)"), ("odd", "v(rckb)")]:
        clock_edges = rising(t, vector(waves, clock), vdd, after=first)
        phase = float(np.median(lanecalc.phases(clock_edges, first, UI)))
        left, right = measure.margins(eye, phase, UI)
        print(f"margin_left_{name}_ps = {left * 1e12:.2f}")
        print(f"margin_right_{name}_ps = {right * 1e12:.2f}")

    # LATENCY
    latency = None
    for index, edge in enumerate(edges):
        if not keep[index]:
            continue
        serial = latch_shift + int(np.sum(keep[:index]))
        if serial % HALF_WORD or serial < 2 or sent[serial] == sent[serial - 2]:
            continue
        word = serial // HALF_WORD
        node = "v(dec_e)" if latch[index] == 0 else "v(dec_o)"
        direction = 1 if sent[serial] else -1
        arrival = measure.first_edge_after(t, vector(waves, node), vdd / 2, edge, direction)
        latency = arrival - launches[word]
        break
    if latency is None:
        raise lanecalc.LaneError("no half-word whose first bit changes its latch")
    print(f"latency_ns = {latency * 1e9:.4f}")

    # ENERGY
    bits_in_window = min(compared, int((t[-1] - first) / UI))
    total = 0.0
    for domain in ["tx", "clk", "rx", "agg"]:
        joules = measure.supply_energy(t, vector(waves, f"i(v{domain})"), vdd, first, first + bits_in_window * UI)
        per_bit = measure.energy_per_bit(joules, bits_in_window)
        print(f"energy_{domain}_pj_per_bit = {per_bit * 1e12:.4f}")
        if domain != "agg":
            total += per_bit
    print(f"energy_pj_per_bit = {total * 1e12:.4f}")
    print(f"energy_bits = {bits_in_window}")


def behavioural_netlist(chosen):
    unknown = chosen - set(LEAVES) - BEHAVIOURAL_LEVELS
    if unknown:
        raise lanecalc.LaneError(f"no bench model for {', '.join(sorted(unknown))}")
    source = Path(spice._env("SIGNOFF_NETLIST")).read_text().splitlines()
    kept = [line for line in source
            if not any(line.strip().endswith(f'/spice/{b}.sp"') for b in chosen)]
    kept.append(f".include {ROOT / 'bench/behavioural/digital.sp'}")
    kept += [f".include {ROOT / 'bench/behavioural' / (b + '.sp')}" for b in sorted(chosen)]
    path = spice.workdir() / "cells_behavioural.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lanecalc.LaneError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
