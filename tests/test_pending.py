import json

import pytest

from conftest import ROOT
from glimmerdelay import pending
from glimmerdelay.pending import PendingError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads_and_holds_no_gate():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.gates_listed(rows) == []


@pytest.mark.parametrize("text", [
    "glimmer:devices\n",
    "no key here at all\n",
    "glimmer:dma:array short\n",
    "glimmer dma array is not built yet\n",
])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(PendingError):
        pending.read(write(tmp_path, text))


def test_doubled_row_fails(tmp_path):
    with pytest.raises(PendingError, match="twice"):
        pending.read(write(tmp_path, "glimmer:a:b is not built yet\nglimmer:a:b is not built yet\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "absent")


@pytest.mark.parametrize("key", ["ci:reference:tt_0p70v/plain", "library:reference", "glimmer:gate:unseen_points"])
def test_accuracy_gate_may_not_be_listed(tmp_path, key):
    rows = pending.read(write(tmp_path, f"{key} the median is over its bound\n"))
    assert pending.gates_listed(rows) == [key]


def test_part_rows_are_not_gates(tmp_path):
    rows = pending.read(write(tmp_path, "glimmer:surrogate:unseen_points the comparison is not built yet\n"))
    assert pending.gates_listed(rows) == []


def build_with(tmp_path, dropped):
    build = tmp_path / "build"
    build.mkdir()
    cells = {"XOR2xp5_ASAP7_75t_SL": {"dropped": dropped}, "INVx2_ASAP7_75t_R": {"dropped": []}}
    (build / "summary.json").write_text(json.dumps({"corners": {"tt_0p70v": {"cells": cells}}}))
    return build


def test_dropped_arc_must_be_listed(tmp_path):
    problems = pending.check_build(write(tmp_path, "# none\n"), build_with(tmp_path, ["A"]))
    assert problems == ["glimmer:arcs:XOR2xp5_ASAP7_75t_SL/A was left out of the Liberty but is not listed"]


def test_listed_arc_that_passes_must_go(tmp_path):
    path = write(tmp_path, "glimmer:arcs:INVx2_ASAP7_75t_R/A misses by 6% at a centre\n")
    problems = pending.check_build(path, build_with(tmp_path, []))
    assert problems == ["glimmer:arcs:INVx2_ASAP7_75t_R/A is listed but its arc passed in this build; remove the row"]


def test_listed_arc_of_a_cell_not_built_stays(tmp_path):
    path = write(tmp_path, "glimmer:arcs:MAJIxp5_ASAP7_75t_R/C misses by 6% at a centre\n")
    assert pending.check_build(path, build_with(tmp_path, [])) == []


def test_gate_row_fails_the_build_check(tmp_path):
    path = write(tmp_path, "ci:reference:tt_0p70v/plain the median is over its bound\n")
    assert pending.check_build(path, build_with(tmp_path, []))


def test_missing_build_fails(tmp_path):
    with pytest.raises(PendingError, match="summary.json"):
        pending.check_build(write(tmp_path, "# none\n"), tmp_path)
