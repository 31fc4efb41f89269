import resource
import sys
import time

from rocpet import pe, spice
from rocpet.benches import serpe

ROW_FIGURES = ("tap1_shift_ps", "tap1_monotonic", "tap1_step_ps", "tap2_shift_ps", "tap3_shift_ps")
CODE_TABLES = ("tap1_ps", "tap2_ps", "tap3_ps")


def report(table):
    """Row figures, clock-to-output at code 0 and the mean shift of every code, from a tap table."""
    missing = [key for key in ROW_FIGURES + CODE_TABLES if key not in table]
    if missing:
        raise pe.MeasureError(f"the tap table holds no {', '.join(missing)}")
    lines = []
    for key in ROW_FIGURES:
        value = table[key]
        lines.append(f"{key} = {int(value)}" if key == "tap1_monotonic" else f"{key} = {float(value):.3f}")
    for key in sorted(name for name in table if name.startswith("ck_to_q_")):
        lines.append(f"{key} = {float(table[key]):.3f}")
    for key in CODE_TABLES:
        tap = key.removesuffix("_ps")
        lines += [f"{tap}_code{code}_ps = {float(value):.3f}" for code, value in enumerate(table[key])]
    return lines


def main():
    start = time.monotonic()
    table = serpe.tap_table()
    for line in report(table):
        print(line)

    # COST
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_total_s = {time.monotonic() - start:.1f}")
    print(f"cpu_total_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, pe.MeasureError) as error:
        print(f"petaps: {error}", file=sys.stderr)
        sys.exit(1)
