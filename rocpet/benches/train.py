import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from rocpet import channel, clocking, cpu, impedance, margin, params, pe, spice, stepresp, zq
from rocpet.benches import channel as channel_bench
from rocpet.benches import clkpath, driver, serpe

ROOT = Path(__file__).resolve().parents[2]
CHANNEL_NETLIST = ROOT / "bench" / "channel.sp"
MODEL_PROGRAM = ROOT / "build" / "rocpet_model"

UI = 62.5e-12
PERIOD = 2 * UI
PHASES = 8
SOURCE_EDGE = 10e-12
INPUT_BUFFER = "BUFx4_ASAP7_75t_R"
# Leakage-only branches keep ngspice cutting the time step at the default 1 pA
# current tolerance, so the decks relax it to 100 pA.
SOLVER_OPTIONS = ".option abstol=1e-10\n"
# Gmin stepping fails on the pad and clock decks every time before source stepping finds
# the operating point, so those decks skip it, which saves about 20 s a deck.
SOURCE_STEPPING = ".option gminsteps=0\n"
LEG_GATES = ["gpb", "gp5", "gp4", "gp3", "gp2", "gp1", "gp0", "gnb", "gn5", "gn4", "gn3", "gn2", "gn1", "gn0"]
WORKERS = 3
HMARGIN_NOTE = ("note: hmargin_ui is the model's estimate at a BER of 1e-12 (Q = 7.03 on each side) from one PRBS7 "
                "period of its eye at the trained codes, with 0.3 ps rms random jitter on data and 0.3 ps rms on the "
                "clock, added in quadrature, and no voltage noise")

# PAD STEPS
STEP_DT = 0.5e-12
STEP_LENGTH = 1.5e-9
STEP_FIRST = 200e-12           # first source edge
STEP_GAP = 1.7e-9              # between the two source edges of a run
STEP_TAIL = 100e-12            # settling is judged over the last 100 ps of a table
SETTLE_FRACTION = 0.01

# EMPHASIS
# The tap sweeps take ck and ckb from pulse sources through the kit buffer and run at a 2 ps step. With
# breakpoint-free sources, behind a resistor or into the kit buffer, a 2 ps step stopped on a singular
# matrix at tt and ff, and the 1 ps step that they need costs about 60 % more time points. At ff the
# 2 ps step stops in the power-up in every run we have, so ff takes the sources at 1 ps from the start.
TAP_SWEEP_STEP = 2e-12
TAP_SWEEP_FINE_CORNERS = ("ff",)
TAP1_CODES = 16
BANK_CODES = 8                 # taps 2 and 3
TAIL_BITS = 4                  # two pairs, one period of the lane's divider on ck

# CLOCK DELAY
CLOCK_PERIODS = 14
CLOCK_SKIP = 8                 # periods of start-up before the delays are read

# SLICER
# The kit buffer does not pull its resistor to the rails, so the step at the pad comes out far
# below nominal (10.8 mV at ss and 14.8 mV at tt for this setting). The case measures the step
# that it gets and centres it from that.
SLICER_STEP = 60e-3            # nominal input step of the sampling-instant case
STEP_LEAST = 8e-3              # smallest step at the pad that the case accepts
SLICER_SOURCE_OHM = 50.0       # the driver seen from the RX pad
RAMP_SPAN = 48e-3
RAMP_CYCLES = 64
APERTURE_SPAN = 30e-12
APERTURE_CYCLES = 61
APERTURE_GUESS = 5e-12
LEAD_CYCLES = 8                # clock cycles of start-up before the first decision that counts
MARK_UP = 3.25 * PERIOD        # the step buffer's rise and fall in the lead, which time and size the step
MARK_DOWN = 6.25 * PERIOD
RAMP = 100e-12                 # supply ramp of the slicer deck
DECISION_READ = 10e-12         # decisions are read this long before the next rising edge
# The slicer decks take a 2 ps maximum step, which halves their time points. Against 1 ps the offset
# moved by 0.04 mV and the sampling instant by 0.07 ps at most, inside the 0.75 mV and 1 ps that the
# cases resolve.
SLICER_MAX_STEP = 2e-12


def code_ties(code, supply="vdd"):
    return " ".join(supply if bit else "0" for bit in impedance.code_bits(code))


def gate_nets(name):
    return " ".join(f"{gate}_{name}" for gate in LEG_GATES)


def transmitter(name, data, pad, supply, code=impedance.RESET_CODE, code_pd=None):
    """tx_predrv and tx_driver at one code (CODE_PD for the pull-down when given) with the pad capacitance."""
    ties_pu = code_ties(code, supply)
    ties_pd = code_ties(code if code_pd is None else code_pd, supply)
    return (f"Xpre_{name} {data} {ties_pu} {ties_pd} {gate_nets(name)} {supply} 0 tx_predrv\n"
            f"Xdrv_{name} {gate_nets(name)} {pad} {supply} 0 tx_driver\n"
            f"Cpad_{name} {pad} 0 {{150f*cscale}}\n")


def quiet_transmitter(name, pad, supply, code=impedance.RESET_CODE):
    """tx_driver held low at one pull-down code, its gates tied where tx_predrv would hold them."""
    enabled = [1] + impedance.code_bits(code)
    pull_up = " ".join([supply] * len(enabled))
    pull_down = " ".join(supply if bit else "0" for bit in enabled)
    return (f"Xdrv_{name} {pull_up} {pull_down} {pad} {supply} 0 tx_driver\n"
            f"Cpad_{name} {pad} 0 {{150f*cscale}}\n")


def bench_source(name, edges, vdd, initial=0):
    """PWL source through a kit buffer onto NAME: EDGES are (time, level) changes."""
    points = [(0.0, initial * vdd)]
    level = initial
    for when, value in edges:
        if value == level:
            continue
        points.append((when - SOURCE_EDGE / 2, level * vdd))
        points.append((when + SOURCE_EDGE / 2, value * vdd))
        level = value
    text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return (f"V{name} {name}_src 0 pwl({text})\n"
            f"Xbuf_{name} 0 vbench {name}_src {name} {INPUT_BUFFER}\n"
            f"C{name} {name} 0 {{0.15f*cscale*wscale}}\n")


def phase_load(node, label):
    """A bench phase's load in the lane: the clock receivers of the phase mux and of the serialiser side, and the wire."""
    return (f"X{label}_mux {node} {label}_mux_spine vdd 0 tx_clkin\n"
            f"X{label}_serialiser {node} {label}_serialiser_spine vdd 0 tx_clkin\n"
            f"C{label} {node} 0 {{0.15f*cscale*wscale}}\n")


def predrv_drive(vdd, kind):
    return clkpath.buffer_drive(INPUT_BUFFER, driver.predrv_load, vdd, kind, name=f"bench_{kind}")


def phase_drive(vdd):
    return clkpath.buffer_drive(INPUT_BUFFER, phase_load, vdd, "clock", name="bench_phase")


# PAD STEP DECK

def pad_step_deck(name, stepped, vdd, drive, zpu=impedance.RESET_CODE, zpd=impedance.RESET_CODE):
    """Victim and both aggressors on the channel at codes ZPU and ZPD; STEPPED rises then falls, the others stay low.

    The quiet lines keep only their drivers, held low, because two more pre-drivers would
    double the run time and a quiet line needs only the driver's impedance.
    """
    edges = [(STEP_FIRST, 1), (STEP_FIRST + STEP_GAP, 0)]
    stop = STEP_FIRST + 2 * STEP_GAP
    deck = spice.deck_head(f"{name}: pad step responses", [CHANNEL_NETLIST]) + SOLVER_OPTIONS + SOURCE_STEPPING
    deck += ("Vtx vdd_tx 0 {vdd}\n"
             "Vrx vdd_rx 0 {vdd}\n"
             "Vagg vdd_agg 0 {vdd}\n")
    for line, supply in (("v", "vdd_tx"), ("a", "vdd_agg"), ("b", "vdd_agg")):
        if line == stepped:
            deck += drive.data(f"d_{line}", f"d_{line}", edges)
            deck += f"Cd_{line} d_{line} 0 {{0.15f*cscale*wscale}}\n"
            deck += transmitter(line, f"d_{line}", f"near_{line}", supply, zpu, zpd)
        else:
            deck += quiet_transmitter(line, f"near_{line}", supply, zpd)
        deck += (f"Cfar_{line} far_{line} 0 {{150f*cscale}}\n"
                 f"Xterm_{line} far_{line} vref_{line} {'vdd_rx' if line == 'v' else 'vdd_agg'} 0 rx_term\n")

    # The clock line shares the channel subcircuit but couples to none of the three.
    deck += ("Rck_near ck_near 0 50\nRck_far ck_far 0 50\n"
             "Xch near_a near_v near_b ck_near far_a far_v far_b ck_far 0 channel\n")
    deck += (".control\n"
             f"tran 0.5p {stop:.5e} 0 1p\n"
             f"write {name}.raw v(d_{stepped}) v(far_v) v(vref_v) v(near_v) v(near_{stepped})\n"
             ".endc\n.end\n")
    return deck, stop


# CLOCK DELAY DECK

def receiver_loads():
    """What RCK and RCKB drive in the lane: two slicers with their latches, the dividers and rck4q."""
    return ("Cpad_d pad_d 0 {150f*cscale}\n"
            "Xterm_d pad_d vref vdd_rx 0 rx_term\n"
            "Xslice_e pad_d vref rck outp_e outn_e vdd_rx 0 slicer\n"
            "Xlatch_e outn_e outp_e dec_e decb_e vdd_rx 0 srlatch\n"
            "Xslice_o pad_d vref rckb outp_o outn_o vdd_rx 0 slicer\n"
            "Xlatch_o outn_o outp_o dec_o decb_o vdd_rx 0 srlatch\n"
            "Xdiv4 rck rck4 rck4b vdd_rx 0 div2\n"
            "Xretime rck4 rckb rck4q rck4qb vdd_rx 0 ck_retime\n"
            "Xdiv2 rck4 rck2 rck2b vdd_rx 0 div2\n")


def clock_delay_deck(vdd, drive, name="clock_delay"):
    """Bench phases to RCK at select 0 and fine 0, through the forwarded-clock line, from power-up.

    The supplies ramp from zero as in the lane, and vref and the clock buffer's self-biased nodes
    start at half the supply.
    """
    stop = (CLOCK_PERIODS + 1) * PERIOD
    deck = spice.deck_head("forwarded clock delay", [CHANNEL_NETLIST]) + SOLVER_OPTIONS
    deck += "".join(f"V{label} {supply} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n"
                    for label, supply in (("clk", "vdd_clk"), ("rx", "vdd_rx"), ("bench", "vbench")))

    # BENCH PHASES
    for phase in range(PHASES):
        rise = PERIOD / 2 + phase * PERIOD / PHASES + SOURCE_EDGE / 2
        deck += (drive.clock(f"ph{phase}", f"ph{phase}", rise, PERIOD / 2, PERIOD)
                 + f"Cph{phase} ph{phase} 0 {{0.15f*cscale*wscale}}\n"
                 + f"Xclkin{phase} ph{phase} sp{phase} vdd_clk 0 tx_clkin\n")

    # DATA-PATH SPINES
    # In the lane ph0 and ph4 also feed the serialiser's own receivers, whose spines clock the
    # transmit dividers and the emphasis clocks, and every other phase a dummy receiver. The emphasis blocks are stood in for by copies of
    # their spine inputs, because the MOS capacitors of pe_delay and pe_capbank cost the operating
    # point minutes of source stepping.
    deck += "".join(f"Xclkin_d{phase} ph{phase} sd{phase} vdd_clk 0 tx_clkin\n" for phase in range(PHASES))
    deck += "Xspine_div sd0 ck4 ck4b vdd_clk 0 div2\n"
    deck += clkpath.tx_pe_load("load_ck", "sd0", "ck", "vdd_clk")
    deck += clkpath.tx_pe_load("load_ckb", "sd4", "ckb", "vdd_clk")

    # MUX, FINE DELAY AND DRIVER
    spines = " ".join(f"sp{phase}" for phase in range(PHASES - 1, -1, -1))
    deck += (f"Xmux {spines} 0 0 0 ckm vdd_clk 0 clk_phmux\n"
             "Xfine ckm 0 0 0 ckd vdd_clk 0 clk_finedly\n")
    deck += transmitter("ck", "ckd", "near_ck", "vdd_clk")

    # LINE AND RECEIVER
    deck += ("Ra_near near_a 0 50\nRv_near near_v 0 50\nRb_near near_b 0 50\n"
             "Ra_far far_a 0 50\nRv_far far_v 0 50\nRb_far far_b 0 50\n"
             "Xch near_a near_v near_b near_ck far_a far_v far_b far_ck 0 channel\n"
             "Cfar_ck far_ck 0 {150f*cscale}\n"
             "Xterm_ck far_ck vref_ck vdd_rx 0 rx_term\n"
             "Xclkbuf far_ck rck rckb vdd_rx 0 rx_clkbuf\n")
    # The slicers see a data pad held about 30 mV above vref, so their decisions resolve at once.
    deck += "Rload_data vbench pad_d 500\n"
    deck += receiver_loads()
    deck += ".ic " + " ".join(f"v({node})={{vdd/2}}" for node in
                              ("vref", "vref_ck", "xclkbuf.x1", "xclkbuf.a1", "xclkbuf.x2", "xclkbuf.a")) + "\n"
    deck += (".control\n"
             f"tran 0.5p {stop:.5e} 0 1p uic\n"
             f"write {name}.raw v(ph0) v(ckd) v(near_ck) v(far_ck) v(rck)\n"
             ".endc\n.end\n")
    return deck


# SLICER DECKS

def pad_network(corner, step):
    """Resistors and bias that put pad_d at vref + CENTRE -/+ STEP/2 from a kit buffer at 0 or vdd.

    The pad sees the termination (50 ohm to vdd/2), a 50 ohm source for the driver and a large
    resistor from the kit buffer that makes the step. Returns the buffer resistor, a function
    from the wanted centre to the bias voltage, and the pad's move for one volt of bias.
    """
    termination = 1 / (50.0 * corner.rscale)
    source = 1 / SLICER_SOURCE_OHM
    buffer = step * (termination + source) / (corner.vdd - step)
    total = termination + source + buffer

    def bias(centre):
        low = corner.vdd / 2 + centre - step / 2
        return (low * total - corner.vdd / 2 * termination) / source

    return 1 / buffer, bias, source / total


def slicer_deck(name, corner, cycles, bias_points, step_edges, drive):
    """Even slicer on RCK from rx_clkbuf, its pad driven by a bias source and a stepping kit buffer."""
    buffer_ohm, _, _ = pad_network(corner, SLICER_STEP)
    stop = (cycles + 3) * PERIOD
    # The deck powers up from zero, because at ss no operating point converges with the
    # pre-driver, the clock buffer and the latches together. The reference and the clock
    # buffer's self-biased nodes start at their own level, as in the lane.
    deck = spice.deck_head(f"slicer {name}") + SOLVER_OPTIONS
    deck += "".join(f"V{supply} {supply} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for supply in ("vdd_clk", "vdd_rx", "vbench"))

    # CLOCK
    # The forwarded clock's own pre-driver and driver drive the clock pad, because a kit buffer
    # into the 50 ohm termination leaves rx_clkbuf too little swing at ss. The line is left out,
    # and both of its pads load the one node.
    deck += drive.clock("ck_in", "ck_in", PERIOD / 2 + SOURCE_EDGE / 2, PERIOD / 2, PERIOD)
    deck += "Cck_in ck_in 0 {0.15f*cscale*wscale}\n"
    deck += transmitter("ck", "ck_in", "pad_ck", "vdd_clk")
    deck += ("Cfar_ck pad_ck 0 {150f*cscale}\n"
             "Xterm_ck pad_ck vref_ck vdd_rx 0 rx_term\n"
             "Xclkbuf pad_ck rck rckb vdd_rx 0 rx_clkbuf\n")

    # DATA PAD
    points = " ".join(f"{t:.5e} {v:.6g}" for t, v in bias_points)
    deck += (f"Vbias bias 0 pwl({points})\n"
             f"Rbias bias pad_d {SLICER_SOURCE_OHM:g}\n")
    deck += bench_source("step", step_edges, corner.vdd)
    deck += f"Rstep step pad_d {buffer_ohm:.6g}\n"
    deck += receiver_loads()
    deck += ".ic " + " ".join(f"v({node})={{vdd/2}}" for node in
                              ("vref", "vref_ck", "xclkbuf.x1", "xclkbuf.a1", "xclkbuf.x2", "xclkbuf.a")) + "\n"
    deck += (".control\n"
             f"tran 0.5p {stop:.5e} 0 {SLICER_MAX_STEP:.1e} uic\n"
             f"write {name}.raw v(rck) v(pad_d) v(vref) v(dec_e) v(step_src) v(step)\n"
             ".endc\n.end\n")
    return deck


def slicer_cycles(waves, vdd, count):
    """The first COUNT RCK rising edges after the lead cycles, and the latched decision of each."""
    t = waves["time"]
    edges = clocking.crossings(t, waves["v(rck)"], vdd / 2, 1)
    edges = edges[edges > LEAD_CYCLES * PERIOD]
    if edges.size < count + 1:
        raise spice.SimulationError(f"RCK rose {edges.size} times after the lead, {count + 1} needed")
    edges = edges[:count + 1]
    reads = edges[1:] - DECISION_READ
    decisions = (np.interp(reads, t, waves["v(dec_e)"]) > vdd / 2).astype(int)
    return edges[:-1], decisions


def slicer_offset(corner, directory, drive):
    """Slicer offset from a slow ramp of the pad, and the step that the kit buffer makes at the pad."""
    _, bias, _ = pad_network(corner, SLICER_STEP)
    first = LEAD_CYCLES * PERIOD
    cycles = LEAD_CYCLES + RAMP_CYCLES
    start, end = -RAMP_SPAN / 2 + SLICER_STEP / 2, RAMP_SPAN / 2 + SLICER_STEP / 2
    bias_points = [(0.0, bias(start)), (first, bias(start)), ((cycles + 2) * PERIOD, bias(end))]
    marker = [(MARK_UP, 1), (MARK_DOWN, 0)]
    run = spice.run("slicer_offset", slicer_deck("slicer_offset", corner, cycles, bias_points, marker, drive),
                    directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]

    # STEP AT THE PAD
    # The kit buffer does not reach the rails into its resistor, so the step and its centre are
    # measured here, at the start bias, and the sampling-instant run is centred from them.
    pad = waves["v(pad_d)"] - waves["v(vref)"]
    low = stepresp.mean_level(t, pad, MARK_UP - PERIOD, MARK_UP - PERIOD / 4)
    high = stepresp.mean_level(t, pad, MARK_DOWN - PERIOD, MARK_DOWN - PERIOD / 4)
    if high - low < STEP_LEAST:
        raise stepresp.StepError(f"the step at the pad is {(high - low) * 1e3:.1f} mV, "
                                 f"at least {STEP_LEAST * 1e3:.0f} mV needed")
    source = stepresp.crossing(t, waves["v(step_src)"], corner.vdd / 2, 1, MARK_UP - PERIOD / 4, MARK_UP + PERIOD / 4)
    arrival = stepresp.crossing(t, pad, (low + high) / 2, 1, MARK_UP - PERIOD / 4, MARK_DOWN - PERIOD)

    # RAMP
    edges, decisions = slicer_cycles(waves, corner.vdd, RAMP_CYCLES)
    inputs = np.interp(edges, t, pad)
    offset, resolution = stepresp.flip_point(inputs, decisions)
    return {"offset": offset, "offset_resolution": resolution, "step_delay": arrival - source,
            "step": high - low, "centre_shift": (low + high) / 2 - start, "rck_edges": edges}


def slicer_aperture(corner, directory, found, drive):
    """Sampling instant: alternating steps about vref plus the offset, placed across the RCK edge."""
    _, bias, gain = pad_network(corner, SLICER_STEP)
    offset = found["offset"]
    level = bias(offset) - found["centre_shift"] / gain
    cycles = LEAD_CYCLES + APERTURE_CYCLES
    bias_points = [(0.0, level), ((cycles + 3) * PERIOD, level)]
    planned = APERTURE_GUESS + np.linspace(-APERTURE_SPAN / 2, APERTURE_SPAN / 2, APERTURE_CYCLES)
    edges_ahead = found["rck_edges"][0] + PERIOD * np.arange(APERTURE_CYCLES)
    levels = [(k + 1) % 2 for k in range(APERTURE_CYCLES)]
    marks = [(edge + delay - found["step_delay"], level)
             for edge, delay, level in zip(edges_ahead, planned, levels)]
    run = spice.run("slicer_aperture", slicer_deck("slicer_aperture", corner, cycles, bias_points, marks, drive),
                    directory)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    edges, decisions = slicer_cycles(waves, corner.vdd, APERTURE_CYCLES)
    difference = waves["v(pad_d)"] - waves["v(vref)"]

    # Rising and falling steps flip about 2 ps apart, so each has its own flip point and the
    # sampling instant is their mean.
    flips = []
    for direction in (1, 0):
        offsets, late = [], []
        for edge, level, decision in zip(edges, levels, decisions):
            if level != direction:
                continue
            crossing = stepresp.crossing(t, difference, offset, 1 if level else -1, edge - PERIOD / 3,
                                         edge + PERIOD / 3)
            offsets.append(crossing - edge)
            late.append(int(decision != level))
        flips.append(stepresp.flip_point(offsets, late))
    (rise, rise_step), (fall, fall_step) = flips
    return (rise + fall) / 2, rise, fall, max(rise_step, fall_step)


# PAD STEP RESPONSES

def _pad_run(name, stepped, zpu, zpd):
    corner = spice.corner()
    deck, _ = pad_step_deck(name, stepped, corner.vdd, predrv_drive(corner.vdd, "step"), zpu, zpd)
    run = spice.run(name, deck)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    difference = (waves["v(far_v)"] - waves["v(vref_v)"]) * 1e3
    data = waves[f"v(d_{stepped})"]
    rise = stepresp.crossing(t, data, corner.vdd / 2, 1, 0.0, STEP_FIRST + STEP_GAP / 2)
    fall = stepresp.crossing(t, data, corner.vdd / 2, -1, STEP_FIRST + STEP_GAP / 2, t[-1])
    before_rise = stepresp.mean_level(t, difference, rise - 150e-12, rise - 10e-12)
    before_fall = stepresp.mean_level(t, difference, fall - 150e-12, fall - 10e-12)
    rising = stepresp.step_table(t, difference, rise, before_rise, 1, STEP_DT, STEP_LENGTH)
    falling = stepresp.step_table(t, difference, fall, before_fall, -1, STEP_DT, STEP_LENGTH)
    return before_rise, rising, falling


def pad_victim(zpu=impedance.RESET_CODE, zpd=impedance.RESET_CODE):
    """Victim rise and fall with both aggressors quiet: settled low level and step responses in mV."""
    low, rising, falling = _pad_run("pad_victim", "v", zpu, zpd)
    swing = rising[-1]
    for label, table in (("rise", rising), ("fall", falling)):
        error = stepresp.settle_error(table, STEP_DT, STEP_TAIL)
        if error > SETTLE_FRACTION * abs(swing):
            raise stepresp.StepError(f"the victim's {label} still moves by {error:.2f} mV at the end of its table")
    return {"v_low_mv": low, "rise_mv": rising, "fall_mv": falling}


def pad_xtalk(zpu=impedance.RESET_CODE, zpd=impedance.RESET_CODE):
    """One aggressor's rise and fall at the quiet victim's RX pad, in mV."""
    _, rising, falling = _pad_run("pad_xtalk", "a", zpu, zpd)
    peak = max(np.abs(rising).max(), np.abs(falling).max())
    for label, table in (("rise", rising), ("fall", falling)):
        error = stepresp.settle_error(table, STEP_DT, STEP_TAIL)
        if error > SETTLE_FRACTION * peak:
            raise stepresp.StepError(f"the crosstalk of an aggressor {label} still moves by {error:.3f} mV")
    return {"xtalk_rise_mv": rising, "xtalk_fall_mv": falling}


# CLOCK DELAY

def _piece(start, stop, first):
    """Mean delay from each edge of START after FIRST to the next edge of STOP."""
    delays = [stop[stop > edge][0] - edge for edge in start if edge > first and np.any(stop > edge)]
    if len(delays) < 4:
        raise spice.SimulationError(f"{len(delays)} clock edges to time after {first * 1e12:.0f} ps, 4 needed")
    delays = np.asarray(delays)
    if np.ptp(delays) > 1e-12:
        raise spice.SimulationError(f"a clock delay moves by {np.ptp(delays) * 1e12:.2f} ps from edge to edge")
    return float(np.mean(delays))


def clock_delay_figures(waves, vdd):
    """Delay from ph0 to RCK in pieces: ph0 to the fine delay's output, to the TX pad, to the RX pad and to RCK.

    Each piece is shorter than a period, so no edge is paired with the wrong one. Each pad is timed
    where it crosses its mean level, the logic nets at VDD/2.
    """
    names = ("v(ph0)", "v(ckd)", "v(near_ck)", "v(far_ck)", "v(rck)")
    missing = [name for name in ("time",) + names if name not in waves]
    if missing:
        raise spice.SimulationError(f"the clock-delay run has no {', '.join(missing)}")
    t = waves["time"]
    settled = CLOCK_SKIP * PERIOD
    stop = t[-1] - PERIOD / 2
    if stop <= settled + PERIOD:
        raise spice.SimulationError(f"the clock-delay run ends at {t[-1] * 1e12:.0f} ps, before a whole period "
                                    f"after its {settled * 1e12:.0f} ps of start-up")
    whole = settled + PERIOD * np.floor((stop - settled) / PERIOD)
    edges = []
    for name in names:
        v = waves[name]
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
            raise spice.SimulationError(f"{name} of the clock-delay run holds a value that is not finite")
        if name in ("v(near_ck)", "v(far_ck)"):
            level = stepresp.mean_level(t, v, settled, whole)
        else:
            level = vdd / 2
        edges.append(clocking.crossings(t, v, level, 1))
    pieces = [_piece(a, b, settled) for a, b in zip(edges, edges[1:])]
    return {"clock_delay": sum(pieces), "pieces": pieces}


def clock_delay():
    """ph0 at the tx_clkin input to RCK at the slicer's clock pin, select 0 and fine 0.

    The deck powers up from zero at every corner. Its operating point, with the MOS-capacitor loads
    and the clock buffer's self-biased stages, failed source stepping at ss and ff, and the repeat
    from power-up cost a second run there.
    """
    corner = spice.corner()
    run = spice.run("clock_delay", clock_delay_deck(corner.vdd, phase_drive(corner.vdd)))
    return clock_delay_figures(spice.read_raw(run.raw), corner.vdd)


# SLICER

def slicer_instant():
    corner = spice.corner()
    folder = spice.workdir()
    drive = predrv_drive(corner.vdd, "clock")
    found = slicer_offset(corner, folder, drive)
    aperture, rise, fall, resolution = slicer_aperture(corner, folder, found, drive)
    return {"offset_mv": found["offset"] * 1e3, "offset_resolution_mv": found["offset_resolution"] * 1e3,
            "step_mv": found["step"] * 1e3, "aperture_ps": aperture * 1e12, "aperture_rise_ps": rise * 1e12,
            "aperture_fall_ps": fall * 1e12, "aperture_resolution_ps": resolution * 1e12}


# CHANNEL

def channel_loss():
    """Victim loss at 8 GHz between 50 ohm ports, from the channel bench's AC deck."""
    run = spice.run("channel_ac", channel_bench.ac_deck())
    wave = spice.read_raw(run.raw)
    freq = wave["frequency"]
    s21 = channel.s21(wave["v(thru_v_far)"], np.ones_like(freq))
    return {"loss_db": channel.loss_db(freq, s21, channel_bench.NYQUIST_HZ)}


# EMPHASIS TAP TABLE
# Tap 1 is swept over its 16 codes with taps 2 and 3 at 0, and taps 2 and 3 together over their 8
# codes with tap 1 at 0, each in a deck of its own with its own code-0 block. The edge just before
# a tap-1 example is always one that tap 2 moves as well, so a sweep that raised every tap at once
# would charge tap 1 with the shift of its neighbour, and pe1 moves every edge that it does not
# select by about 0.03 ps a code, which a shared sweep would charge to taps 2 and 3.

def tap1_codes(code):
    return (code, 0, 0)


def bank_codes(code):
    return (0, code, code)


SWEEPS = {"tap1": (tap1_codes, TAP1_CODES), "banks": (bank_codes, BANK_CODES)}


def sweep_blocks(kind):
    """Code blocks of one sweep, in code order."""
    codes_of, count = SWEEPS[kind]
    return [serpe.Block(serpe.TAPS, codes_of(code)) for code in range(count)]


def tail_block(blocks):
    """Head of the pattern after the last block at its codes, so that its edges see the same next bits as every other block's."""
    return serpe.Block(serpe.TAPS[:TAIL_BITS], blocks[-1].codes)


def blocks_by_code(blocks, kind):
    """The blocks of sweep KIND among BLOCKS, in code order."""
    codes_of, count = SWEEPS[kind]
    found = {}
    for block in blocks:
        for code in range(count):
            if tuple(block.codes) == codes_of(code):
                if code in found:
                    raise pe.MeasureError(f"two blocks of the {kind} sweep at code {code}")
                found[code] = block
    missing = [code for code in range(count) if code not in found]
    if missing:
        raise pe.MeasureError(f"the {kind} sweep has no block at code {', '.join(map(str, missing))}")
    return [found[code] for code in range(count)]


def sweep_shifts(bits, blocks, waves, decoded, vdd, kind):
    """Shift of each example edge against code 0 over the blocks of sweep KIND, in seconds: tap name to (edges x codes)."""
    return serpe.example_table(bits, blocks_by_code(blocks, kind), waves, decoded, vdd)


def tap_sweep(kind):
    """One sweep deck of tx_pe: its shift table and the clock-to-output of its code-0 block."""
    vdd = spice.corner().vdd
    blocks = sweep_blocks(kind)
    name = f"emphasis_{kind}"
    pattern = blocks + [tail_block(blocks)]
    if spice.corner().name in TAP_SWEEP_FINE_CORNERS:
        bits, _, waves = serpe.simulate(name, pattern, vdd)
    else:
        try:
            bits, _, waves = serpe.simulate(name, pattern, vdd, None, TAP_SWEEP_STEP, kit_clock=True)
        except spice.SimulationError as error:
            print(f"note: {name} repeated with source clocks at a {serpe.MAX_STEP * 1e12:.0f} ps step after: "
                  f"{error}", file=sys.stderr)
            bits, _, waves = serpe.simulate(name, pattern, vdd)
    decoded = serpe.decode(bits, waves, vdd)
    if decoded.errors:
        raise pe.MeasureError(f"{decoded.errors} bit errors in the {kind} sweep")
    return {"shifts": sweep_shifts(bits, blocks, waves, decoded, vdd, kind),
            "ck_to_q": serpe.clock_to_q(bits, blocks_by_code(blocks, kind)[0], waves, decoded, vdd)}


def emphasis_figures(tap1, banks):
    """Tap table in ps from the tap-1 sweep (tap 1 and clock-to-output) and the sweep of taps 2 and 3."""
    for kind, sweep, taps in (("tap-1", tap1, ["tap1"]), ("tap-2 and tap-3", banks, ["tap2", "tap3"])):
        missing = [tap for tap in taps if tap not in sweep.get("shifts", {})]
        if missing or "ck_to_q" not in sweep:
            raise pe.MeasureError(f"the {kind} sweep holds no {', '.join(missing) or 'clock-to-output'}")
    result = serpe.tap_figures({"tap1": tap1["shifts"]["tap1"], "tap2": banks["shifts"]["tap2"],
                                "tap3": banks["shifts"]["tap3"]})
    result.update(tap1["ck_to_q"])
    return result


def emphasis_tap1():
    return tap_sweep("tap1")


def emphasis_banks():
    return tap_sweep("banks")


def emphasis():
    """Tap shifts per code and clock-to-output at code 0, in ps, from both sweeps one after the other."""
    return emphasis_figures(emphasis_tap1(), emphasis_banks())


# OTHER BLOCK TABLES

def clock_path():
    return clkpath.delay_table()


def driver_table():
    return driver.impedance_table()


def zq_replica():
    return zq.model_keys(zq.replica_tables())


def zq_comparator():
    return zq.comparator_offset()


# Longest first, so the three workers finish close together.
JOBS = [emphasis_tap1, clock_path, slicer_instant, emphasis_banks, zq_comparator, clock_delay, driver_table,
        zq_replica, pad_victim, pad_xtalk, channel_loss]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_job(job, folder):
    """One block deck in its own folder; runs in a worker process.

    Returns the result, the wall time and the CPU time of the simulations that the job ran.
    """
    os.environ["SIGNOFF_DIR"] = str(folder)
    Path(folder).mkdir(parents=True, exist_ok=True)
    start, spent = time.monotonic(), child_cpu_seconds()
    result = job()
    return result, time.monotonic() - start, child_cpu_seconds() - spent


def run_blocks(jobs):
    """Every job side by side, WORKERS at a time; the first failure cancels the jobs not yet begun."""
    base = spice.workdir()
    results, walls, cpus = {}, {}, {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_job, job, base / job.__name__): job.__name__ for job in jobs}
        for future in as_completed(futures):
            name = futures[future]
            try:
                results[name], walls[name], cpus[name] = future.result()
            except Exception as error:
                pool.shutdown(wait=True, cancel_futures=True)
                raise spice.SimulationError(f"block deck {name} failed: {type(error).__name__}: {error}") from error
    return results, walls, cpus


# PARAMETER FILE

def _relative(delays_ps, period_ps):
    """Delays against the first, wrapped into 0 .. one period."""
    return [float((delay - delays_ps[0]) % period_ps) for delay in delays_ps]


def _fine_relative(fine_ps):
    """Delays against fine 0, wrapped into half a period either side."""
    if len(fine_ps) != clkpath.FINE_CODES:
        raise ValueError(f"{len(fine_ps)} fine delays, {clkpath.FINE_CODES} expected")
    period_ps = PERIOD * 1e12
    return [float((delay - fine_ps[0] + period_ps / 2) % period_ps - period_ps / 2) for delay in fine_ps]


def parameter_tables(corner, results, bench="train", blocks=None):
    """Tables of the parameter file from the block decks' RESULTS; BLOCKS picks some of them."""
    def table(block, decks, values, source="schematic"):
        run = f"{bench} bench of signoff/rocpet.toml at {corner.name}, {decks}"
        return params.Table(block, corner.name, run, source, values)

    def tx_pe():
        pe = results["emphasis"]
        return table("tx_pe", "tx_pe tap deck", {key: list(np.atleast_1d(pe[key])) for key in params.LAYOUT["tx_pe"]})

    def pad_step():
        steps = dict(results["pad_victim"], **results["pad_xtalk"])
        return table("pad_step", "decks pad_victim and pad_xtalk",
                     {"dt_ps": [STEP_DT * 1e12], "v_low_mv": [steps["v_low_mv"]], "rise_mv": list(steps["rise_mv"]),
                      "fall_mv": list(steps["fall_mv"]), "xtalk_rise_mv": list(steps["xtalk_rise_mv"]),
                      "xtalk_fall_mv": list(steps["xtalk_fall_mv"])})

    def clock_path():
        path = results["clock_path"]
        return table("clock_path", "decks clkpath and clock_delay",
                     {"select_ps": _relative(path["select_ps"], PERIOD * 1e12),
                      "fine_ps": _fine_relative(path["fine_ps"]),
                      "clock_delay_ps": [results["clock_delay"]["clock_delay"] * 1e12]})

    def slicer():
        return table("slicer", "decks slicer_offset and slicer_aperture",
                     {"aperture_ps": [results["slicer_instant"]["aperture_ps"]],
                      "offset_mv": [results["slicer_instant"]["offset_mv"]]})

    def zq_replica():
        replica = results["zq_replica"]
        return table("zq_replica", "zq_replica deck",
                     {key: list(np.atleast_1d(replica[key])) for key in params.LAYOUT["zq_replica"]})

    def zq_comp():
        comparator = results["zq_comparator"]
        return table("zq_comp", "zq_comp deck",
                     {key: list(np.atleast_1d(comparator[key])) for key in params.LAYOUT["zq_comp"]})

    builders = {
        "lane": lambda: table("lane", "bench settings", {"vdd_v": [corner.vdd], "ui_ps": [UI * 1e12]}, source="model"),
        "tx_pe": tx_pe,
        "pad_step": pad_step,
        "clock_path": clock_path,
        "slicer": slicer,
        "zq_replica": zq_replica,
        "zq_comp": zq_comp,
        "channel": lambda: table("channel", "deck channel_ac", {"loss_db_8ghz": [results["channel_loss"]["loss_db"]]}),
    }
    unknown = set(blocks or ()) - set(builders)
    if unknown:
        raise params.ParamsError(f"no table is built for {', '.join(sorted(unknown))}")
    return [build() for block, build in builders.items() if blocks is None or block in blocks]


PARAMS_COMMENTS = [
    "Parameters of the real-number model, one table a block, from ngspice runs at one corner.",
    "pad_step: rise_mv is the change of RX pad minus vref after a rising victim edge, fall_mv the drop",
    "after a falling one, so v = v_low + sum(rise) - sum(fall). xtalk_rise_mv is the change at the quiet",
    "victim after an aggressor's rising edge, xtalk_fall_mv the negated change after its falling edge.",
    "t = 0 where the pre-driver input crosses vdd/2; tx_driver at the reset code 32.",
    "clock_path: select_ps and fine_ps are taken against select 0 and fine 0.",
]


# MODEL PROGRAM

MODEL_KEYS = ["zpu", "zpd", "pe1", "pe2", "pe3", "phsel", "fine", "link_up"]


def run_model(params_path, folder, options=(), name="model", keys=MODEL_KEYS):
    """The model program on PARAMS_PATH with OPTIONS; NAME names its log, eye and trace files."""
    if not MODEL_PROGRAM.is_file():
        raise spice.SimulationError(f"the model program {MODEL_PROGRAM} does not exist: run make build first")
    trace = folder / f"{name}_trace.txt" if name != "model" else folder / "training_trace.txt"
    eye = folder / f"{name}_eye.txt"
    command = [str(MODEL_PROGRAM), "--params", str(params_path), *options]
    if "--calibrate-only" not in options:
        command += ["--trace", str(trace), "--eye", str(eye)]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the model program ({name}) exited with {result.returncode}: "
                                    f"{result.stderr.strip().splitlines()[-1:] or ''}")
    values = spice.parse_measures(result.stdout)
    missing = [key for key in keys if key not in values]
    if missing:
        raise spice.SimulationError(f"the model program printed no {', '.join(missing)}")
    return values, eye


# REPORT

def show(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.6g}")


def main():
    start = time.monotonic()
    corner = spice.corner()
    folder = spice.workdir()

    # BLOCK DECKS
    results, walls, cpus = run_blocks(JOBS)
    results["emphasis"] = emphasis_figures(results.pop("emphasis_tap1"), results.pop("emphasis_banks"))
    blocks_done = time.monotonic()

    # PARAMETER FILE
    params_path = folder / "params.txt"
    params.write(params_path, parameter_tables(corner, results), PARAMS_COMMENTS)
    params.read(params_path)

    # MODEL AND TRAINING
    codes, eye_path = run_model(params_path, folder)
    eye = margin.read_eye(eye_path)
    model_done = time.monotonic()

    # DRIVER AT THE CODES
    table = results["driver_table"]
    zpu, zpd = int(codes["zpu"]), int(codes["zpd"])

    # FIGURES
    pe = results["emphasis"]
    for key in ("tap1_shift_ps", "tap1_monotonic", "tap1_step_ps", "tap2_shift_ps", "tap3_shift_ps"):
        show(key, pe[key])
    show("zpu_ohm", table["zpu_ohm"][zpu])
    show("zpd_ohm", table["zpd_ohm"][zpd])
    show("zpu_untrimmed_ohm", table["zpu_ohm"][impedance.RESET_CODE])
    show("zpd_untrimmed_ohm", table["zpd_ohm"][impedance.RESET_CODE])
    _, fine_range = clkpath.fine_steps(results["clock_path"]["fine_ps"])
    show("fine_range_ps", float(fine_range))
    show("channel_loss_db", results["channel_loss"]["loss_db"])
    if int(codes["link_up"]) == 1 and "linkup_us" in codes:
        show("linkup_us", codes["linkup_us"])
    else:
        print("note: the model did not reach link-up, so linkup_us has no value", file=sys.stderr)
    show("hmargin_ui", margin.hmargin_ui(eye))
    print(HMARGIN_NOTE, file=sys.stderr)
    for key in MODEL_KEYS:
        show(f"code_{key}", int(codes[key]))

    # BLOCK FIGURES
    steps = results["pad_victim"]
    show("pad_v_low_mv", steps["v_low_mv"])
    show("pad_swing_mv", float(steps["rise_mv"][-1]))
    show("clock_delay_ps", results["clock_delay"]["clock_delay"] * 1e12)
    for key in ("aperture_ps", "aperture_rise_ps", "aperture_fall_ps", "offset_mv", "step_mv"):
        show(f"slicer_{key}", results["slicer_instant"][key])
    show("model_eye_width_ui", margin.width_ui(eye))
    show("model_eye_height_mv", margin.height_mv(eye))

    # WALL AND CPU TIMES
    for name, wall in walls.items():
        show(f"wall_{name}_s", wall)
        show(f"cpu_{name}_s", cpus[name])
    show("wall_blocks_s", blocks_done - start)
    show("wall_model_s", model_done - blocks_done)
    show("wall_total_s", time.monotonic() - start)
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, stepresp.StepError, params.ParamsError, margin.EyeFileError,
            clocking.WaveformError, channel.MeasurementError, pe.MeasureError) as error:
        print(f"train: {error}", file=sys.stderr)
        print(cpu.figure())
        sys.exit(1)
