import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"
HUNG_SECONDS = 900          # stops a hung process only; reaching it is a failure
RETRY_WINDOW = 4.0

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#]*)\s*=\s*(\S+)")
MEASURE_FAILED = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.I)
ERROR_LINE = re.compile(r"^\s*(Error|\*\*\s*error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


class SpiceError(Exception):
    pass


class MeasureMissing(SpiceError):
    pass


class BudgetError(SpiceError):
    pass


def render(template, **fields):
    """Deck text from a template in decks/; every {field} must be given and used."""
    path = DECKS / template
    if not path.is_file():
        raise SpiceError(f"deck template {path} is missing")
    text = path.read_text()
    if not text.startswith("*"):
        raise SpiceError(f"deck template {path} has no title line")
    wanted = set(re.findall(r"{(\w+)}", text))
    missing = wanted - set(fields)
    extra = set(fields) - wanted
    if missing or extra:
        raise SpiceError(f"{template}: fields missing {sorted(missing)}, unused {sorted(extra)}")
    return text.format(**fields)


def parse(output, expected, folder):
    """Values printed as name = value; a failed measure, an error line or a missing name raises."""
    values = {}
    failed = []
    for line in output.splitlines():
        measure = MEASURE_FAILED.match(line)
        if measure:
            failed.append(measure.group(1).lower())
            continue
        if ERROR_LINE.search(line):
            raise SpiceError(f"{folder}: ngspice error: {line.strip()}")
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in expected:
            continue
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{folder}: cannot read {name} from '{line.strip()}'") from None
    missing = [name for name in expected if name not in values]
    if failed or missing:
        names = sorted(set(failed) | set(missing))
        raise MeasureMissing(f"{folder}: no value for {', '.join(names)}")
    return values


@dataclass
class Job:
    name: str                   # readable label, such as INVx2_ASAP7_75t_R/A/s3l4
    make: object                # make(scale) -> deck text; scale widens the time window
    expected: list
    files: dict = field(default_factory=dict)
    retry: bool = True
    check: object = None        # check(values) raises MeasureMissing where the window was too short


class Runner:
    """ngspice runs in their own folders, one thread each, cached by the hash of what they read."""

    def __init__(self, build, osdi, budget, workers=None, executable="ngspice"):
        self.build = Path(build)
        self.osdi = osdi
        self.budget = dict(budget)
        self.workers = workers or max(1, os.cpu_count() or 1)
        self.executable = executable
        self.needed = {}
        self.simulated = {}
        self.seconds = {}
        self.lock = threading.Lock()

    def check_tool(self):
        if shutil.which(self.executable) is None:
            raise SpiceError(f"{self.executable} is not on PATH")

    def run(self, step, jobs):
        jobs = list(jobs)
        if step not in self.budget:
            raise BudgetError(f"step {step} has no run budget")
        with self.lock:
            self.needed[step] = self.needed.get(step, 0) + len(jobs)
            if self.needed[step] > self.budget[step]:
                raise BudgetError(f"step {step} needs {self.needed[step]} ngspice runs, over its budget of {self.budget[step]}")
        self.check_tool()
        started = time.time()
        try:
            with ThreadPoolExecutor(self.workers) as pool:
                return list(pool.map(lambda job: self.one(step, job), jobs))
        finally:
            self.seconds[step] = round(self.seconds.get(step, 0.0) + time.time() - started, 1)

    def one(self, step, job):
        try:
            return self.attempt(step, job, 1.0)
        except MeasureMissing:
            if not job.retry:
                raise
            return self.attempt(step, job, RETRY_WINDOW)

    def attempt(self, step, job, scale):
        deck = job.make(scale)
        key = hashlib.sha256(
            json.dumps([deck, sorted(job.files.items()), self.osdi, job.expected]).encode()
        ).hexdigest()
        folder = self.build / "runs" / step / key[:20]
        done = folder / "values.json"
        if done.is_file():
            return json.loads(done.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"osdi {self.osdi}\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        (folder / "job.txt").write_text(job.name + "\n")
        for name, text in job.files.items():
            (folder / name).write_text(text)
        try:
            process = subprocess.run(
                [self.executable, "-b", "deck.sp"], cwd=folder, capture_output=True,
                text=True, timeout=HUNG_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{folder}: ngspice hung past {HUNG_SECONDS} s") from None
        except FileNotFoundError:
            raise SpiceError(f"{self.executable} is not on PATH") from None
        output = process.stdout + process.stderr
        (folder / "output.txt").write_text(output)
        with self.lock:
            self.simulated[step] = self.simulated.get(step, 0) + 1
        if process.returncode != 0:
            tail = " | ".join(output.strip().splitlines()[-3:])
            raise SpiceError(f"{folder}: ngspice exit {process.returncode}: {tail}")
        values = parse(output, job.expected, folder)
        if job.check is not None:
            job.check(values)
        done.write_text(json.dumps(values))
        return values
