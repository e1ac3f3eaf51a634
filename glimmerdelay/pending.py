import json
import re
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+)?$")

# Accuracy gates fail CI when missed, so none of them may be listed
GATES = (
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^glimmer:gate:"),
)


class PendingError(Exception):
    pass


def read(path):
    """Rows of the pending list as (key, reason); a garbled row raises."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match or not KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: not a row of KEY and reason: '{text}'")
        key, reason = match.groups()
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: the reason of {key} is too short to say why")
        rows.append((key, reason))
    keys = [key for key, _ in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise PendingError(f"{path}: listed twice: {', '.join(doubled)}")
    return rows


def gates_listed(rows):
    return [key for key, _ in rows if any(gate.match(key) for gate in GATES)]


def arc_key(cell, pin):
    return f"glimmer:arcs:{cell}/{pin}"


def check_build(path, build):
    """Every arc a build left out is listed, and every listed arc of the build's cells still misses."""
    rows = read(path)
    problems = [f"{key} is an accuracy gate and may not stand on the list" for key in gates_listed(rows)]
    summary_path = Path(build) / "summary.json"
    if not summary_path.is_file():
        raise PendingError(f"{summary_path} is missing; build the library first")
    summary = json.loads(summary_path.read_text())
    listed = {key for key, _ in rows}
    built_cells = set()
    dropped = set()
    for corner in summary["corners"].values():
        for cell, entry in corner["cells"].items():
            built_cells.add(cell)
            for pin in entry["dropped"]:
                dropped.add(arc_key(cell, pin))
    for key in sorted(dropped - listed):
        problems.append(f"{key} was left out of the Liberty but is not listed")
    for key in sorted(listed):
        if key.startswith("glimmer:arcs:"):
            cell = key.split(":")[2].split("/")[0]
            if cell in built_cells and key not in dropped:
                problems.append(f"{key} is listed but its arc passed in this build; remove the row")
    return problems
