import re
import sys
from pathlib import Path

START_FILES = ("command.log.cmd", "header.spice")
CPU_LINE = re.compile(r"^cpu_total_s = ([0-9]+(?:\.[0-9]*)?)\s*$")


class WallTimeError(RuntimeError):
    pass


def run_seconds(folder):
    """Wall time of one bench run: from signoff writing its command to the last file the run wrote."""
    folder = Path(folder)
    starts = [folder / name for name in START_FILES if (folder / name).is_file()]
    if not starts:
        raise WallTimeError(f"{folder}: no command or header file, so no start time")
    files = [path for path in folder.rglob("*") if path.is_file()]
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in files)
    return end - start


def run_cpu_seconds(folder):
    """The bench's own CPU figure from its log, or None when it printed none (a failed or older bench)."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise WallTimeError(f"{folder}: no command.log")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("cpu_total_s"):
            continue
        match = CPU_LINE.match(line)
        if not match:
            raise WallTimeError(f"{log}: unreadable CPU figure {line!r}")
        found.append(float(match.group(1)))
    return found[-1] if found else None


def bench_runs(report):
    """(bench, corner, wall seconds, CPU seconds or None) for every run folder beside a signoff report."""
    report = Path(report)
    if not report.is_file():
        raise WallTimeError(f"no report at {report}")
    spec = report.parent / "spec"
    folders = sorted(path.parent for path in spec.glob("*/*/command.log"))
    if not folders:
        raise WallTimeError(f"no bench runs under {spec}")
    return [(folder.parent.name, folder.name, run_seconds(folder), run_cpu_seconds(folder)) for folder in folders]


def main(argv):
    if len(argv) != 1:
        raise WallTimeError("usage: python -m rocpet.walltime build/signoff/NAME/report.json")
    runs = bench_runs(argv[0])
    for bench, corner, seconds, cpu in runs:
        cpu_text = f"{cpu / 60:7.1f} CPU-min" if cpu is not None else "    no CPU figure"
        print(f"bench run {bench:10s} {corner:14s} {seconds / 60:7.1f} min wall {cpu_text}")
    missing = [f"{bench} {corner}" for bench, corner, _, cpu in runs if cpu is None]
    total = sum(cpu for *_, cpu in runs if cpu is not None)
    print(f"bench runs of the spec check: {total / 60:.1f} CPU-min by their own figures"
          + (f", without {', '.join(missing)}, which printed none" if missing else ""))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WallTimeError as error:
        print(f"walltime: {error}", file=sys.stderr)
        sys.exit(1)
