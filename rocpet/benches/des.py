import os
import sys
from pathlib import Path

import numpy as np

from rocpet import handoff, lanecalc, measure, rxtiming, spice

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
DATA_SOURCE = 50           # ohm
TERMINATION = 50           # ohm, the split termination seen from the line
PAD_DELAY = 4e-12          # source to pad, only to aim the data at the clock
SLICER_APERTURE = 3e-12    # slicer sampling instant after the rck crossing, only to aim the data
SETTLE = 2e-9              # coupling networks, dividers and the first words
FLUSH = 0.6e-9             # bits of the first amplitude still in the deserialiser after the switch
PREVIEW_STOP = 2e-9
SHORT_PREVIEW_STOP = 1.5e-9    # the edges it reads after 0.75 ns still hold within the 2 ps wander check
LEAD_BITS = 32             # bits sent before SETTLE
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

def _clock(trim):
    width = CK_PERIOD / 2 - SOURCE_EDGE - trim
    deck = (f"Vck ckin 0 pulse(0 {{vdd}} {CLOCK_START} {SOURCE_EDGE} {SOURCE_EDGE} {width} {CK_PERIOD})\n"
            "Xckpre 0 vbench ckin ckpre BUFx8_ASAP7_75t_R\n")
    for index in range(CLOCK_DRIVERS):
        deck += f"Xckdrv{index} 0 vbench ckpre ckdrv BUFx8_ASAP7_75t_R\n"
    deck += (f"Rck ckdrv pad_ck {CLOCK_SERIES}\n"
             f"Cline pad_ck 0 {LINE_ROUNDING}\n")
    return deck


def _data_pwl(bits, amplitudes, first_centre, vdd):
    """Source levels for BITS, bit k centred at the pad at FIRST_CENTRE + k UI."""
    levels = []
    for bit, amplitude in zip(bits, amplitudes):
        swing = amplitude * (DATA_SOURCE + TERMINATION) / TERMINATION
        levels.append(vdd / 2 + (swing if bit else -swing))
    points = [(0.0, levels[0])]
    for k in range(1, len(bits)):
        edge = first_centre + (k - 0.5) * UI - PAD_DELAY
        if edge - DATA_EDGE / 2 <= 0:
            points = [(0.0, levels[k])]
            continue
        points.append((edge - DATA_EDGE / 2, levels[k - 1]))
        points.append((edge + DATA_EDGE / 2, levels[k]))
    return " ".join(f"{t:.5e} {value:.5f}" for t, value in points)


def _initial(vdd):
    """Start from the line's mid level instead of an operating point.

    At DC the self-biased clock chain sits at its trip points and drives the slicers and
    dividers at mid-rail, where Newton iteration fails at random. The reference and the
    clock coupling nodes are set to vdd/2, and the rest settles within a nanosecond.
    """
    nodes = ["vref", "pad_d", "pad_ck", "xrx.vrefck",
             "xrx.xclkbuf.x1", "xrx.xclkbuf.a1", "xrx.xclkbuf.x2", "xrx.xclkbuf.a"]
    return ".ic " + " ".join(f"v({node})={vdd / 2:.5f}" for node in nodes) + "\n"


def deck(title, stop, data, vdd, trim=0.0):
    text = spice.deck_head(title, [LEVEL])
    text += ("Vrx vdd 0 {vdd}\n"
             "Vbench vbench 0 {vdd}\n")
    text += _clock(trim)
    text += f"Vdata datasrc 0 {data}\n"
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

def clock_preview(vdd, name, trim, stop=PREVIEW_STOP):
    """Phase of the rck rising edges after CLOCK_START, and the pad clock's mean duty error."""
    waves = simulate(name, deck("des clock preview", stop, f"{vdd / 2:.5f}", vdd, trim))
    t = waves["time"]
    start = stop / 2
    rises = _edges(t, waves["v(rck)"], vdd, start, 1)
    if rises.size < 4:
        raise BenchError("rck does not toggle in the clock preview")
    phases = lanecalc.phases(rises, CLOCK_START, CK_PERIOD)
    if np.ptp(phases) > 2e-12:
        raise BenchError(f"rck edges wander by {np.ptp(phases) * 1e12:.1f} ps after {start * 1e9} ns")
    return float(np.median(phases)), float(np.mean(pad_duty_errors(waves, start)))


def source_trim(vdd, stop=PREVIEW_STOP):
    """Source pulse shortening that gives the pad clock a 50 % duty cycle at its mean.

    The kit buffers pull up and down with different strengths, and the mean level moves with
    the duty cycle, so a shorter pulse corrects only about half its own length. Two preview
    runs with the data line idle fix the slope.
    """
    _, first = clock_preview(vdd, "des_clock0", 0.0, stop)
    trial = 2 * first + np.copysign(2e-12, first)
    phase, second = clock_preview(vdd, "des_clock1", trial, stop)
    if abs(first - second) < 0.1e-12:
        raise BenchError("the pad duty cycle does not follow the source pulse width")
    return phase, trial * first / (first - second)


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
    phase, trim = source_trim(vdd, PREVIEW_STOP if sweeps else SHORT_PREVIEW_STOP)
    print(f"rck_phase_ps = {phase * 1e12:.2f}")
    print(f"clock_source_trim_ps = {trim * 1e12:.2f}")

    # Bit 0 is centred on an rck edge within the first clock period, so rd0 must carry even bits.
    # The first amplitude runs through the settling time and its own segment, the second follows.
    first_centre = np.mod(CLOCK_START + phase + SLICER_APERTURE, CK_PERIOD)
    switch_bit = LEAD_BITS + segments[0]
    count = switch_bit + segments[1]
    bits = measure.prbs7(count)
    amplitudes = [AMPLITUDES[0]] * switch_bit + [AMPLITUDES[1]] * segments[1]
    stop = first_centre + (count - 1) * UI
    switch = first_centre + (switch_bit - 0.5) * UI
    data = f"pwl({_data_pwl(bits, amplitudes, first_centre, vdd)})"
    waves = simulate("des", deck("des", stop, data, vdd, trim))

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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rxtiming.TimingError,
            lanecalc.LaneError, handoff.HandoffError, BenchError) as error:
        print(f"des: {error}", file=sys.stderr)
        sys.exit(1)
