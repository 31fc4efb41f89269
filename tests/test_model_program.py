import re
import subprocess
from pathlib import Path

import pytest

from rocpet import params

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = ROOT / "build" / "rocpet_model"
PARAMS_DIR = ROOT / "model" / "params"
CALIBRATION_TABLES = ("lane", "zq_replica", "zq_comp")
UI_PS = 62.5
RUN_TIMEOUT_S = 60

VALUE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


# PROGRAM
def run(*arguments, cwd=None):
    assert PROGRAM.is_file(), f"{PROGRAM} is missing: make build makes it"
    return subprocess.run([str(PROGRAM), *map(str, arguments)], cwd=cwd, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S)


def values(stdout):
    """The name = value lines of a run; a line of any other form fails the test."""
    found = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        match = VALUE_LINE.match(line)
        assert match, f"unparsed line {line!r}"
        name, value = match.group(1), float(match.group(2))
        assert found.get(name, value) == value, f"{name} printed twice with different values"
        found[name] = value
    return found


def cut(source, destination, blocks):
    kept = []
    found = set()
    keep = False
    for line in source.read_text().splitlines():
        words = line.split()
        if words[:1] == ["block"]:
            keep = words[1] in blocks
            found.add(words[1])
        if keep:
            kept.append(line)
        if words[:1] == ["end"]:
            keep = False
    assert set(blocks) <= found, f"{source} lacks one of {blocks}"
    destination.write_text("\n".join(kept) + "\n")
    return destination


def eye_header(path):
    header = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("sample_offset_ps", "codes"):
            header[words[0]] = [float(word) for word in words[1:]]
    assert set(header) == {"sample_offset_ps", "codes"}, f"{path} lacks its header"
    return header


def eye_at(tmp_path, codes, *options, corner="tt"):
    eye = tmp_path / f"eye_{codes.replace(',', '_')}_{len(options)}.txt"
    result = run("--params", PARAMS_DIR / f"{corner}.txt", "--codes", codes, "--eye", eye, *options)
    assert result.returncode == 0, result.stderr
    return values(result.stdout), eye_header(eye)


def wrapped(difference):
    return difference - UI_PS * round(difference / UI_PS)


# CALIBRATION ALONE
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_calibration_alone_gives_the_link_up_codes(tmp_path, corner):
    full = run("--params", PARAMS_DIR / f"{corner}.txt")
    assert full.returncode == 0, full.stderr
    linked = values(full.stdout)

    three = cut(PARAMS_DIR / f"{corner}.txt", tmp_path / "calibration.txt", CALIBRATION_TABLES)
    alone = run("--params", three, "--calibrate-only")
    assert alone.returncode == 0, alone.stderr
    calibrated = values(alone.stdout)
    assert (calibrated["zpu"], calibrated["zpd"]) == (linked["zpu"], linked["zpd"])
    assert (calibrated["cal_done"], calibrated["cal_timeout"]) == (1, 0)
    assert "pe1" not in calibrated and "link_up" not in calibrated
    assert 0 < calibrated["simulated_us"] < linked["simulated_us"]


def test_calibration_alone_with_the_reference_open_times_out(tmp_path):
    three = cut(PARAMS_DIR / "tt.txt", tmp_path / "calibration.txt", CALIBRATION_TABLES)
    result = run("--params", three, "--calibrate-only", "--rref-open")
    assert result.returncode == 1
    found = values(result.stdout)
    assert (found["cal_done"], found["cal_timeout"]) == (0, 1)


def test_calibration_alone_ignores_other_tables_and_refuses_broken_ones(tmp_path):
    three = cut(PARAMS_DIR / "tt.txt", tmp_path / "calibration.txt", CALIBRATION_TABLES)
    text = three.read_text()

    other = tmp_path / "other.txt"
    other.write_text(text + "block unheard\ncorner elsewhere\nrun none\nsource model\nodd_key 1 2\nend\n")
    assert run("--params", other, "--calibrate-only").returncode == 0

    start = text.index("block zq_comp")
    without = tmp_path / "without.txt"
    without.write_text(text[:start] + text[text.index("end", start) + 3:])
    result = run("--params", without, "--calibrate-only")
    assert result.returncode == 2 and "zq_comp" in result.stderr

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("rref_ohm", "rref_ohm 1x #", 1))
    result = run("--params", garbled, "--calibrate-only")
    assert result.returncode == 2 and "1x" in result.stderr

    assert run("--params", three).returncode == 2


@pytest.mark.parametrize("option", [["--eye", "eye.txt"], ["--clock-shift-ps", "5"], ["--codes", "0,0,0,0,0"]])
def test_calibration_alone_refuses_data_path_options(tmp_path, option):
    three = cut(PARAMS_DIR / "tt.txt", tmp_path / "calibration.txt", CALIBRATION_TABLES)
    result = run("--params", three, "--calibrate-only", *option, cwd=tmp_path)
    assert result.returncode == 2 and option[0] in result.stderr
    assert not (tmp_path / "eye.txt").exists()


# FIXED CODES
def test_fixed_codes_reach_the_ports_and_the_eye(tmp_path):
    printed, header = eye_at(tmp_path, "0,0,0,0,0")
    assert header["codes"] == [0, 0, 0, 0, 0]
    assert [printed[name] for name in ("pe1", "pe2", "pe3", "phsel", "fine")] == [0, 0, 0, 0, 0]

    printed, header = eye_at(tmp_path, "11,6,2,5,3")
    assert header["codes"] == [11, 6, 2, 5, 3]
    assert [printed[name] for name in ("pe1", "pe2", "pe3", "phsel", "fine")] == [11, 6, 2, 5, 3]
    assert (printed["zpu"], printed["zpd"], printed["cal_done"]) == (32, 32, 1)


def test_phase_codes_move_the_sampling_instant_by_the_clock_path_table(tmp_path):
    clock_path = params.read(PARAMS_DIR / "tt.txt")["clock_path"].values
    select, fine = clock_path["select_ps"], clock_path["fine_ps"]
    base = eye_at(tmp_path, "0,0,0,0,0")[1]["sample_offset_ps"][0]
    for codes, expected in (("0,0,0,1,0", select[1] - select[0]), ("0,0,0,6,0", select[6] - select[0]),
                            ("0,0,0,0,5", fine[5] - fine[0])):
        offset = eye_at(tmp_path, codes)[1]["sample_offset_ps"][0]
        assert wrapped(offset - base) == pytest.approx(wrapped(expected), abs=0.01), codes


def test_clock_shift_moves_the_sampling_instant_later(tmp_path):
    base = eye_at(tmp_path, "0,0,0,0,0")[1]["sample_offset_ps"][0]
    later = eye_at(tmp_path, "0,0,0,0,0", "--clock-shift-ps", "5")[1]["sample_offset_ps"][0]
    assert wrapped(later - base) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("codes", ["1,2,3", "0,0,0,0,x", "16,0,0,0,0", "0,8,0,0,0", "0,0,0,0,-1", "0,0,0,0,0,0",
                                   "0,,0,0,0", ""])
def test_garbled_code_lists_stop_the_program(tmp_path, codes):
    result = run("--params", PARAMS_DIR / "tt.txt", "--codes", codes, "--eye", tmp_path / "eye.txt")
    assert result.returncode == 2 and "--codes" in result.stderr
    assert not (tmp_path / "eye.txt").exists()


def test_fixed_codes_with_calibration_alone_stop_the_program():
    result = run("--params", PARAMS_DIR / "tt.txt", "--calibrate-only", "--codes", "0,0,0,0,0")
    assert result.returncode == 2 and "--calibrate-only" in result.stderr
