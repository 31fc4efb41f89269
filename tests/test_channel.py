import numpy as np
import pytest

from rocpet import channel
from rocpet.channel import MeasurementError

STEP = 250e6
FREQ = np.arange(0, 256e9 + STEP / 2, STEP)


def ramp_through_rc(times, tau):
    """Response of a first-order low pass to a unit-slope ramp that starts at t = 0."""
    times = np.maximum(times, 0.0)
    return times - tau * (1.0 - np.exp(-times / tau))


# S21 OF KNOWN NETWORKS
def test_matched_6db_attenuator():
    # T attenuator between 50 ohm ports, 16.67 ohm arms and a 66.67 ohm shunt
    arm = 50.0 / 3
    shunt = 200.0 / 3
    source = 1.0
    middle_load = shunt * (arm + 50.0) / (shunt + arm + 50.0)
    v_middle = source * middle_load / (50.0 + arm + middle_load)
    v_far = v_middle * 50.0 / (arm + 50.0)
    freq = np.array([0.0, 8e9, 16e9])
    s21 = channel.s21(np.full(3, v_far), np.full(3, source))
    assert abs(s21[1]) == pytest.approx(0.5, abs=1e-9)
    assert channel.loss_db(freq, s21, 8e9) == pytest.approx(6.02, abs=0.005)


def test_rc_low_pass_at_its_corner():
    # 50 ohm source, 50 ohm load with a shunt capacitor, corner 1/(2 pi 25 ohm C)
    capacitance = 400e-15
    corner = 1 / (2 * np.pi * 25.0 * capacitance)
    freq = np.linspace(0, 40e9, 161)
    assert not np.any(freq == corner)
    load = 1 / (1 / 50.0 + 2j * np.pi * freq * capacitance)
    v_far = load / (50.0 + load)
    s21 = channel.s21(v_far, np.ones_like(freq))
    assert channel.loss_db(freq, s21, corner) == pytest.approx(3.01, abs=0.02)
    assert channel.loss_db(freq, s21, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_loss_is_positive_and_coupling_negative():
    freq = np.array([0.0, 8e9, 16e9])
    weak = np.full(3, 0.1 + 0j)
    assert channel.loss_db(freq, weak, 8e9) == pytest.approx(20.0)
    assert channel.coupling_db(freq, weak, 8e9) == pytest.approx(-20.0)


def test_worst_coupling_in_both_orders():
    assert channel.worst_coupling_db([-32.5, -28.0]) == -28.0
    assert channel.worst_coupling_db([-28.0, -32.5]) == -28.0


def test_phase_delay_of_an_ideal_delay():
    delay = 180e-12     # 1.44 turns at 8 GHz, so the phase must be unwrapped
    freq = np.arange(0, 40e9 + 1, 100e6)
    s21 = 0.7 * np.exp(-2j * np.pi * freq * delay)
    assert channel.phase_delay(freq, s21, 8e9) == pytest.approx(delay, rel=1e-6)
    assert channel.phase_delay(freq, np.conj(s21), 8e9) == pytest.approx(-delay, rel=1e-6)


def test_line_impedance_from_open_and_short():
    z0 = 45.0 - 12.0j
    gamma = 0.15 + 1.1j     # per mm
    length = 2.0
    z_open = z0 / np.tanh(gamma * length)
    z_short = z0 * np.tanh(gamma * length)
    assert channel.characteristic_impedance(z_open, z_short) == pytest.approx(z0)


# PULSES BY INVERSE FFT
def test_trapezoid_spectrum_matches_its_waveform():
    times = channel.impulse_times(FREQ)
    pulse = channel.trapezoid(times, 1.0, 20e-12, 10e-12, 62.5e-12)
    numeric = np.fft.rfft(pulse) * (times[1] - times[0])
    exact = channel.trapezoid_spectrum(FREQ, 1.0, 20e-12, 10e-12, 62.5e-12)
    assert exact[0].real == pytest.approx(62.5e-12)
    assert np.max(np.abs(numeric[:129] - exact[:129])) < 1e-3 * 62.5e-12


def test_ideal_delay_moves_the_pulse_later():
    delay = 150e-12
    times = channel.impulse_times(FREQ)
    spectrum = channel.trapezoid_spectrum(FREQ, 1.0, 20e-12, 10e-12, 62.5e-12)
    output = channel.pulse_response(FREQ, np.exp(-2j * np.pi * FREQ * delay), spectrum)
    expected = channel.trapezoid(times, 1.0, 20e-12 + delay, 10e-12, 62.5e-12)
    # the band edge at 256 GHz leaves a 1.6 % ripple at the corners of the bare pulse
    assert np.max(np.abs(output - expected)) < 0.02
    assert times[np.argmax(output)] > delay


def test_rc_low_pass_pulse_has_its_tail_after_the_pulse():
    tau = 20e-12
    start, rise, width = 100e-12, 10e-12, 62.5e-12
    transfer = 1 / (1 + 2j * np.pi * FREQ * tau)
    spectrum = channel.trapezoid_spectrum(FREQ, 1.0, start, rise, width)
    times = channel.impulse_times(FREQ)
    output = channel.pulse_response(FREQ, transfer, spectrum)
    expected = (ramp_through_rc(times - start, tau) - ramp_through_rc(times - start - rise, tau)
                - ramp_through_rc(times - start - width, tau)
                + ramp_through_rc(times - start - width - rise, tau)) / rise
    assert np.max(np.abs(output - expected)) < 0.005
    assert abs(output[np.searchsorted(times, start - 5e-12)]) < 0.005


def test_pulse_error_of_a_known_difference():
    times = np.linspace(0, 1e-9, 501)
    reference = 0.4 * np.exp(-((times - 300e-12) / 50e-12) ** 2)
    other = reference + 0.02 * np.exp(-((times - 500e-12) / 20e-12) ** 2)
    assert channel.pulse_error_pct(times, reference, times, other) == pytest.approx(5.0, rel=1e-3)
    below = reference - 0.02 * np.exp(-((times - 500e-12) / 20e-12) ** 2)
    assert channel.pulse_error_pct(times, reference, times, below) == pytest.approx(5.0, rel=1e-3)
    assert channel.pulse_error_pct(times, reference, times, reference) == 0.0


# MISSING OR GARBLED INPUT
def test_empty_arrays_raise():
    with pytest.raises(MeasurementError):
        channel.loss_db([], [], 8e9)
    with pytest.raises(MeasurementError):
        channel.s21([], [])
    with pytest.raises(MeasurementError):
        channel.worst_coupling_db([])
    with pytest.raises(MeasurementError):
        channel.characteristic_impedance([], [])
    with pytest.raises(MeasurementError):
        channel.pulse_error_pct([], [], [0.0, 1.0], [0.0, 0.0])


def test_non_uniform_grid_raises():
    freq = FREQ.copy()
    freq[10] += 0.3 * STEP
    with pytest.raises(MeasurementError):
        channel.pulse_response(freq, np.ones_like(freq), np.ones_like(freq))


def test_grid_without_dc_raises():
    freq = FREQ + STEP
    with pytest.raises(MeasurementError):
        channel.pulse_response(freq, np.ones_like(freq), np.ones_like(freq))
    with pytest.raises(MeasurementError):
        channel.phase_delay(np.linspace(4e9, 12e9, 81), np.ones(81), 8e9)


def test_frequency_not_covered_raises():
    freq = np.linspace(0, 6e9, 25)
    with pytest.raises(MeasurementError):
        channel.loss_db(freq, np.full(25, 0.5 + 0j), 8e9)


def test_garbled_values_raise():
    freq = np.linspace(0, 16e9, 5)
    with pytest.raises(MeasurementError):
        channel.loss_db(freq, np.array([1, 0.9, np.nan, 0.7, 0.6]), 8e9)
    with pytest.raises(MeasurementError):
        channel.loss_db(freq, np.ones(4), 8e9)
    with pytest.raises(MeasurementError):
        channel.loss_db(freq[::-1], np.ones(5), 8e9)
    with pytest.raises(MeasurementError):
        channel.s21(np.ones(5), np.zeros(5))


def test_coarse_phase_grid_raises():
    freq = np.linspace(0, 16e9, 5)
    s21 = np.exp(-2j * np.pi * freq * 20e-12)
    with pytest.raises(MeasurementError):
        channel.phase_delay(freq, s21, 8e9)

    # 0.6 turn a step, which unwraps to a wrong delay
    freq = np.linspace(0, 16e9, 41)
    s21 = np.exp(-2j * np.pi * freq * 1.5e-9)
    with pytest.raises(MeasurementError):
        channel.phase_delay(freq, s21, 8e9)


def test_pulse_span_not_covered_raises():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        channel.pulse_error_pct(times, np.ones(11), times[:6], np.ones(6))


def test_curve_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "curve.csv"
    freq = np.linspace(0, 40e9, 161)
    s21 = 1 / (1 + 1j * freq / 10e9)
    channel.write_curve(path, freq, s21, 32e9)
    read_freq, gain = channel.read_curve(path)
    assert read_freq[-1] == pytest.approx(32e9)
    assert np.interp(10e9, read_freq, gain) == pytest.approx(-3.01, abs=0.01)

    path.write_text("frequency_ghz,s21_db\n0.0,-1.5\n0.25,oops\n")
    with pytest.raises(MeasurementError):
        channel.read_curve(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        channel.read_curve(path)
