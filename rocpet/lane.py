import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

import numpy as np

from rocpet import aggressor, clocking, cpu, eyeplot, lanecalc, margin, measure, params, sources, spice, stepresp
from rocpet.benches import train

UI = 62.5e-12
HALF_WORD = 8
WORD_PERIOD = HALF_WORD * UI          # ck2q period
PHASE_STEP = UI / 4                   # spacing of the eight bench phases
EDGE = 10e-12                         # source edges into the kit buffers of the bench-cell deck
RAMP = 100e-12                        # supply ramp at power-up
PHASES_ON = 300e-12                   # bench phases start
START = 0.7e-9                        # dividers and ck2q settle before the first launch
RX_SETTLED = 1.2e-9                   # rck and rckb on their grid within 0.2 ps after the clock buffer's start-up
LATENCY_BOUND = 1.6e-9                # words read before this much after the first launch are start-up
LAUNCH_TOLERANCE = 5e-12              # ck2q edges against their grid
AGGRESSOR_OFFSETS = (42, 85)          # PRBS7 offsets of the two aggressors
MAX_STEP = 1e-12                      # transient time step limit of the lane decks
SHORT_WORDS = 4                       # half-words of the 32-bit run
SHORT_TAIL = 1.0e-9                   # after the last launch of the 32-bit run, enough for its bits to reach the RX pad
BLOCK_WORKERS = 3                     # block decks run at once beside the lane decks
CALIBRATION_TABLES = ("lane", "zq_replica", "zq_comp")
EDGE_ALIGN = 24                       # largest shift between pad bits and those sent, for the edge tables
# Edge tables start this long after the first launch. ck2q launches the first half-word at every edge
# before it too, so a window that began earlier would hold copies of it that the alignment can't place.
EDGE_WINDOW = 1.0e-9
EDGE_HISTORY = 5                      # edges of the first bits follow the power-up state, not the pattern
SEGMENTS = 2                          # full-run segments, run side by side
PROGRESS_SECONDS = 120                # interval of progress lines on stderr
LOAD_CURRENT = 20e-6                  # drawn from a held kit buffer for its output resistance
PHASE_EDGES = np.arange(4, 17, 3) * 1e-12      # candidate edges of the phase sources
DATA_EDGES = np.arange(2, 15, 3) * 1e-12       # candidate edges of the hw_next sources, one hw_launch input each
AGGRESSOR_EDGES = np.arange(2, 26, 4) * 1e-12  # candidate edges of the aggressor sources
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/tx_pe.sp", "spice/tx_ser.sp", "spice/tx_lane.sp", "spice/rx_lane.sp",
          "spice/rocpet_lane.sp", "bench/channel.sp"]
LEAVES = ["tx_clkin", "div2", "ck_retime", "hw_launch", "ser2_5latch", "pe_detect", "pe_delay", "pe_capbank",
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


def launch_data(words, change_times, bench):
    """hw_next from sources behind the data buffer's resistance: word j appears where the kit buffer
    that the source stands for would pass it, bench["buffer_delay"] after change_times[j]."""
    lag = bench["buffer_delay"] - bench["data_lag"]
    lines = []
    for bit in range(HALF_WORD):
        values = [word[bit] for word in words]
        changes = [(change_times[j] + lag, values[j]) for j in range(1, len(words))]
        lines.append(sources.data(f"d{bit}", f"ds{bit}", changes, bench["data_edge"], initial=values[0]))
        lines.append(sources.through(f"d{bit}", f"ds{bit}", f"hw_next{bit}", bench["data_ohm"]))
    return lines


def phase_source(name, node, delay, high, period):
    """A bench phase that rises through vdd/2 at DELAY + EDGE/2 and stays above it for HIGH, as the pulse source it replaces."""
    return sources.clock(name, node, delay + EDGE / 2, high, period, EDGE)


def bench_phase(k, bench):
    """Bench phase k as a source behind the phase buffer's resistance, with that buffer's edge and delay.

    The kit buffer passed a phase source that rose through vdd/2 at PHASES_ON + k * PHASE_STEP + EDGE/2
    and stayed high for a UI less the buffer's skew, so its output was high for a UI.
    """
    rise = PHASES_ON + k * PHASE_STEP + EDGE / 2 + bench["phase_delay"] - bench["phase_lag"]
    return [sources.clock(f"ph{k}", f"phs{k}", rise, UI, 2 * UI, bench["phase_edge"]),
            sources.through(f"ph{k}", f"phs{k}", f"ph{k}", bench["phase_ohm"])]


def phase_load(node, label):
    """What a bench phase drives in the lane: two tx_clkin, one for the phase mux and one for the serialiser or a dummy."""
    return [f"X{label}_mux {node} {label}_mux_spine vdd 0 tx_clkin",
            f"X{label}_serialiser {node} {label}_serialiser_spine vdd 0 tx_clkin"]


def data_load(nodes, label):
    """What the hw_next bits drive in the lane: the data inputs of hw_launch, here with its clock held low.

    Up to eight NODES take one input each, and the inputs left over are tied low.
    """
    if not 0 < len(nodes) <= HALF_WORD:
        raise lanecalc.LaneError(f"hw_launch has {HALF_WORD} data inputs, not {len(nodes)}")
    inputs = list(nodes) + ["0"] * (HALF_WORD - len(nodes))
    outputs = " ".join(f"{label}_q{bit}" for bit in reversed(range(HALF_WORD)))
    return f"X{label} {' '.join(inputs)} 0 {outputs} vdd 0 hw_launch"


def bench_delays(vdd, directory=None):
    """Delays, edges and output resistance of the bench's kit buffers at the corner, and the sources that stand for them.

    buffer_delay is the data buffer's delay from the start of its input ramp, so the lane changes
    hw_next half a ck2q period after each ck2q rise at hw_launch's inputs. phase_delay is the
    phase buffer's rising delay and phase_skew how much later it passes a falling edge. Each buffer
    drives its load in the lane. Its resistance is the mean of its pull-up and pull-down at
    LOAD_CURRENT, and a second deck finds the source edge that gives the buffer's mean 20-80 %
    edge at the same load through that resistance, and the lag from the source to that load.
    """
    deck = spice.deck_head("bench cells", [ROOT / "spice/tx_clkin.sp"]) + f"""
Vbench vdd_bench 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vd ds 0 pwl(0 0 450p 0 {450 + EDGE * 1e12:.1f}p {vdd} 700p {vdd} {700 + EDGE * 1e12:.1f}p 0)
Xpb 0 vdd_bench ds p BUFx2_ASAP7_75t_R
{data_load(["p"], "plaunch")}
{phase_source("ph", "phs", 100e-12, UI, 2 * UI)}
Xphb 0 vdd_bench phs ph BUFx4_ASAP7_75t_R
{chr(10).join(phase_load("ph", "phload"))}
* OUTPUT RESISTANCE
Xdh 0 vdd_bench vdd_bench dh BUFx2_ASAP7_75t_R
Idh dh 0 {LOAD_CURRENT:.3g}
Xdl 0 vdd_bench 0 dl BUFx2_ASAP7_75t_R
Idl 0 dl {LOAD_CURRENT:.3g}
Xph 0 vdd_bench vdd_bench phh BUFx4_ASAP7_75t_R
Iph phh 0 {LOAD_CURRENT:.3g}
Xpl 0 vdd_bench 0 phl BUFx4_ASAP7_75t_R
Ipl 0 phl {LOAD_CURRENT:.3g}
.meas tran buffer_rise trig at=450p targ v(p) val='vdd/2' rise=1
.meas tran buffer_fall trig at=700p targ v(p) val='vdd/2' fall=1
.meas tran data_rise_edge trig v(p) val='0.2*vdd' rise=1 targ v(p) val='0.8*vdd' rise=1
.meas tran data_fall_edge trig v(p) val='0.8*vdd' fall=1 targ v(p) val='0.2*vdd' fall=1
.meas tran phase_rise trig v(phs) val='vdd/2' rise=4 targ v(ph) val='vdd/2' rise=4
.meas tran phase_fall trig v(phs) val='vdd/2' fall=4 targ v(ph) val='vdd/2' fall=4
.meas tran phase_rise_edge trig v(ph) val='0.2*vdd' rise=4 targ v(ph) val='0.8*vdd' rise=4
.meas tran phase_fall_edge trig v(ph) val='0.8*vdd' fall=4 targ v(ph) val='0.2*vdd' fall=4
.meas tran data_high find v(dh) at=950p
.meas tran data_low find v(dl) at=950p
.meas tran phase_high find v(phh) at=950p
.meas tran phase_low find v(phl) at=950p
.control
tran 0.5p 1000p
.endc
.end
"""
    cells = spice.run("bench_cells", deck, directory, raw=False)
    bench = {"buffer_delay": (cells.measure("buffer_rise") + cells.measure("buffer_fall")) / 2,
             "phase_delay": cells.measure("phase_rise"),
             "phase_skew": cells.measure("phase_fall") - cells.measure("phase_rise"),
             "phase_buffer_edge": (cells.measure("phase_rise_edge") + cells.measure("phase_fall_edge")) / 2,
             "data_buffer_edge": (cells.measure("data_rise_edge") + cells.measure("data_fall_edge")) / 2}
    for kind in ("phase", "data"):
        up = (vdd - cells.measure(f"{kind}_high")) / LOAD_CURRENT
        down = cells.measure(f"{kind}_low") / LOAD_CURRENT
        if not (up > 0 and down > 0):
            raise lanecalc.LaneError(f"the {kind} buffer's output resistance came out {up:.4g} and {down:.4g} ohm")
        bench[f"{kind}_ohm"] = (up + down) / 2
    bench.update(bench_sources(bench, directory))
    return bench


def bench_sources(bench, directory=None):
    """Edge and lag of the phase and hw_next sources, from candidate sources behind each buffer's resistance."""
    stop = 800e-12
    lines = [spice.deck_head("bench sources", [ROOT / "spice/tx_clkin.sp"]).rstrip("\n"), "Vdd vdd 0 {vdd}"]
    for k, edge in enumerate(PHASE_EDGES):
        lines += [sources.clock(f"pc{k}", f"pcs{k}", 100e-12, UI, 2 * UI, edge),
                  sources.through(f"pc{k}", f"pcs{k}", f"pc{k}", bench["phase_ohm"])]
        lines += phase_load(f"pc{k}", f"pc{k}")
        lines += [f".meas tran pc{k}_lag trig v(pcs{k}) val='vdd/2' rise=4 targ v(pc{k}) val='vdd/2' rise=4",
                  f".meas tran pc{k}_rise trig v(pc{k}) val='0.2*vdd' rise=4 targ v(pc{k}) val='0.8*vdd' rise=4",
                  f".meas tran pc{k}_fall trig v(pc{k}) val='0.8*vdd' fall=4 targ v(pc{k}) val='0.2*vdd' fall=4"]
    for k, edge in enumerate(DATA_EDGES):
        changes = [(450e-12, 1), (700e-12, 0)]
        lines += [sources.data(f"dc{k}", f"dcs{k}", changes, edge),
                  sources.through(f"dc{k}", f"dcs{k}", f"dc{k}", bench["data_ohm"])]
        lines += [f".meas tran dc{k}_lag trig v(dcs{k}) val='vdd/2' rise=1 targ v(dc{k}) val='vdd/2' rise=1",
                  f".meas tran dc{k}_rise trig v(dc{k}) val='0.2*vdd' rise=1 targ v(dc{k}) val='0.8*vdd' rise=1",
                  f".meas tran dc{k}_fall trig v(dc{k}) val='0.8*vdd' fall=1 targ v(dc{k}) val='0.2*vdd' fall=1"]
    lines.append(data_load([f"dc{k}" for k in range(len(DATA_EDGES))], "dlaunch"))
    lines += [".control", f"tran 0.5p {stop * 1e12:.0f}p", ".endc", ".end"]
    run = spice.run("bench_sources", "\n".join(lines) + "\n", directory, raw=False)
    found = {}
    for kind, prefix, edges in (("phase", "pc", PHASE_EDGES), ("data", "dc", DATA_EDGES)):
        measured = [(run.measure(f"{prefix}{k}_rise") + run.measure(f"{prefix}{k}_fall")) / 2
                    for k in range(len(edges))]
        lags = [run.measure(f"{prefix}{k}_lag") for k in range(len(edges))]
        edge = lanecalc.matching_edge(edges, measured, bench[f"{kind}_buffer_edge"])
        found[f"{kind}_edge"] = edge
        found[f"{kind}_lag"] = float(np.interp(edge, edges, lags))
    return found


LAUNCHED = [f"v(xlane.xtx.hw{i})" for i in range(8)]
SAVED = ["v(tx_pad_d)", "v(rx_pad_d)", "v(vref)", "v(rck)", "v(rckb)", "v(dec_e)", "v(dec_o)",
         "v(rck2)", "v(ck2q)", "v(rx_pad_ck)", "v(agga_near)", "v(aggb_near)"]
SAVED += [f"v(rd{i})" for i in range(8)] + LAUNCHED
SAVED += ["i(vtx)", "i(vclk)", "i(vrx)", "i(vagg)", "v(agga_s)", "v(aggb_s)", "i(bagga)", "i(baggb)"]


def lane_deck(name, codes, words, change_times, aggressor_bits, aggressor_edges, stop, netlist, behavioural,
              bench, drive, supplies=None):
    levels = [ROOT / p for p in LEVELS if Path(p).stem not in behavioural]
    lines = [spice.deck_head(f"ROCPET lane, {name}", levels, netlist).rstrip("\n")]

    # The lane powers up from zero, because a large deck of latches and dynamic
    # nodes has no operating point that ngspice can find reliably.
    lines.append("* SUPPLIES")
    for domain in ["tx", "clk", "rx", "agg"]:
        level = f"{supplies[domain]:.4f}" if supplies and domain in supplies else "{vdd}"
        lines.append(f"V{domain} vdd_{domain} 0 pwl(0 0 {RAMP * 1e12:.0f}p {level})")

    lines.append("* BENCH PHASES")
    for k in range(8):
        lines += bench_phase(k, bench)

    lines.append("* NEXT HALF-WORD")
    lines += launch_data(words, change_times, bench)

    lines.append("* LANE")
    phases = " ".join(f"ph{k}" for k in reversed(range(8)))
    half_word = " ".join(f"hw_next{k}" for k in reversed(range(8)))
    rd = " ".join(f"rd{k}" for k in reversed(range(8)))
    lines.append(f"Xlane {phases} {half_word} {' '.join(code_nets(codes, 'vdd_tx', 'vdd_clk'))} "
                 f"tx_pad_d tx_pad_ck rx_pad_d rx_pad_ck ck2q ck1 vref rck rckb dec_e dec_o rck2 {rd} "
                 f"vdd_tx vdd_clk vdd_rx 0 rocpet_lane")

    lines.append("* CHANNEL AND AGGRESSORS")
    lines.append("Xch agga_near tx_pad_d aggb_near tx_pad_ck agga_far rx_pad_d aggb_far rx_pad_ck 0 channel")
    for label, bits, first in zip(["agga", "aggb"], aggressor_bits, aggressor_edges):
        lines += aggressor.deck_lines(label, bits, first, drive["ohms"], drive["edge"], UI)

    # The replica reference and the clock buffer's self-biased inputs settle over
    # nanoseconds from zero, so they start at their own level.
    # With split supplies they start at half of vdd_rx, since vref would take longer than the run to get there.
    middle = f"{supplies['rx'] / 2:.4f}" if supplies and "rx" in supplies else "{vdd/2}"
    lines.append(f".ic v(vref)={middle}")
    for node in ["x1", "a1", "x2", "a"]:
        lines.append(f".ic v(xlane.xrx.xclkbuf.{node})={middle}")
    lines.append(".control")
    lines.append("save " + " ".join(SAVED))
    lines.append(f"tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p uic")
    lines.append(f"write {name}.raw")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RUNS SIDE BY SIDE

@dataclass
class Job:
    step: str                  # words of the progress lines
    name: str
    deck: str
    directory: Path
    stop: float
    reached: float | None = None
    log: str = ""
    returncode: int | None = None
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    error: Exception | None = None
    thread: threading.Thread | None = field(default=None, repr=False)

    @property
    def raw(self):
        return self.directory / f"{self.name}.raw"


def start(job):
    job.directory.mkdir(parents=True, exist_ok=True)
    (job.directory / ".spiceinit").write_text(
        f"osdi {spice.osdi_path()}\nset num_threads=1\nset filetype=binary\n")
    (job.directory / f"{job.name}.cir").write_text(job.deck)
    if job.raw.exists():
        job.raw.unlink()
    began = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", f"{job.name}.cir"], cwd=job.directory,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def follow():
        chunks = []
        tail = ""
        try:
            while True:
                chunk = process.stdout.read1(1 << 16).decode("utf-8", "replace")
                if not chunk:
                    break
                chunks.append(chunk)
                tail = (tail + chunk)[-4096:]
                job.reached = lanecalc.simulated_time(tail) or job.reached
        except lanecalc.LaneError as error:
            job.error = error
            for rest in iter(lambda: process.stdout.read1(1 << 16), b""):
                chunks.append(rest.decode("utf-8", "replace"))

        # Reaped here rather than by Popen, to keep the child's own CPU time.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = job.returncode = os.waitstatus_to_exitcode(status)
        job.cpu_seconds = usage.ru_utime + usage.ru_stime
        job.wall_seconds = time.monotonic() - began
        job.log = "".join(chunks)

    job.thread = threading.Thread(target=follow, daemon=True)
    job.thread.start()


def elapsed_text(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds:02d} s"


def side_by_side(jobs, calls=()):
    """Lane decks as ngspice processes and block runs as threads, with progress lines until all end.

    Returns the block runs' results by label; a failed deck or block run stops the bench.
    """
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = {label: pool.submit(function) for label, function in calls}
        for job in jobs:
            start(job)
        printed = began
        while any(job.thread.is_alive() for job in jobs) or not all(f.done() for f in futures.values()):
            time.sleep(1.0)
            now = time.monotonic()
            if now - printed < PROGRESS_SECONDS:
                continue
            printed = now
            for job in jobs:
                if job.thread.is_alive():
                    print(lanecalc.progress_line(job.step, job.reached, job.stop, now - began),
                          file=sys.stderr, flush=True)
            for label, future in futures.items():
                if not future.done():
                    print(f"lane: {label} running, {elapsed_text(now - began)} elapsed", file=sys.stderr, flush=True)
        results = {label: future.result() for label, future in futures.items()}

    for job in jobs:
        job.thread.join()
        log = job.log.replace("\r", "\n")
        (job.directory / f"{job.name}.log").write_text(log)
        if job.error:
            raise job.error
        spice.check_log(job.name, log, job.returncode)
        if not job.raw.is_file():
            raise spice.SimulationError(f"{job.name}: no waveform file {job.raw.name} was written")
        print(f"lane: {job.step} finished, {job.stop * 1e9:.2f} ns simulated in {elapsed_text(job.wall_seconds)}, "
              f"ngspice CPU time {elapsed_text(job.cpu_seconds)}", file=sys.stderr, flush=True)
    return results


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
    # Earlier edges include the clock buffer's start-up, which lies off the clock grid and
    # would set the quiet phase of the decisions against a wrong reference edge.
    even_edges = rising(t, vector(waves, "v(rck)"), vdd, after=RX_SETTLED)
    odd_edges = rising(t, vector(waves, "v(rckb)"), vdd, after=RX_SETTLED)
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


# LANE

def prbs_words(count, offset=0):
    bits = measure.prbs7(count * HALF_WORD + offset)[offset:]
    return [bits[j * HALF_WORD:(j + 1) * HALF_WORD] for j in range(count)], bits


def lane_job(step, name, codes, words, change_times, stop, netlist, aggressor_edges, behavioural, bench, drive,
             offset=0, supplies=None):
    """A lane deck whose victim and aggressors start OFFSET bits into their PRBS7 patterns."""
    count = len(words) * HALF_WORD + 64
    aggressor_bits = [measure.prbs7(count + offset + start)[offset + start:] for start in AGGRESSOR_OFFSETS]
    for bits, first in zip(aggressor_bits, aggressor_edges):
        last = max(n for n in range(1, len(bits)) if bits[n] != bits[n - 1])
        if first + last * UI < stop:
            raise lanecalc.LaneError(f"an aggressor's bits stop changing before the end of {name}, so it would go quiet")
    deck = lane_deck(name, codes, words, change_times, aggressor_bits, aggressor_edges,
                     stop, netlist, behavioural, bench, drive, supplies)
    return Job(step, name, deck, spice.workdir() / name, stop)


def supply_levels(text, vdd):
    """Split supplies from 'tx=V,rx=V'; vdd_clk follows vdd_tx on the transmit die."""
    if not text:
        return None
    levels = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        try:
            level = float(value)
        except ValueError:
            level = float("nan")
        if name not in ("tx", "rx") or not 0 < level < 1.5:
            raise lanecalc.LaneError(f"a split supply is tx=V or rx=V with V in volts, not {item!r}")
        levels[name] = level
    levels.setdefault("tx", vdd)
    levels.setdefault("rx", vdd)
    levels["clk"] = levels["tx"]
    return levels


def waited(future):
    """A process future as a call that a thread can wait on, returning the block deck's result."""
    return lambda: future.result()[0]


# CALIBRATION AND BLOCK DECKS
# The zq decks and the calibration come first, because the 32-bit run and the pad step decks
# need the calibrated codes. The other block decks start at once and run beside the 32-bit run.
FIRST_DECKS = [train.zq_comparator, train.zq_replica, train.emphasis, train.clock_path, train.clock_delay,
               train.slicer_instant, train.channel_loss]
CALIBRATION_COMMENTS = [
    "Tables of the model's calibration at one corner, written by the lane bench before its other block decks end.",
]
PARAMS_COMMENTS = [
    "Parameters of the real-number model, one table a block, from ngspice runs of the lane bench at one corner.",
    "pad_step: rise_mv is the change of RX pad minus vref after a rising victim edge, fall_mv the drop",
    "after a falling one, so v = v_low + sum(rise) - sum(fall). xtalk_rise_mv is the change at the quiet",
    "victim after an aggressor's rising edge, xtalk_fall_mv the negated change after its falling edge.",
    "t = 0 where the pre-driver input crosses vdd/2; tx_driver at the codes that the model's calibration found.",
    "clock_path: select_ps and fine_ps are taken against select 0 and fine 0.",
]


def calibrate(corner, results, work):
    path = work / "calibration_params.txt"
    tables = train.parameter_tables(corner, results, "lane", CALIBRATION_TABLES)
    params.write(path, tables, CALIBRATION_COMMENTS, required=CALIBRATION_TABLES)
    values, _ = train.run_model(path, work, ["--calibrate-only"], name="model_calibration",
                                keys=["zpu", "zpd", "cal_done"])
    if int(values["cal_done"]) != 1:
        raise lanecalc.LaneError("the model's calibration did not finish")
    return int(values["zpu"]), int(values["zpd"])


def aggressor_candidates(ohms, directory):
    """Near-pad 20-80 % edges of data sources with every candidate edge behind OHMS on the channel.

    Each candidate drives an outer line, as the aggressors do, and the other two lines hold
    their pads low through the same resistance, with rx_term at every far end.
    """
    first = 200e-12
    bits = ([0] * 4 + [1] * 4) * 3 + [0] * 2
    stop = first + (len(bits) - 5) * UI
    lines = [spice.deck_head("aggressor source edges", [ROOT / "bench/channel.sp"]).rstrip("\n"),
             "Vagg vdd_agg 0 {vdd}"]
    for k, edge in enumerate(AGGRESSOR_EDGES):
        name = f"c{k}"
        lines += aggressor.deck_lines(name, bits, first, ohms, edge)
        for line in ("v", "b"):
            lines += [f"R{name}{line} {name}{line}_near 0 {ohms:.6g}",
                      f"C{name}{line}n {name}{line}_near 0 {{150f*cscale}}",
                      f"X{name}{line}t {name}{line}_far {name}{line}_vref vdd_agg 0 rx_term",
                      f"C{name}{line}f {name}{line}_far 0 {{150f*cscale}}"]
        lines += [f"R{name}ckn {name}ck_near 0 50", f"R{name}ckf {name}ck_far 0 50",
                  f"X{name}ch {name}_near {name}v_near {name}b_near {name}ck_near "
                  f"{name}_far {name}v_far {name}b_far {name}ck_far 0 channel"]
    saved = " ".join(f"v(c{k}_near)" for k in range(len(AGGRESSOR_EDGES)))
    lines += [".control", f"save {saved}", f"tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p",
              "write aggressor_source.raw", ".endc", ".end"]
    run = spice.run("aggressor_source", "\n".join(lines) + "\n", directory)
    waves = spice.read_raw(run.raw)
    vdd = spice.corner().vdd
    measured = []
    for k in range(len(AGGRESSOR_EDGES)):
        found = aggressor.edge_times(waves["time"], vector(waves, f"v(c{k}_near)"), vdd, UI, first - UI, least=2)
        measured.append((found["rise_s"] + found["fall_s"]) / 2)
    return measured


def aggressor_drive(corner, victim_raw, directory):
    """Impedance and source edge of the aggressors, from the victim's pad step deck at the calibrated codes.

    The impedance is the mean of the victim driver's pull-up and pull-down resistance from its
    settled pad levels, and the source edge the one that gives the victim's mean near-pad 20-80 %
    edge through that resistance.
    """
    waves = spice.read_raw(victim_raw)
    t = waves["time"]
    vdd = corner.vdd
    data = vector(waves, "v(d_v)")
    rise = measure.crossings(t, data, vdd / 2, 1)
    fall = measure.crossings(t, data, vdd / 2, -1)
    if rise.size != 1 or fall.size != 1 or not rise[0] < fall[0]:
        raise lanecalc.LaneError("the victim's pad step deck does not rise once and then fall once")
    levels = {}
    for pad in ("near_v", "far_v"):
        wave = vector(waves, f"v({pad})")
        levels[pad] = tuple(stepresp.mean_level(t, wave, at - 150e-12, at - 10e-12) for at in (rise[0], fall[0]))
    up, down = aggressor.driver_ohms(levels["near_v"], levels["far_v"], vdd, corner.rscale)
    victim = aggressor.edge_times(t, vector(waves, "v(near_v)"), vdd, UI, least=1)
    target = (victim["rise_s"] + victim["fall_s"]) / 2
    ohms = (up + down) / 2
    edge = lanecalc.matching_edge(AGGRESSOR_EDGES, aggressor_candidates(ohms, directory), target)
    print(f"victim_pull_up_ohm = {up:.2f}")
    print(f"victim_pull_down_ohm = {down:.2f}")
    print(f"victim_step_edge_ps = {target * 1e12:.2f}")
    print(f"aggressor_source_ohm = {ohms:.2f}")
    print(f"aggressor_source_edge_ps = {edge * 1e12:.2f}")
    return {"ohms": ohms, "edge": edge}


def victim_step(work, codes):
    """The victim's pad step deck at CODES in a process of its own, which the aggressors wait for."""
    with ProcessPoolExecutor(max_workers=1) as pool:
        future = pool.submit(train.run_job, partial(train.pad_victim, codes.zpu, codes.zpd), work / "pad_victim")
        return side_by_side([], [("pad_victim", waited(future))])["pad_victim"]


def trained_short_run(corner, work, short_job):
    """Block decks, the model's calibration and the 32-bit run; returns codes, bench delays, results and the run."""
    results = {}
    with ProcessPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        futures = {job.__name__: pool.submit(train.run_job, job, work / job.__name__) for job in FIRST_DECKS}
        calls = [(name, waited(futures[name])) for name in ("zq_comparator", "zq_replica")]
        calls.append(("bench cell delays", lambda: bench_delays(corner.vdd, work / "bench_cells")))
        first = side_by_side([], calls)
        bench = first.pop("bench cell delays")
        results.update(first)

        zpu, zpd = calibrate(corner, results, work)
        codes = Codes(zpu=zpu, zpd=zpd)
        print(f"code_zpu_calibrated = {zpu}")
        print(f"code_zpd_calibrated = {zpd}")
        futures["pad_xtalk"] = pool.submit(train.run_job, partial(train.pad_xtalk, zpu, zpd), work / "pad_xtalk")
        results["pad_victim"] = victim_step(work, codes)
        drive = aggressor_drive(corner, work / "pad_victim" / "pad_victim.raw", work / "aggressor_source")

        short = short_job(codes, bench, drive)
        rest = [(name, waited(future)) for name, future in futures.items() if name not in results]
        results.update(side_by_side([short], rest))
    return codes, bench, drive, results, short


def model_codes(corner, work, results, lane_phase):
    """The model at code 0 for its clock-to-data offset, then training with the lane's offset.

    Returns the trained codes, the model's eye at them and the clock shift given to the model.
    """
    path = work / "params.txt"
    params.write(path, train.parameter_tables(corner, results, "lane"), PARAMS_COMMENTS)
    params.read(path)
    _, eye_path = train.run_model(path, work, ["--codes", "0,0,0,0,0"], name="model_code0",
                                  keys=["pe1", "pe2", "pe3", "phsel", "fine"])
    model_phase = margin.sample_phase_ps(margin.read_eye(eye_path)) * 1e-12
    aperture = results["slicer_instant"]["aperture_ps"] * 1e-12
    shift = lanecalc.clock_shift(lane_phase, aperture, model_phase, UI)
    print(f"model_code0_sample_phase_ps = {model_phase * 1e12:.2f}")
    print(f"lane_code0_sample_phase_ps = {(lane_phase + aperture) * 1e12:.2f}")
    print(f"clock_shift_ps = {shift * 1e12:.2f}")

    trained, eye_path = train.run_model(path, work, ["--clock-shift-ps", f"{shift * 1e12:.4f}"])
    if int(trained["link_up"]) != 1:
        raise lanecalc.LaneError("the model did not reach link-up, so there are no trained codes")
    codes = Codes(**{key: int(trained[key]) for key in ("zpu", "zpd", "pe1", "pe2", "pe3", "phsel", "fine")})
    if "linkup_us" in trained:
        print(f"model_linkup_us = {trained['linkup_us']:.3f}")
    return codes, margin.read_eye(eye_path), shift


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rocpet.lane")
    parser.add_argument("--words", type=int, default=36, help="half-words launched in the full run, over all segments")
    parser.add_argument("--behavioural", default="", help="blocks swapped for bench models, comma separated")
    parser.add_argument("--codes", default="", help="fixed codes name=value, comma separated, instead of training")
    parser.add_argument("--supply", default=os.environ.get("ROCPET_SUPPLY", ""),
                        help="split supplies tx=V,rx=V for the crossed cases (default $ROCPET_SUPPLY)")
    args = parser.parse_args(argv)
    if args.words < SEGMENTS or args.words % SEGMENTS:
        raise lanecalc.LaneError(f"the full run needs a multiple of {SEGMENTS} half-words")

    corner = spice.corner()
    vdd = corner.vdd
    supplies = supply_levels(args.supply, vdd)
    behavioural = {b.strip() for b in args.behavioural.split(",") if b.strip()}
    netlist = behavioural_netlist(behavioural) if behavioural else None
    work = spice.workdir()
    fixed = dict(item.split("=") for item in args.codes.split(",") if item)
    if supplies:
        print(f"note: split supplies vdd_tx = vdd_clk = {supplies['tx']:.3f} V, vdd_rx = {supplies['rx']:.3f} V; "
              f"the aggressors and bench cells stay at {vdd:.3f} V", file=sys.stderr)

    # 32-BIT RUN
    # ck2q's phase is not known before this run, so hw_next changes on a fixed grid here. After
    # the four half-words hw_next holds the last one, which hw_launch then sends again and again.
    words, _ = prbs_words(SHORT_WORDS)
    stop = START + SHORT_WORDS * WORD_PERIOD + SHORT_TAIL
    times = [START + j * WORD_PERIOD for j in range(SHORT_WORDS)]
    short_sent = sum(words, []) + words[-1] * 40

    def short_job(codes, bench, drive):
        return lane_job("32-bit run", "lane_short", codes, words, times, stop, netlist, [START, START],
                        behavioural, bench, drive, supplies=supplies)

    model = None
    if fixed:
        codes = replace(Codes(), **{k: int(v) for k, v in fixed.items()})
        bench = side_by_side([], [("bench cell delays", lambda: bench_delays(vdd, work / "bench_cells"))])
        bench = bench["bench cell delays"]
        victim_step(work, codes)
        drive = aggressor_drive(corner, work / "pad_victim" / "pad_victim.raw", work / "aggressor_source")
        short = short_job(codes, bench, drive)
        side_by_side([short])
        results = None
    else:
        codes, bench, drive, results, short = trained_short_run(corner, work, short_job)
    print(f"phase_buffer_skew_ps = {bench['phase_skew'] * 1e12:.2f}")
    for kind in ("phase", "data"):
        print(f"{kind}_buffer_edge_ps = {bench[f'{kind}_buffer_edge'] * 1e12:.2f}")
        print(f"{kind}_source_edge_ps = {bench[f'{kind}_edge'] * 1e12:.2f}")
        print(f"{kind}_source_ohm = {bench[f'{kind}_ohm']:.1f}")

    waves = spice.read_raw(short.raw)
    t = waves["time"]
    launches = rising(t, vector(waves, "v(ck2q)"), vdd, after=START)
    if launches.size < 4:
        raise lanecalc.LaneError("ck2q did not start in the 32-bit run")
    tx_grid, _ = pad_grid(t, vector(waves, "v(tx_pad_d)") - vdd / 2, START)
    aggressor_edges = []
    for name in ["v(agga_near)", "v(aggb_near)"]:
        grid, _ = pad_grid(t, vector(waves, name) - vdd / 2, START)
        aggressor_edges.append(START + lanecalc.wrap(tx_grid - grid, UI))

    rx_difference = vector(waves, "v(rx_pad_d)") - vector(waves, "v(vref)")
    rx_grid, _ = pad_grid(t, rx_difference, START + 1e-9)
    sample_phases = []
    for clock in ("v(rck)", "v(rckb)"):
        edges = rising(t, vector(waves, clock), vdd, after=START + 1e-9)
        sample_phases.append(float(np.median(lanecalc.phases(edges, rx_grid, UI))))
    # both slicers share the clock path, so the model takes the mean of their phases
    lane_phase = sample_phases[0] + lanecalc.wrap(sample_phases[1] - sample_phases[0], UI) / 2
    print(f"short_run_sample_phase_even_ps = {sample_phases[0] * 1e12:.2f}")
    print(f"short_run_sample_phase_odd_ps = {sample_phases[1] * 1e12:.2f}")
    code0 = code0_edges(t, rx_difference, rx_grid, launches[0] + EDGE_WINDOW, short_sent)

    # TRAINING ON THE MODEL
    if not fixed:
        codes_0 = codes
        codes, model_eye, shift = model_codes(corner, work, results, lane_phase)
        if (codes.zpu, codes.zpd) != (codes_0.zpu, codes_0.zpd):
            raise lanecalc.LaneError(f"training calibrated zpu {codes.zpu}, zpd {codes.zpd} against "
                                     f"{codes_0.zpu}, {codes_0.zpd} found first")
        model = {"eye": model_eye, "shift": shift}
    for key, value in vars(codes).items():
        print(f"code_{key} = {value}")
    print(f"note: the codes are {'fixed by the command line' if fixed else 'those trained on the model'}",
          file=sys.stderr)

    # FULL RUN IN SEGMENTS
    # Each segment powers up on its own and starts further into the same PRBS7 streams, so
    # together they carry the bits of one run of all the half-words.
    # hw_launch loads ck2q by the state of its flops, which moves the edge by about 1 ps with the
    # data. hw_next changes a quarter of a period away from the edges, so a few ps do not matter.
    period = np.diff(launches)
    if np.max(np.abs(period - WORD_PERIOD)) > LAUNCH_TOLERANCE:
        raise lanecalc.LaneError("ck2q is not periodic in the 32-bit run")
    count = args.words // SEGMENTS
    launches = launches[0] + WORD_PERIOD * np.arange(count)
    change_times = launches - WORD_PERIOD / 2 - bench["buffer_delay"]
    stop = launches[0] + count * WORD_PERIOD + LATENCY_BOUND + WORD_PERIOD
    segments, jobs = [], []
    for number in range(SEGMENTS):
        offset = number * count * HALF_WORD
        words, sent = prbs_words(count, offset)
        jobs.append(lane_job(f"full run, segment {number + 1} of {SEGMENTS}", f"lane_{number + 1}", codes, words,
                             change_times, stop, netlist, aggressor_edges, behavioural, bench, drive,
                             offset, supplies))
        segments.append({"offset": offset, "words": words, "sent": sent})
    side_by_side(jobs)
    for segment, job in zip(segments, jobs):
        segment["waves"] = spice.read_raw(job.raw)
        segment["launches"] = launches
        segment["step"] = job.step
    aperture = results["slicer_instant"]["aperture_ps"] * 1e-12 if results else None
    report(segments, vdd, codes, code0, model, not fixed, supplies, aperture)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lane: every simulation of this run took {elapsed_text(usage.ru_utime + usage.ru_stime)} of CPU time",
          file=sys.stderr, flush=True)
    print(cpu.figure())


def edges_by_bit(t, difference, grid, sent, start, max_shift):
    """Crossing offsets from their UI boundaries, keyed by the sent bit that each edge begins.

    The pad bits from START on are aligned with SENT first. A boundary between equal bits
    has no edge, and every crossing near a boundary counts, ringing included.
    """
    first = grid + UI * np.ceil((start - grid) / UI)
    count = int((t[-1] - first) / UI) - 1
    pad_bits = measure.sample(t, difference, first + (np.arange(count) + 0.5) * UI, 0.0).astype(int)
    shift, errors, compared = measure.align(sent, pad_bits.tolist(), max_shift)
    crossings = measure.crossings(t, difference, 0.0, 0)
    edges = {}
    for crossing in crossings[crossings > first]:
        index = int(round((crossing - first) / UI))
        if index < 1 or index >= compared:
            continue
        bit = shift + index
        if sent[bit] != sent[bit - 1]:
            edges.setdefault(bit, []).append(crossing - (first + index * UI))
    return edges, errors


def ddj_fit_of(edges, sent):
    """Least-squares tap coefficients of the data-dependent jitter of bit-keyed EDGES."""
    offsets, features = [], []
    for bit, found in sorted(edges.items()):
        if bit < 4:
            continue
        offsets += found
        features += [lanecalc.edge_features(sent, bit)] * len(found)
    return lanecalc.ddj_fit(offsets, features)


def code0_edges(t, difference, grid, start, sent):
    """The RX pad edges of the 32-bit run at emphasis code 0, keyed by bit, with their tap fit printed."""
    edges, errors = edges_by_bit(t, difference, grid, sent, start, EDGE_ALIGN)
    if errors:
        print(f"note: {errors} pad bits of the 32-bit run differ from those sent", file=sys.stderr)
    kept = {bit: found for bit, found in edges.items() if EDGE_HISTORY <= bit < SHORT_WORDS * HALF_WORD}
    try:
        _, taps = ddj_fit_of(kept, sent)
        for tap, early in enumerate(taps, start=1):
            print(f"ddj_tap{tap}_code0_ps = {early * 1e12:.3f}")
    except lanecalc.LaneError as error:
        print(f"note: no tap fit of the 32-bit run: {error}", file=sys.stderr)
    return kept


def segment_counts(segment, vdd):
    """Bit counts, latency and launch clock-to-output of one segment."""
    waves, sent, launches = segment["waves"], segment["sent"], segment["launches"]
    t = waves["time"]
    full_launches = rising(t, vector(waves, "v(ck2q)"), vdd, after=START)
    nearest = full_launches[np.argmin(np.abs(full_launches[:, None] - launches[None, :]), axis=0)]
    if np.max(np.abs(nearest - launches)) > LAUNCH_TOLERANCE:
        raise lanecalc.LaneError(f"ck2q ran differently in {segment['step']}, so hw_next was mistimed")
    first_launch = launches[0]

    # WORDS AT RD
    rck2_edges = rising(t, vector(waves, "v(rck2)"), vdd, after=first_launch + LATENCY_BOUND)
    _, rows = read_clocked(t, waves, [f"v(rd{i})" for i in range(8)], rck2_edges, vdd, WORD_PERIOD)
    received = rows.astype(int).reshape(-1).tolist()
    _, errors, compared = measure.align(sent, received, 100)

    # LATCH DECISIONS
    edges, decisions, latch = serial_decisions(t, waves, vdd)
    keep = edges > first_launch + LATENCY_BOUND
    latch_shift, latch_errors, latch_bits = measure.align(sent, decisions[keep].tolist(), 100)

    # LATENCY
    # From the ck2q edge at hw_launch's clock pins that launches a half-word to its first bit at the latch.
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
        launch = full_launches[np.argmin(np.abs(full_launches - launches[word]))]
        latency = arrival - launch
        break
    if latency is None:
        raise lanecalc.LaneError(f"no half-word of {segment['step']} whose first bit changes its latch")

    # LAUNCH CLOCK-TO-OUTPUT
    ck2q = rising(t, vector(waves, "v(ck2q)"), vdd, after=START)
    changes = np.concatenate([measure.crossings(t, vector(waves, name), vdd / 2, 0) for name in LAUNCHED])
    clock_to_q = lanecalc.clock_to_output(ck2q, changes[changes > ck2q[0]], WORD_PERIOD)

    print(f"lane: {segment['step']} at PRBS7 offset {segment['offset']}: {errors} errors in {compared} bits at rd, "
          f"{latch_errors} in {latch_bits} at the latches", file=sys.stderr, flush=True)
    return {"rd": (segment["offset"], errors, compared), "latch": (segment["offset"], latch_errors, latch_bits),
            "latency": latency, "clock_to_q": clock_to_q, "start": first_launch + LATENCY_BOUND}


def report(segments, vdd, codes, code0, model, trained, supplies=None, aperture=None):
    counts = [segment_counts(segment, vdd) for segment in segments]
    errors, compared = lanecalc.pool_counts([c["rd"] for c in counts])
    print(f"bit_errors = {errors}")
    print(f"bits = {compared}")
    latch_errors, latch_bits = lanecalc.pool_counts([c["latch"] for c in counts])
    print(f"latch_bit_errors = {latch_errors}")
    print(f"latch_bits = {latch_bits}")

    # EYE AT THE RX PAD
    # Every segment starts from power-up on the same clock grid, so one grid from the crossings
    # of all segments serves them all, and the eye is taken over their UIs laid end to end.
    differences = [vector(s["waves"], "v(rx_pad_d)") - vector(s["waves"], "v(vref)") for s in segments]
    crossings = []
    for segment, difference, count in zip(segments, differences, counts):
        t = segment["waves"]["time"]
        found = measure.crossings(t, difference, 0.0, 0)
        crossings.append(found[found > count["start"]])
    crossings = np.concatenate(crossings)
    if crossings.size < 8:
        raise lanecalc.LaneError("too few crossings at the RX pad")
    centre, _ = lanecalc.quiet_phase(crossings, 0.0, UI)
    grid = centre - UI / 2

    windows, window_bits, pad_counts, sample_phases, energy = [], [], [], {"even": [], "odd": []}, []
    pad_levels, pad_level_bits, vref_levels = [], [], []
    for segment, difference, count_entry in zip(segments, differences, counts):
        t = segment["waves"]["time"]
        sent = segment["sent"]
        first = grid + UI * np.ceil((count_entry["start"] - grid) / UI)
        count = int((t[-1] - first) / UI) - 1
        centres = first + (np.arange(count) + 0.5) * UI
        pad_bits = measure.sample(t, difference, centres, 0.0)
        pad_shift, pad_errors, pad_compared = measure.align(sent, pad_bits.astype(int).tolist(), 100)
        pad_counts.append((segment["offset"], pad_errors, pad_compared))
        count = min(count, len(sent) - pad_shift)
        windows.append((t, difference, first, count))
        window_bits += list(sent[pad_shift:pad_shift + count])
        for name, clock in [("even", "v(rck)"), ("odd", "v(rckb)")]:
            clock_edges = rising(t, vector(segment["waves"], clock), vdd, after=first)
            sample_phases[name] += list(lanecalc.phases(clock_edges, first, UI))

        # settled line levels against vref
        pad_levels += list(np.interp(centres[:count], t, vector(segment["waves"], "v(rx_pad_d)")))
        pad_level_bits += list(sent[pad_shift:pad_shift + count])
        vref_levels.append(float(np.mean(np.interp(centres[:count], t, vector(segment["waves"], "v(vref)")))))

        # energy over this segment's compared bits
        _, _, compared_here = count_entry["rd"]
        bits_in_window = min(compared_here, int((t[-1] - first) / UI))
        joules = {domain: measure.supply_energy(t, vector(segment["waves"], f"i(v{domain})"),
                                                supplies[domain] if supplies and domain in supplies else vdd,
                                                first, first + bits_in_window * UI)
                  for domain in ["tx", "clk", "rx", "agg"]}
        # The aggressor sources deliver what their drivers drew from vdd_agg; rx_term still draws from it.
        for label in ("agga", "aggb"):
            joules["agg"] += measure.supply_energy(t, vector(segment["waves"], f"i(b{label})"),
                                                   vector(segment["waves"], f"v({label}_s)"),
                                                   first, first + bits_in_window * UI)
        energy.append((joules, bits_in_window))

    pad_errors, _ = lanecalc.pool_counts(pad_counts)
    print(f"pad_bit_errors = {pad_errors}")
    t, difference, first = lanecalc.join_windows(windows, UI)
    eye = measure.eye(t, difference, 0.0, UI, first, window_bits)
    label = "trained codes" if trained else "fixed codes"
    eyeplot.write_eye(spice.workdir() / "eye.png", t, difference, first, UI,
                      f"RX pad at {spice.corner().name}, {label}, {len(window_bits)} UI in {len(segments)} segments, "
                      f"transistors", eye)
    # Only an eye at trained codes answers the rows, so a run at fixed codes prints it under other names.
    suffix = "" if trained else "_fixed_codes"
    print(f"eye_width{suffix}_ui = {eye['width_ui']:.4f}")
    print(f"eye_height{suffix}_mv = {eye['height_v'] * 1e3:.2f}")
    print(f"eye_missing_crossings = {eye['missing_crossings']}")
    vref_error = float(np.mean(vref_levels)) - lanecalc.mid_level(pad_levels, pad_level_bits)
    print(f"vref_error_mv = {vref_error * 1e3:.2f}")

    # SAMPLING-POINT MARGINS
    # The slicer decides its aperture after its clock edge, so the margins are taken at that instant,
    # as the model takes them. Without the slicer deck (fixed codes) they fall back to the clock edge.
    if aperture is None:
        print("note: no slicer aperture at fixed codes, so the margins are taken at the clock edge", file=sys.stderr)
    else:
        print(f"slicer_aperture_ps = {aperture * 1e12:.2f}")
    margins = []
    for name in ["even", "odd"]:
        phase = float(np.median(sample_phases[name])) + (aperture or 0.0)
        left, right = measure.margins(eye, phase, UI)
        margins.append((left, right))
        print(f"margin_left_{name}_ps = {left * 1e12:.2f}")
        print(f"margin_right_{name}_ps = {right * 1e12:.2f}")

    # MODEL AGAINST TRANSISTORS
    if model:
        model_width = margin.width_ui(model["eye"])
        model_height = margin.height_mv(model["eye"])
        model_left, model_right = margin.sampling_margins_ps(model["eye"])
        lane_height = eye["height_v"] * 1e3
        print(f"model_eye_width_ui = {model_width:.4f}")
        print(f"model_eye_height_mv = {model_height:.2f}")
        print(f"model_width_err_pct = {abs(model_width - eye['width_ui']) / eye['width_ui'] * 100:.2f}")
        print(f"model_height_err_pct = {abs(model_height - lane_height) / lane_height * 100:.2f}")
        print(f"model_margin_left_ps = {model_left:.2f}")
        print(f"model_margin_right_ps = {model_right:.2f}")
        lane_left = np.mean([left for left, _ in margins]) * 1e12
        lane_right = np.mean([right for _, right in margins]) * 1e12
        print(f"margin_left_model_diff_ps = {model_left - lane_left:.2f}")
        print(f"margin_right_model_diff_ps = {model_right - lane_right:.2f}")

    # DATA-DEPENDENT JITTER
    # The 32-bit run and the first segment both start at PRBS7 bit 0, so their RX pad edges
    # over the same bits differ by the emphasis codes alone.
    opening = segments[0]
    seg_t = opening["waves"]["time"]
    edges, _ = edges_by_bit(seg_t, differences[0], grid, opening["sent"], opening["launches"][0] + EDGE_WINDOW,
                            EDGE_ALIGN)
    common = sorted(set(edges) & set(code0))
    if len(common) < 4:
        raise lanecalc.LaneError(f"{len(common)} edges shared by the 32-bit run and the first segment, 4 needed")
    before = lanecalc.crossing_spread(sum((code0[b] for b in common), []), UI)
    after = lanecalc.crossing_spread(sum((edges[b] for b in common), []), UI)
    print(f"ddj_edges_compared = {len(common)}")
    print(f"ddj_code0_ps = {before * 1e12:.3f}")
    print(f"ddj_trained_ps = {after * 1e12:.3f}")
    print(f"ddj_full_run_ps = {lanecalc.crossing_spread(crossings - grid, UI) * 1e12:.3f}")
    if (codes.pe1, codes.pe2, codes.pe3) == (0, 0, 0):
        print("note: the codes hold every emphasis tap at 0, so the run shows no emphasis at this corner and "
              "emphasis_pays holds by default", file=sys.stderr)
        print("emphasis_pays = 1")
    else:
        print(f"emphasis_pays = {int(after < before)}")

    # AGGRESSOR EDGES
    # Each aggressor's pad edge must match the victim's, or the crosstalk at the victim comes out low.
    pad_edges = {}
    for label, node in [("victim", "v(tx_pad_d)"), ("aggressor_a", "v(agga_near)"), ("aggressor_b", "v(aggb_near)")]:
        found = [aggressor.edge_times(s["waves"]["time"], vector(s["waves"], node), vdd, UI, c["start"])
                 for s, c in zip(segments, counts)]
        for direction in ("rise", "fall"):
            pad_edges[label, direction] = float(np.mean([f[f"{direction}_s"] for f in found]))
            print(f"{label}_edge_{direction}_ps = {pad_edges[label, direction] * 1e12:.2f}")
    mismatch = max(abs(pad_edges[label, direction] - pad_edges["victim", direction])
                   for label in ("aggressor_a", "aggressor_b") for direction in ("rise", "fall"))
    print(f"aggressor_edge_mismatch_ps = {mismatch * 1e12:.2f}")

    # LATENCY
    latency = max(c["latency"] for c in counts)
    print(f"latency_ns = {latency * 1e9:.4f}")
    print(f"launch_clock_to_q_ps = {max(c['clock_to_q'] for c in counts) * 1e12:.2f}")

    # ENERGY
    bits = [b for _, b in energy]
    total = 0.0
    for domain in ["tx", "clk", "rx", "agg"]:
        per_bit = lanecalc.pool_energy([j[domain] for j, _ in energy], bits)
        print(f"energy_{domain}_pj_per_bit = {per_bit * 1e12:.4f}")
        if domain != "agg":
            total += per_bit
    print(f"energy_pj_per_bit = {total * 1e12:.4f}")
    print(f"energy_bits = {sum(bits)}")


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
    except (spice.SimulationError, lanecalc.LaneError, measure.MeasureError, clocking.WaveformError,
            margin.EyeFileError, params.ParamsError) as error:
        print(f"lane: {error}", file=sys.stderr)
        print(cpu.figure())
        sys.exit(1)
