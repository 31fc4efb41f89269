import argparse
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

from rocpet import flowreport
from rocpet.cpu import figure as cpu_figure

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "asap7"
DESIGN = "rocpet_logic"
TIMEOUT_S = 70 * 60       # inside the bench's 75 minutes, so a stalled flow still reports; the flow takes 14 min alone and 35 min or more when it shares the cores with the lane runs
LOG_TAIL = 30


def folders(work):
    """Reports, logs and results of the stock flow under its WORK_HOME."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("reports", "logs", "results")}


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work):
    """Run flow/run.sh in WORK; its wall and CPU seconds. A failed or stalled flow raises."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    start, cpu = time.monotonic(), _cpu_seconds()

    # The flow runs in its own session, so a time-out stops make and every tool below it.
    with open(log, "w") as handle:
        process = subprocess.Popen(["bash", str(SCRIPT), str(work)], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=ROOT, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise flowreport.FlowReportError(f"the flow passed {TIMEOUT_S / 60:.0f} min; log in {log}") from None
    wall, cpu = time.monotonic() - start, _cpu_seconds() - cpu
    if status != 0:
        lines = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(lines), file=sys.stderr)
        raise flowreport.FlowReportError(f"flow/run.sh exited with status {status}; log in {log}")
    return wall, cpu


def collect(work):
    """Figures from the reports that the flow and its timing sessions wrote under WORK."""
    paths = folders(work)
    timings = {corner: flowreport.parse_timing(flowreport.read(paths["reports"] / f"rocpet_timing_{corner}.rpt"))
               for corner in flowreport.CORNERS}
    return flowreport.figures(timings,
                              flowreport.read(paths["reports"] / "5_route_drc.rpt"),
                              flowreport.read(paths["logs"] / "5_2_route.log"))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m rocpet.benches.flow")
    parser.add_argument("--work", help="WORK_HOME of the flow (default: orfs in $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args(argv)
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        raise flowreport.FlowReportError("give --work or run under signoff, which sets SIGNOFF_DIR")

    wall = cpu = None
    if not args.reports_only:
        wall, cpu = run_flow(work)
    for name, value in collect(work).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    if wall is not None:
        print(f"wall_time_min = {wall / 60:.2f}")
        print(f"cpu_time_min = {cpu / 60:.2f}")
    print(cpu_figure())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except flowreport.FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
