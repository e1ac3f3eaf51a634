import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from glimmerdelay import kit as kit_module  # noqa: E402
from glimmerdelay import nldm, spice  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return kit_module.load("asap7")


@pytest.fixture(scope="session")
def grids():
    with open(ROOT / "config" / "grids.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="session")
def corner():
    return nldm.Corner("tt_0p70v", "TT", 0.70, 25.0, {"*": (60.0, 40.0)})


@pytest.fixture(scope="session")
def runner(kit, tmp_path_factory):
    with open(ROOT / "config" / "budget.toml", "rb") as handle:
        budget = tomllib.load(handle)["ci"]
    return spice.Runner(tmp_path_factory.mktemp("runs"), kit.osdi(), budget, workers=2)


@pytest.fixture(scope="session")
def ci_build():
    """Summary of the CI sample build, which make test runs before pytest."""
    path = ROOT / "build" / "ci" / "summary.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make ci-library first")
    return json.loads(path.read_text())


def bench_summary(build, command):
    """Summary of a bench build that make test runs before pytest."""
    path = ROOT / build / "summary.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run {command} first (make test does)")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def tables():
    """Device tables of make devices by model."""
    from glimmerdelay import devices
    summary = bench_summary("build/devices", "make devices")
    found = {}
    for path in summary["tables"].values():
        table = devices.Table.load(ROOT / path)
        found[table.model] = table
    return found
