import os
import sys
from pathlib import Path

import numpy as np

from rocpet import cpu, handoff, lanecalc, measure, rxtiming, sources, spice

ROOT = Path(__file__).resolve().parents[2]
LEVEL = ROOT / "spice" / "rx_lane.sp"

UI = 62.5e-12
CK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
CLOCK_START = 20e-12
SOURCE_EDGE = 10e-12
DATA_EDGE = 20e-12
CLOCK_DRIVERS = 12         # BUFx8 cells in parallel, enough for about 350 mV into the split termination
CLOCK_SERIES = 5           # ohm between the clock drivers and the pad
LINE_ROUNDING = 350e-15    # farad on the clock pad, rounds the edges as the 3 dB line does
PAD_CAPACITANCE = "{150f*cscale}"   # the clock pad inside rx_lane, for the drivers' deck
DRIVER_TRIAL_OHMS = (20, 40, 60, 80, 100, 130, 170, 220)   # clock sources that bracket the drivers' swing
DRIVER_TRIM = 12e-12       # shortening of the second kit drivers' pulse, to find the 50 % duty cycle
DRIVER_SKIP = 2            # cycles of the drivers' deck left to settle
DRIVER_CYCLES = 3
# The clock source at each corner, as clock_source() finds it: ohm, and the first rise through the
# mid level. Stated here because the drivers' deck costs about a quarter of the bench; a corner
# without an entry runs the deck.
CLOCK_SOURCES = {
    "tt": (41.83, 73.03e-12),
    "ss": (74.42, 82.32e-12),
    "ff": (31.15, 64.59e-12),
}
DATA_SOURCE = 50           # ohm
TERMINATION = 50           # ohm, the split termination seen from the line
PAD_DELAY = 4e-12          # source to pad, only to aim the data at the clock
SLICER_APERTURE = 3e-12    # slicer sampling instant after the rck crossing, only to aim the data
SETTLE = 1e-9              # coupling networks and dividers; rck holds its phase within 0.03 ps from 1 ns on
FLUSH = 0.6e-9             # bits of the first amplitude still in the deserialiser after the switch
PREVIEW_STOP = 2e-9
SHORT_PREVIEW_STOP = 1.5e-9    # the edges it reads after 0.75 ns still hold within the 2 ps wander check
LEAD_BITS = 16             # bits sent before SETTLE
PRBS_START = 16            # PRBS7 bits left out, so the run is that of a 32-bit lead 16 UI later
SEGMENT_BITS = (72, 72)        # bits sent at each amplitude in the long run
SHORT_SEGMENT_BITS = (32, 44)  # the last 12 bits of a run are still in the deserialiser when it stops
AMPLITUDES = (0.020, 0.250)
TIME_STEP = "0.5p"
MAX_STEP = "1p"
RD = [f"rd{bit}" for bit in range(8)]
PORTS = "pad_d pad_ck vref rck rckb dec_e dec_o rck2 " + " ".join(reversed(RD))

SAVED = ["v(pad_d)", "v(vref)", "v(pad_ck)", "v(rck)", "v(rckb)", "v(dec_e)", "v(dec_o)", "v(rck2)",
         "v(xrx.outpe)", "v(xrx.outne)", "v(xrx.outpo)", "v(xrx.outno)",
         "v(xrx.de1)", "v(xrx.de0)", "v(xrx.do1)", "v(xrx.do0)",
         "v(xrx.xdes2e.inverted)", "v(xrx.xdes2o.inverted)",
         "v(xrx.rck4q)", "v(xrx.rck4b)", "v(xrx.xdes4e.ckd)", "v(xrx.xdes4o.ckd)", "v(xrx.rck4)"]
SAVED += [f"v({name})" for name in RD] + ["i(vrx)"]


class BenchError(RuntimeError):
    pass


# DECK

def _pad_load(node, name):
    """The clock pad's load outside rx_clkbuf: line rounding, pad capacitance and termination."""
    return (f"Cline{name} {node} 0 {LINE_ROUNDING}\n"
            f"Cpad{name} {node} 0 {PAD_CAPACITANCE}\n"
            f"Xterm{name} {node} vref{name} vdd 0 rx_term\n")


def driver_deck():
    """Two sets of kit clock drivers on the pad's load, the second on a pulse DRIVER_TRIM shorter,
    beside a source behind each of DRIVER_TRIAL_OHMS on its own load."""
    stop = CLOCK_START + (DRIVER_SKIP + DRIVER_CYCLES + 2) * CK_PERIOD
    text = spice.deck_head("des clock drivers and sources")
    text += ("Vrx vdd 0 {vdd}\n"
             "Vbench vbench 0 {vdd}\n")
    saved = []
    for kit, trim in enumerate((0.0, DRIVER_TRIM)):
        text += (f"Vck{kit} ckin{kit} 0 pulse(0 {{vdd}} {CLOCK_START} {SOURCE_EDGE} {SOURCE_EDGE} "
                 f"{CK_PERIOD / 2 - SOURCE_EDGE - trim} {CK_PERIOD})\n"
                 f"Xckpre{kit} 0 vbench ckin{kit} ckpre{kit} BUFx8_ASAP7_75t_R\n")
        for index in range(CLOCK_DRIVERS):
            text += f"Xckdrv{kit}_{index} 0 vbench ckpre{kit} ckdrv{kit} BUFx8_ASAP7_75t_R\n"
        text += f"Rck{kit} ckdrv{kit} pad_kit{kit} {CLOCK_SERIES}\n" + _pad_load(f"pad_kit{kit}", f"_kit{kit}")
        saved.append(f"v(pad_kit{kit})")
    for index, ohms in enumerate(DRIVER_TRIAL_OHMS):
        text += (sources.clock(f"trial{index}", f"trial{index}", CLOCK_START + SOURCE_EDGE / 2 + CK_PERIOD,
                               CK_PERIOD / 2, CK_PERIOD, SOURCE_EDGE) + "\n"
                 + sources.through(f"trial{index}", f"trial{index}", f"pad_trial{index}", ohms) + "\n"
                 + _pad_load(f"pad_trial{index}", f"_trial{index}"))
        saved.append(f"v(pad_trial{index})")
    text += (".control\n"
             f"tran {TIME_STEP} {stop:.5e} 0 {MAX_STEP}\n"
             f"write {{name}}.raw {' '.join(saved)}\n"
             ".endc\n.end\n")
    return text


def pad_timing(t, pad, first):
    """Delays of the pad's crossings of its mean from a source rising at FIRST, its 20-80 % edge and swing."""
    start = first + DRIVER_SKIP * CK_PERIOD
    keep = (t > start) & (t < start + DRIVER_CYCLES * CK_PERIOD)
    if np.count_nonzero(keep) < 2:
        raise BenchError("the drivers' deck ends before its counted cycles")
    low, high = pad[keep].min(), pad[keep].max()
    timing = handoff.clock_timing(t, pad, pad[keep].mean(), low, high, first, CK_PERIOD, DRIVER_SKIP, DRIVER_CYCLES)
    timing["swing"] = float(high - low)
    return timing


def trimmed(kits, trims=(0.0, DRIVER_TRIM)):
    """The pad of the kit drivers on the pulse that gives it a 50 % duty cycle at its mean.

    KITS are pad_timing results at TRIMS; the high time less half a period of each pad is
    taken as linear in the trim, and so are the delays and the swing.
    """
    errors = [kit["fall_delay"] - kit["rise_delay"] for kit in kits]
    if abs(errors[0] - errors[1]) < 0.1e-12:
        raise BenchError("the pad's duty cycle does not follow the drivers' pulse width")
    share = errors[0] / (errors[0] - errors[1])
    return {key: kits[0][key] + share * (kits[1][key] - kits[0][key]) for key in kits[0]}


def clock_source():
    """Resistance and first rise of the clock source that gives the pad the kit drivers' swing and delay.

    The drivers pull up and down with unequal strength, so their pulse was shortened until the
    pad had a 50 % duty cycle at its mean; the source copies the pad of that trimmed pulse. It
    is symmetrical, so it gives the 50 % duty cycle with no trim of its own, and it keeps the
    edge of the pulse that fed the drivers, because the pad's capacitance sets most of its edge.
    """
    name = "des_drivers"
    run = spice.run(name, driver_deck().replace("{name}", name))
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    kit = trimmed([pad_timing(t, waves[f"v(pad_kit{index})"], CLOCK_START + SOURCE_EDGE / 2) for index in range(2)])
    trials = [pad_timing(t, waves[f"v(pad_trial{index})"], CLOCK_START + SOURCE_EDGE / 2 + CK_PERIOD)
              for index in range(len(DRIVER_TRIAL_OHMS))]
    fit = handoff.fit_source(kit, trials, DRIVER_TRIAL_OHMS, "swing")
    return {"ohms": fit["knob"], "first": CLOCK_START + SOURCE_EDGE / 2 + fit["rise_delay"]}


def corner_clock_source(corner):
    if corner in CLOCK_SOURCES:
        ohms, first = CLOCK_SOURCES[corner]
        return {"ohms": ohms, "first": first}
    return clock_source()


def _clock(source):
    return (sources.clock("ck", "cksrc", source["first"], CK_PERIOD / 2, CK_PERIOD, SOURCE_EDGE) + "\n"
            + sources.through("ck", "cksrc", "pad_ck", source["ohms"]) + "\n"
            + f"Cline pad_ck 0 {LINE_ROUNDING}\n")


def _data(bits, amplitudes, first_centre, vdd):
    """The data source for BITS, bit k centred at the pad at FIRST_CENTRE + k UI.

    A B source with pwl(time, ...) takes the place of a PWL source, because it sets no breakpoints.
    """
    levels = []
    for bit, amplitude in zip(bits, amplitudes):
        swing = amplitude * (DATA_SOURCE + TERMINATION) / TERMINATION
        levels.append(vdd / 2 + (swing if bit else -swing))
    points = [(0.0, levels[0])]
    for k in range(1, len(bits)):
        edge = first_centre + (k - 0.5) * UI - PAD_DELAY
        if edge - DATA_EDGE / 2 <= 0:
            points = [(0.0, levels[k])]
        elif levels[k] != levels[k - 1]:
            points += [(edge - DATA_EDGE / 2, levels[k - 1]), (edge + DATA_EDGE / 2, levels[k])]
    # pwl() carries its last segment on past its last point, so a flat one ends the list
    points.append((points[-1][0] + UI, points[-1][1]))
    return "Bdata datasrc 0 V = pwl(time, " + ", ".join(f"{t:.5e}, {value:.5f}" for t, value in points) + ")\n"


def _initial(vdd):
    """Start from the line's mid level instead of an operating point.

    At DC the self-biased clock chain sits at its trip points and drives the slicers and
    dividers at mid-rail, where Newton iteration fails at random. The reference and the
    clock coupling nodes are set to vdd/2, and the rest settles within a nanosecond.
    """
    nodes = ["vref", "pad_d", "pad_ck", "xrx.vrefck",
             "xrx.xclkbuf.x1", "xrx.xclkbuf.a1", "xrx.xclkbuf.x2", "xrx.xclkbuf.a"]
    return ".ic " + " ".join(f"v({node})={vdd / 2:.5f}" for node in nodes) + "\n"


def deck(title, stop, data, vdd, source):
    text = spice.deck_head(title, [LEVEL])
    text += ("Vrx vdd 0 {vdd}\n"
             "Vbench vbench 0 {vdd}\n")
    text += _clock(source)
    text += data
    text += f"Rdata datasrc pad_d {DATA_SOURCE}\n"
    text += f"Xrx {PORTS} vdd 0 rx_lane\n"

    # The word logic takes rd and rck2, so a kit buffer input loads each.
    for name in RD + ["rck2"]:
        text += f"Xload_{name} 0 vbench {name} {name}_load BUFx2_ASAP7_75t_R\n"

    text += _initial(vdd)
    text += (".control\n"
             f"tran {TIME_STEP} {stop:.5e} 0 {MAX_STEP} uic\n"
             f"write {{name}}.raw {' '.join(SAVED)}\n"
             ".endc\n.end\n")
    return text


def simulate(name, text):
    run = spice.run(name, text.replace("{name}", name))
    waves = spice.read_raw(run.raw)
    missing = [vector for vector in ["time"] + SAVED if vector not in waves]
    if missing:
        raise BenchError(f"{name}: the raw file lacks {', '.join(missing)}")
    return waves


# CLOCK PREVIEW

def clock_preview(vdd, source, stop=PREVIEW_STOP):
    """Phase of the rck rising edges after CLOCK_START, with the data line idle."""
    waves = simulate("des_clock", deck("des clock preview", stop, f"Vdata datasrc 0 {vdd / 2:.5f}\n", vdd, source))
    t = waves["time"]
    start = stop / 2
    rises = _edges(t, waves["v(rck)"], vdd, start, 1)
    if rises.size < 4:
        raise BenchError("rck does not toggle in the clock preview")
    phases = lanecalc.phases(rises, CLOCK_START, CK_PERIOD)
    if np.ptp(phases) > 2e-12:
        raise BenchError(f"rck edges wander by {np.ptp(phases) * 1e12:.1f} ps after {start * 1e9} ns")
    return float(np.median(phases))


# MEASUREMENTS

def _after(times, start):
    times = times[times > start]
    if times.size == 0:
        raise BenchError(f"no edge after {start:.4g} s")
    return times


def _edges(t, wave, vdd, start, direction=0):
    return _after(measure.crossings(t, wave, vdd / 2, direction), start)


def words_at_rd(waves, vdd, start):
    t = waves["time"]
    switching = np.concatenate([_edges(t, waves[f"v({name})"], vdd, start) for name in RD])
    rck2_rises = _edges(t, waves["v(rck2)"], vdd, start, 1)
    phase, distance = lanecalc.quiet_phase(switching, rck2_rises[0], WORD_PERIOD)
    if distance < 20e-12:
        raise BenchError(f"rd switches all through the word, the quietest phase is {distance * 1e12:.1f} ps from an edge")
    times = rck2_rises + phase
    times = times[times < t[-1]]
    columns = np.column_stack([measure.sample(t, waves[f"v({name})"], times, vdd / 2) for name in RD])
    return rxtiming.words(columns)


def _within(times, window):
    inside = times[(times > window[0]) & (times < window[1])]
    if inside.size == 0:
        raise BenchError(f"no edge between {window[0]:.4g} s and {window[1]:.4g} s")
    return inside


def capture(waves, vdd, window, data, clock, period):
    t = waves["time"]
    transitions = np.sort(np.concatenate([_within(measure.crossings(t, waves[name], vdd / 2), window)
                                          for name in data]))
    captures = _within(measure.crossings(t, waves[clock], vdd / 2), window)
    return rxtiming.worst(rxtiming.capture_offsets(transitions, captures, period))


def segment_figures(waves, vdd, window, label):
    t = waves["time"]
    figures = {}

    # CAPTURE POINTS
    # The 1:2 flops see the latch output through the input inverter of des_1to2, so their bits
    # are timed there.
    figures[f"capture_e12_{label}_ps"] = capture(
        waves, vdd, window, ["v(xrx.xdes2e.inverted)"], "v(xrx.rck4q)", CK_PERIOD) * 1e12
    figures[f"capture_o12_{label}_ps"] = capture(
        waves, vdd, window, ["v(xrx.xdes2o.inverted)"], "v(xrx.rck4b)", CK_PERIOD) * 1e12
    figures[f"capture_24e_{label}_ps"] = capture(
        waves, vdd, window, ["v(xrx.de1)", "v(xrx.de0)"], "v(xrx.xdes4e.ckd)", 2 * CK_PERIOD) * 1e12
    figures[f"capture_24o_{label}_ps"] = capture(
        waves, vdd, window, ["v(xrx.do1)", "v(xrx.do0)"], "v(xrx.xdes4o.ckd)", 2 * CK_PERIOD) * 1e12

    # SLICER DECISION
    delays = []
    for clock, side in (("v(rck)", "e"), ("v(rckb)", "o")):
        edges = _within(measure.crossings(t, waves[clock], vdd / 2, 1), (window[0], window[1] - UI))
        delays.append(rxtiming.decision_delays(edges, t, waves[f"v(xrx.outp{side})"],
                                               waves[f"v(xrx.outn{side})"], vdd / 2, UI))
    figures[f"slicer_c2q_{label}_ps"] = float(np.max(np.concatenate(delays))) * 1e12
    return figures


def reference_error(waves, vdd, window):
    """Worst vref error against the line's mid level at the slicer sampling instants in WINDOW."""
    t = waves["time"]
    instants = np.concatenate([_within(measure.crossings(t, waves["v(rck)"], vdd / 2, 1), window),
                               _within(measure.crossings(t, waves["v(rckb)"], vdd / 2, 1), window)])
    instants = instants + SLICER_APERTURE
    line = np.interp(instants, t, waves["v(pad_d)"])
    reference = np.interp(instants, t, waves["v(vref)"])
    bits = (line > reference).astype(int)
    return rxtiming.worst(rxtiming.reference_errors(line, reference, bits))


def pad_duty_errors(waves, start):
    """Duty error of the clock pad at its mean, where the AC-coupled input stage switches."""
    t = waves["time"]
    pad = waves["v(pad_ck)"]
    level = pad[t > start].mean()
    rises = _after(measure.crossings(t, pad, level, 1), start)
    falls = _after(measure.crossings(t, pad, level, -1), start)
    return rxtiming.duty_errors(rises, falls, CK_PERIOD)


def clock_figures(waves, vdd):
    t = waves["time"]
    rises = _edges(t, waves["v(rck)"], vdd, SETTLE, 1)
    falls = _edges(t, waves["v(rck)"], vdd, SETTLE, -1)
    complement = _edges(t, waves["v(rckb)"], vdd, SETTLE, 1)
    return {
        "duty_error_ps": rxtiming.worst(rxtiming.duty_errors(rises, falls, CK_PERIOD)) * 1e12,
        "rckb_skew_ps": rxtiming.worst(rxtiming.complement_skews(rises, complement, CK_PERIOD)) * 1e12,
        "clock_pad_duty_error_ps": rxtiming.worst(pad_duty_errors(waves, SETTLE)) * 1e12,
        "clock_pad_mv": float(np.ptp(waves["v(pad_ck)"][t > SETTLE])) * 1e3,
        "rx_power_mw": rx_power(waves, vdd) * 1e3,
    }


def port_timing(waves, vdd):
    """rd against the rck2 edge that the word logic sees, and rck2's latency from the clock pad.

    The latency adds the mean delay of each stage from the latest edge before it: pad to rck,
    rck to rck4 and rck4 to rck2, all rising.
    """
    t = waves["time"]
    rck2_rises = _edges(t, waves["v(rck2)"], vdd, SETTLE, 1)
    changes = np.concatenate([_edges(t, waves[f"v({name})"], vdd, SETTLE) for name in RD])
    rd_delays = handoff.delays_after(changes, rck2_rises, WORD_PERIOD)
    pad = waves["v(pad_ck)"]
    chain = [measure.crossings(t, pad, pad[t > SETTLE].mean(), 1),
             _edges(t, waves["v(rck)"], vdd, SETTLE, 1),
             _edges(t, waves["v(xrx.rck4)"], vdd, SETTLE, 1),
             rck2_rises]
    windows = [CK_PERIOD, CK_PERIOD, 2 * CK_PERIOD]
    latency = sum(float(np.mean(handoff.delays_after(later, earlier, window)))
                  for earlier, later, window in zip(chain, chain[1:], windows))
    return {
        "rd_clock_to_output_min_ps": float(rd_delays.min()) * 1e12,
        "rd_clock_to_output_max_ps": float(rd_delays.max()) * 1e12,
        "rck2_source_latency_ps": latency * 1e12,
    }


def rx_power(waves, vdd):
    """Mean power drawn from the receiver supply after SETTLE, terminations included."""
    t = waves["time"]
    keep = t > SETTLE
    if np.count_nonzero(keep) < 2:
        raise BenchError("no supply current after the settling time")
    charge = np.trapezoid(waves["i(vrx)"][keep], t[keep])
    return -charge * vdd / (t[keep][-1] - t[keep][0])


# MAIN

def sweeps_requested():
    """True when make sweeps asks for the long run; CI leaves ROCPET_SWEEPS unset."""
    value = os.environ.get("ROCPET_SWEEPS", "0")
    if value not in ("0", "1"):
        raise BenchError(f"ROCPET_SWEEPS is {value!r}, not 0 or 1")
    return value == "1"


def main():
    corner = spice.corner()
    vdd = corner.vdd
    sweeps = sweeps_requested()
    segments = SEGMENT_BITS if sweeps else SHORT_SEGMENT_BITS
    source = corner_clock_source(corner.name)
    phase = clock_preview(vdd, source, PREVIEW_STOP if sweeps else SHORT_PREVIEW_STOP)
    print(f"rck_phase_ps = {phase * 1e12:.2f}")
    print(f"clock_source_ohm = {source['ohms']:.2f}")

    # Bit 0 is centred on an rck edge within the first clock period, so rd0 must carry even bits.
    # The first amplitude runs through the settling time and its own segment, the second follows.
    first_centre = np.mod(CLOCK_START + phase + SLICER_APERTURE, CK_PERIOD)
    switch_bit = LEAD_BITS + segments[0]
    count = switch_bit + segments[1]
    bits = measure.prbs7(PRBS_START + count)[PRBS_START:]
    amplitudes = [AMPLITUDES[0]] * switch_bit + [AMPLITUDES[1]] * segments[1]
    stop = first_centre + (count - 1) * UI
    switch = first_centre + (switch_bit - 0.5) * UI
    waves = simulate("des", deck("des", stop, _data(bits, amplitudes, first_centre, vdd), vdd, source))

    figures = clock_figures(waves, vdd)
    figures.update(port_timing(waves, vdd))
    received = words_at_rd(waves, vdd, SETTLE)
    shift, _, _ = measure.align(bits, received, min(120, len(bits) - len(received)))
    counts = rxtiming.errors_by_segment(bits, received, shift, [switch_bit])
    windows = [(SETTLE, switch), (switch + FLUSH, stop)]
    vref_errors = []
    for amplitude, (errors, compared), window in zip(AMPLITUDES, counts, windows):
        label = f"{round(amplitude * 1e3)}mv"
        figures[f"bit_errors_{label}"] = errors
        figures[f"bits_{label}"] = compared
        result = segment_figures(waves, vdd, window, label)
        if amplitude != AMPLITUDES[0]:
            result.pop(f"slicer_c2q_{label}_ps")
        figures.update(result)
        vref_errors.append(reference_error(waves, vdd, window))
    figures["rd0_even"] = int(shift % 2 == 0)
    figures["vref_error_mv"] = rxtiming.worst(vref_errors) * 1e3

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    print(cpu.figure())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rxtiming.TimingError,
            lanecalc.LaneError, handoff.HandoffError, BenchError) as error:
        print(f"des: {error}", file=sys.stderr)
        print(cpu.figure())
        sys.exit(1)
