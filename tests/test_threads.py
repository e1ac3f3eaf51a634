import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

# Each probe runs in a fresh process without the thread variables, as a build started from a shell does
PROBE = '''
import json
import os
import sys


def threads():
    with open("/proc/self/status") as handle:
        return next(int(line.split()[1]) for line in handle if line.startswith("Threads:"))


def ticks(main):
    """CPU ticks of the main thread, or of every other thread of the process."""
    total = 0
    for task in os.listdir("/proc/self/task"):
        if (int(task) == os.getpid()) != main:
            continue
        try:
            with open(f"/proc/self/task/{task}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except FileNotFoundError:
            continue
        total += int(fields[11]) + int(fields[12])
    return total


def work():
    """BLAS work of a solver batch, a 400 x 400 product and Newton systems; the thread count after it."""
    import numpy as np
    matrix = np.random.default_rng(0).standard_normal((400, 400))
    for _ in range(150):
        matrix @ matrix
    systems = np.random.default_rng(1).standard_normal((2000, 12, 12)) + 12 * np.eye(12)
    for _ in range(20):
        np.linalg.solve(systems, np.ones((2000, 12, 1)))
    return threads()

'''
ORDERS = {"package_first": "import glimmerdelay\nimport numpy\n", "numpy_first": "import numpy\nimport glimmerdelay\n"}


def probe(script, folder):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-c", PROBE + script], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


@pytest.fixture(scope="module")
def several(tmp_path_factory):
    """Threads of numpy after BLAS work in a process without the package, which must be more than one here."""
    found = probe("print(work())\n", tmp_path_factory.mktemp("threads"))
    assert found > 1, "numpy runs on one thread on this machine without the package, so no test here can fail"
    return found


def test_blas_work_runs_on_one_thread_after_the_package_is_imported(several, tmp_path):
    assert probe(ORDERS["package_first"] + "print(work())\n", tmp_path) == 1


def test_blas_work_of_a_process_that_imported_numpy_first_stays_on_its_main_thread(several, tmp_path):
    # OpenBLAS starts its threads when numpy loads it, so they stay, and the work must leave them idle. The
    # sleep lets them settle from their start first.
    script = ORDERS["numpy_first"] + ("import time\ntime.sleep(0.5)\nhelpers, main = ticks(False), ticks(True)\n"
                                      "work()\nprint(json.dumps([ticks(False) - helpers, ticks(True) - main]))\n")
    helpers, main = probe(script, tmp_path)
    assert main >= 20, f"{main} ticks of work are too few to judge"
    assert helpers <= main / 10, f"{helpers} ticks on other threads against {main} on the main thread"


@pytest.mark.parametrize("order", ORDERS)
def test_a_solver_worker_runs_on_one_thread(several, tmp_path, order):
    # Each batch of the runner's fork pool reports its worker's thread count after BLAS work of its own
    script = ORDERS[order] + f'''
from pathlib import Path
from glimmerdelay import settings, solver, spice

folder = Path("counts")
folder.mkdir()
limits = solver.Limits.from_settings(settings.read(Path({str(ROOT)!r}) / "config" / "solver.toml", "solver")["limits"])
original = solver.solve_batch


def counted(*arguments):
    found = original(*arguments)
    (folder / str(os.getpid())).write_text(str(work()))
    return found


def job(name, capacitance):
    text = (f"* rc step\\nvin a 0 pwl(0 0 1p 0 1.01p 1)\\nr1 a y 1k\\nc1 y 0 {{capacitance}}\\n.control\\n"
            f"tran 0.01p 20p\\nmeas tran final find v(y) at=20p\\n.endc\\n.end\\n")
    return spice.Job(name, lambda scale: text, ["final"])


solver.solve_batch = counted
runner = solver.SolverRunner(Path("build"), {{}}, {{}}, limits, 1, {{"tables": 2}}, workers=2)
runner.run("tables", [job("a", 2e-15), job("b", 6e-15)])
print(json.dumps([int(path.read_text()) for path in folder.iterdir()]))
'''
    counts = probe(script, tmp_path)
    assert counts and all(count == 1 for count in counts), counts
