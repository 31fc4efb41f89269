import re
import subprocess
import sys

from rocpet import cpu


def test_cpu_counts_a_waited_child_and_this_process():
    before = cpu.seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = cpu.seconds() - before
    assert 0.05 < spent < 20


def test_cpu_figure_is_a_name_and_a_number_in_seconds():
    match = re.fullmatch(r"cpu_total_s = (\d+\.\d)", cpu.figure())
    assert match and float(match.group(1)) >= 0
