import json

import pytest

from conftest import ROOT
from glimmerdelay import pending
from glimmerdelay.pending import PendingError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads():
    assert pending.read(ROOT / "signoff" / "pending")


@pytest.mark.parametrize("text", [
    "glimmer:devices\n",
    "no key here at all\n",
    "glimmer:dma:array short\n",
    "glimmer dma array is not built yet\n",
])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(PendingError):
        pending.read(write(tmp_path, text))


def test_list_that_is_not_text_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"glimmer:a:b is not \xff built yet\n")
    with pytest.raises(PendingError, match="not text"):
        pending.read(path)


def test_doubled_row_fails(tmp_path):
    with pytest.raises(PendingError, match="twice"):
        pending.read(write(tmp_path, "glimmer:a:b is not built yet\nglimmer:a:b is not built yet\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "absent")


# ACCURACY GATES AND PATTERNS

@pytest.mark.parametrize("key", [
    "*:*:*",
    "*:arcs",
    "ci:arc*:x",
    "ci:*x:y",
    "ci:ARCS:x",
    "library:reference",
    "c*:reference:tt",
    "ci:reference:tt_0p70v/plain",
    "glimmer:gate:unseen_points",
    "glimmer:reference:tt_0p70v",
])
def test_accuracy_gate_may_not_be_listed(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy|CHECK"):
        pending.read(write(tmp_path, f"{key} the median is over its bound\n"))


@pytest.mark.parametrize("key", ["glimmer:arcs:*", "glimmer:*:x", "glimmer:arcs:XOR2xp5_ASAP7_75t_SL/*", "*:dma:study",
                                 "gl*:arcs2:x", "*mer:dma:study", "glimme*:dma:study"])
def test_own_key_with_a_star_fails(tmp_path, key):
    with pytest.raises(PendingError, match="exact"):
        pending.read(write(tmp_path, f"{key} the arc misses by 6% at a centre\n"))


def test_refusal_names_the_line(tmp_path):
    text = "glimmer:devices:sweeps the sweeps are not built yet\n*:*:* every failure is open for now\n"
    with pytest.raises(PendingError, match=r"pending:2: \*:\*:\*"):
        pending.read(write(tmp_path, text))


@pytest.mark.parametrize("key", [
    "ci:liberty:X/tt_0p70v/present",
    "c*:liberty:X/tt_0p70v/present",
    "ci*:logic:X",
    "glimmer:arcs:XOR2xp5_ASAP7_75t_SL/A",
    "ci:logic:X",
    "ci:arc:x",
    "ci:references:x",
    "glimmer:surrogate:unseen_points",
])
def test_other_rows_are_allowed(tmp_path, key):
    assert pending.read(write(tmp_path, f"{key} the part is not built yet\n")) == [(key, "the part is not built yet")]


# BUILD CHECK

def build_with(tmp_path, dropped):
    build = tmp_path / "build"
    build.mkdir()
    cells = {"XOR2xp5_ASAP7_75t_SL": {"dropped": dropped}, "INVx2_ASAP7_75t_R": {"dropped": []}}
    (build / "summary.json").write_text(json.dumps({"corners": {"tt_0p70v": {"cells": cells}}}, indent=1))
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
    with pytest.raises(PendingError, match="accuracy"):
        pending.check_build(path, build_with(tmp_path, []))


def test_missing_build_fails(tmp_path):
    with pytest.raises(PendingError, match="summary.json"):
        pending.check_build(write(tmp_path, "# none\n"), tmp_path)


@pytest.mark.parametrize("text", [
    json.dumps({"corners": {}}),
    json.dumps({"config": "config/ci.toml"}),
    json.dumps({"corners": {"tt_0p70v": {"cells": {}}}}),
    json.dumps({"corners": {"tt_0p70v": {"liberty": "build/ci/lib/tt_0p70v/glimmerdelay_tt_0p70v.lib"}}}),
    json.dumps({"corners": {"tt_0p70v": {"cells": {"INVx2_ASAP7_75t_R": {"misses": []}}}}}),
    "{\"corners\": {\"tt_0p70v\": ",
    "corners = []\n",
    json.dumps([{"corners": {}}]),
    "",
])
def test_summary_without_corners_or_cells_fails(tmp_path, text):
    build = tmp_path / "build"
    build.mkdir()
    (build / "summary.json").write_text(text)
    with pytest.raises(PendingError, match="summary.json"):
        pending.check_build(write(tmp_path, "# none\n"), build)


def test_summary_cut_at_100_bytes_fails(tmp_path):
    build = build_with(tmp_path, [])
    whole = (build / "summary.json").read_bytes()
    assert len(whole) > 100
    (build / "summary.json").write_bytes(whole[:100])
    with pytest.raises(PendingError, match="summary.json"):
        pending.check_build(write(tmp_path, "# none\n"), build)
