"""Driver impedance tables: code selection, code steps and trim range."""

import math

CODE_BITS = 6
CODE_COUNT = 2 ** CODE_BITS
RESET_CODE = 32       # mid code, loaded before calibration
TARGET_OHM = 50.0
WINDOW_PCT = 10.0     # calibrated impedance window around the target


class ImpedanceError(ValueError):
    pass


def code_bits(code, width=CODE_BITS):
    """Bits of CODE, most significant first."""
    if not 0 <= code < 2 ** width:
        raise ImpedanceError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pull_up_ohm(vdd, v_pad, current):
    """(vdd - v_pad) / I, with I the current that the driver pushes into the pad."""
    return _ohm(vdd - v_pad, current)


def pull_down_ohm(v_pad, current):
    """v_pad / I, with I the current that the driver pulls out of the pad."""
    return _ohm(v_pad, current)


def _ohm(voltage, current):
    values = (voltage, current)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ImpedanceError(f"not a number in {values}")
    if voltage <= 0 or current <= 0:
        raise ImpedanceError(f"leg does not conduct the right way: {voltage} V, {current} A")
    return voltage / current


def check_table(codes, ohms):
    if len(codes) != len(ohms) or len(codes) < 2:
        raise ImpedanceError(f"{len(codes)} codes against {len(ohms)} values")
    if len(set(codes)) != len(codes):
        raise ImpedanceError("a code appears twice in the table")
    for code, ohm in zip(codes, ohms):
        if not isinstance(ohm, (int, float)) or not math.isfinite(ohm) or ohm <= 0:
            raise ImpedanceError(f"code {code}: impedance {ohm} is not a positive number")
    return sorted(zip(codes, ohms))


def nearest_code(codes, ohms, target=TARGET_OHM):
    """Code whose impedance is nearest TARGET; the lower code wins a tie."""
    table = check_table(codes, ohms)
    code, ohm = min(table, key=lambda row: (abs(row[1] - target), row[0]))
    return code, ohm


def step_max_pct(codes, ohms, target=TARGET_OHM, window_pct=WINDOW_PCT):
    """Largest step between neighbouring codes whose impedances both lie in the window.

    A step is the change in impedance over the mean of the pair, in percent. A
    step that moves the wrong way (impedance rising with the code) counts as
    well, so a non-monotonic pair is never hidden.
    """
    table = check_table(codes, ohms)
    low = target * (1 - window_pct / 100)
    high = target * (1 + window_pct / 100)
    steps = []
    for (code_a, ohm_a), (code_b, ohm_b) in zip(table, table[1:]):
        if code_b != code_a + 1:
            continue
        if low <= ohm_a <= high and low <= ohm_b <= high:
            steps.append(abs(ohm_b - ohm_a) / ((ohm_a + ohm_b) / 2) * 100)
    if not steps:
        raise ImpedanceError(f"no pair of neighbouring codes lies within {low:.1f} to {high:.1f} ohm")
    return max(steps)


def monotonic(codes, ohms):
    """True when the impedance falls at every code step."""
    table = check_table(codes, ohms)
    return all(b[1] < a[1] for a, b in zip(table, table[1:]))


def common_range(codes, pull_up, pull_down):
    """Lowest and highest impedance that both pull-up and pull-down can reach."""
    up = check_table(codes, pull_up)
    down = check_table(codes, pull_down)
    if [c for c, _ in up] != [c for c, _ in down]:
        raise ImpedanceError("pull-up and pull-down tables hold different codes")
    low = max(min(o for _, o in up), min(o for _, o in down))
    high = min(max(o for _, o in up), max(o for _, o in down))
    return low, high
