from pathlib import Path

import pytest

from rocpet import training_plot

CASES = Path(__file__).parent / "cases"
HEAD = "phsel fine pe1 pe2 pe3 errors bits delay_ps end_us\n"


def test_known_trace_reads_every_point():
    trace = training_plot.read_trace(CASES / "trace_known.txt")
    assert trace["errors"].size == 13
    assert trace["errors"][2] == 120
    assert trace["pe1"][7] == 3
    assert trace["delay_ps"][2] == pytest.approx(20.625, rel=1e-9)


def test_columns_are_found_by_name_in_any_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("fine phsel delay_ps errors pe3 pe2 pe1\n3 1 22.5 7 0 0 2\n")
    trace = training_plot.read_trace(path)
    assert trace["phsel"][0] == 1 and trace["fine"][0] == 3
    assert trace["pe1"][0] == 2 and trace["errors"][0] == 7
    assert trace["delay_ps"][0] == pytest.approx(22.5, rel=1e-9)


def test_tap_sweeps_hold_the_delay_and_the_other_taps():
    trace = training_plot.read_trace(CASES / "trace_known.txt")
    pe1 = training_plot.tap_sweeps(trace, "pe1")
    # fine 1 holds codes 0 to 3 (its phase-scan point is code 0); fine 3 likewise
    assert [list(members) for members in pe1] == [[1, 5, 6, 7], [3, 8, 9, 10]]
    pe2 = training_plot.tap_sweeps(trace, "pe2")
    assert [list(members) for members in pe2] == [[6, 11, 12]]
    assert training_plot.tap_sweeps(trace, "pe3") == []


def test_sweep_points_sort_by_code_whatever_their_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEAD + "2 5 3 0 0 9 256 40 1\n2 5 1 0 0 4 256 40 2\n2 5 2 0 0 6 256 40 3\n")
    trace = training_plot.read_trace(path)
    (members,) = training_plot.tap_sweeps(trace, "pe1")
    assert list(trace["pe1"][members]) == [1, 2, 3]
    assert list(trace["errors"][members]) == [4, 6, 9]


def test_write_plot_writes_a_png(tmp_path):
    trace = training_plot.read_trace(CASES / "trace_known.txt")
    path = tmp_path / "training.png"
    training_plot.write_plot(path, trace, "test trace")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", [
    "phsel fine pe1 pe2 errors delay_ps\n1 0 0 0 0 15.6\n",          # no pe3 column
    "phsel fine pe1 pe2 pe3 errors\n1 0 0 0 0 0\n",                   # no delay column
    HEAD + "1 0 0 0 0 0 256 15.6\n",                                  # short row
    HEAD + "1 0 0 0 0 x 256 15.6 1.0\n",                              # not a number
    HEAD + "1 0.5 0 0 0 0 256 15.6 1.0\n",                            # fractional code
    HEAD + "8 0 0 0 0 1 256 15.6 1.0\n",                              # phsel beyond 7
    HEAD + "1 0 16 0 0 1 256 15.6 1.0\n",                             # pe1 beyond 15
    HEAD + "1 0 0 0 0 -1 256 15.6 1.0\n",                             # negative count
    HEAD + "1 0 0 0 0 1 256 nan 1.0\n",                               # not finite
    HEAD,                                                             # no point
    "phsel phsel fine pe1 pe2 pe3 errors delay_ps\n1 1 0 0 0 0 0 1\n",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(path)


def test_missing_trace_fails_and_writes_no_plot(tmp_path):
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(tmp_path / "none.txt")
    assert training_plot.main([str(tmp_path / "none.txt"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_delay_sweeps_leave_out_the_emphasis_points_at_the_band_ends():
    trace = training_plot.read_trace(CASES / "trace_known.txt")
    assert [list(members) for members in training_plot.delay_sweeps(trace)] == [[0, 1, 2, 3, 4]]


def test_delay_sweep_sorts_by_delay_whatever_the_scan_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEAD + "0 4 0 0 0 0 256 13.0 1\n0 0 0 0 0 2 256 0.5 2\n0 2 0 0 0 9 256 7.0 3\n")
    trace = training_plot.read_trace(path)
    (members,) = training_plot.delay_sweeps(trace)
    assert list(trace["delay_ps"][members]) == [0.5, 7.0, 13.0]
    assert list(trace["errors"][members]) == [2, 9, 0]


def test_a_delay_scan_repeated_at_new_codes_is_no_tap_sweep(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(HEAD + "0 0 0 0 0 0 256 0.0 1\n0 1 0 0 0 5 256 3.3 2\n0 2 0 0 0 0 256 6.8 3\n"
                    + "0 0 1 0 0 0 256 0.0 4\n0 1 1 0 0 0 256 3.3 5\n0 2 1 0 0 0 256 6.8 6\n")
    trace = training_plot.read_trace(path)
    assert training_plot.tap_sweeps(trace, "pe1") == []
    assert len(training_plot.delay_sweeps(trace)) == 2
