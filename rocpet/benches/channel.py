from pathlib import Path

import numpy as np

from rocpet import channel, cpu, spice

CHANNEL_NETLIST = Path(__file__).resolve().parents[2] / "bench" / "channel.sp"
NYQUIST_HZ = 8e9
STEP_HZ = 250e6          # 4 ns inverse-FFT window
TOP_HZ = 256e9           # 1.95 ps time step, far above the 10 ps edges
PLOT_TOP_HZ = 32e9

# The S21 curve is read by rocpet.channel_plot, which generates doc/plots/channel_loss.png.
CURVE_FILE = "channel_s21.csv"

PULSE_VOLT = 1.0         # 1 V EMF, so the far-end peak reads in mV per volt of drive
PULSE_START = 20e-12
PULSE_RISE = 10e-12
PULSE_WIDTH = 62.5e-12
TRAN_STOP = 1e-9
TRAN_STEP = 0.1e-12


def terminated(prefix, driven=None, far_end="load"):
    """One channel with every port in 50 ohm and the source on port DRIVEN."""
    lines = []
    near = [f"{prefix}_{line}_near" for line in ("a", "v", "b", "ck")]
    far = [f"{prefix}_{line}_far" for line in ("a", "v", "b", "ck")]
    for node in near:
        if node == f"{prefix}_{driven}_near":
            lines.append(f"V{prefix}_source {prefix}_source 0 dc 0 ac 1")
            lines.append(f"R{prefix}_source {prefix}_source {node} 50")
        else:
            lines.append(f"R{node} {node} 0 50")
    for node in far:
        if node == f"{prefix}_v_far" and far_end == "open":
            continue
        if node == f"{prefix}_v_far" and far_end == "short":
            lines.append(f"V{node} {node} 0 dc 0")
            continue
        lines.append(f"R{node} {node} 0 50")
    lines.append(f"X{prefix} {' '.join(near)} {' '.join(far)} 0 channel")
    return lines


def ac_deck():
    lines = [spice.deck_head("channel S21, crosstalk and line impedance", [CHANNEL_NETLIST])]

    # VICTIM THROUGH
    lines += terminated("thru", "v")

    # AGGRESSORS ONTO VICTIM
    lines += terminated("left", "a")
    lines += terminated("right", "b")

    # FAR END OPEN AND SHORTED
    lines += terminated("open", "v", far_end="open")
    lines += terminated("short", "v", far_end="short")

    points = int(round(TOP_HZ / STEP_HZ)) + 1
    nodes = ["thru_v_near", "thru_v_far", "left_v_near", "left_v_far", "right_v_near",
             "right_v_far", "open_v_near", "short_v_near"]
    lines += [".control",
              f"ac lin {points} 0 {TOP_HZ:g}",
              "write channel_ac.raw " + " ".join(f"v({node})" for node in nodes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck():
    lines = [spice.deck_head("channel pulse response", [CHANNEL_NETLIST])]
    corners = [PULSE_START, PULSE_START + PULSE_RISE, PULSE_START + PULSE_WIDTH,
               PULSE_START + PULSE_WIDTH + PULSE_RISE]
    levels = [0, PULSE_VOLT, PULSE_VOLT, 0]
    shape = " ".join(f"{time:.4g} {level:g}" for time, level in zip(corners, levels))
    lines += [f"Vpulse pulse 0 pwl(0 0 {shape})",
              "Rpulse pulse v_near 50",
              "Ra_near a_near 0 50", "Rb_near b_near 0 50", "Rck_near ck_near 0 50",
              "Ra_far a_far 0 50", "Rv_far v_far 0 50", "Rb_far b_far 0 50", "Rck_far ck_far 0 50",
              "Xchannel a_near v_near b_near ck_near a_far v_far b_far ck_far 0 channel"]

    # The ladder's fastest sections ring near 400 GHz, so the step is held well below their period.
    lines += [".control",
              f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
              "write channel_tran.raw v(pulse) v(v_far)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_impedance(v_near):
    return 50.0 * v_near / (1.0 - v_near)


def main():
    folder = spice.workdir()

    # AC RUN
    ac = spice.run("channel_ac", ac_deck())
    wave = spice.read_raw(ac.raw)
    freq = wave["frequency"]
    source = np.ones_like(freq)
    s21 = channel.s21(wave["v(thru_v_far)"], source)
    fext = [channel.coupling_db(freq, channel.s21(wave[f"v({side}_v_far)"], source), NYQUIST_HZ)
            for side in ("left", "right")]
    next_ = [channel.coupling_db(freq, channel.s21(wave[f"v({side}_v_near)"], source), NYQUIST_HZ)
             for side in ("left", "right")]
    z0 = channel.characteristic_impedance(
        input_impedance(channel.at_frequency(freq, wave["v(open_v_near)"], NYQUIST_HZ)),
        input_impedance(channel.at_frequency(freq, wave["v(short_v_near)"], NYQUIST_HZ)))

    loss = channel.loss_db(freq, s21, NYQUIST_HZ)
    delay = channel.phase_delay(freq, s21, NYQUIST_HZ)
    channel.write_curve(folder / CURVE_FILE, freq, s21, PLOT_TOP_HZ)

    # TRANSIENT PULSE
    tran = spice.run("channel_tran", tran_deck())
    pulse = spice.read_raw(tran.raw)
    tran_time = pulse["time"]
    tran_far = pulse["v(v_far)"]

    # INVERSE FFT OF S21
    spectrum = channel.trapezoid_spectrum(freq, PULSE_VOLT, PULSE_START, PULSE_RISE, PULSE_WIDTH)
    ifft_time = channel.impulse_times(freq)
    ifft_far = channel.pulse_response(freq, s21 / 2, spectrum)
    span = ifft_time <= tran_time[-1]
    error = channel.pulse_error_pct(ifft_time[span], ifft_far[span], tran_time, tran_far)

    print(f"channel_loss_db = {loss:.3f}")
    print(f"z0_ohm = {float(abs(z0)):.2f}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"fext_db = {channel.worst_coupling_db(fext):.2f}")
    print(f"next_db = {channel.worst_coupling_db(next_):.2f}")
    print(f"pulse_peak_mv = {np.max(tran_far) * 1e3:.1f}")
    print(f"pulse_err_pct = {error:.2f}")
    print(cpu.figure())


if __name__ == "__main__":
    main()
