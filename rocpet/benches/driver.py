"""SST driver impedance against code, and the pre-driver and driver edges at 16 Gb/s."""

import sys

import numpy as np

from rocpet import clocking, cpu, impedance, sources, spice
from rocpet.benches import clkpath

UI = 62.5e-12
INPUT_BUFFER = "BUFx4_ASAP7_75t_R"
SOURCE_EDGE = 10e-12
PATTERN_BITS = 40
LEAD_BITS = 4
CODE_WINDOW = 100e-12
CODE_READ = 10e-12
SETTLE_TOLERANCE = 1e-3
# Leakage-only branches keep ngspice cutting the time step at the default 1 pA
# current tolerance, so the decks relax it to 100 pA.
SOLVER_OPTIONS = ".option abstol=1e-10\n"
GATES = ["gpb", "gp5", "gp4", "gp3", "gp2", "gp1", "gp0", "gnb", "gn5", "gn4", "gn3", "gn2", "gn1", "gn0"]


def _pins(prefix, count=impedance.CODE_BITS):
    return " ".join(f"{prefix}{bit}" for bit in range(count - 1, -1, -1))


def _slice(name, d, zpu, zpd, pad, predrv_supply="vdd"):
    """Pre-driver and driver with their gate nets under a common suffix."""
    gates = " ".join(f"{gate}_{name}" for gate in GATES)
    return (f"Xpre_{name} {d} {zpu} {zpd} {gates} {predrv_supply} 0 tx_predrv\n"
            f"Xdrv_{name} {gates} {pad} vdd 0 tx_driver\n")


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# IMPEDANCE SWEEP
def _code_pwl(bit, vdd):
    points = [(0.0, 0.0)]
    level = 0
    for code in range(impedance.CODE_COUNT):
        value = impedance.code_bits(code)[impedance.CODE_BITS - 1 - bit]
        if value != level:
            start = code * CODE_WINDOW
            points.append((start, vdd * level))
            points.append((start + SOURCE_EDGE / 2, vdd * value))
            level = value
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def impedance_table(directory=None):
    """Pull-up and pull-down impedance at every code, at the current corner.

    The pad is held at vdd/2 by a source. Copy "up" sends a 1 and copy "down"
    a 0, and both take the same code on zpu and zpd.
    """
    corner = spice.corner()
    vdd = corner.vdd
    code_pins = _pins("code")
    deck = spice.deck_head("driver impedance against code") + SOLVER_OPTIONS
    # The inputs hold still, so a resistor from each rail stands in for the kit buffer that held them.
    deck += ("Vdd vdd 0 {vdd}\n"
             + sources.through("d_up", "vdd", "d_up", clkpath.BUFFER_OHMS[INPUT_BUFFER]) + "\n"
             + sources.through("d_down", "0", "d_down", clkpath.BUFFER_OHMS[INPUT_BUFFER]) + "\n"
             + "Vpad_up pad_up 0 {vdd/2}\n"
             "Vpad_down pad_down 0 {vdd/2}\n")
    # Codes step once a window and each is read at the end of its window. An
    # operating point for each code would need gmin stepping every time.
    for bit in range(impedance.CODE_BITS):
        deck += f"Vcode{bit} code{bit} 0 pwl({_code_pwl(bit, vdd)})\n"
    deck += _slice("up", "d_up", code_pins, code_pins, "pad_up")
    deck += _slice("down", "d_down", code_pins, code_pins, "pad_down")
    stop = impedance.CODE_COUNT * CODE_WINDOW
    deck += (".control\n"
             f"tran 1p {stop:.4e}\n"
             "write driver_impedance.raw v(pad_up) v(pad_down) i(Vpad_up) i(Vpad_down)\n"
             ".endc\n.end\n")
    run = spice.run("driver_impedance", deck, directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    codes = list(range(impedance.CODE_COUNT))
    pull_up, pull_down = [], []
    for code in codes:
        end = (code + 1) * CODE_WINDOW
        window = (t >= end - CODE_READ) & (t <= end)
        current_up = waves["i(vpad_up)"][window]
        current_down = -waves["i(vpad_down)"][window]
        for current in (current_up, current_down):
            if current.size < 3:
                raise spice.SimulationError(f"code {code}: {current.size} points in the read window")
            if np.ptp(current) > SETTLE_TOLERANCE * abs(current.mean()):
                raise spice.SimulationError(f"code {code}: pad current has not settled in its window")
        pull_up.append(impedance.pull_up_ohm(vdd, float(waves["v(pad_up)"][window].mean()), float(current_up.mean())))
        pull_down.append(impedance.pull_down_ohm(float(waves["v(pad_down)"][window].mean()), float(current_down.mean())))
    return {"codes": codes, "zpu_ohm": pull_up, "zpd_ohm": pull_down}


def calibrated_codes(table):
    """Codes nearest 50 ohm for pull-up and pull-down, with their impedances."""
    zpu_code, zpu_ohm = impedance.nearest_code(table["codes"], table["zpu_ohm"])
    zpd_code, zpd_ohm = impedance.nearest_code(table["codes"], table["zpd_ohm"])
    return {"zpu_code": zpu_code, "zpu_ohm": zpu_ohm, "zpd_code": zpd_code, "zpd_ohm": zpd_ohm}


# TRANSIENT
def predrv_load(node, label):
    """tx_predrv's first two data stages as they load its input, with the wire to it."""
    return (f"N{label}_n1 {label}_db {node} 0 0 nmos_lvt l=20n nfin=3\n"
            f"N{label}_p1 {label}_db {node} vdd vdd pmos_lvt l=20n nfin=5\n"
            f"C{label}_db {label}_db 0 {{0.15f*cscale*wscale}}\n"
            f"N{label}_n2 {label}_dt {label}_db 0 0 nmos_lvt l=20n nfin=10\n"
            f"N{label}_p2 {label}_dt {label}_db vdd vdd pmos_lvt l=20n nfin=15\n"
            f"C{label}_dt {label}_dt 0 {{0.15f*cscale*wscale}}\n"
            f"C{label} {node} 0 {{0.15f*cscale*wscale}}\n")


def data_changes(bits):
    """(time, bit) changes at mid-level of the bench data, each bit's edge centred SOURCE_EDGE / 2 into its UI."""
    return [(n * UI + SOURCE_EDGE / 2, bit) for n, bit in enumerate(bits) if n and bit != bits[n - 1]]


def transient(zpu_code, zpd_code, name, directory=None):
    """Pre-driver and driver into the pad and a 100/100 ohm split termination."""
    corner = spice.corner()
    vdd = corner.vdd
    bits = [0] * LEAD_BITS + prbs7(PATTERN_BITS)
    stop = len(bits) * UI
    deck = spice.deck_head("driver transient at 16 Gb/s") + SOLVER_OPTIONS
    drive = clkpath.buffer_drive(INPUT_BUFFER, predrv_load, vdd, "data", directory, f"{name}_source")
    deck += ("Vdd vdd 0 {vdd}\n"
             "Vpredrv vdd_predrv 0 {vdd}\n"
             + drive.data("d", "d", data_changes(bits), bits[0]) +
             "Cd d 0 {0.15f*cscale*wscale}\n"
             "Cpad pad 0 {150f*cscale}\n"
             "Rterm_up pad vdd {100*rscale}\n"
             "Rterm_down pad 0 {100*rscale}\n")
    zpu = " ".join("vdd" if b else "0" for b in impedance.code_bits(zpu_code))
    zpd = " ".join("vdd" if b else "0" for b in impedance.code_bits(zpd_code))
    deck += _slice("tx", "d", zpu, zpd, "pad", "vdd_predrv")
    gates = " ".join(f"v({gate}_tx)" for gate in GATES)
    deck += (".control\n"
             f"tran 0.25p {stop:.4e}\n"
             f"write {name}.raw v(d) v(pad) {gates} i(Vpredrv)\n"
             ".endc\n.end\n")
    run = spice.run(name, deck, directory)
    waves = spice.read_raw(run.raw)
    start = LEAD_BITS * UI
    keep = waves["time"] >= start
    return {key: value[keep] for key, value in waves.items()}, vdd


def predrv_power_w(waves, vdd):
    """Mean pre-driver supply power over the pattern."""
    t = waves["time"]
    return vdd * -np.trapezoid(waves["i(vpredrv)"], t) / (t[-1] - t[0])


def gate_edge_ps(waves, vdd):
    """Slowest 20-80 % edge over the leg gates that toggle."""
    t = waves["time"]
    worst = None
    for gate in GATES:
        v = waves[f"v({gate}_tx)"]
        if np.ptp(v) < 0.5 * vdd:
            continue
        for direction in (1, -1):
            edges = clocking.transition_times(t, v, 0.0, vdd, direction)
            if edges.size == 0:
                raise spice.SimulationError(f"{gate}: no full edge")
            worst = max(worst or 0.0, float(edges.max()))
    if worst is None:
        raise spice.SimulationError("no leg gate toggled")
    return worst * 1e12


def pad_figures(waves, vdd):
    t, v = waves["time"], waves["v(pad)"]
    low, high = clocking.levels(v)
    rises = clocking.transition_times(t, v, low, high, 1)
    falls = clocking.transition_times(t, v, low, high, -1)
    if rises.size == 0 or falls.size == 0:
        raise spice.SimulationError("the pad shows no full edge")
    middle = (low + high) / 2
    delays = [clocking.delays(t, waves["v(d)"], v, vdd / 2, middle, direction, direction)
              for direction in (1, -1)]
    if any(d.size == 0 for d in delays):
        raise spice.SimulationError("no edge of d reaches the pad")
    return {"pad_rise_ps": float(rises.max()) * 1e12, "pad_fall_ps": float(falls.max()) * 1e12,
            "swing_mv": (high - low) * 1e3, "d_to_pad_ps": max(float(d.max()) for d in delays) * 1e12}


# REPORT
def main():
    table = impedance_table()
    chosen = calibrated_codes(table)
    codes = table["codes"]
    reset = codes.index(impedance.RESET_CODE)
    step = max(impedance.step_max_pct(codes, table["zpu_ohm"]),
               impedance.step_max_pct(codes, table["zpd_ohm"]))
    low, high = impedance.common_range(codes, table["zpu_ohm"], table["zpd_ohm"])
    figures = {
        "zpu_ohm": chosen["zpu_ohm"],
        "zpd_ohm": chosen["zpd_ohm"],
        "zpu_code": chosen["zpu_code"],
        "zpd_code": chosen["zpd_code"],
        "zpu_untrimmed_ohm": table["zpu_ohm"][reset],
        "zpd_untrimmed_ohm": table["zpd_ohm"][reset],
        "step_max_pct": step,
        "code_monotonic": int(impedance.monotonic(codes, table["zpu_ohm"]) and impedance.monotonic(codes, table["zpd_ohm"])),
        "range_low_ohm": low,
        "range_high_ohm": high,
    }

    waves, vdd = transient(chosen["zpu_code"], chosen["zpd_code"], "driver_tran")
    figures.update(pad_figures(waves, vdd))
    edge = gate_edge_ps(waves, vdd)
    figures["predrv_power_uw"] = predrv_power_w(waves, vdd) * 1e6
    waves_full, _ = transient(impedance.CODE_COUNT - 1, impedance.CODE_COUNT - 1, "driver_tran_full")
    figures["predrv_edge_ps"] = max(edge, gate_edge_ps(waves_full, vdd))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
