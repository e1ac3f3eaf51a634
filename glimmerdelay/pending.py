import re
from fnmatch import fnmatchcase
from pathlib import Path

from .files import read_object

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)?$")
OWN = "glimmer"
ACCURACY_CHECKS = ("reference", "arcs")  # signoff checks against the kit's tables and fresh ngspice runs
OWN_GATES = ("gate", "reference")


class PendingError(Exception):
    pass


def refusal(key):
    """Why a key may not stand on the list, or None when it may."""
    name, check = key.split(":")[:2]

    # PROJECT ROWS
    if name == OWN:
        if "*" in key:
            return f"{key} holds *, but rows under {OWN}: take exact keys"
        if check in OWN_GATES:
            return f"{key} is an accuracy gate and may not stand on the list"
        return None

    # SIGNOFF ROWS
    # Any other NAME can match a signoff configuration, and signoff then reports a listed failure as open
    # and exits 0, so neither an accuracy check nor a pattern in CHECK is taken. A pattern in NAME that also
    # covers the project's own name would list the project's rows without their exact keys.
    if any(fnmatchcase(accuracy, check.lower()) for accuracy in ACCURACY_CHECKS):
        return f"{key} could list signoff's accuracy check {' or '.join(ACCURACY_CHECKS)}, which may never stand on the list"
    if "*" in check:
        return f"{key} holds * in CHECK, which signoff could read as a pattern over its checks"
    if fnmatchcase(OWN, name):
        return f"{key} holds a pattern in NAME that covers {OWN}, but rows under {OWN}: take exact keys"
    return None


def read(path):
    """Rows of the pending list as (key, reason); a garbled row or a row that lists an accuracy gate raises."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise PendingError(f"{path} is not text: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match or not KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: not a row of KEY and reason: '{line}'")
        key, reason = match.groups()
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: the reason of {key} is too short to say why")
        problem = refusal(key)
        if problem:
            raise PendingError(f"{path}:{number}: {problem}")
        rows.append((key, reason))
    keys = [key for key, _ in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise PendingError(f"{path}: listed twice: {', '.join(doubled)}")
    return rows


def arc_key(cell, pin):
    return f"{OWN}:arcs:{cell}/{pin}"


def dropped_arcs(build):
    """Cells of a build's summary.json and the arcs it left out; a summary without corners or cells raises."""
    summary_path = Path(build) / "summary.json"
    summary = read_object(summary_path, PendingError, "; build the library first")

    corners = summary.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise PendingError(f"{summary_path} has no corners; build the library again")
    built_cells = set()
    dropped = set()
    for corner_name, corner in corners.items():
        cells = corner.get("cells") if isinstance(corner, dict) else None
        if not isinstance(cells, dict) or not cells:
            raise PendingError(f"{summary_path}: corner {corner_name} has no cells")
        for cell, entry in cells.items():
            pins = entry.get("dropped") if isinstance(entry, dict) else None
            if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
                raise PendingError(f"{summary_path}: {corner_name}/{cell} has no list of dropped pins")
            built_cells.add(cell)
            dropped.update(arc_key(cell, pin) for pin in pins)
    return built_cells, dropped


def check_build(path, build):
    """Every arc a build left out is listed, and every listed arc of the build's cells still misses."""
    rows = read(path)
    built_cells, dropped = dropped_arcs(build)
    listed = {key for key, _ in rows}
    problems = [f"{key} was left out of the Liberty but is not listed" for key in sorted(dropped - listed)]
    for key in sorted(listed):
        if key.startswith(f"{OWN}:arcs:"):
            cell = key.split(":")[2].split("/")[0]
            if cell in built_cells and key not in dropped:
                problems.append(f"{key} is listed but its arc passed in this build; remove the row")
    return problems
