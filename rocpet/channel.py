"""Channel measurements: S21 from an AC run, loss, delay, and pulses by inverse FFT."""

import numpy as np

PORT_OHM = 50.0


class MeasurementError(ValueError):
    pass


# INPUT CHECKS
def _grid(freq, *values):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasurementError("a frequency grid needs two points at least")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise MeasurementError("frequencies must be finite, non-negative and rising")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=complex)
        if value.shape != freq.shape:
            raise MeasurementError(f"{value.shape} values for {freq.size} frequencies")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a response holds NaN or infinite values")
        arrays.append(value)
    return (freq, *arrays)


def _covered(freq, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")


def uniform_step(freq):
    """Step of a grid that starts at DC with equal spacing."""
    freq, = _grid(freq)
    step = freq[1] - freq[0]
    if freq[0] != 0:
        raise MeasurementError("an inverse FFT needs a grid that starts at 0 Hz")
    if np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise MeasurementError("an inverse FFT needs a uniform frequency grid")
    return step


# S-PARAMETERS
def s21(v_far, v_source, source_ohm=PORT_OHM, load_ohm=PORT_OHM):
    """S21 between resistive ports from the far-end voltage and the source EMF."""
    v_far = np.asarray(v_far, dtype=complex)
    v_source = np.asarray(v_source, dtype=complex)
    if v_far.size == 0 or np.any(v_source == 0):
        raise MeasurementError("S21 needs far-end voltages and a non-zero source")
    return 2.0 * v_far / v_source * np.sqrt(source_ohm / load_ohm)


def at_frequency(freq, response, at):
    """Complex response at one frequency, interpolated in magnitude and unwrapped phase."""
    freq, response = _grid(freq, response)
    _covered(freq, at)
    magnitude = np.interp(at, freq, np.abs(response))
    phase = np.interp(at, freq, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def loss_db(freq, s21_values, at):
    """Insertion loss in dB, positive for a lossy channel."""
    value = abs(at_frequency(freq, s21_values, at))
    if value == 0:
        raise MeasurementError(f"no transmission at {at:g} Hz")
    return -20.0 * np.log10(value)


def coupling_db(freq, s_values, at):
    """Crosstalk transfer in dB, negative for a weak coupling."""
    value = abs(at_frequency(freq, s_values, at))
    if value == 0:
        raise MeasurementError(f"no coupling at {at:g} Hz")
    return 20.0 * np.log10(value)


def worst_coupling_db(values_db):
    """Strongest of several couplings, which is the least negative in dB."""
    values = np.asarray(values_db, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite coupling to pick from")
    return float(np.max(values))


def phase_delay(freq, s21_values, at):
    """Phase delay at one frequency, with the phase unwrapped from DC."""
    freq, s21_values = _grid(freq, s21_values)
    _covered(freq, at)
    if at <= 0:
        raise MeasurementError("a phase delay needs a frequency above 0 Hz")

    # Unwrapping cannot tell a turn from none when the grid is coarse or starts late, so the
    # grid must begin near DC, hold 20 points up to AT and move less than a quarter turn a step.
    if freq[0] > 0.05 * at:
        raise MeasurementError("the grid must start near DC to unwrap the phase")
    if np.count_nonzero(freq <= at) < 20:
        raise MeasurementError("the grid holds fewer than 20 points up to the delay frequency")
    phase = np.unwrap(np.angle(s21_values))
    if np.max(np.abs(np.diff(phase[freq <= at * 1.01]))) > np.pi / 2:
        raise MeasurementError("the phase moves too far between grid points")
    phase -= np.round(phase[0] / (2 * np.pi)) * 2 * np.pi
    return -np.interp(at, freq, phase) / (2 * np.pi * at)


def characteristic_impedance(z_open, z_short):
    """Line impedance from input impedances with the far end open and shorted."""
    z_open = np.asarray(z_open, dtype=complex)
    z_short = np.asarray(z_short, dtype=complex)
    if z_open.size == 0 or z_open.shape != z_short.shape:
        raise MeasurementError("open and short impedances must come in equal numbers")
    if not (np.all(np.isfinite(z_open)) and np.all(np.isfinite(z_short))):
        raise MeasurementError("an impedance holds NaN or infinite values")
    return np.sqrt(z_open * z_short)    # the principal root, so a passive line gets Re(Z0) > 0


# PULSES
def trapezoid(times, amplitude, start, rise, width):
    """Pulse with equal rise and fall, WIDTH between its half-amplitude points."""
    if rise <= 0 or width <= rise:
        raise MeasurementError("a trapezoid needs a rise above 0 and a width above the rise")
    times = np.asarray(times, dtype=float)
    corners = [start, start + rise, start + width, start + width + rise]
    return np.interp(times, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def trapezoid_spectrum(freq, amplitude, start, rise, width):
    """Fourier transform of trapezoid(), in volt-seconds."""
    if rise <= 0 or width <= rise:
        raise MeasurementError("a trapezoid needs a rise above 0 and a width above the rise")
    freq = np.asarray(freq, dtype=float)
    centre = start + (rise + width) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * rise)
            * np.exp(-2j * np.pi * freq * centre))


def impulse_times(freq):
    """Time points of pulse_response() for a grid from DC to freq[-1]."""
    step = uniform_step(freq)
    points = 2 * (len(freq) - 1)
    return np.arange(points) / (points * step)


def pulse_response(freq, transfer, source_spectrum):
    """Output waveform for a source spectrum through a transfer function, by inverse FFT.

    The window is 1/df long and the waveform wraps around it, so the response must settle
    within it. The Nyquist bin enters once, so the spectrum must be small there.
    """
    freq, transfer, source_spectrum = _grid(freq, transfer, source_spectrum)
    step = uniform_step(freq)
    points = 2 * (len(freq) - 1)
    output = transfer * source_spectrum
    return points * step * np.fft.irfft(output, n=points)


def pulse_error_pct(times, reference, other_times, other):
    """Largest difference of OTHER from REFERENCE, as a percentage of the reference peak."""
    times = np.asarray(times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    other_times = np.asarray(other_times, dtype=float)
    other = np.asarray(other, dtype=float)
    if times.size < 2 or other_times.size < 2:
        raise MeasurementError("a pulse needs two samples at least")
    if times.shape != reference.shape or other_times.shape != other.shape:
        raise MeasurementError("each pulse needs one value per time point")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(other_times) <= 0):
        raise MeasurementError("time points must rise")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise MeasurementError("a pulse holds NaN or infinite values")
    if other_times[0] > times[0] or other_times[-1] < times[-1]:
        raise MeasurementError("the second pulse does not cover the time span of the first")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise MeasurementError("the reference pulse is flat")
    difference = np.interp(times, other_times, other) - reference
    return 100.0 * np.max(np.abs(difference)) / peak


# S21 CURVES
def write_curve(path, freq, s21_values, top):
    """S21 magnitude in dB up to TOP, as a two-column CSV."""
    freq, s21_values = _grid(freq, s21_values)
    keep = freq <= top
    if not np.any(keep):
        raise MeasurementError(f"no frequency at or below {top:g} Hz")
    rows = ["frequency_ghz,s21_db"]
    rows += [f"{f / 1e9:.4f},{20 * np.log10(abs(value)):.5f}"
             for f, value in zip(freq[keep], s21_values[keep])]
    path.write_text("\n".join(rows) + "\n")


def read_curve(path):
    """Frequencies in Hz and S21 in dB from write_curve()."""
    lines = path.read_text().strip().splitlines()
    if not lines or lines[0].strip() != "frequency_ghz,s21_db":
        raise MeasurementError(f"{path}: not an S21 curve")
    freq = []
    gain = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split(",")
        try:
            if len(parts) != 2:
                raise ValueError
            freq.append(float(parts[0]) * 1e9)
            gain.append(float(parts[1]))
        except ValueError as exc:
            raise MeasurementError(f"{path}, line {number}: {line!r}") from exc
    freq, gain = _grid(freq, gain)
    return freq, gain.real
