import errno
import hashlib
import json
import math
import os
import re
import shutil
import socket
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .files import WriteError, write_whole

DECKS = Path(__file__).resolve().parent.parent / "decks"
HUNG_SECONDS = 900          # stops a hung process only; reaching it is a failure
RETRY_WINDOW = 4.0
PROGRESS = 10             # progress lines a call prints, one at each tenth of its runs

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#]*)\s*=\s*(\S+)")
MEASURE_FAILED = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.I)
INCLUDE = re.compile(r"""^[ \t]*\.(?:inc\w*[ \t]+("[^"]*"|'[^']*'|[^\s;]+)|lib[ \t]+("[^"]*"|'[^']*'|[^\s;]+)[ \t]+[^\s;]+)""",
                     re.I | re.M)
NESTING = 8                 # deepest chain of included files followed
ERROR_LINE = re.compile(r"^\s*(Error|\*\*\s*error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)

# Run folders in the making are named key.host.pid.random.part after the process that owns them
HOST = re.sub(r"[^A-Za-z0-9-]", "-", socket.gethostname()) or "host"
PART = re.compile(r"^[0-9a-f]{20}\.([A-Za-z0-9-]+)\.(\d{1,9})\.\w+\.part$")
IN_THE_WAY = (errno.EEXIST, errno.ENOTEMPTY, errno.ENOTDIR)


def include_names(text):
    return [(match.group(1) or match.group(2)).strip().strip("'\"") for match in INCLUDE.finditer(text)]


class SpiceError(Exception):
    pass


class MeasureMissing(SpiceError):
    pass


class BudgetError(SpiceError):
    pass


def extended(job, error):
    """The failure of a run whose retry in the longer window missed too, naming the job's label."""
    return MeasureMissing(f"{job.name}: no result in a window {RETRY_WINDOW:g} times longer either ({error})")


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
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{folder}: cannot read {name} from '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"{folder}: {name} is {match.group(2)}, not a finite number")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if failed or missing:
        names = sorted(set(failed) | set(missing))
        raise MeasureMissing(f"{folder}: no value for {', '.join(names)}")
    return values


def read_data(folder, name, vectors, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against the deck's vectors."""
    path = Path(folder) / name
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise SpiceError(f"{folder}: the run wrote no readable {name}") from None
    if not lines:
        raise SpiceError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    wanted = [vector.lower() for vector in vectors]
    if header[1:] != wanted:
        raise SpiceError(f"{path}: columns {header[1:]}, expected {wanted}")
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else numpy.empty((0, len(header)))
    except ValueError as error:
        raise SpiceError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != len(header):
        raise SpiceError(f"{path}: rows hold {table.shape[1]} values, expected {len(header)}")
    if (rows is None and len(table) == 0) or (rows is not None and len(table) != rows):
        raise SpiceError(f"{path}: {len(table)} rows, expected {rows or 'at least 1'}")
    if not numpy.isfinite(table).all():
        raise SpiceError(f"{path}: holds a value that is not finite")
    return table


def ended(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    except PermissionError:
        pass
    return False


def vanished(function, path, failure):
    """rmtree error handler that lets pass a file another build removed first."""
    if not isinstance(failure[1], FileNotFoundError):
        raise failure[1]


@dataclass
class Job:
    name: str                   # readable label, such as INVx2_ASAP7_75t_R/A/s3l4
    make: object                # make(scale) -> deck text; scale widens the time window
    expected: list
    files: dict = field(default_factory=dict)
    retry: bool = True
    check: object = None        # check(values) raises MeasureMissing where the window was too short
    data: dict = field(default_factory=dict)    # file the deck writes with wrdata -> (vector names, rows or None)


class Runner:
    """ngspice runs in their own folders, one thread each, cached by the content of all that a run reads."""

    noun = "ngspice"

    def __init__(self, build, osdi, budget, workers=None, executable="ngspice", source=None,
                 hung_seconds=HUNG_SECONDS):
        self.build = Path(build)
        self.hung_seconds = hung_seconds
        self.osdi = osdi
        self.budget = dict(budget)
        self.source = source        # file and table of the budget, such as config/dma.toml: budget
        self.workers = workers or max(1, os.cpu_count() or 1)
        self.executable = executable
        self.needed = {}
        self.done = {}
        self.simulated = {}
        self.seconds = {}
        self.lock = threading.Lock()
        self.scanned = {}
        self.simulator = None
        self.pruned = set()

    def check_tool(self):
        if shutil.which(self.executable) is None:
            raise SpiceError(f"{self.executable} is not on PATH")

    def admit(self, step, jobs):
        """Count a call's runs against the step's budget and clear the step's abandoned run folders."""
        where = f"{self.source}.{step}: " if self.source else ""
        if step not in self.budget:
            raise BudgetError(f"{where}step {step} has no run budget")
        with self.lock:
            self.needed[step] = self.needed.get(step, 0) + len(jobs)
            self.simulated.setdefault(step, 0)
            if self.needed[step] > self.budget[step]:
                raise BudgetError(f"{where}step {step} needs {self.needed[step]} {self.noun} runs, over its budget of "
                                  f"{self.budget[step]}")
        self.check_tool()
        if step not in self.pruned:
            self.prune(self.build / "runs" / step)
            self.pruned.add(step)

    def run(self, step, jobs):
        jobs = list(jobs)
        self.admit(step, jobs)
        started = time.time()
        try:
            with ThreadPoolExecutor(self.workers) as pool:
                futures = [pool.submit(self.one, step, job) for job in jobs]
                try:
                    for done, future in enumerate(as_completed(futures), 1):
                        future.result()
                        self.report(step, done, len(futures))
                except BaseException:
                    for future in futures:
                        future.cancel()
                    raise
                return [future.result() for future in futures]
        finally:
            self.seconds[step] = round(self.seconds.get(step, 0.0) + time.time() - started, 1)

    def report(self, step, done, count):
        """Progress to standard error at every tenth of a call's runs and at its last, as the runs of the step done
        so far of those asked so far, since a step can take several calls."""
        with self.lock:
            self.done[step] = self.done.get(step, 0) + 1
            if done == count or done * PROGRESS // count > (done - 1) * PROGRESS // count:
                print(f"glimmerdelay: {step}: {self.done[step]} of {self.needed[step]} runs", file=sys.stderr,
                      flush=True)

    def one(self, step, job):
        try:
            return self.attempt(step, job, 1.0)
        except MeasureMissing:
            if not job.retry:
                raise
        try:
            return self.attempt(step, job, RETRY_WINDOW)
        except MeasureMissing as error:
            raise extended(job, error) from None

    # CACHE KEY
    def scan(self, path):
        """SHA-256 of a file's content and the files it includes, read again whenever its size, time or inode changes."""
        path = Path(path)
        try:
            stat = path.stat()
            signature = (stat.st_mtime_ns, stat.st_size, stat.st_ino, stat.st_dev)
            known = self.scanned.get(path)
            if known is not None and known[0] == signature:
                return known[1]
            content = path.read_bytes()
        except OSError as error:
            raise SpiceError(f"cannot read {path}: {error.strerror}") from None
        found = (hashlib.sha256(content).hexdigest(),
                 [path.parent / name for name in include_names(content.decode(errors="replace"))])
        self.scanned[path] = (signature, found)
        return found

    def digest(self, path):
        return self.scan(path)[0]

    def identity(self):
        """Version text, binary and start-up script of the simulator and the variables it reads, asked once a runner."""
        with self.lock:
            if self.simulator is None:
                binary = shutil.which(self.executable)
                if binary is None:
                    raise SpiceError(f"{self.executable} is not on PATH")
                try:
                    version = subprocess.run([binary, "-v"], capture_output=True, text=True, timeout=60,
                                             stdin=subprocess.DEVNULL)
                except (OSError, subprocess.TimeoutExpired) as error:
                    raise SpiceError(f"{binary} -v failed: {error}") from None
                text = "\n".join(line for line in version.stdout.splitlines() if "ngspice" in line.lower())
                if version.returncode != 0 or not text:
                    raise SpiceError(f"{binary} -v printed no version (exit {version.returncode})")
                scripts = Path(os.environ.get("SPICE_LIB_DIR", Path(binary).resolve().parent.parent / "share" / "ngspice"))
                spinit = Path(os.environ.get("SPICE_SCRIPTS", scripts / "scripts")) / "spinit"
                variables = sorted((name, value) for name, value in os.environ.items()
                                   if name.startswith(("SPICE", "NGSPICE")))
                self.simulator = (text, self.digest(binary), str(spinit),
                                  self.digest(spinit) if spinit.is_file() else "absent", variables)
            return self.simulator

    def includes(self, deck, files):
        """Content digest of every file the deck includes, from the job's own files or from disk, nested ones too.

        Each file is taken once, because the sections of a .lib file commonly call one another.
        """
        found = []
        pending = []
        for name in include_names(deck):
            if name in files:
                found.append((name, hashlib.sha256(files[name].encode()).hexdigest()))
                pending += [(Path(nested), 1) for nested in include_names(files[name]) if nested not in files]
            elif os.path.isabs(name):
                pending.append((Path(name), 0))
            else:
                raise SpiceError(f"deck includes {name}, which is neither a file of the job nor an absolute path")
        seen = set()
        while pending:
            path, depth = pending.pop(0)
            if not path.is_absolute():
                raise SpiceError(f"an included file names {path}, which is not an absolute path")
            if path in seen:
                continue
            if depth > NESTING:
                raise SpiceError(f"{path}: includes nest deeper than {NESTING} files")
            seen.add(path)
            found.append((str(path), self.digest(path)))
            pending += [(nested, depth + 1) for nested in self.scan(path)[1]]
        return found

    def key(self, deck, job):
        # Data files join the key only where a job has them, so runs cached before they existed keep their keys
        parts = [deck, sorted(job.files.items()), self.includes(deck, job.files),
                 self.osdi, self.digest(self.osdi), self.identity(), job.expected]
        if job.data:
            parts.append(sorted(job.data.items()))
        return hashlib.sha256(json.dumps(parts).encode()).hexdigest()

    # RUNS
    def prune(self, folder):
        """Remove the .part folders of this host whose owning process has ended.

        A .part folder with no owner in its name was made before owners were recorded, and one
        from another host cannot be checked from here. Both are left, because nothing shows that
        their build has ended.
        """
        try:
            names = os.listdir(folder)
        except (FileNotFoundError, NotADirectoryError):
            return
        except OSError as error:
            raise WriteError(f"cannot list {folder}: {error.strerror or error}") from None
        for name in names:
            owner = PART.match(name)
            if owner is None or owner.group(1) != HOST or not ended(int(owner.group(2))):
                continue
            try:
                shutil.rmtree(folder / name, onerror=vanished)
            except OSError as error:
                raise WriteError(f"cannot remove {folder / name}: {error.strerror or error}") from None

    def cached(self, folder, job):
        """Values of a finished run, or None where the folder holds no whole, readable result."""
        try:
            values = json.loads((folder / "values.json").read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError):
            return None
        if not isinstance(values, dict) or sorted(values) != sorted(job.expected):
            return None
        if not all(isinstance(value, float) for value in values.values()):
            return None
        return values

    def reread(self, folder, job):
        """Values of a cached run parsed again from its output, so a mended parser reaches old runs too."""
        try:
            output = (folder / "output.txt").read_text()
        except (OSError, UnicodeDecodeError):
            return None
        values = parse(output, job.expected, folder)
        for name, (vectors, rows) in job.data.items():
            values[name] = read_data(folder, name, vectors, rows)
        return values

    def attempt(self, step, job, scale):
        deck = job.make(scale)
        key = self.key(deck, job)
        folder = self.build / "runs" / step / key[:20]
        if self.cached(folder, job) is not None:
            values = self.reread(folder, job)
            if values is not None:
                if job.check is not None:
                    job.check(values)
                return values

        work = self.workspace(folder, deck, job)
        write_whole(work / ".spiceinit", f"osdi {self.osdi}\nset num_threads=1\n")
        try:
            process = subprocess.run(
                [self.executable, "-b", "deck.sp"], cwd=work, capture_output=True, stdin=subprocess.DEVNULL,
                text=True, timeout=self.hung_seconds, env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{work}: ngspice hung past {self.hung_seconds:g} s") from None
        except FileNotFoundError:
            raise SpiceError(f"{self.executable} is not on PATH") from None
        output = process.stdout + process.stderr
        write_whole(work / "output.txt", output)
        with self.lock:
            self.simulated[step] = self.simulated.get(step, 0) + 1
        if process.returncode != 0:
            tail = " | ".join(output.strip().splitlines()[-3:])
            raise SpiceError(f"{work}: ngspice exit {process.returncode}: {tail}")
        values = parse(output, job.expected, work)
        if job.check is not None:
            job.check(values)
        write_whole(work / "values.json", json.dumps(values))
        for name, (vectors, rows) in job.data.items():
            values[name] = read_data(work, name, vectors, rows)
        self.settle(work, folder, job)
        return values

    def workspace(self, folder, deck, job):
        """A fresh .part folder beside the run's folder, holding the deck, its files and the job's name.

        Each attempt runs in a folder of its own and is renamed into place only when whole, so a build that
        is killed, or a second build of the same folder, never leaves a half result.
        """
        try:
            folder.parent.mkdir(parents=True, exist_ok=True)
            work = Path(tempfile.mkdtemp(prefix=f"{folder.name}.{HOST}.{os.getpid()}.", suffix=".part",
                                         dir=folder.parent))
        except OSError as error:
            raise WriteError(f"cannot make {error.filename or folder.parent}: {error.strerror or error}") from None
        write_whole(work / "deck.sp", deck)
        write_whole(work / "job.txt", job.name + "\n")
        for name, text in job.files.items():
            write_whole(work / name, text)
        return work

    def settle(self, work, folder, job):
        """Rename a finished run into place; a whole result already there wins, a broken one is set aside."""
        for _ in range(3):
            try:
                os.rename(work, folder)
                return
            except OSError as error:
                if self.cached(folder, job) is not None:
                    shutil.rmtree(work, ignore_errors=True)
                    return
                # A refused rename (EPERM, EROFS) fails at once, because only a folder in the way can be set aside
                reason = error.strerror or str(error)
                if error.errno not in IN_THE_WAY:
                    break
            try:
                aside = Path(tempfile.mkdtemp(prefix=f"{folder.name}.", suffix=".broken", dir=folder.parent))
            except OSError as error:
                raise WriteError(f"cannot set {folder} aside: {error.strerror or error}") from None
            try:
                os.rename(folder, aside / "run")
            except OSError:
                pass
            shutil.rmtree(aside, ignore_errors=True)
        raise WriteError(f"cannot rename the finished run {work} to {folder}: {reason}")

