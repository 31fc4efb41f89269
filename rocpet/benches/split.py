import argparse
import sys

import numpy as np

from rocpet import impedance, spice, stepresp
from rocpet.benches import driver, train

VDD_HIGH = 0.735               # the two dies at opposite ends of 0.7 V +-5 %
VDD_LOW = 0.665
EDGE_FIRST = 200e-12           # the data rises here and falls EDGE_GAP later
EDGE_GAP = 2.0e-9
LEVEL_WINDOW = 300e-12         # levels are averaged over this window before the next edge
LEVEL_GUARD = 20e-12
SETTLE_MV = 0.2                # largest move of a level between the halves of its window
LEAST_SWING_MV = 50.0
VREF_TARGET_MV = 5.0           # the plan's target for rx_term


class SplitError(ValueError):
    pass


# MEASUREMENT

def _settled_level(t, v, start, stop, label):
    middle = (start + stop) / 2
    first = stepresp.mean_level(t, v, start, middle)
    second = stepresp.mean_level(t, v, middle, stop)
    if abs(second - first) * 1e3 > SETTLE_MV:
        raise SplitError(f"{label} still moves by {(second - first) * 1e3:.2f} mV across its window")
    return stepresp.mean_level(t, v, start, stop)


def line_levels(t, data, pad, vref, data_vdd):
    """Settled high and low levels at the RX pad, their mean and vref, from one rise and one fall of DATA.

    The high level is read before the fall, and the low level both before the rise and at the
    end of the run, which must agree. Levels are in volts.
    """
    try:
        t = np.asarray(t, dtype=float)
        end = float(t[-1])
        rise = stepresp.crossing(t, data, data_vdd / 2, 1, t[0], t[0] + (end - t[0]) / 2)
        fall = stepresp.crossing(t, data, data_vdd / 2, -1, rise, end)
        windows = {
            "low before the rise": (rise - LEVEL_GUARD - LEVEL_WINDOW, rise - LEVEL_GUARD),
            "high": (fall - LEVEL_GUARD - LEVEL_WINDOW, fall - LEVEL_GUARD),
            "low": (end - LEVEL_WINDOW, end),
        }
        pad_levels = {label: _settled_level(t, pad, start, stop, f"the pad's {label} level")
                      for label, (start, stop) in windows.items()}
        vref_levels = [_settled_level(t, vref, start, stop, "vref") for start, stop in windows.values()]
    except (stepresp.StepError, IndexError, TypeError) as error:
        raise SplitError(f"line levels: {error}") from error

    high, low = pad_levels["high"], pad_levels["low"]
    if abs(pad_levels["low before the rise"] - low) * 1e3 > SETTLE_MV:
        raise SplitError(f"the pad's low level differs by {(pad_levels['low before the rise'] - low) * 1e3:.2f} mV "
                         "before the rise and at the end")
    if (high - low) * 1e3 < LEAST_SWING_MV:
        raise SplitError(f"the pad swings {(high - low) * 1e3:.1f} mV, at least {LEAST_SWING_MV:.0f} mV needed")
    if np.ptp(vref_levels) * 1e3 > SETTLE_MV:
        raise SplitError(f"vref moves by {np.ptp(vref_levels) * 1e3:.2f} mV during the run")
    middle = (high + low) / 2
    reference = float(np.mean(vref_levels))
    return {"high_mv": high * 1e3, "low_mv": low * 1e3, "mid_mv": middle * 1e3, "vref_mv": reference * 1e3,
            "vref_err_mv": (reference - middle) * 1e3}


def worst_error(errors):
    """Name and signed value of the error of largest magnitude; the first named wins a tie."""
    if not errors:
        raise SplitError("no vref error to compare")
    for name, value in errors.items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise SplitError(f"{name}: vref error {value!r} is not a number")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# DECK

def split_deck(name, vdd_tx, vdd_rx, zpu, zpd):
    """Victim driver on vdd_tx through pads and channel into rx_term on vdd_rx, aggressors quiet."""
    for code in (zpu, zpd):
        impedance.code_bits(code)
    edges = [(EDGE_FIRST, 1), (EDGE_FIRST + EDGE_GAP, 0)]
    stop = EDGE_FIRST + 2 * EDGE_GAP
    deck = spice.deck_head(f"{name}: vref against the line's mid level",
                           [train.CHANNEL_NETLIST]) + train.SOLVER_OPTIONS + train.SOURCE_STEPPING

    # SUPPLIES
    # The data buffer sits on the transmit side, so its swing follows vdd_tx.
    deck += (f"Vtx vdd_tx 0 {vdd_tx:.6g}\n"
             f"Vrx vdd_rx 0 {vdd_rx:.6g}\n"
             "Vagg vdd_agg 0 {vdd}\n"
             f"Vbench vbench 0 {vdd_tx:.6g}\n")

    # VICTIM
    deck += train.bench_source("d_v", edges, vdd_tx)
    deck += train.transmitter("v", "d_v", "near_v", "vdd_tx", zpu, zpd)
    deck += ("Cfar_v far_v 0 {150f*cscale}\n"
             "Xterm_v far_v vref_v vdd_rx 0 rx_term\n")

    # QUIET AGGRESSORS AND CLOCK LINE
    for line in ("a", "b"):
        deck += train.quiet_transmitter(line, f"near_{line}", "vdd_agg", zpd)
        deck += (f"Cfar_{line} far_{line} 0 {{150f*cscale}}\n"
                 f"Xterm_{line} far_{line} vref_{line} vdd_agg 0 rx_term\n")
    deck += ("Rck_near ck_near 0 50\nRck_far ck_far 0 50\n"
             "Xch near_a near_v near_b ck_near far_a far_v far_b ck_far 0 channel\n")
    deck += (".control\n"
             f"tran 0.5p {stop:.5e} 0 1p\n"
             f"write {name}.raw v(d_v) v(far_v) v(vref_v)\n"
             ".endc\n.end\n")
    return deck


def split_levels(name, vdd_tx, vdd_rx, zpu, zpd, directory=None):
    """Run one supply pair and return the RX pad levels, vref and its error, in mV."""
    run = spice.run(name, split_deck(name, vdd_tx, vdd_rx, zpu, zpd), directory)
    waves = spice.read_raw(run.raw)
    for key in ("time", "v(d_v)", "v(far_v)", "v(vref_v)"):
        if key not in waves:
            raise SplitError(f"{name}: the run wrote no {key}")
    return line_levels(waves["time"], waves["v(d_v)"], waves["v(far_v)"], waves["v(vref_v)"], vdd_tx)


def supply_cases(vdd):
    """Both dies at the corner's vdd, vdd_tx high with vdd_rx low, and the reverse."""
    return {"equal": (vdd, vdd), "tx_high": (VDD_HIGH, VDD_LOW), "rx_high": (VDD_LOW, VDD_HIGH)}


def measure(zpu, zpd, directory=None):
    """Every supply case at the corner, with the worst error of the two split cases."""
    corner = spice.corner()
    results = {}
    for case, (vdd_tx, vdd_rx) in supply_cases(corner.vdd).items():
        results[case] = dict(split_levels(f"split_{case}", vdd_tx, vdd_rx, zpu, zpd, directory),
                             vdd_tx_v=vdd_tx, vdd_rx_v=vdd_rx)
    name, value = worst_error({case: results[case]["vref_err_mv"] for case in ("tx_high", "rx_high")})
    return results, name, value


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rocpet.benches.split")
    parser.add_argument("--zpu", type=int, help="pull-up code; default: the code nearest 50 ohm at the corner")
    parser.add_argument("--zpd", type=int, help="pull-down code; default: the code nearest 50 ohm at the corner")
    args = parser.parse_args(argv)
    if (args.zpu is None) != (args.zpd is None):
        parser.error("give both --zpu and --zpd, or neither")

    zpu, zpd = args.zpu, args.zpd
    if zpu is None:
        chosen = driver.calibrated_codes(driver.impedance_table())
        zpu, zpd = chosen["zpu_code"], chosen["zpd_code"]
    results, worst_case, worst = measure(zpu, zpd)

    print(f"zpu_code = {zpu}")
    print(f"zpd_code = {zpd}")
    for case, figures in results.items():
        for key in ("vdd_tx_v", "vdd_rx_v", "high_mv", "low_mv", "mid_mv", "vref_mv", "vref_err_mv"):
            print(f"{case}_{key} = {figures[key]:.4f}")
    print(f"vref_err_split_mv = {worst:.4f}")
    print(f"note: the worst split is {worst_case}; the plan's target for rx_term is {VREF_TARGET_MV:.0f} mV",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, SplitError, impedance.ImpedanceError) as error:
        print(f"split: {error}", file=sys.stderr)
        sys.exit(1)
