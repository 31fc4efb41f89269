import numpy as np
import pytest

from rocpet import pe
from rocpet.benches import petaps

PS = 1e-12
CLOCK_TO_OUTPUT = {"ck_to_q_even_rise_ps": 65.5, "ck_to_q_odd_fall_ps": 64.25}


def tap1_sweep(edges):
    """A sweep as train.tap_sweep returns it, from tap-1 shifts in ps (edges x 16 codes)."""
    others = np.array([[code * 0.03 * PS for code in range(16)]] * 2)
    return {"shifts": {"tap1": np.array(edges) * PS, "tap2": others, "tap3": others},
            "ck_to_q": dict(CLOCK_TO_OUTPUT)}


def values(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        assert name not in found
        found[name] = float(value)
    return found


def weighted(weights, unit):
    """Shift of every code when code bit i adds weights[i] units."""
    return [unit * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(16)]


# EVEN SWEEP

@pytest.mark.parametrize("order", [0, 1])
def test_report_takes_the_worst_edge_at_full_code(order):
    edges = [[code * 0.5 for code in range(16)], [code * 0.45 for code in range(16)]]
    found = values(petaps.report(tap1_sweep(edges if order == 0 else edges[::-1])))
    assert found["tap1_monotonic"] == 1
    assert found["tap1_step_ps"] == pytest.approx(0.5, rel=1e-3)
    assert found["tap1_shift_ps"] == pytest.approx(15 * 0.45, rel=1e-3)
    assert found["tap1_code0_ps"] == 0
    assert found["tap1_code7_ps"] == pytest.approx(7 * 0.475, rel=1e-3)
    assert found["tap1_code15_ps"] == pytest.approx(15 * 0.475, rel=1e-3)


def test_report_prints_tap_1_alone_with_the_clock_to_output_of_code_0():
    found = values(petaps.report(tap1_sweep([[code * 0.5 for code in range(16)]])))
    assert sorted(found) == sorted(["tap1_shift_ps", "tap1_monotonic", "tap1_step_ps", *CLOCK_TO_OUTPUT,
                                    *[f"tap1_code{code}_ps" for code in range(16)]])
    assert found["ck_to_q_even_rise_ps"] == pytest.approx(65.5, rel=1e-4)
    assert found["ck_to_q_odd_fall_ps"] == pytest.approx(64.25, rel=1e-4)


def test_report_reads_a_falling_sweep_as_a_negative_shift():
    found = values(petaps.report(tap1_sweep([[-code * 0.5 for code in range(16)]])))
    assert found["tap1_monotonic"] == 0
    assert found["tap1_shift_ps"] == pytest.approx(-7.5, rel=1e-3)
    assert found["tap1_step_ps"] == pytest.approx(-0.5, rel=1e-3)


# STEP BACK

@pytest.mark.parametrize("order", [0, 1])
def test_report_flags_a_step_back_on_either_edge(order):
    # Bit 2 weighted like bit 1: code 4 falls back below code 3, and code 8 jumps three units past code 7.
    bad = weighted([1, 2, 2, 8], 0.5)
    good = weighted([1, 2, 4, 8], 0.5)
    found = values(petaps.report(tap1_sweep([bad, good] if order == 0 else [good, bad])))
    assert found["tap1_monotonic"] == 0
    assert found["tap1_step_ps"] == pytest.approx(1.5, rel=1e-3)
    assert found["tap1_shift_ps"] == pytest.approx(6.5, rel=1e-3)
    assert found["tap1_code4_ps"] == pytest.approx((1.0 + 2.0) / 2, rel=1e-3)


# MISSING OR GARBLED SWEEP

@pytest.mark.parametrize("key", ["tap1", "tap2"])
def test_report_refuses_a_sweep_without_a_tap_table(key):
    sweep = tap1_sweep([[code * 0.5 for code in range(16)]])
    del sweep["shifts"][key]
    with pytest.raises(pe.MeasureError):
        petaps.report(sweep)


@pytest.mark.parametrize("key", ["shifts", "ck_to_q"])
def test_report_refuses_a_sweep_without_a_part(key):
    sweep = tap1_sweep([[code * 0.5 for code in range(16)]])
    del sweep[key]
    with pytest.raises(pe.MeasureError):
        petaps.report(sweep)


def test_report_refuses_a_sweep_short_of_codes():
    with pytest.raises(pe.MeasureError):
        petaps.report(tap1_sweep([[code * 0.5 for code in range(15)]]))


def test_report_refuses_a_sweep_that_is_not_a_table():
    sweep = tap1_sweep([[code * 0.5 for code in range(16)]])
    sweep["shifts"]["tap1"] = sweep["shifts"]["tap1"][0]
    with pytest.raises(pe.MeasureError):
        petaps.report(sweep)


def test_report_refuses_a_garbled_shift():
    sweep = tap1_sweep([[code * 0.5 for code in range(16)]])
    sweep["shifts"]["tap1"] = [["n/a"] * 16]
    with pytest.raises(ValueError):
        petaps.report(sweep)


def test_report_refuses_a_garbled_clock_to_output():
    sweep = tap1_sweep([[code * 0.5 for code in range(16)]])
    sweep["ck_to_q"]["ck_to_q_odd_fall_ps"] = "n/a"
    with pytest.raises(ValueError):
        petaps.report(sweep)


# BENCH

def test_main_reports_the_train_bench_tap_1_sweep(monkeypatch, capsys):
    monkeypatch.setattr(petaps.train, "emphasis_tap1", lambda: tap1_sweep([weighted([1, 2, 4, 8], 0.5)]))
    assert petaps.main() == 0
    lines = capsys.readouterr().out.splitlines()
    found = values(lines[:-2])
    assert found["tap1_shift_ps"] == pytest.approx(7.5, rel=1e-3)
    assert [line.split(" = ")[0] for line in lines[-2:]] == ["wall_total_s", "cpu_total_s"]


def test_main_stops_on_a_failed_sweep(monkeypatch):
    def failed():
        raise pe.MeasureError("3 bit errors in the tap1 sweep")

    monkeypatch.setattr(petaps.train, "emphasis_tap1", failed)
    with pytest.raises(pe.MeasureError):
        petaps.main()
