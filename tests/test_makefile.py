import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")


def dry_run(*arguments):
    return subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_unknown_corner_stops_before_any_command_and_lists_the_corners():
    for goal in ("lane", "train", "params", "split", "blocks"):
        result = dry_run(goal, "CORNER=nokit")
        assert result.returncode != 0
        assert result.stdout == ""
        assert "CORNER=nokit is not a corner of the sign-off" in result.stderr
        assert "tt ss ff" in result.stderr


def test_two_corners_at_once_are_refused():
    result = dry_run("lane", "CORNER=tt ss")
    assert result.returncode != 0 and result.stdout == ""


def test_unknown_case_stops_and_lists_the_cases():
    result = dry_run("train", "CASE=nosuch")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rref_open" in result.stderr and "eye_positions" in result.stderr


def test_known_case_with_an_argument_is_taken():
    assert dry_run("train", "CASE=rref_open").returncode == 0
    assert dry_run("train", "CASE=eye_positions:ss").returncode == 0


def test_lane_at_each_corner_has_its_own_run_folder_and_names_its_log():
    commands = {corner: dry_run("lane", f"CORNER={corner}") for corner in ("ss", "ff")}
    for corner, result in commands.items():
        assert result.returncode == 0, result.stderr
        assert f"--corner {corner} --at wscale=1 --out build/lane/{corner}" in result.stdout
        assert f"build/lane/{corner}/spec/lane/{corner}_wscale_1.0/command.log" in result.stdout
    assert "build/lane/ff" not in commands["ss"].stdout
