import math

import numpy as np
import pytest

from rocpet import margin

UI = 62.5
CASES = __import__("pathlib").Path(__file__).parent / "cases"
RJ_TOTAL = math.sqrt(0.3 ** 2 + 0.3 ** 2)


def eye(crossings, bits=(1, 0, 1, 0), samples=(100.0, -100.0, 100.0, -100.0), closed=0):
    return margin.make_eye(UI, crossings, bits, samples, closed)


def test_ideal_eye_is_open_by_a_full_ui_less_the_random_jitter():
    ideal = eye([0.0, 0.0, 0.0])
    assert margin.width_ui(ideal) == pytest.approx(1.0, rel=1e-9)
    # 2 x 7.03 x 0.424 ps = 5.965 ps of the 62.5 ps UI
    assert margin.hmargin_ui(ideal) == pytest.approx((UI - 2 * 7.03 * RJ_TOTAL) / UI, rel=1e-9)
    assert margin.hmargin_ui(ideal) == pytest.approx(0.90456, rel=1e-4)


def test_known_spread_takes_latest_minus_earliest_in_either_order():
    forward = eye([-5.0, 1.0, 7.5])
    backward = eye([7.5, 1.0, -5.0])
    for spread in (forward, backward):
        assert margin.spread_ps(spread) == pytest.approx(12.5, rel=1e-9)
        assert margin.width_ui(spread) == pytest.approx(0.8, rel=1e-9)
        assert margin.hmargin_ui(spread) == pytest.approx((50.0 - 5.9651) / UI, rel=1e-4)


def test_all_late_and_all_early_crossings_give_the_same_spread():
    late = eye([4.0, 6.0, 9.0])
    early = eye([-9.0, -6.0, -4.0])
    assert margin.spread_ps(late) == pytest.approx(5.0, rel=1e-9)
    assert margin.spread_ps(early) == pytest.approx(5.0, rel=1e-9)


def test_jitter_terms_add_in_quadrature():
    assert margin.total_rj_ps(0.3, 0.4) == pytest.approx(0.5, rel=1e-9)
    assert margin.total_rj_ps(0.4, 0.3) == pytest.approx(0.5, rel=1e-9)
    doubled = eye([0.0, 0.0])
    assert margin.hmargin_ui(doubled, 0.6, 0.8) == pytest.approx((UI - 2 * 7.03 * 1.0) / UI, rel=1e-9)


def test_closed_eye_floors_at_zero():
    # 4.5 ps left by the crossings, less than the 5.97 ps that the random jitter takes
    closed = eye([-29.0, 29.0])
    assert margin.width_ui(closed) == pytest.approx(4.5 / UI, rel=1e-9)
    assert margin.hmargin_ui(closed) == 0.0


def test_transition_without_a_crossing_closes_the_eye():
    missing = eye([0.0, 1.0], closed=1)
    assert margin.width_ui(missing) == 0.0
    assert margin.hmargin_ui(missing) == 0.0


def test_height_is_twice_the_smaller_opening_in_either_order():
    low_zero = eye([0.0], samples=(120.0, -80.0, 150.0, -140.0))
    high_one = eye([0.0], samples=(80.0, -120.0, 150.0, -140.0))
    assert margin.height_mv(low_zero) == pytest.approx(160.0, rel=1e-9)
    assert margin.height_mv(high_one) == pytest.approx(160.0, rel=1e-9)


def test_a_one_below_vref_closes_the_height():
    wrong = eye([0.0], samples=(-20.0, -175.0, 175.0, -175.0))
    assert margin.height_mv(wrong) == 0.0


def test_eye_file_with_known_answers():
    known = margin.read_eye(CASES / "eye_known.txt")
    assert known.crossings_ps.size == 6
    assert known.closed_transitions == 0
    assert margin.width_ui(known) == pytest.approx(0.8, rel=1e-9)
    assert margin.height_mv(known) == pytest.approx(160.0, rel=1e-9)
    assert margin.hmargin_ui(known) == pytest.approx(0.70456, rel=1e-4)


def test_main_prints_the_figures(capsys):
    assert margin.main([str(CASES / "eye_known.txt")]) == 0
    printed = capsys.readouterr().out
    assert "eye_width_ui = 0.8000" in printed
    assert "hmargin_ui = 0.7046" in printed


HEAD = "ui_ps 62.5\nbit value crossing_ps sample_mv\n"


def test_transition_row_without_crossing_is_a_closed_eye(tmp_path):
    # bit 0 follows the last bit (0) with a crossing; bit 2 changes from 1 to 0 and never crosses
    path = tmp_path / "eye.txt"
    path.write_text(HEAD + "0 1 1.0 100\n1 1 none 100\n2 0 none -100\n3 0 none -100\n")
    closed = margin.read_eye(path)
    assert closed.closed_transitions == 1
    assert margin.width_ui(closed) == 0.0


def test_first_bit_follows_the_last(tmp_path):
    # the pattern wraps, so bit 0 repeats bit 3 and its none is no transition
    path = tmp_path / "eye.txt"
    path.write_text(HEAD + "0 0 none -100\n1 1 -2.0 100\n2 1 none 100\n3 0 2.0 -100\n")
    eye = margin.read_eye(path)
    assert eye.closed_transitions == 0
    assert margin.spread_ps(eye) == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("text", [
    "bit value crossing_ps sample_mv\n0 1 1.0 100\n1 0 1.0 -100\n",      # no unit interval
    HEAD + "0 1 1.O 100\n1 0 1.0 -100\n",                                 # letter O
    HEAD + "0 2 1.0 100\n1 0 1.0 -100\n",                                 # bit 2
    HEAD + "0 1 1.0 100\n1 1 none 100\n",                                 # no zero
    HEAD + "0 1 1.0 100\n1 0 40 -100\n",                                  # beyond half a UI
    HEAD + "0 1 1.0 100\n1 1 2.0 100\n2 0 1.0 -100\n",                  # crossing on a repeated bit
    HEAD + "0 1 1.0 100\n2 0 1.0 -100\n",                                 # a row missing
    HEAD + "0 1 1.0 100\n1 0 1.0\n",                                      # short row
    HEAD + "0 1 1.0 nan\n1 0 1.0 -100\n",                                 # not finite
    "ui_ps 62.5\n0 1 1.0 100\n1 0 1.0 -100\n",                           # no header
    "ui_ps 62.5\njitter_ps 1\nbit value crossing_ps sample_mv\n0 1 1.0 100\n1 0 1.0 -100\n",
    "ui_ps -62.5\nbit value crossing_ps sample_mv\n0 1 1.0 100\n1 0 1.0 -100\n",
    "ui_ps 62.5\n" + HEAD + "0 1 1.0 100\n1 0 1.0 -100\n",              # ui_ps twice
    HEAD,                                                                   # no bit
    "",
])
def test_garbled_eye_file_fails(tmp_path, text):
    path = tmp_path / "eye.txt"
    path.write_text(text)
    with pytest.raises(margin.EyeFileError):
        margin.read_eye(path)


def test_missing_eye_file_fails(tmp_path, capsys):
    with pytest.raises(margin.EyeFileError):
        margin.read_eye(tmp_path / "none.txt")
    assert margin.main([str(tmp_path / "none.txt")]) == 1


def test_nan_voltage_fails():
    with pytest.raises(margin.EyeFileError):
        margin.make_eye(UI, [0.0], [1, 0], [np.nan, -100.0])


# SAMPLING INSTANT
def sampled(crossings, offset):
    return margin.make_eye(UI, crossings, (1, 0, 1, 0), (100.0, -100.0, 100.0, -100.0), 0, offset)


def test_sampling_margins_run_to_the_latest_and_earliest_crossings_in_either_order():
    for crossings in ([-2.0, 3.0], [3.0, -2.0]):
        left, right = margin.sampling_margins_ps(sampled(crossings, 35.0))
        assert left == pytest.approx(32.0, rel=1e-9)
        assert right == pytest.approx(25.5, rel=1e-9)


def test_a_sampling_instant_among_the_crossings_leaves_a_negative_margin():
    left, right = margin.sampling_margins_ps(sampled([-2.0, 3.0], 1.0))
    assert left == pytest.approx(60.5, rel=1e-9)
    assert right == pytest.approx(-3.0, rel=1e-9)


def test_sample_phase_counts_from_half_a_ui_before_the_crossing_centre():
    assert margin.sample_phase_ps(sampled([-2.0, 3.0], 35.0)) == pytest.approx(34.5, rel=1e-9)
    assert margin.sample_phase_ps(sampled([-2.0, 3.0], 40.0)) == pytest.approx(39.5, rel=1e-9)
    assert margin.sample_phase_ps(sampled([3.0, 8.0], 35.0)) == pytest.approx(29.5, rel=1e-9)


def test_sampling_figures_need_an_offset_and_an_open_eye():
    with pytest.raises(margin.EyeFileError):
        margin.sampling_margins_ps(sampled([-2.0, 3.0], None))
    with pytest.raises(margin.EyeFileError):
        margin.sample_phase_ps(margin.make_eye(UI, [0.0], (1, 0), (100.0, -100.0), 1, 30.0))
    with pytest.raises(margin.EyeFileError):
        sampled([-2.0, 3.0], 70.0)


def test_eye_file_carries_its_sampling_offset():
    assert margin.read_eye(CASES / "eye_known.txt").sample_offset_ps == pytest.approx(31.0, rel=1e-12)
