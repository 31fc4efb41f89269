import pytest

from rocpet import pe
from rocpet.benches import petaps, serpe

PS = 1e-12


def tap_table(tap1_codes):
    """A tap table as serpe.tap_table returns it, built from tap-1 shifts of two edges (ps, 16 codes each)."""
    tap23 = [[code * 0.5 * PS for code in range(8)], [code * 0.6 * PS for code in range(8)]]
    table = serpe.tap_figures({"tap1": [[value * PS for value in edge] for edge in tap1_codes],
                               "tap2": tap23, "tap3": tap23})
    table.update({"ck_to_q_even_rise_ps": 65.5, "ck_to_q_odd_fall_ps": 64.25})
    return table


def values(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        assert name not in found
        found[name] = float(value)
    return found


def test_report_gives_the_row_figures_of_an_even_sweep():
    even = [code * 0.5 for code in range(16)]
    found = values(petaps.report(tap_table([even, [code * 0.45 for code in range(16)]])))
    assert found["tap1_monotonic"] == 1
    assert found["tap1_step_ps"] == pytest.approx(0.5, rel=1e-3)
    assert found["tap1_shift_ps"] == pytest.approx(15 * 0.45, rel=1e-3)
    assert found["tap1_code15_ps"] == pytest.approx(15 * 0.475, rel=1e-3)
    assert found["tap2_shift_ps"] == pytest.approx(3.5, rel=1e-3)
    assert found["ck_to_q_odd_fall_ps"] == pytest.approx(64.25, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_report_flags_a_step_back_on_either_edge(order):
    # Bit 2 weighted like bit 1: code 4 falls back below code 3, and code 8 jumps three units past code 7.
    weights = [1, 2, 2, 8]
    bad = [0.5 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]
    good = [code * 0.5 for code in range(16)]
    edges = [bad, good] if order == 0 else [good, bad]
    found = values(petaps.report(tap_table(edges)))
    assert found["tap1_monotonic"] == 0
    assert found["tap1_step_ps"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("key", ["tap1_step_ps", "tap1_monotonic", "tap2_ps"])
def test_report_refuses_a_table_without_a_figure(key):
    table = tap_table([[code * 0.5 for code in range(16)]])
    del table[key]
    with pytest.raises(pe.MeasureError):
        petaps.report(table)


def test_report_refuses_a_garbled_figure():
    table = tap_table([[code * 0.5 for code in range(16)]])
    table["tap1_step_ps"] = "n/a"
    with pytest.raises(ValueError):
        petaps.report(table)
