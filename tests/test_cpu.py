import re
import subprocess
import sys

from rocpet import cpu


CHILD = ("import resource; sum(i * i for i in range(6_000_000)); "
         "u = resource.getrusage(resource.RUSAGE_SELF); print(u.ru_utime + u.ru_stime)")


def test_cpu_counts_a_waited_child_once():
    before = cpu.seconds()
    result = subprocess.run([sys.executable, "-c", CHILD], check=True, capture_output=True, text=True)
    spent = cpu.seconds() - before
    own = float(result.stdout)
    assert own > 0.2
    # the child's own CPU, plus a little of this process's while it waited, never twice the child's
    assert own * 0.95 <= spent <= own * 1.3 + 0.05


def test_cpu_figure_is_a_name_and_a_number_in_seconds():
    match = re.fullmatch(r"cpu_total_s = (\d+\.\d)", cpu.figure())
    assert match and float(match.group(1)) >= 0
