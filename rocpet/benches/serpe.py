"""Phase-emphasis 2:1 serializer: tap shifts per code, clock gaps, runts and bit errors."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rocpet import pe, spice

ROOT = Path(__file__).resolve().parents[2]
LEVEL = ROOT / "spice" / "tx_pe.sp"

UI = 62.5e-12
PERIOD = 2 * UI
FIRST_EDGE = 100e-12        # 50 % point of the first CK source rise
SOURCE_EDGE = 10e-12
# de and do leave the 4:2 stage shortly after each ck4 edge, which follows a CK spine rise by the
# divider and mux delays. The sources switch 50 ps after the CK source, so the bench buffers put the
# data about 40 ps behind the spine.
DATA_DELAY = 50e-12
TIME_STEP = 1e-12
MIN_WIDTH = 0.4 * UI
LOW, HIGH = 0.2, 0.8

# Five-bit examples of taps 1, 2 and 3 on both half-rate paths, the shortest such pattern.
SWEEP = "0111010011101001"
HISTORIES = 2 * "000000100011001010011101011011111" + "0000"
PREAMBLE = "01100101"
CODE_LAG = 2                # pairs from a block start to its code change

PROBES = ["q", "xdut.ckfin", "xdut.ckbfin"]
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


def deck(name, bits, blocks, vdd):
    pairs = len(bits) // 2
    change = [pair_time(n) + DATA_DELAY for n in range(pairs)]
    stop = pair_time(pairs + 4)
    lines = [spice.deck_head(f"serpe {name}", [LEVEL])]
    lines.append("Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\n")

    # CLOCKS
    # CKB starts high so that one sampling clock drives the output node at the operating point.
    start = FIRST_EDGE - SOURCE_EDGE / 2
    for net, levels in (("ck", "0 {vdd}"), ("ckb", "{vdd} 0")):
        lines.append(f"V{net} {net}_source 0 pulse({levels} {start:.4e} {SOURCE_EDGE:.1e} {SOURCE_EDGE:.1e} "
                     f"{UI - SOURCE_EDGE:.4e} {PERIOD:.4e})\n")
        lines.append(f"Xbuffer_{net} 0 vbench {net}_source {net}_in BUFx4_ASAP7_75t_R\n")
        lines.append(f"Xclkin_{net} {net}_in {net} vdd 0 tx_clkin\n")

    # DATA
    for net, offset in (("de", 0), ("do", 1)):
        levels = [bits[2 * n + offset] for n in range(pairs)]
        lines.append(f"V{net} {net}_source 0 pwl({_pwl(levels, change, vdd)})\n")
        lines.append(f"Xbuffer_{net} 0 vbench {net}_source {net} BUFx2_ASAP7_75t_R\n")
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

    # The run starts from zero on every node instead of an operating point, which the MOS capacitors
    # with tied source and drain leave near-singular. The preamble bits cover the power-up.
    lines.append(".option klu\n")
    lines.append(".control\n")
    lines.append(f"tran {TIME_STEP:.2e} {stop:.5e} uic\n")
    lines.append(f"write {name}.raw " + " ".join(f"v({net})" for net in PROBES) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def simulate(name, blocks, vdd, directory=None):
    bits, blocks = layout(blocks)
    result = spice.run(name, deck(name, bits, blocks, vdd), directory)
    waves = spice.read_raw(result.raw)
    for key in ("time", "v(q)", "v(xdut.ckfin)", "v(xdut.ckbfin)"):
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
    vdd = spice.corner().vdd
    blocks = sweep_blocks()
    bits, blocks, waves = simulate("serpe_codes", blocks, vdd, directory)
    decoded = decode(bits, waves, vdd)
    if decoded.errors:
        raise pe.MeasureError(f"{decoded.errors} bit errors in the code sweep")
    table = sweep_table(bits, blocks, waves, decoded, vdd)
    return (table["tap1"].mean(axis=0), table["tap2"][:, :8].mean(axis=0), table["tap3"][:, :8].mean(axis=0))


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


def bench_figures(bits, blocks, waves, vdd):
    """Figures of a run whose blocks are a code sweep followed by the three history blocks."""
    t = waves["time"]
    decoded = decode(bits, waves, vdd)
    figures = {}

    # TAP SHIFTS
    sweep = blocks[:-3]
    table = sweep_table(bits, sweep, waves, decoded, vdd)
    tap1_steps = pe.steps(table["tap1"])
    figures["tap1_step_ps"] = tap1_steps.max()
    figures["tap1_monotonic"] = int(np.all(tap1_steps > 0))

    # EXAMPLE EDGES
    # The history blocks hold every example and its complement on both paths, at code 0 and at full code.
    history_zero, history_tap1, history_full = blocks[-3:]
    zero = block_offsets(bits, history_zero, waves, decoded, vdd)
    full = block_offsets(bits, history_full, waves, decoded, vdd)
    moves = {}
    for j, (tap, _, _, offset) in zero.items():
        moves.setdefault(tap, []).append(full[j][3] - offset)
    for tap in ("tap1", "tap2", "tap3", "run"):
        if tap not in moves:
            raise pe.MeasureError(f"the history pattern holds no {tap} edge")
    figures["tap1_shift_ps"] = min(min(moves["tap1"]), table["tap1"][:, -1].min())
    figures["tap2_shift_ps"] = min(min(moves["tap2"]), table["tap2"][:, -1].min())
    figures["tap3_shift_ps"] = min(min(moves["tap3"]), table["tap3"][:, -1].min())
    runs = np.array(moves["run"])
    figures["run_shift_ps"] = runs[np.abs(runs).argmax()]

    # CODE 0
    code0 = []
    for tap, path, direction, offset in zero.values():
        if tap != "tap1":
            continue
        partners = [entry[3] for entry in zero.values()
                    if entry[0] == "run" and entry[1] == path and entry[2] == direction]
        if not partners:
            raise pe.MeasureError("no run edge on the same path and in the same direction as a tap-1 edge")
        code0.append(offset - np.mean(partners))
    code0 = np.array(code0)
    figures["tap1_code0_ps"] = code0[np.abs(code0).argmax()]

    # SAMPLING CLOCKS
    start, stop = block_window(history_full)
    edges_full = clock_edges(waves, vdd, start, stop)
    gaps = np.concatenate([
        pe.gaps(edges_full["ckfin_rise"], edges_full["ckfin_fall"], edges_full["ckbfin_rise"]),
        pe.gaps(edges_full["ckbfin_rise"], edges_full["ckbfin_fall"], edges_full["ckfin_rise"])])
    figures["min_gap_ps"] = gaps.min()

    offset = pair_time(history_full.start // 2) - pair_time(history_tap1.start // 2)
    edges_tap1 = clock_edges(waves, vdd, start - offset, stop - offset)
    fall_moves = []
    for name in ("ckfin_fall", "ckbfin_fall"):
        if edges_tap1[name].size != edges_full[name].size or edges_full[name].size == 0:
            raise pe.MeasureError(f"{name}: {edges_tap1[name].size} edges at pe2 = pe3 = 0, "
                                  f"{edges_full[name].size} at full code")
        fall_moves.append(edges_full[name] - offset - edges_tap1[name])
    figures["fall_move_ps"] = np.abs(np.concatenate(fall_moves)).max()

    highs = []
    for block in (sweep[-1], history_tap1, history_full):
        start, stop = block_window(block)
        edges = clock_edges(waves, vdd, start, stop)
        for name in ("ckfin", "ckbfin"):
            highs.append(pe.high_times(edges[f"{name}_rise"], edges[f"{name}_fall"]))
    figures["ckfin_high_ps"] = np.concatenate(highs).min()

    # RUNTS AND ERRORS
    begin = np.searchsorted(t, pair_time(len(PREAMBLE) // 2 + 2))
    runts = 0
    for key in ("v(q)", "v(xdut.ckfin)", "v(xdut.ckbfin)"):
        runts += pe.runts(t[begin:], waves[key][begin:], LOW * vdd, HIGH * vdd, MIN_WIDTH)
    figures["runts"] = runts
    figures["bit_errors"] = decoded.errors
    figures["bits_compared"] = decoded.compared
    return figures


def main():
    vdd = spice.corner().vdd
    bits, blocks, waves = simulate("serpe", bench_blocks(), vdd)
    for key, value in bench_figures(bits, blocks, waves, vdd).items():
        if key.endswith("_ps"):
            print(f"{key} = {value * 1e12:.3f}")
        else:
            print(f"{key} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
