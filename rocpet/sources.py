import math


def clock(name, node, first, second_time, period, edge, first_level="0", second_level="{vdd}"):
    """A bench clock as a B source with no breakpoints.

    The wave sits at FIRST_LEVEL, crosses the mid level toward SECOND_LEVEL at FIRST, stays past
    the mid level for SECOND_TIME of each PERIOD, and has the slope of an EDGE-long ramp at the mid
    level. A pulse source gives ngspice four breakpoints a period, and each one cuts the time step,
    so eight bench phases at 8 GHz made about a third of the lane deck's time points (doc/lane_cost.md).

    The wave is tanh(K * (sin(w * (t - tm)) - c)) scaled between the levels; c sets the time past
    the mid level. It is held at FIRST_LEVEL until the sine's trough, where it is within 0.03 %
    of the swing from that level.
    """
    if not 0 < second_time < period or edge <= 0:
        raise ValueError(f"clock {name}: {second_time} s of a {period} s period with {edge} s edges")
    omega = 2 * math.pi / period
    c = math.cos(math.pi * second_time / period)
    tm = first - math.asin(c) / omega
    start = tm - math.pi / (2 * omega)
    if start < 0:
        raise ValueError(f"clock {name} would start before time 0")
    k = 2 / (edge * omega * math.sqrt(1 - c * c))
    swing = f"(({second_level})-({first_level}))"
    return (f"B{name} {node} 0 V = time < {start:.6e} ? {first_level} : "
            f"({first_level})+{swing}*(0.5+0.5*tanh({k:.5f}*(sin({omega:.8e}*(time-{tm:.6e}))-({c:.6f}))))")


def data(name, node, changes, edge, low="0", high="{vdd}", initial=0):
    """A bench data source as a B source with pwl(time, ...), which sets no breakpoints.

    CHANGES are (time, bit) pairs; each change is a linear EDGE-long ramp centred on its
    time, so the wave crosses the mid level exactly at the given times. Bits equal to the
    level already held are skipped.

    ngspice carries a B source's pwl on past its last point along its last segment, so a last
    point a second later holds the final level to the end of any run.
    """
    if edge <= 0:
        raise ValueError(f"data {name}: edge time {edge} s")
    if initial not in (0, 1):
        raise ValueError(f"data {name}: initial bit {initial!r}")
    levels = {0: low, 1: high}
    points = [(0.0, initial)]
    level = initial
    for at, bit in changes:
        if bit not in (0, 1):
            raise ValueError(f"data {name}: bit {bit!r} at {at} s")
        if bit == level:
            continue
        begin = at - edge / 2
        if begin <= points[-1][0]:
            raise ValueError(f"data {name}: change at {at} s starts before the one before it ends")
        points += [(begin, level), (at + edge / 2, bit)]
        level = bit
    points.append((points[-1][0] + 1.0, level))
    pairs = ", ".join(f"{t:.6e}, {levels[bit]}" for t, bit in points)
    return f"B{name} {node} 0 V = pwl(time, {pairs})"


def through(name, source, node, ohms):
    """The resistor that gives a bench source its output impedance."""
    if not ohms > 0:
        raise ValueError(f"source resistance {ohms} ohm of {name}")
    return f"R{name} {source} {node} {ohms:.6g}"
