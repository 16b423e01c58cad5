# Worker count of the parallel unit tests

import os
import subprocess
import sys
from pathlib import Path

from conftest import pytest_xdist_auto_num_workers

TESTS = Path(__file__).parent


def test_workers_follow_the_affinity():
    assert pytest_xdist_auto_num_workers(None) == len(os.sched_getaffinity(0))


def test_workers_follow_a_narrowed_affinity():
    # narrow a child to one core, as taskset -c 6 would
    script = ("import os\n"
              "os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})\n"
              "from conftest import pytest_xdist_auto_num_workers\n"
              "print(pytest_xdist_auto_num_workers(None))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=TESTS, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(TESTS.parent)))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.split() == ["1"]
