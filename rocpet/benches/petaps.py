import sys
import time

from rocpet import cpu, pe, spice
from rocpet.benches import serpe, train

ROW_FIGURES = ("tap1_shift_ps", "tap1_monotonic", "tap1_step_ps")


def report(sweep):
    """Row figures, code-0 clock-to-output and the mean shift of every code, from the train bench's tap-1 sweep."""
    shifts = sweep.get("shifts", {})
    missing = [tap for tap in ("tap1", "tap2", "tap3") if tap not in shifts]
    if missing or not sweep.get("ck_to_q"):
        raise pe.MeasureError(f"the tap-1 sweep holds no {', '.join(missing) or 'clock-to-output'}")

    # The deck's tap-2 and tap-3 examples are reduced as well, but no row reads them.
    table = serpe.tap_figures(shifts)
    lines = [f"{key} = {int(table[key])}" if key == "tap1_monotonic" else f"{key} = {table[key]:.3f}"
             for key in ROW_FIGURES]
    lines += [f"{key} = {float(value):.3f}" for key, value in sorted(sweep["ck_to_q"].items())]
    lines += [f"tap1_code{code}_ps = {value:.3f}" for code, value in enumerate(table["tap1_ps"])]
    return lines


def main():
    start = time.monotonic()
    for line in report(train.emphasis_tap1()):
        print(line)

    # COST
    print(f"wall_total_s = {time.monotonic() - start:.1f}")
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, pe.MeasureError) as error:
        print(f"petaps: {error}", file=sys.stderr)
        print(cpu.figure())
        sys.exit(1)
