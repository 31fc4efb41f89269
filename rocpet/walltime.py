import sys
from pathlib import Path

START_FILES = ("command.log.cmd", "header.spice")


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


def bench_runs(report):
    """(bench, corner, seconds) for every run folder beside a signoff report."""
    report = Path(report)
    if not report.is_file():
        raise WallTimeError(f"no report at {report}")
    spec = report.parent / "spec"
    folders = sorted(path.parent for path in spec.glob("*/*/command.log"))
    if not folders:
        raise WallTimeError(f"no bench runs under {spec}")
    return [(folder.parent.name, folder.name, run_seconds(folder)) for folder in folders]


def main(argv):
    if len(argv) != 1:
        raise WallTimeError("usage: python -m rocpet.walltime build/signoff/NAME/report.json")
    for bench, corner, seconds in bench_runs(argv[0]):
        print(f"wall time {bench:10s} {corner:14s} {seconds / 60:7.1f} min")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WallTimeError as error:
        print(f"walltime: {error}", file=sys.stderr)
        sys.exit(1)
