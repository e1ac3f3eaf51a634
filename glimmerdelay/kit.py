import functools
import glob
import gzip
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist as netlist_module
from . import settings

CONFIG = Path(__file__).resolve().parent.parent / "config"

HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)
HEADER_UNITS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
)

CELL_NAME = re.compile(r"^([A-Z][A-Z0-9]*?)(x(?:p\d+|\d+(?:p\d+)?))$")


class KitError(Exception):
    pass


def drive_number(drive):
    """Drive strength of a name part such as x2, xp33 or x1p5."""
    match = re.fullmatch(r"x(\d*)(?:p(\d+))?", drive)
    if not match or not (match.group(1) or match.group(2)):
        raise KitError(f"drive '{drive}' is not of the form x2, xp5 or x1p5")
    whole = match.group(1) or "0"
    return float(f"{whole}.{match.group(2) or '0'}")


def split_name(base):
    match = CELL_NAME.match(base)
    if not match:
        raise KitError(f"cell '{base}' is not a function followed by a drive (such as NAND2xp5)")
    return match.group(1), match.group(2)


def nearest_drive(wanted, drives):
    """Drive closest to the wanted one; a tie goes to the weaker drive whatever the order."""
    if not drives:
        raise KitError("no drive to choose from")
    target = drive_number(wanted)
    return min(drives, key=lambda d: (round(abs(drive_number(d) - target), 6), drive_number(d)))


@dataclass
class Cell:
    name: str           # full kit name, e.g. NAND2xp5_ASAP7_75t_SL
    function_name: str  # NAND2
    drive: str          # xp5
    flavour: str        # SL
    function: str       # logic in pin names
    inputs: list
    output: str
    requested: str = ""
    note: str = ""


@dataclass
class Kit:
    name: str
    settings: dict
    functions: dict
    flavours: dict
    _sources: dict = field(default_factory=dict)
    _headers: dict = field(default_factory=dict)
    _netlists: dict = field(default_factory=dict)

    # PATHS
    def path(self, key, **fields):
        try:
            text = self.settings[key].format(**fields)
        except (KeyError, IndexError, ValueError) as error:
            raise KitError(f"kit {self.name}: {key} in kit.toml may name only {{{'}, {'.join(fields)}}}, "
                           f"not {error}") from None
        expanded = os.path.expandvars(text)
        if "$" in expanded:
            raise KitError(f"kit {self.name}: {key} names an unset variable ({text})")
        return expanded

    def existing(self, key, **fields):
        pattern = self.path(key, **fields)
        found = sorted(glob.glob(pattern))
        if not found:
            raise KitError(f"kit {self.name}: no file matches {pattern}")
        return found

    def models(self, process):
        return self.existing("models", process=process)[0]

    def osdi(self):
        return self.existing("osdi")[0]

    def device_model(self, polarity, flavour):
        """Model card name of the n or p device of a flavour, such as nmos_rvt."""
        if "device" not in self.settings:
            raise KitError(f"kit {self.name} names no device models (device in kit.toml)")
        if flavour not in self.flavours:
            raise KitError(f"kit {self.name} has no flavour '{flavour}' (has {', '.join(self.flavours)})")
        return self.path("device", polarity=polarity, threshold=self.flavours[flavour].lower())

    def suffix(self, flavour):
        return self.settings["suffix"].format(flavour=flavour)

    # CELL NAMES
    def sources(self, flavour):
        """(files, base names) of the netlist, the plain netlist, the shipped Liberty and the LEF of a flavour."""
        if flavour in self._sources:
            return self._sources[flavour]
        if flavour not in self.flavours:
            raise KitError(f"kit {self.name} has no flavour '{flavour}' (has {', '.join(self.flavours)})")
        suffix = self.suffix(flavour)
        netlist = self.existing("netlist", flavour=flavour)[:1]
        plain = self.existing("plain_netlist", flavour=flavour)[:1]
        liberty = self.existing("liberty", threshold=self.flavours[flavour])
        lef = self.existing("lef", flavour=flavour)
        found = [
            (netlist, subckt_names(read_text(netlist[0]))),
            (plain, subckt_names(read_text(plain[0]))),
            (liberty, set().union(*(re.findall(r"^\s*cell\s*\(\s*\"?(\S+?)\"?\s*\)", read_text(path), re.M)
                                    for path in liberty))),
            (lef, set().union(*(re.findall(r"^MACRO\s+(\S+)", read_text(path), re.M) for path in lef))),
        ]
        sources = [(files, {name[: -len(suffix)] for name in names if name.endswith(suffix)}) for files, names in found]
        self._sources[flavour] = sources
        return sources

    def cell(self, request, flavour):
        """The kit cell for a request such as NAND2xp5, with the nearest drive where no source of the kit has that one.

        A cell that some of the sources have and others lack is an error naming the files that lack it, because
        the backend would otherwise read a drive other than the one asked for.
        """
        function_name, drive = split_name(request)
        if function_name not in self.functions:
            raise KitError(f"function {function_name} has no logic in the kit configuration")
        sources = self.sources(flavour)
        drives = set()
        for base in set().union(*(names for _, names in sources)):
            try:
                other_function, other_drive = split_name(base)
            except KitError:
                continue
            if other_function == function_name:
                drives.add(other_drive)
        if not drives:
            raise KitError(f"kit {self.name} has no {function_name} cell in flavour {flavour}")
        chosen = drive if drive in drives else nearest_drive(drive, sorted(drives))
        note = "" if chosen == drive else f"{request} is not in the kit; the nearest drive {function_name}{chosen} stands in"
        name = f"{function_name}{chosen}{self.suffix(flavour)}"
        lacking = [path for files, names in sources if f"{function_name}{chosen}" not in names for path in files]
        if lacking:
            stand_in = "" if chosen == drive else f", the nearest drive to {request},"
            raise KitError(f"{name}{stand_in} is in kit {self.name} but not in {', '.join(lacking)}")
        function = self.functions[function_name]
        inputs = pins_of(function)
        ports = self.ports(name, flavour)
        missing = [pin for pin in inputs + ["Y"] if pin not in ports]
        if missing:
            raise KitError(f"{name} has no port {', '.join(missing)} for function {function}")
        return Cell(name, function_name, chosen, flavour, function, inputs, "Y", request, note)

    # NETLISTS
    def ports(self, name, flavour, plain=False):
        key = "plain_netlist" if plain else "netlist"
        blocks = subckt_blocks(read_text(self.existing(key, flavour=flavour)[0]))
        if name not in blocks:
            raise KitError(f"{name} is not in the netlist of flavour {flavour}")
        return blocks[name][0].split("\n", 1)[0].split()[2:]

    def netlist(self, cell, plain=False):
        """Subcircuit text of the cell for ngspice, with OSDI device names and no fin width.

        The text keeps the kit file and the kit line of each of its lines, so the solver's netlist reader names them.
        """
        if (cell.name, plain) in self._netlists:
            return self._netlists[(cell.name, plain)]
        key = "plain_netlist" if plain else "netlist"
        path = self.existing(key, flavour=cell.flavour)[0]
        blocks = subckt_blocks(read_text(path))
        wanted = [cell.name] if plain else [cell.name] + [n for n in blocks if n.startswith(f"PM_{cell.name}%")]
        if cell.name not in blocks:
            raise KitError(f"{cell.name} is not in {self.settings[key]}")
        lines = [found for name in wanted for found in osdi_devices(*blocks[name])]
        text = netlist_module.Rewritten("\n".join(line for line, _ in lines) + "\n", path,
                                        [number for _, number in lines])
        self._netlists[(cell.name, plain)] = text
        return text

    # SHIPPED LIBERTY
    def header(self, flavour):
        if flavour in self._headers:
            return self._headers[flavour]
        values = None
        for path in self.existing("liberty", threshold=self.flavours[flavour]):
            header = parse_header(read_text(path), path)
            if values is None:
                values = header
            elif header != values:
                differing = sorted(k for k in values if values[k] != header.get(k))
                raise KitError(f"{path}: header differs from the other libraries of {flavour} in {', '.join(differing)}")
        self._headers[flavour] = values
        return values

    def area(self, cell):
        for path in self.existing("lef", flavour=cell.flavour):
            text = read_text(path)
            match = re.search(rf"^MACRO\s+{re.escape(cell.name)}\s*$(.*?)^END\s+{re.escape(cell.name)}", text, re.M | re.S)
            if match:
                size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
                if not size:
                    raise KitError(f"{path}: {cell.name} has no SIZE")
                return round(float(size.group(1)) * float(size.group(2)), 6)
        raise KitError(f"{cell.name} is not in the LEF of flavour {cell.flavour}")


def load(name, config=CONFIG):
    """Kit of that name from the checked kit.toml of a settings folder."""
    kits = settings.read(Path(config) / "kit.toml", "kit")
    if name not in kits:
        raise KitError(f"kit '{name}' is not on this machine (known: {', '.join(kits)})")
    entry = dict(kits[name])
    functions = entry.pop("functions")
    flavours = entry.pop("flavours")
    return Kit(name, entry, functions, flavours)


@functools.lru_cache(maxsize=64)
def read_text(path):
    try:
        if str(path).endswith(".gz"):
            with gzip.open(path, "rt") as handle:
                return handle.read()
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error


def subckt_names(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


@functools.lru_cache(maxsize=8)
def subckt_blocks(text):
    """Text and first line number of each subcircuit, by name."""
    blocks = {}
    number = 1
    counted = 0
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.I | re.S):
        number += text.count("\n", counted, match.start())
        counted = match.start()
        blocks[match.group(1)] = (match.group(0), number)
    return blocks


def osdi_devices(block, first=1):
    """(line, number) of a subcircuit with continuation lines joined, inline comments dropped and M lines renamed N
    and stripped of W. The number is the line of the block, counted from first, on which the line starts."""
    lines = []
    number = first
    for segment in re.split(r"\n(?!\+)", block):
        joined = " ".join(segment.split("\n+"))
        for line in joined.splitlines() or [""]:
            line = re.sub(r"\s\$.*$", "", line).rstrip()
            if re.match(r"^[Mm]", line):
                line = "N" + re.sub(r"\s+[Ww]=\S+", "", line)
            lines.append((line, number))
        number += segment.count("\n") + 1
    return lines


def pins_of(function):
    names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)
    ordered = []
    for name in names:
        if name not in ordered:
            ordered.append(name)
    return ordered


# The header values that a written Liberty must share with the kit's, so that a timing run reading both holds one
# definition of a delay, a slew and each unit
MATCHED_HEADER = tuple(key for key in HEADER_NUMBERS if not key.startswith("nom_")) + HEADER_UNITS + (
    "capacitive_load_unit",)


def header_differences(written, shipped):
    """Keys of MATCHED_HEADER whose values differ between two parsed headers, as (key, written, shipped)."""
    found = []
    for key in MATCHED_HEADER:
        if key not in written or key not in shipped:
            raise KitError(f"a header to compare has no {key}")
        mine, theirs = written[key], shipped[key]
        if isinstance(mine, tuple):
            same = mine[1] == theirs[1] and abs(mine[0] - theirs[0]) <= 1e-9 * abs(theirs[0])
        else:
            same = abs(mine - theirs) <= 1e-9 * max(abs(theirs), 1.0)
        if not same:
            found.append((key, mine, theirs))
    return found


def parse_header(text, path="liberty"):
    head = re.split(r"^\s*cell\s*\(", text, maxsplit=1, flags=re.M)[0]
    header = {}
    for key in HEADER_NUMBERS:
        match = re.search(rf"^\s*{key}\s*:\s*([^;\n]*);", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no {key}")
        try:
            header[key] = float(match.group(1).strip().strip('"'))
        except ValueError as error:
            raise KitError(f"{path}: {key} is '{match.group(1).strip()}', not a number") from error
    if not header["slew_derate_from_library"] > 0:
        raise KitError(f"{path}: slew_derate_from_library is {header['slew_derate_from_library']:g}, not above 0")
    for key in HEADER_UNITS:
        match = re.search(rf"^\s*{key}\s*:\s*\"?([0-9.]+)\s*([A-Za-z]+)\"?\s*;", head, re.M)
        if not match:
            raise KitError(f"{path}: header has no readable {key}")
        header[key] = (float(match.group(1)), match.group(2))
    match = re.search(r"^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*([A-Za-z]+)\s*\)\s*;", head, re.M)
    if not match:
        raise KitError(f"{path}: header has no readable capacitive_load_unit")
    header["capacitive_load_unit"] = (float(match.group(1)), match.group(2))
    return header
