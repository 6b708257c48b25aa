# ----------------------------------------------------------------------------
# test_char_workers.py    pool size follows the process's cores
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess
import sys

import pytest

from char import characterise, spice, temperature
from views import twostage

ROOT = pathlib.Path(__file__).resolve().parents[1]


def defaults():
    return {"characterise": characterise.command_line().parse_args(["nelo_inv_1"]).workers,
            "twostage": twostage.command_line().parse_args([]).workers,
            "temperature": temperature.command_line().parse_args([]).workers}


# ------------------------------------------------------------------ mask ---

@pytest.mark.parametrize("cores", [{0, 1, 2}, {5}])
def test_defaults_follow_the_mask(monkeypatch, cores):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cores))
    assert spice.worker_count() == len(cores)
    assert set(defaults().values()) == {len(cores)}


def test_count_without_affinity_takes_the_cpu_count(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 6)
    assert spice.worker_count() == 6
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert spice.worker_count() == 1


SCRIPT = """
import json, os, sys
sys.path.insert(0, sys.argv[1])
os.sched_setaffinity(0, {int(core) for core in sys.argv[2].split(",")})
from tests.test_char_workers import defaults
from char import spice
print(json.dumps({"count": spice.worker_count(), **defaults()}))
"""


@pytest.mark.parametrize("size", [1, 2])
def test_defaults_follow_a_changed_mask(size):
    allowed = sorted(os.sched_getaffinity(0))
    if len(allowed) < size:
        pytest.fail(f"this process may use {len(allowed)} cores, the test needs {size}")
    cores = ",".join(str(core) for core in allowed[:size])
    result = subprocess.run([sys.executable, "-c", SCRIPT, str(ROOT), cores],
                            capture_output=True, text=True, cwd=ROOT, check=True)
    found = json.loads(result.stdout.splitlines()[-1])
    assert found == {"count": size, "characterise": size, "twostage": size,
                     "temperature": size}
