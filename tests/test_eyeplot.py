import numpy as np
import pytest

from rocpet import eyeplot

UI = 62.5e-12


def test_fold_cuts_whole_two_ui_traces_from_the_grid():
    t = np.arange(0, 10 * UI + 1e-15, UI / 10)
    v = np.sin(2 * np.pi * t / (2 * UI))
    traces = eyeplot.fold(t, v, UI, UI)
    # From 1 UI, a 10 UI wave holds four whole 2-UI traces, not five and not two.
    assert len(traces) == 4
    x, y = traces[0]
    assert x[0] == pytest.approx(0.0, abs=1e-18)
    assert x[-1] == pytest.approx(2 * UI, rel=1e-6)
    # The first trace starts at 1 UI, where the sine is at zero and falling.
    assert y[0] == pytest.approx(0.0, abs=1e-9)
    assert y[1] < 0


def test_fold_of_a_wave_shorter_than_one_trace_fails():
    t = np.linspace(0, UI, 20)
    with pytest.raises(ValueError):
        eyeplot.fold(t, np.zeros_like(t), 0.0, UI)


def test_write_eye_writes_a_png(tmp_path):
    t = np.arange(0, 8 * UI, UI / 20)
    v = 0.1 * np.sign(np.sin(2 * np.pi * t / (4 * UI)))
    path = tmp_path / "eye.png"
    eyeplot.write_eye(path, t, v, 0.0, UI, "test eye")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
