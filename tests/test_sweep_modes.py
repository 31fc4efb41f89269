import pytest

from rocpet import handoff, pe
from rocpet.benches import des, serpe
from rocpet.benches import handoff as handoff_bench

BENCHES = [(handoff_bench, handoff.HandoffError), (serpe, ValueError), (des, des.BenchError)]


@pytest.mark.parametrize("bench, error", BENCHES)
def test_short_deck_unless_sweeps_are_asked_for(bench, error, monkeypatch):
    monkeypatch.delenv("ROCPET_SWEEPS", raising=False)
    assert bench.sweeps_requested() is False
    monkeypatch.setenv("ROCPET_SWEEPS", "0")
    assert bench.sweeps_requested() is False
    monkeypatch.setenv("ROCPET_SWEEPS", "1")
    assert bench.sweeps_requested() is True


@pytest.mark.parametrize("bench, error", BENCHES)
@pytest.mark.parametrize("value", ["yes", "", "2"])
def test_garbled_sweep_request_stops_the_bench(bench, error, value, monkeypatch):
    monkeypatch.setenv("ROCPET_SWEEPS", value)
    with pytest.raises(error):
        bench.sweeps_requested()


def test_short_serpe_blocks_cover_code_0_and_full_code():
    zero, full = serpe.short_blocks()
    assert zero.codes == (0, 0, 0) and full.codes == (15, 7, 7)
    windows = {(full.bits[j - 4:j + 1], j % 2) for j in range(4, len(full.bits))}
    assert len(windows) == 64
