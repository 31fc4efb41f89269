"""Forwarded-clock phase mux and fine delay: delay against select and fine code."""

import sys
from dataclasses import dataclass

import numpy as np

from rocpet import clocking, cpu, impedance, sources, spice

PERIOD = 125e-12
PHASES = 8
PHASE_STEP = PERIOD / PHASES
SOURCE_EDGE = 10e-12
PHASE_BUFFER = "BUFx4_ASAP7_75t_R"
FINE_BITS = 3
FINE_CODES = 2 ** FINE_BITS
SELECT_BITS = 3
WINDOW_PERIODS = 3
SETTLE_PERIODS = 1
LEAD_WINDOWS = 1
# Leakage-only branches keep ngspice cutting the time step at the default 1 pA
# current tolerance, so the decks relax it to 100 pA.
SOLVER_OPTIONS = ".option abstol=1e-10\n"
# Gmin stepping fails on this deck every time, at the MOS-capacitor loads, before source stepping
# finds the operating point, so the deck skips it.
SOURCE_STEPPING = ".option gminsteps=0\n"
TIME_STEP = "0.5p"
MAX_STEP = "1p"
LEG_GATES = ["gpb", "gp5", "gp4", "gp3", "gp2", "gp1", "gp0", "gnb", "gn5", "gn4", "gn3", "gn2", "gn1", "gn0"]


# LANE LOADS ON THE CK AND CKB SPINES
# In the lane, ph0 and ph4 reach the serialiser through receivers of their own, whose spines (ck and ckb)
# feed tx_pe and, on ck, the first divider. The benches hang copies of those input stages on the spines,
# with the real div2 on ck. tx_pe's dynamic clock gates are lumped into one MOS capacitor of each
# polarity, as ser2_pe itself balances ckb against ck.
def _device(name, drain, gate, source, polarity, fins):
    kind, bulk = ("nmos_lvt", "0") if polarity == "n" else ("pmos_lvt", "vdd_load")
    return (f"N{name} {drain} {gate} {source} {bulk} {kind} l=20n nfin={fins} "
            f"delvtrand={{agauss(0, sigvt/sqrt({fins}), 1)}}\n")


def _inverter(name, output, node, fins, wire="{0.15f*cscale*wscale}"):
    return (_device(f"{name}_n", output, node, "0", "n", fins)
            + _device(f"{name}_p", output, node, "vdd_load", "p", fins)
            + f"C{name} {output} 0 {wire}\n")


def _chain(name, node, fins):
    """Inverters in series from NODE, each loading the one before with its gate."""
    text = ""
    for k, size in enumerate(fins):
        output = f"{name}_{k}"
        text += _inverter(f"{name}{k}", output, node, size)
        node = output
    return text


def spine_load(label, spine, kind, supply="vdd", mux=True):
    """Lane loads on SPINE besides tx_pe: the first divider on ck, and one mux input unless the bench has the mux."""
    text = f"* lane loads on {spine}\n"
    if kind == "ck":
        text += f"X{label}_div {spine} {label}_ck4 {label}_ck4b {supply} 0 div2\n"
    if not mux:
        return text

    # one mux input branch, its enables off as for every phase that is not selected
    text += (_device(f"{label}_mux_np", f"{label}_mux_tn", spine, "0", "n", 3)
             + _device(f"{label}_mux_nt", "0", "0", f"{label}_mux_tn", "n", 3)
             + _device(f"{label}_mux_pp", f"{label}_mux_tp", spine, "vdd_load", "p", 5)
             + _device(f"{label}_mux_pt", "0", "vdd_load", f"{label}_mux_tp", "p", 5))
    return text.replace("vdd_load", supply)


def tx_pe_load(label, spine, kind, supply="vdd"):
    """Copies of tx_pe's input stages on SPINE, for a bench without tx_pe."""
    text = f"* copies of the tx_pe inputs on {spine}\n"
    text += _chain(f"{label}_early", spine, [4, 3]) + _chain(f"{label}_late", spine, [4, 3])
    text += _chain(f"{label}_detect", spine, [2, 6 if kind == "ck" else 3])
    text += _chain(f"{label}_gate", spine, [2, 1])
    if kind == "ck":
        text += (_device(f"{label}_flops_n", "0", spine, "0", "n", 8)
                 + _device(f"{label}_flops_p", "vdd_load", spine, "vdd_load", "p", 8))
    else:
        text += (_device(f"{label}_latch_n", "0", spine, "0", "n", 4 + 6)
                 + _device(f"{label}_latch_p", "vdd_load", spine, "vdd_load", "p", 6))
    return text.replace("vdd_load", supply)


# BENCH SOURCES
# A kit buffer that only drives a bench input becomes a source behind a resistor of about the buffer's
# output resistance (at tt, mid-swing, the pull-up and pull-down mean). A short deck at the corner times
# the buffer into a copy of the input's load and two trial sources through the resistor into two more,
# and the source takes the edge and delays that give the input the buffer's mid-level crossings and
# its 30-70 % edge time.
BUFFER_OHMS = {"BUFx4_ASAP7_75t_R": 1050.0, "BUFx2_ASAP7_75t_R": 2300.0}
TRIAL_EDGES = (6e-12, 12e-12)
DRIVE_FIRST = 2 * PERIOD
EDGE_FRACTIONS = (0.3, 0.7)
# The buffer passes the first rise after a long low about 0.25 ps later than the rises of a running
# clock, so clocks and data are timed on a second rise and fall, and steps, which stand alone, on the first.
DRIVE_PATTERNS = {
    "clock": (None, (1, 1)),
    "data": ([(DRIVE_FIRST + k * PERIOD / 2, (k + 1) % 2) for k in range(4)], (2, 3)),
    "step": ([(DRIVE_FIRST, 1), (DRIVE_FIRST + PERIOD, 0)], (0, 1)),
}


@dataclass
class Drive:
    """How a source behind OHMS stands in for a kit buffer: EDGE for the source, and how much later than
    the buffer's own input source it crosses mid-level, rising and falling."""
    rise_delay: float
    fall_delay: float
    edge: float
    ohms: float

    def clock(self, name, node, first, high, period, inverted=False):
        """Source and resistor onto NODE for a buffer fed a clock that first crosses at FIRST and stays
        past mid-level for HIGH; INVERTED starts it high."""
        lead, trail = (self.fall_delay, self.rise_delay) if inverted else (self.rise_delay, self.fall_delay)
        levels = ("{vdd}", "0") if inverted else ("0", "{vdd}")
        return (sources.clock(name, f"{name}_src", first + lead, high + trail - lead, period, self.edge, *levels)
                + "\n" + sources.through(name, f"{name}_src", node, self.ohms) + "\n")

    def data(self, name, node, changes, initial=0):
        """Source and resistor onto NODE for a buffer fed CHANGES, (time, bit) pairs at mid-level."""
        moved = [(at + (self.rise_delay if bit else self.fall_delay), bit) for at, bit in changes]
        return (sources.data(name, f"{name}_src", moved, self.edge, initial=initial) + "\n"
                + sources.through(name, f"{name}_src", node, self.ohms) + "\n")


def _edge_figures(t, v, vdd, times):
    """The load's next mid-level crossing after each source crossing of TIMES, (time, direction) pairs
    for a rise and a fall, and the mean 30-70 % time of the two edges."""
    figures = []
    for at, direction in times:
        label = "rise" if direction > 0 else "fall"
        mid = clocking.crossings(t, v, vdd / 2, direction)
        ends = [clocking.crossings(t, v, fraction * vdd, direction) for fraction in EDGE_FRACTIONS]
        mid = mid[mid > at]
        ends = [crossings[crossings > at - PERIOD / 8] for crossings in ends]
        if mid.size == 0 or any(crossings.size == 0 for crossings in ends) or mid[0] > at + PERIOD / 2:
            raise spice.SimulationError(f"the bench-source deck shows no {label} within half a period "
                                        f"of {at * 1e12:.1f} ps")
        figures.append((mid[0], abs(ends[1][0] - ends[0][0])))
    (rise, rise_edge), (fall, fall_edge) = figures
    return rise, fall, (rise_edge + fall_edge) / 2


def buffer_drive(cell, load, vdd, kind="clock", directory=None, name="bench_source"):
    """The Drive that stands in for kit buffer CELL into LOAD(node, label), the deck lines of one copy of
    the load. KIND is clock for a tanh clock into the buffer, data for a ramp of a running pattern and
    step for a ramp after a long still time."""
    if cell not in BUFFER_OHMS:
        raise spice.SimulationError(f"no source resistance is known for {cell}")
    if kind not in DRIVE_PATTERNS:
        raise ValueError(f"bench source kind {kind!r}")
    ohms = BUFFER_OHMS[cell]
    pattern, (rise_index, fall_index) = DRIVE_PATTERNS[kind]
    stop = DRIVE_FIRST + 2.5 * PERIOD
    if kind == "clock":
        timed = [(DRIVE_FIRST + rise_index * PERIOD, 1), (DRIVE_FIRST + (fall_index + 0.5) * PERIOD, -1)]
    else:
        timed = [(pattern[rise_index][0], 1), (pattern[fall_index][0], -1)]

    def source(label, edge, node):
        if kind == "clock":
            return sources.clock(label, node, DRIVE_FIRST, PERIOD / 2, PERIOD, edge) + "\n"
        return sources.data(label, node, pattern, edge) + "\n"

    deck = spice.deck_head(f"{cell} as a bench source") + SOLVER_OPTIONS
    deck += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n"
    deck += source("in", SOURCE_EDGE, "in") + f"Xbuffer 0 bench in buffered {cell}\n" + load("buffered", "buffered")
    nodes = ["buffered"]
    for k, edge in enumerate(TRIAL_EDGES):
        deck += (source(f"trial{k}", edge, f"trial{k}_src")
                 + sources.through(f"trial{k}", f"trial{k}_src", f"trial{k}", ohms) + "\n"
                 + load(f"trial{k}", f"trial{k}"))
        nodes.append(f"trial{k}")
    deck += (".control\n"
             f"tran 0.25p {stop:.4e} 0 0.5p\n"
             f"write {name}.raw {' '.join(f'v({node})' for node in nodes)}\n"
             ".endc\n.end\n")
    waves = spice.read_raw(spice.run(name, deck, directory).raw)
    t = waves["time"]
    rise, fall, edge = _edge_figures(t, waves["v(buffered)"], vdd, timed)
    trials = [_edge_figures(t, waves[f"v({node})"], vdd, timed) for node in nodes[1:]]
    trial_edges = [trial[2] for trial in trials]
    if not trial_edges[1] > trial_edges[0]:
        raise spice.SimulationError("a slower source did not give a slower edge in the bench-source deck")
    weight = (edge - trial_edges[0]) / (trial_edges[1] - trial_edges[0])
    chosen = TRIAL_EDGES[0] + weight * (TRIAL_EDGES[1] - TRIAL_EDGES[0])
    if chosen <= 0:
        raise spice.SimulationError(f"{cell} edges faster than a source through {ohms:g} ohm can give")
    through_rise = trials[0][0] + weight * (trials[1][0] - trials[0][0])
    through_fall = trials[0][1] + weight * (trials[1][1] - trials[0][1])
    return Drive(float(rise - through_rise), float(fall - through_fall), float(chosen), ohms)


def schedule():
    """(phsel, fine) of each window: start-up, every fine code at select 0, every select at fine 0.

    The selects come last and in rising order, because a jump from the last select back to the first
    took more than a period to settle at ss.
    """
    rows = [(0, 0)]
    rows += [(0, fine) for fine in range(1, FINE_CODES)]
    rows += [(select, 0) for select in range(PHASES)]
    return rows


def _code_pwl(values, vdd, window):
    points = [(0.0, vdd * values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            start = n * window
            points.append((start, vdd * values[n - 1]))
            points.append((start + SOURCE_EDGE / 2, vdd * values[n]))
    if len(points) == 1:
        points.append((window, vdd * values[0]))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def phase_load(node, label):
    """A bench phase's load here: the mux side's and the serialiser side's clock receivers, and the wire."""
    return (f"X{label}_mux {node} {label}_mux_spine vdd 0 tx_clkin\n"
            f"X{label}_serialiser {node} {label}_serialiser_spine vdd 0 tx_clkin\n"
            f"C{label} {node} 0 {{0.15f*cscale*wscale}}\n")


def _deck(rows, vdd, drive):
    window = WINDOW_PERIODS * PERIOD
    deck = spice.deck_head("forwarded clock phase mux and fine delay") + SOLVER_OPTIONS + SOURCE_STEPPING
    deck += ("Vdd vdd 0 {vdd}\n"
             "Vclock vdd_clock 0 {vdd}\n")

    # bench phases
    for phase in range(PHASES):
        rise = PERIOD + phase * PHASE_STEP + SOURCE_EDGE / 2
        deck += (drive.clock(f"pad{phase}", f"pad{phase}", rise, PERIOD / 2, PERIOD)
                 + f"Cpad{phase} pad{phase} 0 {{0.15f*cscale*wscale}}\n"
                 f"Xrx{phase} pad{phase} ph{phase} vdd 0 tx_clkin\n")

    # codes, one setting a window
    for bit in range(SELECT_BITS):
        values = [(select >> bit) & 1 for select, _ in rows]
        deck += f"Vphsel{bit} phsel{bit} 0 pwl({_code_pwl(values, vdd, window)})\n"
    for bit in range(FINE_BITS):
        values = [(fine >> bit) & 1 for _, fine in rows]
        deck += f"Vfine{bit} fine{bit} 0 pwl({_code_pwl(values, vdd, window)})\n"

    # mux, fine delay and the clock pre-driver as load
    phases = " ".join(f"ph{phase}" for phase in range(PHASES - 1, -1, -1))
    deck += (f"Xmux {phases} phsel2 phsel1 phsel0 ck vdd_clock 0 clk_phmux\n"
             "Xfine ck fine2 fine1 fine0 ckd vdd_clock 0 clk_finedly\n")
    reset = " ".join("vdd" if bit else "0" for bit in impedance.code_bits(impedance.RESET_CODE))
    gates = " ".join(f"{leg}_load" for leg in LEG_GATES)
    deck += f"Xpre ckd {reset} {reset} {gates} vdd 0 tx_predrv\n"

    # serialiser receivers on ph0 and ph4 with their lane loads, and the dummy receivers on the other
    # phases, after the blocks so that these keep their threshold draws; the mux spines carry nothing
    # else, as in the lane
    deck += "".join(f"Xrxd{phase} pad{phase} sd{phase} vdd 0 tx_clkin\n" for phase in range(PHASES))
    deck += spine_load("lane_ck", "sd0", "ck", mux=False) + tx_pe_load("lane_ck", "sd0", "ck")
    deck += spine_load("lane_ckb", "sd4", "ckb", mux=False) + tx_pe_load("lane_ckb", "sd4", "ckb")

    stop = len(rows) * window
    deck += (".control\n"
             f"tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP}\n"
             f"write clkpath.raw v(pad0) {' '.join(f'v(ph{phase})' for phase in range(PHASES))} v(ck) v(ckd) "
             "i(Vclock)\n"
             ".endc\n.end\n")
    return deck


def _window_delay(t, reference, signal, level, start, stop):
    """Mean delay, modulo the period, from rising edges of REFERENCE to those of SIGNAL."""
    ref_edges = clocking.crossings(t, reference, level, 1)
    sig_edges = clocking.crossings(t, signal, level, 1)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    sig_edges = sig_edges[(sig_edges >= start) & (sig_edges < stop)]
    if ref_edges.size < 1 or sig_edges.size < 1:
        raise spice.SimulationError(f"no clock edge between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    offsets = []
    for edge in sig_edges:
        earlier = ref_edges[ref_edges <= edge]
        base = earlier[-1] if earlier.size else ref_edges[0] - PERIOD
        offsets.append((edge - base) % PERIOD)
    offsets = np.asarray(offsets)
    if np.ptp(offsets) > 0.5e-12:
        raise spice.SimulationError(f"delay moves by {np.ptp(offsets) * 1e12:.2f} ps within one window")
    return float(offsets.mean())


def delay_table(directory=None):
    """Delay from the bench phase ph0 at the tx_clkin input to ck for each select at fine 0, and to ckd
    for each fine code at select 0, in ps; the fine range is the last code's delay over code 0."""
    corner = spice.corner()
    rows = schedule()
    drive = buffer_drive(PHASE_BUFFER, phase_load, corner.vdd, "clock", directory, "bench_phase")
    run = spice.run("clkpath", _deck(rows, corner.vdd, drive), directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    level = corner.vdd / 2
    window = WINDOW_PERIODS * PERIOD
    select_ps = [None] * PHASES
    mux_ps = [None] * PHASES
    fine_ps = [None] * FINE_CODES
    duty = []
    duty_added = []
    power = []
    for n, (select, fine) in enumerate(rows):
        if n < LEAD_WINDOWS:
            continue
        start, stop = n * window + SETTLE_PERIODS * PERIOD, (n + 1) * window
        keep = (t >= start) & (t <= stop)
        if fine == 0:
            select_ps[select] = _window_delay(t, waves["v(pad0)"], waves["v(ck)"], level, start, stop) * 1e12
            mux_ps[select] = _window_delay(t, waves[f"v(ph{select})"], waves["v(ck)"], level, start, stop) * 1e12
        if select == 0:
            fine_ps[fine] = _window_delay(t, waves["v(pad0)"], waves["v(ckd)"], level, start, stop) * 1e12
        duty.append(clocking.duty_error(t[keep], waves["v(ckd)"][keep], level, PERIOD) * 1e12)
        phase = waves[f"v(ph{select})"][keep]
        duty_added.append(duty[-1] - clocking.duty_error(t[keep], phase, level, PERIOD) * 1e12)
        power.append(corner.vdd * -np.trapezoid(waves["i(vclock)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    _, fine_range = fine_steps(fine_ps)
    return {"select_ps": select_ps, "mux_ps": mux_ps, "fine_ps": fine_ps, "fine_range_ps": fine_range,
            "duty_error_ps": duty, "duty_added_ps": duty_added, "power_w": power}


def phase_steps(select_ps):
    """Delay steps between neighbouring selects, the wrap from the last to the first included."""
    if len(select_ps) != PHASES:
        raise ValueError(f"{len(select_ps)} select delays, {PHASES} expected")
    period_ps = PERIOD * 1e12
    return [(select_ps[(s + 1) % PHASES] - select_ps[s]) % period_ps for s in range(PHASES)]


def fine_steps(fine_ps):
    if len(fine_ps) != FINE_CODES:
        raise ValueError(f"{len(fine_ps)} fine delays, {FINE_CODES} expected")
    period_ps = PERIOD * 1e12
    # Delays relative to code 0, wrapped into half a period either side, so a
    # delay that passes a period boundary still counts as later.
    relative = [(delay - fine_ps[0] + period_ps / 2) % period_ps - period_ps / 2 for delay in fine_ps]
    return [b - a for a, b in zip(relative, relative[1:])], relative[-1]


# REPORT
def main():
    table = delay_table()
    steps = phase_steps(table["select_ps"])
    fine, fine_range = fine_steps(table["fine_ps"])
    for select, delay in enumerate(table["select_ps"]):
        print(f"select{select}_ps = {delay:.3f}")
    for fine_code, delay in enumerate(table["fine_ps"]):
        print(f"fine{fine_code}_ps = {delay:.3f}")
    figures = {
        "phase_step_min_ps": min(steps),
        "phase_step_max_ps": max(steps),
        "fine_range_ps": fine_range,
        "fine_step_min_ps": min(fine),
        "fine_step_max_ps": max(fine),
        "fine_monotonic": int(all(step > 0 for step in fine)),
        "duty_error_ps": max(table["duty_error_ps"], key=abs),
        "duty_added_ps": max(table["duty_added_ps"], key=abs),
        "mux_delay_spread_ps": max(table["mux_ps"]) - min(table["mux_ps"]),
        "mux_fine_power_uw": max(table["power_w"]) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
