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
