"""Phase-emphasis 2:1 serializer: tap shifts per code, clock gaps, runts and bit errors."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rocpet import cpu, pe, spice
from rocpet.benches import clkpath

ROOT = Path(__file__).resolve().parents[2]
LEVEL = ROOT / "spice" / "tx_pe.sp"

UI = 62.5e-12
PERIOD = 2 * UI
FIRST_EDGE = 100e-12        # 50 % point of the first CK source rise
SOURCE_EDGE = 10e-12
CLOCK_BUFFER = "BUFx4_ASAP7_75t_R"
DATA_BUFFER = "BUFx2_ASAP7_75t_R"
# de and do leave the 4:2 stage shortly after each ck4 edge, which follows a CK spine rise by the
# divider and mux delays. The sources switch 50 ps after the CK source, so the bench buffers put the
# data about 40 ps behind the spine.
DATA_DELAY = 50e-12
TIME_STEP = 1e-12
MAX_STEP = 1e-12
MIN_WIDTH = 0.4 * UI
LOW, HIGH = 0.2, 0.8

# Five-bit examples of taps 1, 2 and 3 on both half-rate paths, the shortest such pattern.
SWEEP = "0111010011101001"
# The tap table's deck sweeps the codes over TAPS, which holds a tap-1 example on each path (a falling
# edge on the even path, a rising one on the odd path) and one example each of taps 2 and 3. Its six
# pairs keep every block at the same phase of the first divider, whose load on ck moves the even
# path's edges by up to 0.3 ps from one pair to the next.
TAPS = "101101000101"
HISTORIES = 2 * "000000100011001010011101011011111" + "0000"
PREAMBLE = "01100101"
CODE_LAG = 2                # pairs from a block start to its code change

PROBES = ["q", "xdut.ckfin", "xdut.ckbfin", "ck_in", "ckb_in"]
CODE_NETS = ["pe1_3", "pe1_2", "pe1_1", "pe1_0", "pe2_2", "pe2_1", "pe2_0", "pe3_2", "pe3_1", "pe3_0"]


@dataclass
class Block:
    bits: str
    codes: tuple     # pe1, pe2, pe3
    start: int = 0   # index of the block's first bit in the whole pattern


def sweep_blocks():
    return [Block(SWEEP, (k, min(k, 7), min(k, 7))) for k in range(16)]


def bench_blocks():
    return sweep_blocks() + [
        Block(HISTORIES, (0, 0, 0)),
        Block(HISTORIES, (15, 0, 0)),
        Block(HISTORIES, (15, 7, 7)),
    ]


def tap_blocks():
    return [Block(TAPS, (k, min(k, 7), min(k, 7))) for k in range(16)]


def short_blocks():
    return [Block(HISTORIES, (0, 0, 0)), Block(HISTORIES, (15, 7, 7))]


def layout(blocks):
    """Whole bit pattern with the preamble bits, and each block's start index in it."""
    bits = PREAMBLE
    for block in blocks:
        if len(block.bits) % 2:
            raise ValueError("a block must hold whole bit pairs")
        block.start = len(bits)
        bits += block.bits
    return [int(b) for b in bits], blocks


def pair_time(pair):
    return FIRST_EDGE + pair * PERIOD


# DECK

def _pwl(levels, times, vdd):
    points = [(0.0, vdd * levels[0])]
    for level, previous, time in zip(levels[1:], levels[:-1], times[1:]):
        if level != previous:
            points.append((time - SOURCE_EDGE / 2, vdd * previous))
            points.append((time + SOURCE_EDGE / 2, vdd * level))
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def code_bits(codes):
    pe1, pe2, pe3 = codes
    return ([(pe1 >> b) & 1 for b in (3, 2, 1, 0)] + [(pe2 >> b) & 1 for b in (2, 1, 0)]
            + [(pe3 >> b) & 1 for b in (2, 1, 0)])


def data_load(node, label):
    """What de or do drives in tx_pe: the transition detector's first inverter, the serialiser's input pair
    and the wire."""
    return (f"N{label}_detect_n {label}_detect {node} 0 0 nmos_lvt l=20n nfin=1\n"
            f"N{label}_detect_p {label}_detect {node} vdd vdd pmos_lvt l=20n nfin=1\n"
            f"N{label}_pair_n {label}_pair {node} 0 0 nmos_lvt l=20n nfin=2\n"
            f"N{label}_pair_p {label}_pair {node} vdd vdd pmos_lvt l=20n nfin=2\n"
            f"C{label} {node} 0 {{0.15f*cscale*wscale}}\n")


def clock_load(node, label):
    return f"X{label}_clkin {node} {label}_spine vdd 0 tx_clkin\n"


def bench_drives(vdd, directory=None):
    """Sources that stand in for the bench's kit buffers: the clock buffers into tx_clkin and the data
    buffers into tx_pe."""
    return (clkpath.buffer_drive(CLOCK_BUFFER, clock_load, vdd, "clock", directory, "bench_clock"),
            clkpath.buffer_drive(DATA_BUFFER, data_load, vdd, "data", directory, "bench_data"))


def deck(name, bits, blocks, vdd, drives, max_step=MAX_STEP, kit_clock=False):
    """KIT_CLOCK drives ck and ckb through the kit buffer itself from pulse sources, whose breakpoints let
    the tap sweeps run at a 2 ps step."""
    clock_drive, data_drive = drives
    pairs = len(bits) // 2
    change = [pair_time(n) + DATA_DELAY for n in range(pairs)]
    stop = pair_time(pairs + 4)
    lines = [spice.deck_head(f"serpe {name}", [LEVEL])]
    lines.append("Vdd vdd 0 {vdd}\n")

    # CLOCKS
    # CKB starts high so that one sampling clock drives the output node at the start.
    if kit_clock:
        lines.append("Vbench vbench 0 {vdd}\n")
    for net, inverted in (("ck", False), ("ckb", True)):
        if kit_clock:
            levels = "{vdd} 0" if inverted else "0 {vdd}"
            start = FIRST_EDGE - SOURCE_EDGE / 2
            lines.append(f"V{net}_src {net}_src 0 pulse({levels} {start:.4e} {SOURCE_EDGE:.1e} {SOURCE_EDGE:.1e} "
                         f"{UI - SOURCE_EDGE:.4e} {PERIOD:.4e})\n"
                         f"Xbuffer_{net} 0 vbench {net}_src {net}_in {CLOCK_BUFFER}\n")
        else:
            lines.append(clock_drive.clock(f"{net}_in", f"{net}_in", FIRST_EDGE, UI, PERIOD, inverted))
        lines.append(f"Xclkin_{net} {net}_in {net} vdd 0 tx_clkin\n")

    # DATA
    for net, offset in (("de", 0), ("do", 1)):
        levels = [bits[2 * n + offset] for n in range(pairs)]
        changes = [(at, level) for at, level in zip(change[1:], levels[1:])]
        lines.append(data_drive.data(net, net, changes, levels[0]))
        lines.append(f"C{net} {net} 0 {{0.15f*cscale*wscale}}\n")

    # CODES
    # Codes are static register levels, so they come straight from sources. They change two pairs into
    # a block, after the last edge of the block before has left, and the first edge measured in a block
    # leaves more than a pair later.
    code_levels = [[0] * pairs for _ in CODE_NETS]
    for block in blocks:
        for n in range(block.start // 2 + CODE_LAG, pairs):
            for i, level in enumerate(code_bits(block.codes)):
                code_levels[i][n] = level
    for net, levels in zip(CODE_NETS, code_levels):
        lines.append(f"V{net} {net} 0 pwl({_pwl(levels, change, vdd)})\n")

    # SERIALIZER AND LOAD
    lines.append("Xdut de do ck ckb " + " ".join(CODE_NETS) + " q vdd 0 tx_pe\n")
    lines.append("* copy of the pre-driver's input pair\n")
    lines.append("Nload_n q_load q 0 0 nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}\n")
    lines.append("Nload_p q_load q vdd vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}\n")
    lines.append("Cq_load q_load 0 {0.15f*cscale*wscale}\n")

    # LANE LOADS ON CK AND CKB
    # They follow tx_pe in the deck, so its devices keep the threshold draws of the bench without them.
    lines.append(clkpath.spine_load("ck", "ck", "ck", mux=False) + clkpath.spine_load("ckb", "ckb", "ckb", mux=False))

    # The run starts from zero on every node instead of an operating point, which the MOS capacitors
    # with tied source and drain leave near-singular. The preamble bits cover the power-up.
    lines.append(".control\n")
    lines.append(f"tran {TIME_STEP:.2e} {stop:.5e} 0 {max_step:.2e} uic\n")
    lines.append(f"write {name}.raw " + " ".join(f"v({net})" for net in PROBES) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def simulate(name, blocks, vdd, directory=None, max_step=MAX_STEP, kit_clock=False):
    bits, blocks = layout(blocks)
    result = spice.run(name, deck(name, bits, blocks, vdd, bench_drives(vdd, directory), max_step, kit_clock),
                       directory)
    waves = spice.read_raw(result.raw)
    for key in ["time"] + [f"v({net})" for net in PROBES]:
        if key not in waves:
            raise spice.SimulationError(f"{name}: no vector {key}")
    return bits, blocks, waves


# MEASUREMENTS

@dataclass
class Decoded:
    shift: int
    errors: int
    compared: int
    sample_times: np.ndarray


def decode(bits, waves, vdd):
    t, q = waves["time"], waves["v(q)"]
    first = len(PREAMBLE)
    edge_times, _ = pe.edges(t, q, vdd / 2)
    edge_times = edge_times[edge_times > pair_time(first // 2 + 2)]
    centre = pe.centre_phase(edge_times, FIRST_EDGE, UI)
    count = int((t[-1] - FIRST_EDGE - centre) / UI)
    sample_times = FIRST_EDGE + centre + UI * np.arange(count)
    received = pe.sample(t, q, sample_times, vdd / 2)
    shift, errors = pe.align(bits[first:], received[first:], 12)
    compared = min(len(bits) - first, count - first - shift)
    return Decoded(shift, errors, compared, sample_times)


def block_offsets(bits, block, waves, decoded, vdd):
    """Offset of each block edge that ends an example history, by bit index within the block."""
    t, q = waves["time"], waves["v(q)"]
    result = {}
    for j in range(4, len(block.bits)):
        tap = pe.window_tap(block.bits, j)
        if tap is None:
            continue
        i = block.start + j
        k = i + decoded.shift
        if k >= decoded.sample_times.size:
            raise pe.MeasureError(f"bit {i} was not received")
        boundary = decoded.sample_times[k] - UI / 2
        direction = 1 if bits[i] else -1
        offset = pe.edge_offsets(t, q, vdd / 2, [boundary], [direction], UI / 2)[0]
        result[j] = (tap, i % 2, direction, offset)
    return result


def sweep_table(bits, blocks, waves, decoded, vdd):
    """Shift of every example edge against code 0, in seconds: tap name to (edges x codes)."""
    offsets = [block_offsets(bits, block, waves, decoded, vdd) for block in blocks]
    table = {}
    for j, (tap, _, _, base) in offsets[0].items():
        row = [entry[j][3] - base for entry in offsets]
        table.setdefault(tap, []).append(row)
    for tap in ("tap1", "tap2", "tap3"):
        if tap not in table:
            raise pe.MeasureError(f"the sweep pattern holds no {tap} example")
    return {tap: np.array(rows) for tap, rows in table.items()}


def lane_shifts(directory=None):
    """Mean edge shift per code of taps 1, 2 and 3 at this corner, in seconds (16, 8 and 8 codes)."""
    table = tap_table(directory)
    return tuple(np.array(table[key]) * 1e-12 for key in ("tap1_ps", "tap2_ps", "tap3_ps"))


def clock_to_q(bits, block, waves, decoded, vdd):
    """Delay from the launching bench phase at the tx_clkin input to each edge of q in BLOCK, by path and direction.

    Even bits leave on ph0 (ck) and odd bits on ph4 (ckb).
    """
    t, q = waves["time"], waves["v(q)"]
    launches = {0: pe.crossings(t, waves["v(ck_in)"], vdd / 2, 1), 1: pe.crossings(t, waves["v(ckb_in)"], vdd / 2, 1)}
    delays = {}
    for j in range(1, len(block.bits)):
        i = block.start + j
        if bits[i] == bits[i - 1]:
            continue
        k = i + decoded.shift
        if k >= decoded.sample_times.size:
            raise pe.MeasureError(f"bit {i} was not received")
        boundary = decoded.sample_times[k] - UI / 2
        direction = 1 if bits[i] else -1
        edge = boundary + pe.edge_offsets(t, q, vdd / 2, [boundary], [direction], UI / 2)[0]
        delays.setdefault((i % 2, direction), []).append(pe.launch_delays([edge], launches[i % 2], PERIOD)[0])
    result = {}
    for path, path_name in ((0, "even"), (1, "odd")):
        for direction, direction_name in ((1, "rise"), (-1, "fall")):
            if (path, direction) not in delays:
                raise pe.MeasureError(f"no {direction_name} edge on the {path_name} path at code 0")
            result[f"ck_to_q_{path_name}_{direction_name}_ps"] = float(np.mean(delays[path, direction])) * 1e12
    return result


def example_table(bits, blocks, waves, decoded, vdd):
    """Shift of each example edge against block 0, in seconds: tap name to (edges x blocks).

    Edges are matched from block to block by tap, path and direction, so the blocks may hold their
    examples at different places. A tap's columns end at the first block that lacks one of its edges.
    """
    offsets = []
    for block in blocks:
        found = {}
        for tap, path, direction, offset in block_offsets(bits, block, waves, decoded, vdd).values():
            found.setdefault((tap, path, direction), []).append(offset)
        offsets.append({key: np.mean(values) for key, values in found.items()})
    table = {}
    for tap in ("tap1", "tap2", "tap3"):
        keys = sorted(key for key in offsets[0] if key[0] == tap)
        if not keys:
            raise pe.MeasureError(f"the first block holds no {tap} example")
        count = next((n for n, found in enumerate(offsets) if not all(key in found for key in keys)), len(offsets))
        table[tap] = np.array([[found[key] - offsets[0][key] for found in offsets[:count]] for key in keys])
    return table


def tap_table(directory=None):
    """Tap shifts per code and clock-to-output at code 0 from one code-sweep run of tx_pe, in ps.

    tap1_ps, tap2_ps and tap3_ps hold the mean shift of each tap's example edges against code 0 (16, 8
    and 8 codes). The row figures take the worst example edge.
    """
    vdd = spice.corner().vdd
    bits, blocks, waves = simulate("serpe_taps", tap_blocks(), vdd, directory)
    decoded = decode(bits, waves, vdd)
    if decoded.errors:
        raise pe.MeasureError(f"{decoded.errors} bit errors in the code sweep")
    result = tap_figures(example_table(bits, blocks, waves, decoded, vdd))
    result.update(clock_to_q(bits, blocks[0], waves, decoded, vdd))
    return result


def tap_figures(table):
    """Per-code means and row figures, in ps, from a sweep table in seconds (edges x codes for each tap)."""
    tap1 = np.asarray(table["tap1"], dtype=float)
    tap2 = np.asarray(table["tap2"], dtype=float)[:, :8]
    tap3 = np.asarray(table["tap3"], dtype=float)[:, :8]
    if tap1.ndim != 2 or tap2.ndim != 2 or tap3.ndim != 2:
        raise pe.MeasureError("each tap's shifts must be a table of edges against codes")
    if tap1.shape[1] != 16 or tap2.shape[1] != 8 or tap3.shape[1] != 8:
        raise pe.MeasureError(f"the sweep covers {tap1.shape[1]} tap-1 codes and {tap2.shape[1]} and "
                              f"{tap3.shape[1]} codes of taps 2 and 3, not 16, 8 and 8")
    steps = pe.steps(tap1)
    return {
        "tap1_ps": (tap1.mean(axis=0) * 1e12).tolist(),
        "tap2_ps": (tap2.mean(axis=0) * 1e12).tolist(),
        "tap3_ps": (tap3.mean(axis=0) * 1e12).tolist(),
        "tap1_shift_ps": float(tap1[:, -1].min()) * 1e12,
        "tap1_monotonic": int(np.all(steps > 0)),
        "tap1_step_ps": float(steps.max()) * 1e12,
        "tap2_shift_ps": float(tap2[:, -1].min()) * 1e12,
        "tap3_shift_ps": float(tap3[:, -1].min()) * 1e12,
    }


def clock_edges(waves, vdd, start, stop):
    t = waves["time"]
    result = {}
    for name in ("ckfin", "ckbfin"):
        v = waves[f"v(xdut.{name})"]
        for direction, label in ((1, "rise"), (-1, "fall")):
            times = pe.crossings(t, v, vdd / 2, direction)
            result[f"{name}_{label}"] = times[(times >= start) & (times < stop)]
    return result


def block_window(block):
    """Times of the block's clock edges that belong to its own codes (from its fourth pair on)."""
    start = pair_time(block.start // 2 + 3)
    stop = pair_time((block.start + len(block.bits)) // 2 + 1)
    return start, stop


def history_figures(bits, zero, full, waves, decoded, vdd):
    """Figures of the history blocks at code 0 and at full code: example edge moves, code-0 match, clock gaps."""
    figures = {}

    # EXAMPLE EDGES
    # The history blocks hold every example and its complement on both paths.
    at_zero = block_offsets(bits, zero, waves, decoded, vdd)
    at_full = block_offsets(bits, full, waves, decoded, vdd)
    moves = {}
    for j, (tap, _, _, offset) in at_zero.items():
        moves.setdefault(tap, []).append(at_full[j][3] - offset)
    for tap in ("tap1", "tap2", "tap3", "run"):
        if tap not in moves:
            raise pe.MeasureError(f"the history pattern holds no {tap} edge")
    for tap in ("tap1", "tap2", "tap3"):
        figures[f"{tap}_move_ps"] = min(moves[tap])
    runs = np.array(moves["run"])
    figures["run_shift_ps"] = runs[np.abs(runs).argmax()]

    # CODE 0
    code0 = []
    for tap, path, direction, offset in at_zero.values():
        if tap != "tap1":
            continue
        partners = [entry[3] for entry in at_zero.values()
                    if entry[0] == "run" and entry[1] == path and entry[2] == direction]
        if not partners:
            raise pe.MeasureError("no run edge on the same path and in the same direction as a tap-1 edge")
        code0.append(offset - np.mean(partners))
    code0 = np.array(code0)
    figures["tap1_code0_ps"] = code0[np.abs(code0).argmax()]

    # SAMPLING CLOCKS AT FULL CODE
    start, stop = block_window(full)
    edges = clock_edges(waves, vdd, start, stop)
    gaps = np.concatenate([
        pe.gaps(edges["ckfin_rise"], edges["ckfin_fall"], edges["ckbfin_rise"]),
        pe.gaps(edges["ckbfin_rise"], edges["ckbfin_fall"], edges["ckfin_rise"])])
    figures["min_gap_ps"] = gaps.min()
    return figures


def high_time(blocks, waves, vdd):
    highs = []
    for block in blocks:
        start, stop = block_window(block)
        edges = clock_edges(waves, vdd, start, stop)
        for name in ("ckfin", "ckbfin"):
            highs.append(pe.high_times(edges[f"{name}_rise"], edges[f"{name}_fall"]))
    return np.concatenate(highs).min()


def output_figures(waves, decoded, vdd):
    """Runts on q and both sampling clocks after the power-up, and the bit errors of the whole run."""
    t = waves["time"]
    begin = np.searchsorted(t, pair_time(len(PREAMBLE) // 2 + 2))
    runts = 0
    for key in ("v(q)", "v(xdut.ckfin)", "v(xdut.ckbfin)"):
        runts += pe.runts(t[begin:], waves[key][begin:], LOW * vdd, HIGH * vdd, MIN_WIDTH)
    return {"runts": runts, "bit_errors": decoded.errors, "bits_compared": decoded.compared}


def short_figures(bits, blocks, waves, vdd):
    """Figures of a run of the history blocks at code 0 and at full code."""
    decoded = decode(bits, waves, vdd)
    zero, full = blocks
    figures = history_figures(bits, zero, full, waves, decoded, vdd)
    figures["ckfin_high_ps"] = high_time([full], waves, vdd)
    figures.update(output_figures(waves, decoded, vdd))
    return figures


def bench_figures(bits, blocks, waves, vdd):
    """Figures of a run whose blocks are a code sweep followed by the three history blocks."""
    decoded = decode(bits, waves, vdd)
    figures = {}

    # TAP SHIFTS
    sweep = blocks[:-3]
    table = sweep_table(bits, sweep, waves, decoded, vdd)
    tap1_steps = pe.steps(table["tap1"])
    figures["tap1_step_ps"] = tap1_steps.max()
    figures["tap1_monotonic"] = int(np.all(tap1_steps > 0))

    # HISTORIES
    history_zero, history_tap1, history_full = blocks[-3:]
    history = history_figures(bits, history_zero, history_full, waves, decoded, vdd)
    for tap in ("tap1", "tap2", "tap3"):
        figures[f"{tap}_shift_ps"] = min(history.pop(f"{tap}_move_ps"), table[tap][:, -1].min())
    figures.update(history)

    # FALLING EDGES AGAINST PE2 AND PE3
    start, stop = block_window(history_full)
    edges_full = clock_edges(waves, vdd, start, stop)
    offset = pair_time(history_full.start // 2) - pair_time(history_tap1.start // 2)
    edges_tap1 = clock_edges(waves, vdd, start - offset, stop - offset)
    fall_moves = []
    for name in ("ckfin_fall", "ckbfin_fall"):
        if edges_tap1[name].size != edges_full[name].size or edges_full[name].size == 0:
            raise pe.MeasureError(f"{name}: {edges_tap1[name].size} edges at pe2 = pe3 = 0, "
                                  f"{edges_full[name].size} at full code")
        fall_moves.append(edges_full[name] - offset - edges_tap1[name])
    figures["fall_move_ps"] = np.abs(np.concatenate(fall_moves)).max()

    figures["ckfin_high_ps"] = high_time([sweep[-1], history_tap1, history_full], waves, vdd)
    figures.update(output_figures(waves, decoded, vdd))
    return figures


def sweeps_requested():
    """True when make sweeps asks for the long run; CI leaves ROCPET_SWEEPS unset."""
    value = os.environ.get("ROCPET_SWEEPS", "0")
    if value not in ("0", "1"):
        raise ValueError(f"ROCPET_SWEEPS is {value!r}, not 0 or 1")
    return value == "1"


def report(figures):
    """Print figures in seconds as ps, counts as integers."""
    for key, value in figures.items():
        if key.endswith("_ps"):
            print(f"{key} = {value * 1e12:.3f}")
        else:
            print(f"{key} = {int(value)}")


def report_table(table):
    """Print the tap table under names of its own, its values already in ps."""
    for key, value in table.items():
        name = f"table_{key.removesuffix('_ps')}"
        if isinstance(value, list):
            for code, item in enumerate(value):
                print(f"{name}_{code}_ps = {item:.3f}")
        elif key.endswith("_ps"):
            print(f"{name}_ps = {value:.3f}")
        else:
            print(f"{name} = {int(value)}")


def main():
    vdd = spice.corner().vdd
    if sweeps_requested():
        bits, blocks, waves = simulate("serpe", bench_blocks(), vdd)
        report(bench_figures(bits, blocks, waves, vdd))
        report_table(tap_table())
    else:
        bits, blocks, waves = simulate("serpe", short_blocks(), vdd)
        report(short_figures(bits, blocks, waves, vdd))
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
