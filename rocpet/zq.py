"""Calibration replica tables and comparator offset at the corner that signoff hands the bench."""

import math

import numpy as np

from rocpet import clocking, impedance, sources, spice

CODE_BITS = impedance.CODE_BITS
CODE_COUNT = impedance.CODE_COUNT
NODE_RATIOS = (0.3, 0.5, 0.7)     # forced node voltages, fractions of vdd
REFERENCE_OHM = 200.0
REPLICA_SCALE = 4.0               # replica resistance over driver resistance

MEASURED_CODES = (0, 1, 2, 4, 8, 16, 32, 63)   # base leg alone, each trim leg alone, a check
CODE_WINDOW = 150e-12
READ = 10e-12
SOURCE_EDGE = 5e-12
MAX_STEP = "1p"                   # larger steps stall at the code edges
SETTLE_TOLERANCE = 1e-3

COMPARATORS = 16                  # threshold draws in the offset deck
SEARCH_RANGE = 20e-3              # volts either side of zero
SEARCH_STEPS = 9
COMPARATOR_MAX_STEP = "3p"        # 5 ps stalls the time step at the strobe buffer
RESOLVED_FRACTION = 0.1           # a decision must lie this close to a rail
SYSTEM_RANGE = (176.0, 224.0)     # bench reference, ohm; about +-20 mV at the node
SYSTEM_CURRENT = (-200e-6, 200e-6)  # current into node, A; about +-20 mV across 100 ohm
SYSTEM_STEPS = 8

# STROBE
# Every comparator deck starts from an operating point, where the comparators sit precharged on
# settled inputs as after the logic's settle cycles, and strobes once. The strobe is a source
# behind a resistor with the rise and delay of the two kit buffers that drove it, taken at the
# corner from a deck of the same run with the buffers on the same number of comparators.
STROBE = 10e-12                   # rise at the buffers' input
STROBE_READ_AFTER = 450e-12       # decision read inside the strobe's high phase
STROBE_BUFFERS = ("BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R")
STROBE_OHM = 600.0                # BUFx4's output resistance at its rails, 731 ohm high and 536 ohm low at tt
STROBE_TRIAL_EDGES = (4e-12, 8e-12, 16e-12, 32e-12, 64e-12, 128e-12, 192e-12)
TRIAL_DELAY = max(STROBE_TRIAL_EDGES) / 2   # mid-ramp of every trial after STROBE, so the longest starts after 0
STROBE_TOLERANCE = 0.5e-12        # a deck's strobe against the buffers'
# Every output within RESOLVED_FRACTION of a rail and every split beyond 1 - 2 RESOLVED_FRACTION,
# in vdd^2, since the outputs lie within vdd/2 of the middle and the splits within vdd
DECIDED = 0.5 - RESOLVED_FRACTION
# The operating points of the decks with zq_replica or kit buffers start from a singular matrix.
# Gmin stepping then took 300 to 460 Newton iterations, and source stepping takes 80 to 180 to
# the same point, within 3 uV at the comparator's inputs and 0.1 fs at the strobe.
SOURCE_STEPPING = ".option gminsteps=0\n"

# REPLICA OUTPUT NETWORK
DIVIDER_OHM = 5000.0              # each half of the midpoint divider
DIVIDER_SWITCH_OHM = 250.0        # its enable switches, as the netlist sizes them

REFERENCE_LEGS = ["rrb"] + [f"rr{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
NODE_LEGS = ["rnb"] + [f"rn{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
PULL_DOWN_LEGS = ["rdb"] + [f"rd{bit}" for bit in range(CODE_BITS - 1, -1, -1)]


class ZqError(ValueError):
    pass


# TABLE ARITHMETIC
def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ZqError(f"{name} is not a list of numbers") from exc
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ZqError(f"{name} is empty or holds a value that is not a number")
    return array


def check_tables(tables):
    """Shapes and signs of a replica table dict; returns vnode, ipu and ipd as arrays."""
    for key in ("vnode_v", "ipu_ma", "ipd_ma", "rref_ohm", "vmid_ratio"):
        if key not in tables:
            raise ZqError(f"replica tables lack {key}")
    vnode = _finite(tables["vnode_v"], "vnode_v")
    if vnode.shape != (len(NODE_RATIOS),) or np.any(np.diff(vnode) <= 0):
        raise ZqError(f"vnode_v must be {len(NODE_RATIOS)} rising voltages, not {tables['vnode_v']}")
    currents = []
    for key in ("ipu_ma", "ipd_ma"):
        try:
            array = np.asarray(tables[key], dtype=float)
        except (TypeError, ValueError) as exc:
            raise ZqError(f"{key} is not a table of numbers") from exc
        if array.shape != (CODE_COUNT, len(NODE_RATIOS)):
            raise ZqError(f"{key} has shape {array.shape}, not ({CODE_COUNT}, {len(NODE_RATIOS)})")
        if not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise ZqError(f"{key} holds a current that is not a positive number")
        currents.append(array)
    for key in ("rref_ohm", "vmid_ratio"):
        value = tables[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ZqError(f"{key} is {value}, not a positive number")
    return vnode, currents[0], currents[1]


def _quadratic(vnode, currents):
    vnode = _finite(vnode, "vnode")
    currents = _finite(currents, "currents")
    if vnode.shape != (3,) or currents.shape[-1] != 3:
        raise ZqError("a quadratic needs three voltages and three currents")
    return vnode, currents


def interpolate(vnode, currents, voltage):
    """Current at VOLTAGE from the three-point table, quadratic in voltage."""
    vnode, currents = _quadratic(vnode, currents)
    result = np.zeros(currents.shape[:-1])
    for i in range(3):
        weight = 1.0
        for j in range(3):
            if j != i:
                weight *= (voltage - vnode[j]) / (vnode[i] - vnode[j])
        result = result + weight * currents[..., i]
    return result


def slope(vnode, currents, voltage):
    """Derivative of the three-point quadratic at VOLTAGE, current per volt."""
    vnode, currents = _quadratic(vnode, currents)
    result = np.zeros(currents.shape[:-1])
    for i in range(3):
        others = [vnode[j] for j in range(3) if j != i]
        denominator = (vnode[i] - others[0]) * (vnode[i] - others[1])
        result = result + (2 * voltage - others[0] - others[1]) / denominator * currents[..., i]
    return result


def replica_ohm(tables, vdd, voltage=None):
    """Pull-up and pull-down resistance of the replica at every code, at VOLTAGE (vdd/2 by default)."""
    vnode, ipu, ipd = check_tables(tables)
    voltage = vdd / 2 if voltage is None else voltage
    if not 0 < voltage < vdd:
        raise ZqError(f"node voltage {voltage} V lies outside 0 to {vdd} V")
    pull_up = (vdd - voltage) / (interpolate(vnode, ipu, voltage) * 1e-3)
    pull_down = voltage / (interpolate(vnode, ipd, voltage) * 1e-3)
    return pull_up, pull_down


def tracking_error_pct(replica, driver, scale=REPLICA_SCALE):
    """Largest |replica / (scale * driver) - 1| over the codes, in percent, with its code."""
    replica = _finite(replica, "replica resistance")
    driver = _finite(driver, "driver resistance")
    if replica.shape != driver.shape or replica.ndim != 1:
        raise ZqError(f"{replica.size} replica values against {driver.size} driver values")
    if np.any(replica <= 0) or np.any(driver <= 0):
        raise ZqError("a resistance is not positive")
    error = np.abs(replica / (scale * driver) - 1) * 100
    code = int(np.argmax(error))
    return float(error[code]), code


def search_codes(tables, vdd):
    """Codes a plain search of the tables picks: pull-up against the reference, then pull-down against it.

    The pull-up code is the one whose current at vmid is nearest what the
    reference draws there, and the pull-down code the one nearest the
    pull-up's current at vmid. The lower code wins a tie.
    """
    vnode, ipu, ipd = check_tables(tables)
    vmid = tables["vmid_ratio"] * vdd
    if not vnode[0] <= vmid <= vnode[-1]:
        raise ZqError(f"vmid {vmid:.4f} V lies outside the table's voltages")
    wanted = vmid / tables["rref_ohm"] * 1e3
    up = interpolate(vnode, ipu, vmid)
    pu_code = int(np.argmin(np.abs(up - wanted)))
    down = interpolate(vnode, ipd, vmid)
    pd_code = int(np.argmin(np.abs(down - up[pu_code])))
    return pu_code, pd_code


def source_networks(tables, vdd, code, rscale):
    """Source resistances behind zq_comp's inputs at the pull-up trip of CODE, in ohm.

    The sense side is the reference copy's legs at CODE in parallel with the
    reference, as the small-signal slope of the table at vmid. The vmid side
    is the two halves of the divider with their enable switches in parallel.
    """
    vnode, ipu, _ = check_tables(tables)
    if not isinstance(code, int) or not 0 <= code < CODE_COUNT:
        raise ZqError(f"code {code} lies outside 0 to {CODE_COUNT - 1}")
    if not isinstance(rscale, (int, float)) or not math.isfinite(rscale) or rscale <= 0:
        raise ZqError(f"rscale {rscale} is not a positive number")
    vmid = tables["vmid_ratio"] * vdd
    if not vnode[0] <= vmid <= vnode[-1]:
        raise ZqError(f"vmid {vmid:.4f} V lies outside the table's voltages")
    conductance = -float(slope(vnode, ipu[code], vmid)) * 1e-3 + 1 / tables["rref_ohm"]
    if conductance <= 1 / tables["rref_ohm"]:
        raise ZqError(f"the legs at code {code} do not draw less current as the node rises")
    return {"sense_ohm": 1 / conductance, "vmid_ohm": (DIVIDER_OHM * rscale + DIVIDER_SWITCH_OHM) / 2}


def model_keys(tables):
    """The zq_replica keys of the model's parameter file, one code a key."""
    vnode, ipu, ipd = check_tables(tables)
    keys = {"vnode_v": list(vnode)}
    for code in range(CODE_COUNT):
        keys[f"ipu_ma_{code}"] = list(ipu[code])
    for code in range(CODE_COUNT):
        keys[f"ipd_ma_{code}"] = list(ipd[code])
    keys["rref_ohm"] = [tables["rref_ohm"]]
    keys["vmid_ratio"] = [tables["vmid_ratio"]]
    return keys


# WINDOW READING
def window_means(t, values, windows, tolerance=SETTLE_TOLERANCE):
    """Mean of VALUES in each (start, stop) window; every window must hold settled points."""
    t = _finite(t, "time")
    values = _finite(values, "values")
    if t.shape != values.shape or t.ndim != 1:
        raise ZqError(f"time and values do not match: {t.shape} and {values.shape}")
    means = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        chunk = values[inside]
        if chunk.size < 3:
            raise ZqError(f"{chunk.size} points in the window {start:.4e} to {stop:.4e} s")
        mean = float(chunk.mean())
        if np.ptp(chunk) > tolerance * abs(mean):
            raise ZqError(f"not settled in the window {start:.4e} to {stop:.4e} s")
        means.append(mean)
    return means


def compose(measured):
    """Currents of every code from code 0 and each single-bit code, by superposition.

    MEASURED maps a code to its currents at the node voltages and must hold
    code 0 and every power of two below CODE_COUNT.
    """
    needed = [0] + [1 << bit for bit in range(CODE_BITS)]
    for code in needed:
        if code not in measured:
            raise ZqError(f"no reading for code {code}")
    base = _finite(measured[0], "code 0")
    steps = [_finite(measured[1 << bit], f"code {1 << bit}") - base for bit in range(CODE_BITS)]
    if any(step.shape != base.shape for step in steps):
        raise ZqError("readings differ in length")
    table = np.empty((CODE_COUNT,) + base.shape)
    for code in range(CODE_COUNT):
        table[code] = base + sum(steps[bit] for bit in range(CODE_BITS) if code >> bit & 1)
    return table


def superposition_error_pct(measured, code=CODE_COUNT - 1):
    """Largest difference between the composed and the measured currents of CODE, in percent."""
    if code not in measured:
        raise ZqError(f"no reading for code {code}")
    reading = _finite(measured[code], f"code {code}")
    return float(np.max(np.abs(compose(measured)[code] / reading - 1)) * 100)


# OFFSET SEARCH
def decision(level, vdd, swapped):
    """Logic view of one comparator output level: 1 when the node side is higher."""
    if not isinstance(level, (int, float, np.floating)) or not math.isfinite(level):
        raise ZqError(f"comparator output {level} is not a number")
    if RESOLVED_FRACTION * vdd < level < (1 - RESOLVED_FRACTION) * vdd:
        raise ZqError(f"comparator output {level:.3f} V is not resolved")
    high = level >= vdd / 2
    return int(high != bool(swapped))


def bisect(low, high, probe, above):
    """Next interval of a search for the trip point after the decision ABOVE at PROBE."""
    if not low <= probe <= high:
        raise ZqError(f"probe {probe} lies outside {low} to {high}")
    return (low, probe) if above else (probe, high)


def trip_point(low, high, limit=SEARCH_RANGE):
    """Middle of the final interval; an interval at either end of the range found no trip."""
    if low <= -limit or high >= limit:
        raise ZqError(f"no trip point inside +-{limit * 1e3:.1f} mV")
    return (low + high) / 2


def offset_statistics(offsets, swapped):
    """Offset of the first draw, its swapped repeat, sigma over all draws and the worst swap residual."""
    offsets = _finite(offsets, "offsets")
    swapped = _finite(swapped, "swapped offsets")
    if offsets.shape != swapped.shape or offsets.ndim != 1 or offsets.size < 2:
        raise ZqError("offsets and swapped offsets must be two equal lists of two draws or more")
    residual = (offsets + swapped) / 2
    return {
        "offset_mv": float(offsets[0] * 1e3),
        "offset_swapped_mv": float(swapped[0] * 1e3),
        "sigma_mv": float(np.std(offsets, ddof=1) * 1e3),
        "residual_mv": float(residual[np.argmax(np.abs(residual))] * 1e3),
        "draws": int(offsets.size),
    }


# REPLICA DECK
def _pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(CODE_BITS - 1, -1, -1))


def _code_pwl(bit, vdd):
    points = [(0.0, 0.0)]
    level = 0
    for index, code in enumerate(MEASURED_CODES):
        value = (code >> bit) & 1
        if value != level:
            start = index * CODE_WINDOW
            points.append((start, vdd * level))
            points.append((start + SOURCE_EDGE, vdd * value))
            level = value
    return " ".join(f"{t:.5e} {v:.5g}" for t, v in points)


def replica_tables(directory=None):
    """Leg currents of both replica copies against code at three node voltages.

    Each node voltage has its own pair of replicas: copy "ref" with sel = 0 and
    its reference pin held by a source, copy "node" with sel = 1 and its node
    held. A held node makes every leg independent of the others, so the base
    leg alone and each trim leg alone give every code by superposition, and
    code 63 is measured as a check. Holding each node still also keeps the
    drain swing off the leg gates, whose small decode gates would otherwise
    need about 200 ps to recover.
    """
    corner = spice.corner()
    vdd = corner.vdd
    codes = _pins("code")
    deck = spice.deck_head("zq_replica leg currents against code")
    deck += (".option abstol=1e-10\n"
             "Vdd vdd 0 {vdd}\n"
             "Ven en 0 {vdd}\n"
             "Vsel_ref sel_ref 0 0\n"
             "Vsel_node sel_node 0 {vdd}\n")
    for bit in range(CODE_BITS):
        deck += f"Vcode{bit} code{bit} 0 pwl({_code_pwl(bit, vdd)})\n"
    saved = []
    for index, ratio in enumerate(NODE_RATIOS):
        deck += (f"Vrzq{index} rzq_ref{index} 0 {{{ratio}*vdd}}\n"
                 f"Vnode{index} node_node{index} 0 {{{ratio}*vdd}}\n"
                 f"Xref{index} {codes} {codes} en sel_ref rzq_ref{index} node_ref{index} sense_ref{index} "
                 f"vmid_ref{index} vdd 0 zq_replica\n"
                 f"Xnode{index} {codes} {codes} en sel_node rzq_node{index} node_node{index} sense_node{index} "
                 f"vmid_node{index} vdd 0 zq_replica\n"
                 f"Rref_node{index} rzq_node{index} 0 {{200*(1+rref_err)}}\n")
        saved += [f"@r.xref{index}.{leg}[i]" for leg in REFERENCE_LEGS]
        saved += [f"@r.xnode{index}.{leg}[i]" for leg in NODE_LEGS + PULL_DOWN_LEGS]
        saved += [f"v(vmid_ref{index})", f"v(vmid_node{index})"]
    stop = len(MEASURED_CODES) * CODE_WINDOW
    deck += (".control\n"
             f"save {' '.join(saved)}\n"
             f"tran 1p {stop:.5e} 0 {MAX_STEP}\n"
             "write zq_replica_tables.raw\n"
             ".endc\n.end\n")
    run = spice.run("zq_replica_tables", deck, directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    windows = [((index + 1) * CODE_WINDOW - READ, (index + 1) * CODE_WINDOW)
               for index in range(len(MEASURED_CODES))]

    def vector(name):
        for key in (name, f"i({name})"):
            if key in waves:
                return waves[key]
        raise spice.SimulationError(f"zq_replica_tables: no vector {name}")

    def legs(instance, names, sign=1.0):
        total = sum(vector(f"@r.{instance}.{leg}[i]") for leg in names) * sign
        return window_means(t, total * 1e3, windows)

    measured = {"ref": {}, "node": {}, "down": {}}
    for index in range(len(NODE_RATIOS)):
        columns = {"ref": legs(f"xref{index}", REFERENCE_LEGS),
                   "node": legs(f"xnode{index}", NODE_LEGS),
                   "down": legs(f"xnode{index}", PULL_DOWN_LEGS, -1.0)}
        for key, column in columns.items():
            for code, current in zip(MEASURED_CODES, column):
                measured[key].setdefault(code, []).append(current)
    ipu = compose(measured["ref"])
    ipu_node = compose(measured["node"])
    ipd = compose(measured["down"])
    vmid = [float(vector(f"v(vmid_{copy}1)")[-1]) for copy in ("ref", "node")]
    tables = {
        "vnode_v": [ratio * vdd for ratio in NODE_RATIOS],
        "ipu_ma": ipu.tolist(),
        "ipd_ma": ipd.tolist(),
        "rref_ohm": REFERENCE_OHM * (1 + corner.rref_err),
        "vmid_ratio": vmid[0] / vdd,
        "ipu_node_ma": ipu_node.tolist(),
        "vmid_node_ratio": vmid[1] / vdd,
        "pu_copy_diff_pct": float(np.max(np.abs(ipu_node / ipu - 1)) * 100),
        "superposition_err_pct": max(superposition_error_pct(measured[key]) for key in measured),
        "corner": corner.name,
        "vdd_v": vdd,
    }
    check_tables(tables)
    return tables


# COMPARATOR DECK
def _comparator_ic(names, vdd):
    return ".ic " + " ".join(f"v({name}.q)=0 v({name}.qb)={vdd:.4g}" for name in names) + "\n"


def _buffered_strobe(vdd, node):
    """The strobe as the kit buffers gave it: a 5 ps ramp at STROBE into BUFx2 and BUFx4."""
    start = STROBE - SOURCE_EDGE / 2
    return (f"Vstrobe_{node} {node}_pwl 0 pwl(0 0 {start:.5e} 0 {start + SOURCE_EDGE:.5e} {vdd:.4g})\n"
            # The kit buffer's input gate stalls the time step when a source drives it directly.
            f"Rstrobe_{node} {node}_pwl {node}_in 1k\n"
            f"Cstrobe_{node}_in {node}_in 0 1f\n"
            f"X{node}_in 0 vdd {node}_in {node}_mid {STROBE_BUFFERS[0]}\n"
            f"C{node}_mid {node}_mid 0 {{0.15f*cscale*wscale}}\n"
            f"X{node}_out 0 vdd {node}_mid {node} {STROBE_BUFFERS[1]}\n")


def _strobe_source(strobe, node="strobe", ohms=STROBE_OHM):
    """The strobe onto NODE as a source behind OHMS, rising at STROBE plus its delay with its edge.

    The dictionary is strobe_source's, or a trial's edge and delay in seconds.
    """
    for key in ("edge", "delay"):
        value = strobe.get(key) if isinstance(strobe, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ZqError(f"strobe {key} is {value}, not a positive number")
    if STROBE + strobe["delay"] - strobe["edge"] / 2 <= 0:
        raise ZqError(f"a {strobe['edge'] * 1e12:.1f} ps strobe edge would start before time 0")
    ramp = sources.data(node, f"{node}_src", [(STROBE + strobe["delay"], 1)], strobe["edge"])
    return ramp + "\n" + sources.through(node, f"{node}_src", node, ohms) + "\n"


def _strobe_load(node, count, vdd, wire="2f"):
    """COUNT comparators on the strobe NODE with their inputs 1 mV apart, and the strobe wire."""
    vcm = vdd / 2
    deck = f"C{node} {node} 0 {{{wire}*cscale*wscale}}\n"
    for index in range(count):
        deck += (f"X{node}_cmp{index} {node}_inp {node}_inn 0 {node} {node}_out{index} vdd 0 zq_comp\n"
                 f"C{node}_load{index} {node}_out{index} 0 {{0.6f*cscale}}\n")
    return deck + (f"V{node}_inp {node}_inp 0 {vcm + 0.5e-3:.6g}\n"
                   f"V{node}_inn {node}_inn 0 {vcm - 0.5e-3:.6g}\n")


def strobe_deck(vdd, count):
    """The kit buffers on COUNT comparators, and a source for each of STROBE_TRIAL_EDGES on one.

    A trial's one comparator sits behind COUNT times the source resistance with a COUNT-th of
    the wire, which gives the node of COUNT equal comparators behind the source resistance.
    """
    trials = [f"trial{index}" for index in range(len(STROBE_TRIAL_EDGES))]
    deck = spice.deck_head(f"zq_comp strobe on {count} comparators, kit buffers and sources") + SOURCE_STEPPING
    deck += "Vdd vdd 0 {vdd}\n" + _buffered_strobe(vdd, "buffered") + _strobe_load("buffered", count, vdd)
    for node, edge in zip(trials, STROBE_TRIAL_EDGES):
        deck += (_strobe_source({"edge": edge, "delay": TRIAL_DELAY}, node, STROBE_OHM * count)
                 + _strobe_load(node, 1, vdd, f"{2 / count:.6g}f"))
    pairs = [(f"xbuffered_cmp{index}", f"buffered_out{index}") for index in range(count)]
    pairs += [(f"x{node}_cmp0", f"{node}_out0") for node in trials]
    stop = STROBE + max(STROBE_TRIAL_EDGES) + 50e-12
    return (deck + _comparator_ic([instance for instance, _ in pairs], vdd) + _comparator_guess(vdd, pairs, False)
            + ".control\n"
            f"tran 1p {stop:.5e} 0 {COMPARATOR_MAX_STEP}\n"
            f"write {{name}}.raw {' '.join(f'v({node})' for node in ['buffered'] + trials)}\n"
            ".endc\n.end\n")


def strobe_rise(t, strobe, vdd, sent=STROBE):
    """Delay of a strobe's rise at vdd/2 from SENT and its 20-80 % rise time; one rise only."""
    rises = clocking.crossings(t, strobe, vdd / 2, 1)
    edges = clocking.transition_times(t, strobe, 0.0, vdd, 1)
    if rises.size != 1 or len(edges) != 1:
        raise ZqError(f"the strobe rises {rises.size} times, not once")
    return float(rises[0] - sent), float(edges[0])


def strobe_fit(buffered, trials, edges=STROBE_TRIAL_EDGES):
    """Edge and delay of the source that copies the BUFFERED rise, from the TRIALS of EDGES.

    BUFFERED and each trial are (delay, rise time) pairs, a trial's delay counted from its own
    mid-ramp. The source's edge and the delay of its node are interpolated between the two
    trials whose rise times bracket the buffers', the upper pair where more do. The trials'
    rise must grow from there on; below it the shortest ramps give the rise of the resistor
    and load alone, which may not grow.
    """
    if len(trials) != len(edges) or len(edges) < 2:
        raise ZqError(f"{len(trials)} trial strobes for {len(edges)} source edges")
    rise = np.array([trial[1] for trial in trials])
    wanted = buffered[1]
    brackets = [index for index in range(len(edges) - 1) if rise[index] <= wanted <= rise[index + 1]]
    if not brackets:
        raise ZqError(f"the buffers' {wanted * 1e12:.2f} ps rise lies outside the sources' "
                      f"{rise.min() * 1e12:.2f} to {rise.max() * 1e12:.2f} ps")
    low = brackets[-1]
    if np.any(np.diff(rise[low:]) <= 0):
        raise ZqError("the strobe's rise at the comparators does not grow with the source's")
    share = (wanted - rise[low]) / (rise[low + 1] - rise[low])
    edge = edges[low] + share * (edges[low + 1] - edges[low])
    lag = trials[low][0] + share * (trials[low + 1][0] - trials[low][0])
    return {"edge": float(edge), "delay": float(buffered[0] - lag), "buffered_delay": float(buffered[0]),
            "buffered_rise": float(wanted)}


def strobe_source(count, directory=None):
    """The strobe source of decks with COUNT comparators at this corner, from the kit buffers' deck."""
    vdd = spice.corner().vdd
    name = f"zq_strobe_{count}"
    run = spice.run(name, strobe_deck(vdd, count).replace("{name}", name), directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    buffered = strobe_rise(t, waves["v(buffered)"], vdd)
    trials = [strobe_rise(t, waves[f"v(trial{index})"], vdd, STROBE + TRIAL_DELAY)
              for index in range(len(STROBE_TRIAL_EDGES))]
    return strobe_fit(buffered, trials)


def strobe_error(t, strobe, vdd, source):
    """Difference of a deck's strobe rise at vdd/2 from the buffers', in seconds; fails beyond STROBE_TOLERANCE."""
    delay, _ = strobe_rise(t, strobe, vdd)
    error = delay - source["buffered_delay"]
    if abs(error) > STROBE_TOLERANCE:
        raise ZqError(f"the strobe rises {error * 1e12:.2f} ps from the buffers' rise")
    return error


def _offset_deck(vdd, probes, strobe, swapped):
    """Every draw at its own probe on ideal sources, one strobe, straight or swapped."""
    vcm = vdd / 2
    deck = spice.deck_head("zq_comp offset search step")
    deck += ("Vdd vdd 0 {vdd}\n" + _strobe_source(strobe) + "Cstrobe strobe 0 {2f*cscale*wscale}\n"
             f"Vswap swap 0 {vdd if swapped else 0.0:.4g}\n")
    for index, probe in enumerate(probes):
        deck += (f"Vinp{index} inp{index} 0 {vcm + probe / 2:.6g}\n"
                 f"Vinn{index} inn{index} 0 {vcm - probe / 2:.6g}\n"
                 f"Xcmp{index} inp{index} inn{index} swap strobe out{index} vdd 0 zq_comp\n"
                 f"Cload{index} out{index} 0 {{0.6f*cscale}}\n")
    return deck + _comparator_run(vdd, _pairs(len(probes)), swapped)


def _comparator_guess(vdd, pairs, swapped):
    """A first guess of the operating point: every comparator precharged, its inputs at vdd/2.

    Without it the operating point of a deck of many comparators starts from a singular matrix
    and takes gmin stepping, about 150 Newton iterations.
    """
    guesses = []
    for instance, output in pairs:
        guesses += [f"v({instance}.{node})={vdd / 2:.4g}" for node in ("ip", "in")]
        guesses += [f"v({instance}.{node})={vdd:.4g}" for node in ("outp", "outn", "dn", "dp", "ob")]
        guesses += [f"v({instance}.swapb)={0.0 if swapped else vdd:.4g}", f"v({output})=0"]
    return ".nodeset " + " ".join(guesses) + "\n"


def _comparator_run(vdd, pairs, swapped, saved=()):
    """The latches' initial states, the transient from the operating point and the vectors to keep.

    PAIRS are (instance, output) of each comparator. A bench monitor, decided, is the least over
    the comparators of the output's distance from vdd/2 times the latch's split, which exceeds
    DECIDED only once every latch has split and every output lies at the rail that its split
    gives. The run stops there, or else just past the read at STROBE_READ_AFTER. Nothing pauses
    the run before that, so its time steps are those of a run to the read.
    """
    terms = [f"(v({output})-{vdd / 2:.6g})*(v({instance}.outp)-v({instance}.outn))" for instance, output in pairs]
    monitor = terms[-1]
    for term in reversed(terms[:-1]):
        monitor = f"min({term}, {monitor})"
    kept = ["v(strobe)"] + [f"v({output}) v({instance}.outp) v({instance}.outn)" for instance, output in pairs]
    return (f"Bdecided decided 0 V = {monitor}\n"
            + _comparator_ic([instance for instance, _ in pairs], vdd) + _comparator_guess(vdd, pairs, swapped)
            + ".control\n"
            f"stop when v(decided) > {DECIDED * vdd * vdd:.6g}\n"
            f"tran 1p {STROBE + STROBE_READ_AFTER + 10e-12:.5e} 0 {COMPARATOR_MAX_STEP}\n"
            f"write {{name}}.raw {' '.join(kept + list(saved))}\n"
            ".endc\n.end\n")


def read_decisions(waves, pairs, vdd, swapped):
    """Each comparator's decision, read at STROBE_READ_AFTER or where the run stopped once all had decided.

    An output read before the read time must agree with its latch's split: a high output
    goes with outp above outn, since outn falls when ip is the higher input.
    """
    t = waves["time"]
    read = min(STROBE + STROBE_READ_AFTER, float(t[-1]))
    if read < STROBE:
        raise ZqError("the run stops before the strobe")
    decided = []
    for instance, output in pairs:
        level = _read_at(t, waves[f"v({output})"], read)
        above = decision(level, vdd, swapped)
        split = _read_at(t, waves[f"v({instance}.outp)"], read) - _read_at(t, waves[f"v({instance}.outn)"], read)
        if read < STROBE + STROBE_READ_AFTER and (level >= vdd / 2) != (split > 0):
            raise ZqError(f"{instance} was read at {read * 1e12:.1f} ps before its output followed its latch")
        decided.append(above)
    return decided


def _pairs(count):
    return [(f"xcmp{index}", f"out{index}") for index in range(count)]


def _source_offset_deck(vdd, probes, source, strobe, swapped):
    """Every draw on zq_replica's output network, one strobe.

    The probe moves the sense side alone, as in the replica, and vmid stays
    at vdd/2 behind its divider. The divider's capacitor recovers from a
    kick in about 1.3 ns, so a second strobe in the same run would see the
    first one's kick and the swap's feedthrough, which the logic's settle
    cycles let die away. Straight and swapped therefore run as separate
    decks of the same draws.
    """
    vcm = vdd / 2
    deck = spice.deck_head("zq_comp offset search step on the replica's source impedance")
    deck += ("Vdd vdd 0 {vdd}\n" + _strobe_source(strobe) + "Cstrobe strobe 0 {2f*cscale*wscale}\n"
             f"Vswap swap 0 {vdd if swapped else 0.0:.4g}\n"
             f"Vvmid vmid_src 0 {vcm:.6g}\n")
    for index, probe in enumerate(probes):
        deck += (_source_network(index, source, f"{vcm + probe:.6g}")
                 + f"Xcmp{index} inp{index} inn{index} swap strobe out{index} vdd 0 zq_comp\n"
                 f"Cload{index} out{index} 0 {{0.6f*cscale}}\n")
    return deck + _comparator_run(vdd, _pairs(len(probes)), swapped)


def _source_network(index, source, sense_level):
    """zq_replica's outputs seen from one comparator: node resistance and capacitance, then the output pass gate.

    The pass gates are nominal devices with no threshold draw of their own,
    so the comparators keep the draws they have with ideal sources.
    """
    for key in ("sense_ohm", "vmid_ohm"):
        value = source.get(key) if isinstance(source, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ZqError(f"source resistance {key} is {value}, not a positive number")
    return (f"Vsense{index} sense_src{index} 0 {sense_level}\n"
            f"Rrzq{index} sense_src{index} rzq{index} {source['sense_ohm']:.6g}\n"
            f"Crzq{index} rzq{index} 0 {{0.15f*cscale*wscale}}\n"
            f"Nnsense{index} inp{index} vdd rzq{index} 0 nmos_lvt l=20n nfin=8\n"
            f"Npsense{index} inp{index} 0 rzq{index} vdd pmos_lvt l=20n nfin=8\n"
            f"Csense{index} inp{index} 0 {{0.15f*cscale*wscale}}\n"
            f"Rmid{index} vmid_src mid{index} {source['vmid_ohm']:.6g}\n"
            f"Cmid{index} mid{index} 0 {{500f*cscale}}\n"
            f"Nnvmid{index} inn{index} vdd mid{index} 0 nmos_lvt l=20n nfin=8\n"
            f"Npvmid{index} inn{index} 0 mid{index} vdd pmos_lvt l=20n nfin=8\n"
            f"Cvmid{index} inn{index} 0 {{0.15f*cscale*wscale}}\n")


def _read_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise ZqError(f"no waveform at {when:.4e} s")
    return float(np.interp(when, t, v))


def decision_delays(t, strobe, out, vdd):
    """Delay from each strobe rise to the output crossing that follows it, for every output crossing."""
    t = _finite(t, "time")
    strobe = _finite(strobe, "strobe")
    out = _finite(out, "output")
    if not t.shape == strobe.shape == out.shape or t.ndim != 1:
        raise ZqError("time, strobe and output do not match")

    def cross(v, rising_only):
        above = v >= vdd / 2
        index = np.nonzero(~above[:-1] & above[1:])[0] if rising_only else np.nonzero(above[:-1] != above[1:])[0]
        return t[index] + (vdd / 2 - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])

    rises = cross(strobe, True)
    if rises.size == 0:
        raise ZqError("the strobe never rises")
    delays = []
    for moment in cross(out, False):
        before = rises[rises < moment]
        if before.size == 0:
            raise ZqError(f"the output moves at {moment:.4e} s before any strobe")
        delays.append(float(moment - before[-1]))
    return delays


def comparator_offset(directory=None, source=None, strobe=None):
    """Input-referred offset of zq_comp at vdd/2 common mode, by bisection over SEARCH_STEPS steps.

    Each step strobes every draw twice, straight and swapped, at the middle
    of its current interval, in two decks of the same draws. The first draw
    is the deck's own comparator; sigma is over all COMPARATORS draws of the
    fixed seed. SOURCE holds the source resistances of source_networks, and
    without it the inputs are ideal sources. STROBE is the strobe_source of
    COMPARATORS comparators, which this run takes when none is given.
    """
    corner = spice.corner()
    vdd = corner.vdd
    strobe = strobe_source(COMPARATORS, directory) if strobe is None else strobe
    intervals = [[(-SEARCH_RANGE, SEARCH_RANGE), (-SEARCH_RANGE, SEARCH_RANGE)] for _ in range(COMPARATORS)]
    delays = []
    strobe_errors = []
    for step in range(SEARCH_STEPS):
        probes = [tuple((low + high) / 2 for low, high in pair) for pair in intervals]
        for side, swapped in ((0, False), (1, True)):
            sides = [pair[side] for pair in probes]
            if source is None:
                deck = _offset_deck(vdd, sides, strobe, swapped)
            else:
                deck = _source_offset_deck(vdd, sides, source, strobe, swapped)
            name = f"zq_comp_offset_{step}_{int(swapped)}"
            run = spice.run(name, deck.replace("{name}", name), directory)
            waves = spice.read_raw(run.raw)
            t = waves["time"]
            strobe_errors.append(strobe_error(t, waves["v(strobe)"], vdd, strobe))
            decided = read_decisions(waves, _pairs(COMPARATORS), vdd, swapped)
            for index, pair in enumerate(intervals):
                low, high = pair[side]
                pair[side] = bisect(low, high, probes[index][side], decided[index])
                if step == SEARCH_STEPS - 1:
                    delays += decision_delays(t, waves["v(strobe)"], waves[f"v(out{index})"], vdd)
    straight = [trip_point(*pair[0]) for pair in intervals]
    swapped = [trip_point(*pair[1]) for pair in intervals]
    result = offset_statistics(straight, swapped)
    result["resolution_mv"] = 2 * SEARCH_RANGE / 2 ** SEARCH_STEPS * 1e3
    result["runs"] = 2 * SEARCH_STEPS
    if not delays:
        raise ZqError("no comparator output moved in the last search step")
    result["decision_ps"] = max(delays) * 1e12
    result["strobe_error_ps"] = max(strobe_errors, key=abs) * 1e12
    result["corner"] = corner.name
    return result


# IN-SYSTEM OFFSET
def _system_deck(vdd, pu_code, pd_code, knob, swapped, strobe):
    """zq_replica into zq_comp, one strobe from the operating point.

    Without PD_CODE the pull-up copy at PU_CODE meets a bench reference of
    KNOB ohm. With it, sel is high and the pull-down copy at PD_CODE meets
    the node copy at PU_CODE, with KNOB amperes into node. STROBE is the
    strobe_source of one comparator.
    """
    pull_up = " ".join("vdd" if bit else "0" for bit in impedance.code_bits(pu_code))
    pull_down = pull_up if pd_code is None else " ".join(
        "vdd" if bit else "0" for bit in impedance.code_bits(pd_code))
    if pd_code is None:
        title, sel, reference = "pull-up against the reference", 0.0, f"{knob:.6g}"
    else:
        title, sel, reference = "pull-down against the pull-up", vdd, "{200*(1+rref_err)}"
    deck = spice.deck_head(f"zq_replica and zq_comp, {title}") + SOURCE_STEPPING
    deck += "Vdd vdd 0 {vdd}\n" + _strobe_source(strobe) + "Cstrobe strobe 0 {2f*cscale*wscale}\n"
    deck += (f"Vswap swap 0 {vdd if swapped else 0.0:.4g}\n"
             f"Vsel sel 0 {sel:.4g}\n"
             f"Xrep {pull_up} {pull_down} vdd sel rzq node sense vmid vdd 0 zq_replica\n"
             f"Rext rzq 0 {reference}\n"
             "Cpin rzq 0 {0.15f*cscale*wscale}\n"
             "Xcmp sense vmid swap strobe out vdd 0 zq_comp\n"
             "Cload out 0 {0.6f*cscale}\n")
    if pd_code is not None:
        # An ideal current source leaves the node's own source impedance as it is.
        deck += f"Inode 0 node {knob:.6g}\n"
    return deck + _comparator_run(vdd, [("xcmp", "out")], swapped, ["v(sense)", "v(vmid)"])


def interval_trip(low, high, readings):
    """Node-minus-vmid difference at the trip point, from the readings at the two ends of the final interval."""
    for end in (low, high):
        if end not in readings:
            raise ZqError(f"no reading at the interval end {end}")
    return (readings[low] + readings[high]) / 2


def knob_search(knob_range, probe, steps=SYSTEM_STEPS):
    """Trip point of node minus vmid by bisecting a bench knob that raises the node.

    PROBE(step, value) returns the node-minus-vmid reading before the strobe
    and the comparator's decision at that knob value.
    """
    low, high = knob_range
    if not low < high:
        raise ZqError(f"knob range {knob_range} does not rise")
    readings = {}
    for step in range(steps):
        value = (low + high) / 2
        reading, above = probe(step, value)
        if not isinstance(reading, (int, float)) or not math.isfinite(reading):
            raise ZqError(f"reading {reading} at {value} is not a number")
        readings[value] = reading
        low, high = bisect(low, high, value, above)
    if low == knob_range[0] or high == knob_range[1]:
        raise ZqError(f"no trip point between {knob_range[0]} and {knob_range[1]}")
    return interval_trip(low, high, readings)


def system_offset(pu_code, pd_code=None, directory=None, strobe=None):
    """Trip point of node minus vmid with zq_comp on zq_replica's own outputs, straight and swapped.

    Without PD_CODE the bench reference resistor is bisected so the reference
    pin crosses vmid at PU_CODE. With it, a current into node is bisected so
    the node crosses vmid with the pull-down at PD_CODE against the pull-up
    at PU_CODE. Each run starts from the operating point and strobes once,
    as a decision after the logic's settle time does. What is left of the
    mean of the two is the error that the swapped repeat cannot cancel, such
    as kickback that reaches the two inputs unequally. STROBE is the
    strobe_source of one comparator, which this run takes when none is given.
    """
    corner = spice.corner()
    vdd = corner.vdd
    strobe = strobe_source(1, directory) if strobe is None else strobe
    knob_range = SYSTEM_RANGE if pd_code is None else SYSTEM_CURRENT
    prefix = "zq_system" if pd_code is None else "zq_system_pd"
    before = STROBE / 2
    trips = []
    for swapped in (False, True):
        def probe(step, value):
            name = f"{prefix}_{int(swapped)}_{step}"
            deck = _system_deck(vdd, pu_code, pd_code, value, swapped, strobe).replace("{name}", name)
            run = spice.run(name, deck, directory)
            waves = spice.read_raw(run.raw)
            t = waves["time"]
            strobe_error(t, waves["v(strobe)"], vdd, strobe)
            reading = _read_at(t, waves["v(sense)"], before) - _read_at(t, waves["v(vmid)"], before)
            [above] = read_decisions(waves, [("xcmp", "out")], vdd, swapped)
            return reading, above
        trips.append(knob_search(knob_range, probe))
    return {"offset_mv": trips[0] * 1e3, "offset_swapped_mv": trips[1] * 1e3,
            "residual_mv": (trips[0] + trips[1]) / 2 * 1e3, "runs": 2 * SYSTEM_STEPS}


# OFF CURRENT
def off_current(directory=None):
    """Supply current of a disabled replica with its reference and an idle comparator.

    The operating point holds the comparator's latch in a set state through
    .ic, and a short transient from it gives the current.
    """
    corner = spice.corner()
    vdd = corner.vdd
    ones = " ".join(["vdd"] * CODE_BITS)
    deck = spice.deck_head("zq_replica and zq_comp disabled")
    # The deck head's 1 Gohm shunt on every node would add about 0.7 nA a node
    # to the supply current, so it is raised out of the way for this figure.
    deck += (".option rshunt=1e15\n"
             "Vdd vdd 0 {vdd}\n"
             "Vzq vzq 0 {vdd}\n"
             "Vsel sel 0 0\n"
             f"Xrep {ones} {ones} 0 sel rzq node sense vmid vzq 0 zq_replica\n"
             "Rref rzq 0 {200*(1+rref_err)}\n"
             "Xcmp sense vmid 0 0 cmp vzq 0 zq_comp\n"
             "Ccmp cmp 0 {0.15f*cscale*wscale}\n"
             + _comparator_ic(["xcmp"], vdd) +
             ".control\n"
             "tran 1p 20p\n"
             "print i(vzq)[length(i(vzq))-1]\n"
             ".endc\n.end\n")
    run = spice.run("zq_off", deck, directory, raw=False)
    for line in run.log.splitlines():
        if line.strip().lower().startswith("i(vzq)["):
            return -float(line.split("=")[1])
    raise spice.SimulationError("zq_off: no supply current in the log")
