import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rocpet import cpu, params

ROOT = Path(__file__).resolve().parents[2]
PROGRAM = ROOT / "build" / "rocpet_model"
PARAMS_DIR = ROOT / "model" / "params"
CORNERS = ("tt", "ss", "ff")

WORKERS = 4
RUN_TIMEOUT_S = 180
RESET_TEST_TIMEOUT_S = 300
EYE_POSITIONS = 16
OFFSET_SIGMAS = 4.0
EMPHASIS_CODES = (2, 7, 12)
SWEEP_SHIFT_PS = 4.0
SWEEP_CLOCK_STEPS = (0, 2, 5, 9, 13)          # sixteenths of a UI
SINGLE_CASES = ("apb_bad_address", "checker_count", "reset_midway")
CASE_NAMES = ("cal_offset", "rref_open", "eye_positions", "emphasis_pick") + SINGLE_CASES + ("emphasis_sweep",)

CHECK_LINE = re.compile(r"^check (\S+) (\S+) (pass|FAIL)\b(.*)$")
SUMMARY_LINE = re.compile(r"^case (\S+) checks (\d+) failed (\d+)\s*$")
LISTED_LINE = re.compile(r"^listed (\S+) (\S+) (pass|MISS)\b(.*)$")
RESET_LINE = re.compile(r"^\s*reset_unknowns\s*=\s*(\d+)\s*$")


class LogicBenchError(RuntimeError):
    pass


# PARAMETER FILE
def load_parameters(path):
    """Tables of a model parameter file as block name to key to a list of numbers."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no parameter file {path}")
    try:
        tables = params.read(path)
    except params.ParamsError as error:
        raise LogicBenchError(str(error)) from None
    return {name: table.values for name, table in tables.items()}


def parameter(blocks, block, key, count=None):
    try:
        values = blocks[block][key]
    except KeyError:
        raise LogicBenchError(f"parameter file has no {key} in block {block}") from None
    if count is not None and len(values) != count:
        raise LogicBenchError(f"{block} {key} should hold {count} numbers")
    return values


def equal_select_copy(source, destination):
    """Write SOURCE to DESTINATION with select_ps in equal steps of a quarter UI; return the steps."""
    try:
        tables = params.read(source)
        ui = tables["lane"].values["ui_ps"][0]
        steps = [code * ui / 4.0 for code in range(8)]
        tables["clock_path"].values["select_ps"] = steps
        params.write(destination, list(tables.values()),
                     comments=[f"{Path(source).name} with select_ps in equal steps of {ui / 4.0:g} ps, "
                               "written by the logic bench"])
    except (OSError, params.ParamsError) as error:
        raise LogicBenchError(f"no copy of {source} with equal select steps: {error}") from None
    return steps


# REPLICA CODE STEP
def _current_curve(blocks, name):
    volts = parameter(blocks, "zq_replica", "vnode_v", 3)
    return np.polyfit(volts, parameter(blocks, "zq_replica", name, 3), 2)


def _balance(source, sink, vdd):
    """Node voltage where a current SOURCE (mA, quadratic in volts) equals SINK; NaN without a single one."""
    roots = np.roots(source - sink)
    real = roots[np.abs(roots.imag) < 1e-9].real
    inside = real[(real >= 0.0) & (real <= vdd)]
    return float(inside[0]) if inside.size == 1 else float("nan")


def _nearest(nodes, vmid):
    if np.all(np.isnan(nodes)):
        raise LogicBenchError("the replica node has no solution inside the supply at any code")
    return int(np.nanargmin(np.abs(nodes - vmid)))


def replica_nodes(blocks):
    """Pull-up node against the reference for every code, then pull-down nodes against the pull-up code nearest vmid."""
    vdd = parameter(blocks, "lane", "vdd_v", 1)[0]
    rref = parameter(blocks, "zq_replica", "rref_ohm", 1)[0]
    vmid = parameter(blocks, "zq_replica", "vmid_ratio", 1)[0] * vdd
    load = np.array([0.0, 1000.0 / rref, 0.0])
    pull_up = np.array([_balance(_current_curve(blocks, f"ipu_ma_{code}"), load, vdd) for code in range(64)])
    zpu = _nearest(pull_up, vmid)
    upper = _current_curve(blocks, f"ipu_ma_{zpu}")
    pull_down = np.array([_balance(upper, _current_curve(blocks, f"ipd_ma_{code}"), vdd) for code in range(64)])
    return vmid, pull_up, pull_down


def code_step_mv(blocks):
    """Smaller of the pull-up and pull-down node steps at the code nearest vmid, in mV."""
    vmid, pull_up, pull_down = replica_nodes(blocks)
    steps = []
    for nodes in (pull_up, pull_down):
        code = int(np.clip(_nearest(nodes, vmid), 1, 62))
        steps.append(abs(nodes[code + 1] - nodes[code - 1]) / 2.0)
    step = min(steps) * 1000.0
    if not np.isfinite(step) or step <= 0.0:
        raise LogicBenchError("the replica tables give no node step between codes")
    return step


def offset_points(sigma_mv, step_mv, sigmas=OFFSET_SIGMAS):
    """Comparator offsets from -SIGMAS to +SIGMAS sigma in steps of one code, both ends included."""
    if not sigma_mv > 0.0 or not step_mv > 0.0:
        raise LogicBenchError("offset sweep needs a positive sigma and code step")
    end = sigmas * sigma_mv
    count = int(np.floor(end / step_mv + 1e-9))
    points = [k * step_mv for k in range(-count, count + 1)]
    if end - count * step_mv > 1e-6:
        points = [-end] + points + [end]
    return points


# CASE OUTPUT
@dataclass
class Outcome:
    label: str
    case: str
    checks: int = 0
    failures: int = 0
    failed_lines: list = field(default_factory=list)
    listed_misses: list = field(default_factory=list)
    problem: str | None = None


def score_output(label, case, text, returncode):
    """Failed checks of one run of CASE; a run cut short or disagreeing with itself adds one."""
    outcome = Outcome(label, case)
    summaries = []
    for line in text.splitlines():
        check = CHECK_LINE.match(line)
        if check and check.group(1) == case:
            outcome.checks += 1
            if check.group(3) == "FAIL":
                outcome.failures += 1
                outcome.failed_lines.append(line.strip())
            continue
        listed = LISTED_LINE.match(line)
        if listed and listed.group(1) == case:
            if listed.group(3) == "MISS":
                outcome.listed_misses.append(line.strip())
            continue
        summary = SUMMARY_LINE.match(line)
        if summary:
            summaries.append(summary)

    if returncode is None:
        outcome.problem = "timed out"
    elif returncode < 0:
        outcome.problem = f"killed by signal {-returncode}"
    elif len(summaries) != 1 or summaries[0].group(1) != case:
        outcome.problem = "no summary line of the case"
    elif int(summaries[0].group(2)) != outcome.checks or int(summaries[0].group(3)) != outcome.failures:
        outcome.problem = "summary line disagrees with the check lines"
    elif outcome.checks == 0:
        outcome.problem = "no check ran"
    elif returncode != 0 and outcome.failures == 0:
        outcome.problem = f"exit status {returncode} with no failed check"
    if outcome.problem:
        outcome.failures += 1
    return outcome


def open_reference_timeout(outcomes):
    """1 when the open-reference case ran at every corner and passed each of its checks."""
    runs = [outcome for outcome in outcomes if outcome.case == "rref_open"]
    return int(len(runs) == len(CORNERS) and not any(outcome.failures for outcome in runs))


# POINTS
@dataclass
class Point:
    label: str
    case: str
    corner: str
    argument: str | None = None
    options: list = field(default_factory=list)
    params_file: Path | None = None


def sweep(parameters, equal_select=None):
    """Points of every case; EQUAL_SELECT maps a corner to its copy with equal select steps."""
    points = []

    # CALIBRATION OVER COMPARATOR OFFSET
    # The program adds its option to the offset in the file, so the option is
    # the difference that brings the comparator to each swept offset.
    for corner in CORNERS:
        blocks = parameters[corner]
        sigma = parameter(blocks, "zq_comp", "sigma_mv", 1)[0]
        measured = parameter(blocks, "zq_comp", "offset_mv", 1)[0]
        for offset in offset_points(sigma, code_step_mv(blocks)):
            points.append(Point(f"cal_offset {corner} offset {offset:+.2f} mV", "cal_offset", corner,
                                options=["--comp-offset-mv", f"{offset - measured:.4f}"]))

    # OPEN REFERENCE
    for corner in CORNERS:
        points.append(Point(f"rref_open {corner}", "rref_open", corner, options=["--rref-open"]))

    # EYE POSITIONS
    for corner in CORNERS:
        ui = parameter(parameters[corner], "lane", "ui_ps", 1)[0]
        for k in range(EYE_POSITIONS):
            shift = k * ui / EYE_POSITIONS
            points.append(Point(f"eye_positions {corner} shift {shift:.3f} ps", "eye_positions", corner,
                                options=["--clock-shift-ps", f"{shift:.4f}"]))

    # EMPHASIS PICK
    for corner in CORNERS:
        table = parameter(parameters[corner], "tx_pe", "tap1_ps", 16)
        for code in EMPHASIS_CODES:
            shift = f"{table[code]:.4f}"
            points.append(Point(f"emphasis_pick {corner} ddj {shift} ps", "emphasis_pick", corner,
                                argument=shift, options=["--ddj-tap1-ps", shift]))

    # REGISTERS, CHECKER AND RESET
    for case in SINGLE_CASES:
        points.append(Point(f"{case} tt", case, "tt"))

    # EMPHASIS PICK OVER CLOCK SHIFT
    # These points come last, so the seeds of the points above stay as they were.
    for corner, path in (equal_select or {}).items():
        ui = parameter(parameters[corner], "lane", "ui_ps", 1)[0]
        shift = f"{SWEEP_SHIFT_PS:.4f}"
        for step in SWEEP_CLOCK_STEPS:
            clock = step * ui / 16
            points.append(Point(f"emphasis_sweep {corner} ddj {shift} ps clock {clock:.3f} ps", "emphasis_sweep",
                                corner, argument=shift, params_file=Path(path),
                                options=["--ddj-tap1-ps", shift, "--clock-shift-ps", f"{clock:.4f}"]))
    return points


def run_point(point, seed, program, params_dir, folder):
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{point.case}:{point.argument}" if point.argument is not None else point.case
    parameter_file = point.params_file or params_dir / f"{point.corner}.txt"
    command = [str(program), "--params", str(parameter_file), "--case", name, "--seed", str(seed)] + point.options
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=RUN_TIMEOUT_S)
        text, returncode = result.stdout, result.returncode
    except subprocess.TimeoutExpired as expired:
        text = expired.stdout.decode(errors="replace") if isinstance(expired.stdout, bytes) else expired.stdout or ""
        returncode = None
    (folder / "run.log").write_text(text)
    return score_output(point.label, point.case, text, returncode)


# ICARUS RESET TEST
def reset_unknowns(text, returncode):
    values = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise LogicBenchError(f"the reset test printed {len(values)} reset_unknowns lines, not one")
    if returncode != 0 and values[0] == 0:
        raise LogicBenchError(f"the reset test exited {returncode} yet printed no unknown output")
    return values[0]


def run_reset_test(folder):
    # The test is built in the bench's own folder, so two runs never share a build.
    command = ["make", "--no-print-directory", "reset-test", f"RTL_BUILD={folder / 'rtl'}"]
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=RESET_TEST_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError("make reset-test timed out") from None
    (folder / "reset_test.log").write_text(result.stdout)
    return reset_unknowns(result.stdout, result.returncode)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="rocpet.benches.logic")
    parser.add_argument("--params-dir", type=Path, default=PARAMS_DIR, help="folder of tt.txt, ss.txt and ff.txt")
    parser.add_argument("--program", type=Path, default=PROGRAM)
    args = parser.parse_args(argv)

    if not (args.program.is_file() and os.access(args.program, os.X_OK)):
        print(f"logic: no program {args.program}; run make build first", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rocpet-logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params").mkdir(exist_ok=True)

    try:
        parameters = {corner: load_parameters(args.params_dir / f"{corner}.txt") for corner in CORNERS}
        equal_select = {}
        for corner in CORNERS:
            equal_select[corner] = folder / "params" / f"{corner}_equal_select.txt"
            equal_select_copy(args.params_dir / f"{corner}.txt", equal_select[corner])
        points = sweep(parameters, equal_select)
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Seeds follow the point's place in the sweep, so the receive dividers
    # start in both states across it and every rerun draws the same.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_point, point, index + 1, args.program.resolve(), args.params_dir.resolve(),
                            folder / f"point_{index:03d}")
                for index, point in enumerate(points)]
        outcomes = [job.result() for job in jobs]

    for outcome in outcomes:
        if outcome.failures:
            print(f"failed: {outcome.label}" + (f" [{outcome.problem}]" if outcome.problem else ""))
            for line in outcome.failed_lines:
                print(f"    {line}")
    for case in CASE_NAMES:
        mine = [outcome for outcome in outcomes if outcome.case == case]
        print(f"{case}: {len(mine)} points, {sum(o.checks for o in mine)} checks, "
              f"{sum(o.failures for o in mine)} failed")


    for outcome in outcomes:
        for line in outcome.listed_misses:
            print(f"listed miss: {outcome.label}: {line}")
    print(f"failures = {sum(outcome.failures for outcome in outcomes)}")
    print(f"listed_misses = {sum(len(outcome.listed_misses) for outcome in outcomes)}")
    print(f"rref_open_timeout = {open_reference_timeout(outcomes)}")
    print(f"cases_run = {len({outcome.case for outcome in outcomes})}")
    print(f"points_run = {len(outcomes)}")

    try:
        print(f"reset_unknowns = {run_reset_test(folder)}")
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
