import dataclasses
import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from glimmerdelay import arcs, flow, nldm, settings, waveform
from glimmerdelay.waveform import LEVELS, WaveformError

SHAPE = [[0.0, 0.0], [0.5, 0.1], [1.0, 0.5], [1.5, 0.9], [3.0, 1.0]]


# THE LIST
@pytest.mark.parametrize("points, says", [
    ([[0, 0]], "at least two"),
    ("0 0 1 1", "at least two"),
    ([[0, 0], [1]], "point 2"),
    ([[0, 0], [1, "x"]], "point 2"),
    ([[0, 0], [True, 1]], "point 2"),
    ([[0, 0], [float("nan"), 1]], "not finite"),
    ([[0.1, 0], [1, 1]], "first point"),
    ([[0, 0], [1, 0.9]], "last share"),
    ([[0, 0], [1, 0.6], [0.8, 1]], "does not rise"),
    ([[0, 0], [1, 0.6], [2, 0.5], [3, 1]], "does not rise"),
    ([[0, 0], [1, 0.6], [1, 0.7], [3, 1]], "does not rise"),
])
def test_garbled_or_non_monotone_list_is_an_error(points, says):
    with pytest.raises(WaveformError, match=says):
        waveform.check_points(points, "case")


# CHAIN DECK
def test_loaded_chain_stages_drive_a_capacitor_and_a_copy_drives_the_next():
    lines = waveform.stage_lines("INVx2_ASAP7_75t_L", ["VSS", "VDD", "A", "Y"], 3.0).splitlines()
    assert len(lines) == 3 * waveform.STAGES
    for stage in range(1, waveform.STAGES + 1):
        copy, instance, capacitor = lines[3 * (stage - 1):3 * stage]
        assert copy == f"e{stage - 1} p{stage - 1} 0 n{stage - 1} 0 1"
        assert instance == f"xs{stage} vss vdd p{stage - 1} n{stage} INVx2_ASAP7_75t_L"
        assert capacitor == f"c{stage} n{stage} 0 3f"


def test_chain_of_fanout_four_has_three_copies_a_stage_and_four_at_the_end():
    lines = waveform.stage_lines("INVx2_ASAP7_75t_L", ["VSS", "VDD", "A", "Y"]).splitlines()
    assert len(lines) == (1 + waveform.COPIES) * waveform.STAGES + 1
    assert not any(line.startswith(("e", "c")) for line in lines)
    last = [line for line in lines if line.split()[3] == f"n{waveform.STAGES - 1}"]
    assert len(last) == 1 + waveform.COPIES + 1


def test_good_list_passes():
    assert waveform.check_points(SHAPE, "case") == SHAPE


def test_pwl_of_one_slew_by_hand():
    """SHAPE crosses 10% at 0.5 and 90% at 1.5, so a 40 ps slew makes one unit 40 ps."""
    edge = waveform.scaled(SHAPE, 40.0, 0.1, 0.9)
    assert edge == [(0.0, 0.0), (20.0, 0.1), (40.0, 0.5), (60.0, 0.9), (120.0, 1.0)]
    rising = np.array(waveform.pwl(edge, 0.4, 20.0, True))
    assert rising == pytest.approx(np.array([[0.0, 0.0], [20e-12, 0.0], [40e-12, 0.04], [60e-12, 0.2],
                                             [80e-12, 0.36], [140e-12, 0.4]]))
    falling = np.array(waveform.pwl(edge, 0.4, 20.0, False))
    assert falling == pytest.approx(np.array([[0.0, 0.4], [20e-12, 0.4], [40e-12, 0.36], [60e-12, 0.2],
                                              [80e-12, 0.04], [140e-12, 0.0]]))


def test_deck_drives_the_declared_list_scaled_to_one_slew(kit, corner, grids):
    """The 0.70 V deck at 40 ps: SHAPE's unit is 40 ps, the edge leaves its rail at the 20 ps settle time."""
    spot = dataclasses.replace(corner, waveform=SHAPE)
    cell = kit.cell("INVx2", "R")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    deck = nldm.Characteriser(kit, spot, None, grids).arc_job(cell, arc, arc.states[0], 40.0, 1.0).make(1.0)
    rising = re.search(r"^vin a 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    falling = re.findall(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.M)[0].split()
    assert [float(word) for word in rising] == pytest.approx(
        [0, 0, 20e-12, 0, 40e-12, 0.07, 60e-12, 0.35, 80e-12, 0.63, 140e-12, 0.7])
    assert [float(word) for word in falling] == pytest.approx(
        [0, 0.7, 20e-12, 0.7, 40e-12, 0.63, 60e-12, 0.35, 80e-12, 0.07, 140e-12, 0.0])


class HeaderKit:
    """The kit with a header of 20% and 70% slew thresholds and a derate of 0.5."""

    def __init__(self, kit):
        self.kit = kit

    def header(self, flavour):
        header = dict(self.kit.header(flavour))
        for edge in ("rise", "fall"):
            header[f"slew_lower_threshold_pct_{edge}"] = 20.0
            header[f"slew_upper_threshold_pct_{edge}"] = 70.0
        header["slew_derate_from_library"] = 0.5
        return header

    def __getattr__(self, name):
        return getattr(self.kit, name)


def threshold_time(pairs, low, high):
    times, volts = zip(*pairs)
    order = np.argsort(volts)
    volts, times = np.array(volts)[order], np.array(times)[order]
    return abs(float(np.interp(high, volts, times) - np.interp(low, volts, times)))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_both_input_edges_meet_uneven_thresholds_and_the_derate(kit, corner, grids, edge):
    """A 40 ps slew with a derate of 0.5 is 20 ps from 20% to 70% on the rising and on the falling input, of a
    shape whose 20-70% and 30-80% times differ (1.0 and 0.875)."""
    shape = [[0.0, 0.0], [1.0, 0.1], [2.0, 0.5], [2.5, 0.9], [3.0, 1.0]]
    spot = dataclasses.replace(corner, waveform=shape)
    cell = kit.cell("INVx2", "R")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    kit_thresholds = {key: value for key, value in grids.items() if key != "transition"}
    deck = nldm.Characteriser(HeaderKit(kit), spot, None, kit_thresholds).arc_job(cell, arc, arc.states[0], 40.0,
                                                                                   1.0).make(1.0)
    text = re.search(r"^vin a 0 pwl\((.*)\)$", deck, re.M).group(1) if edge == "rise" else \
        re.findall(r"^alter @vin\[pwl\] = \[ (.*) \]$", deck, re.M)[0]
    words = [float(word) for word in text.split()]
    pairs = [(time, volts) for time, volts in zip(words[2::2], words[3::2])]
    assert threshold_time(pairs, 0.2 * 0.7, 0.7 * 0.7) == pytest.approx(20e-12, rel=1e-4)


def test_straight_ramp_is_the_old_deck():
    """A ramp's 10-90% time is 0.8 of its length, so a 40 ps slew ramps over 50 ps."""
    assert waveform.scaled(nldm.RAMP, 40.0, 0.1, 0.9) == [(0.0, 0.0), (50.0, 1.0)]


# EDGES
def synthetic_edge(rising, dip=0.0):
    times = np.linspace(0.0, 10.0, 20001)
    share = 0.5 * (1 + np.tanh(times - 5.0)) - dip * np.exp(-((times - 1.0) ** 2) * 4)
    return times, (share if rising else 1 - share) * 0.3


def test_edge_times_of_a_known_edge():
    times, volts = synthetic_edge(True)
    found = waveform.edge_times(times, volts, 0.3, True)
    for level, time in zip(LEVELS, found):
        assert time == pytest.approx(5.0 + math.atanh(2 * level - 1), abs=1e-4)


def test_falling_edge_reads_as_the_rising_one():
    rise = waveform.edge_times(*synthetic_edge(True), 0.3, True)
    fall = waveform.edge_times(*synthetic_edge(False), 0.3, False)
    assert fall == pytest.approx(rise, abs=1e-6)


def test_miller_dip_before_the_edge_is_passed_over():
    plain = waveform.edge_times(*synthetic_edge(True), 0.3, True)
    dipped = waveform.edge_times(*synthetic_edge(True, dip=0.02), 0.3, True)
    assert dipped[LEVELS.index(0.1):] == pytest.approx(plain[LEVELS.index(0.1):], abs=1e-3)


def test_edge_short_of_the_top_level_is_an_error():
    times, volts = synthetic_edge(True)
    with pytest.raises(WaveformError, match="short of"):
        waveform.edge_times(times[:11000], volts[:11000], 0.3, True)


def test_edge_that_starts_past_the_first_level_is_an_error():
    times, volts = synthetic_edge(True)
    with pytest.raises(WaveformError, match="starts at"):
        waveform.edge_times(times[9000:], volts[9000:], 0.3, True)


def test_shape_averages_and_departs_by_the_difference():
    """A falling edge half again as slow in its top half departs from the average in both senses alike."""
    rise = waveform.edge_times(*synthetic_edge(True), 0.3, True)
    fall = [time if level <= 0.5 else time + 0.5 * (time - rise[LEVELS.index(0.5)])
            for level, time in zip(LEVELS, rise)]
    points, departure = waveform.shape(rise, fall)
    assert points[0] == [0.0, 0.0] and points[-1][1] == 1.0
    lower, upper = waveform.crossing(points, 0.1), waveform.crossing(points, 0.9)
    assert upper - lower == pytest.approx(1.0, abs=2e-4)
    assert departure["rise"] > 0.005 and departure["fall"] > 0.005
    assert departure["rise"] == pytest.approx(departure["fall"], rel=0.25)
    same, none = waveform.shape(rise, rise)
    assert none == {"rise": 0.0, "fall": 0.0}


# FILE AND CONFIGURATIONS
def entry(points=SHAPE):
    return {"command": "python3 -m glimmerdelay waveform --corner tt_0p40v", "commit": "outside git",
            "stage_ps": {"R": 88.6, "L": 42.6}, "slew_ps": 47.4, "departure": {"rise": 0.04, "fall": 0.04},
            "points": points}


def test_file_keeps_other_corners(tmp_path):
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p40v", entry())
    waveform.write(path, "tt_0p30v", entry([[0.0, 0.0], [2.0, 1.0]]))
    waveform.write(path, "tt_0p40v", entry([[0.0, 0.0], [1.0, 0.5], [4.0, 1.0]]))
    found = waveform.read(path)
    assert list(found) == ["tt_0p40v", "tt_0p30v"]
    assert found["tt_0p30v"]["points"] == [[0.0, 0.0], [2.0, 1.0]]
    assert found["tt_0p40v"]["points"] == [[0.0, 0.0], [1.0, 0.5], [4.0, 1.0]]


@pytest.mark.parametrize("text, says", [
    ("[tt_0p40v]\ncommand = 'x'\n", "has no points"),
    ("[tt_0p40v\n", "cannot be read"),
    ("tt_0p40v = 1\n", "not a table"),
])
def test_garbled_file_is_an_error(tmp_path, text, says):
    path = tmp_path / "waveforms.toml"
    path.write_text(text)
    with pytest.raises(WaveformError, match=says):
        waveform.read(path)


def test_missing_file_names_the_command(tmp_path):
    with pytest.raises(WaveformError, match="glimmerdelay waveform --corner"):
        waveform.read(tmp_path / "waveforms.toml")


def test_declared_in_the_configurations_of_that_corner_alone(tmp_path):
    corner = "[[corner]]\nname = \"{}\"\nvdd = 0.4\n"
    (tmp_path / "low.toml").write_text("kind = \"models\"\n" + corner.format("tt_0p40v"))
    (tmp_path / "other.toml").write_text("kind = \"models\"\n" + corner.format("tt_0p30v"))
    (tmp_path / "both.toml").write_text(corner.format("tt_0p40v") + corner.format("tt_0p30v"))
    (tmp_path / "again.toml").write_text(corner.format("tt_0p40v") + "\n[models]\nwaveform = [[0, 0], [1, 1]]\n"
                                         "differs = {hold = \"x\"}\n\n[[fault]]\npatch = \"p\"\n")
    written = waveform.declare(tmp_path, "tt_0p40v", SHAPE, "python3 -m glimmerdelay waveform --corner tt_0p40v")
    assert [path.name for path in written] == ["again.toml", "low.toml"]
    for name in ("again.toml", "low.toml"):
        found = tomllib.loads((tmp_path / name).read_text())
        assert found["models"]["waveform"] == SHAPE
    again = tomllib.loads((tmp_path / "again.toml").read_text())
    assert again["models"]["differs"] == {"hold": "x"} and again["fault"] == [{"patch": "p"}]
    assert "models" not in tomllib.loads((tmp_path / "other.toml").read_text())


def test_every_signoff_configuration_declares_its_corners_waveform():
    found = waveform.read(ROOT / "config" / "waveforms.toml")
    checked = 0
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(path.read_text())
        names = [corner["name"] for corner in data.get("corner", [])]
        if len(names) != 1:
            continue
        assert data["models"]["waveform"] == found[names[0]]["points"], path.name
        checked += 1
    assert checked >= 10


# CORNERS
def test_scaled_corner_takes_each_flavours_stage_ratio(tmp_path):
    corners = {"tt_0p70v": {"process": "TT", "vdd": 0.7, "temp": 25, "window_ps": 60.0, "window_ps_per_ff": 40.0},
               "tt_0p40v": {"process": "TT", "vdd": 0.4, "temp": 25, "scaled_from": "tt_0p70v"}}
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p70v", {**entry(), "stage_ps": {"R": 20.0, "L": 16.0}})
    waveform.write(path, "tt_0p40v", entry())
    spot = flow.corner_of(corners, "tt_0p40v", "case", "corners.toml", path)
    assert spot.window("R") == pytest.approx((60.0 * 88.6 / 20.0, 40.0 * 88.6 / 20.0))
    assert spot.window("L") == pytest.approx((60.0 * 42.6 / 16.0, 40.0 * 42.6 / 16.0))
    assert spot.waveform == SHAPE
    with pytest.raises(nldm.CharacterisationError, match="no transient window for flavour SL"):
        spot.window("SL")


@pytest.mark.parametrize("change, says", [
    ({"window_ps": 1.0}, "both scaled_from and window_ps"),
    ({"scaled_from": "tt_0p50v"}, "not a corner with a window"),
    ({"scaled_from": "tt_0p60v"}, "not a corner with a window"),
])
def test_badly_scaled_corner_is_an_error(tmp_path, change, says):
    corners = {"tt_0p70v": {"process": "TT", "vdd": 0.7, "temp": 25, "window_ps": 60.0, "window_ps_per_ff": 40.0},
               "tt_0p60v": {"process": "TT", "vdd": 0.6, "temp": 25, "window_ps": 60.0},
               "tt_0p40v": {"process": "TT", "vdd": 0.4, "temp": 25, "scaled_from": "tt_0p70v", **change}}
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p40v", entry())
    with pytest.raises(settings.ConfigError, match=says):
        flow.corner_of(corners, "tt_0p40v", "case", "corners.toml", path)


def test_corner_without_a_waveform_names_the_command(tmp_path):
    corners = {"tt_0p70v": {"process": "TT", "vdd": 0.7, "temp": 25, "window_ps": 60.0, "window_ps_per_ff": 40.0}}
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p40v", entry())
    with pytest.raises(settings.ConfigError, match="waveform --corner tt_0p70v"):
        flow.corner_of(corners, "tt_0p70v", "case", "corners.toml", path)


# CHAIN
def test_chain_edge_does_not_depend_on_the_ramp_that_starts_it(kit, tmp_path):
    """The fifth stage's input at 0.30 V from a start ramp of half a stage and of six stages, with the settings of
    config/grids.toml."""
    config = ROOT / "config"
    corners = settings.read(config / "corners.toml", "corners")
    grids = settings.read(config / "grids.toml", "grids")["waveform"]
    spot = flow.corner_of(corners, "tt_0p30v", "test", config / "corners.toml", config / "waveforms.toml")
    stage = waveform.read(config / "waveforms.toml")["tt_0p30v"]["stage_ps"]["L"]
    jobs = [waveform.chain_job(kit, spot, "L", stage, start * stage, grids["steps_per_stage"],
                               grids["stages_per_edge"], grids["abstol"]) for start in (0.5, 6.0)]
    runner = flow.Runner(tmp_path, kit.osdi(), {"fine/tt_0p30v": 2}, workers=2)
    shapes = []
    for values in runner.run("fine/tt_0p30v", jobs):
        times, volts = values["edge.txt"][:, 0], values["edge.txt"][:, 1]
        half = (times[0] + times[-1]) / 2
        rise = waveform.edge_times(times[times < half], volts[times < half], spot.vdd, True)
        fall = waveform.edge_times(times[times >= half], volts[times >= half], spot.vdd, False)
        shapes.append(waveform.shape(rise, fall)[0])
    for share in (0.1, 0.5, 0.9):
        first, second = (waveform.crossing(points, share) for points in shapes)
        assert second == pytest.approx(first, rel=0.01), share


def test_a_command_with_quotes_and_backslashes_reads_back(tmp_path):
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p70v", entry())
    odd = {**entry(), "command": 'python3 -m glimmerdelay waveform --corner tt_0p40v --settings /tmp/a"b\\c'}
    waveform.write(path, "tt_0p40v", odd)
    found = waveform.read(path)
    assert found["tt_0p40v"]["command"] == odd["command"] and list(found) == ["tt_0p70v", "tt_0p40v"]


def test_points_that_cannot_be_written_leave_the_file_unchanged(tmp_path):
    path = tmp_path / "waveforms.toml"
    waveform.write(path, "tt_0p70v", entry())
    before = path.read_text()
    with pytest.raises(WaveformError, match="does not rise"):
        waveform.write(path, "tt_0p40v", entry([[0.0, 0.0], [1.0, 0.6], [0.5, 1.0]]))
    assert path.read_text() == before


def test_a_waveform_over_several_lines_is_replaced_whole(tmp_path):
    path = tmp_path / "low.toml"
    path.write_text('[[corner]]\nname = "tt_0p40v"\n\n[models]  # the input edge\nwaveform = [\n  [0, 0],\n'
                    '  [1, 1],\n]\ndiffers = {hold = "x"}\n\n[library]\ncells = ["A"]\n')
    assert waveform.declare(tmp_path, "tt_0p40v", SHAPE, "a command") == [path]
    found = tomllib.loads(path.read_text())
    assert found["models"] == {"waveform": SHAPE, "differs": {"hold": "x"}} and found["library"] == {"cells": ["A"]}
    assert path.read_text().count("[models]") == 1


def test_a_garbled_configuration_is_an_error_and_left_as_it_was(tmp_path):
    path = tmp_path / "low.toml"
    path.write_text('[[corner]]\nname = "tt_0p40v"\n[models\n')
    with pytest.raises(WaveformError, match="cannot be read"):
        waveform.declare(tmp_path, "tt_0p40v", SHAPE, "a command")
    assert path.read_text() == '[[corner]]\nname = "tt_0p40v"\n[models\n'


def test_the_command_writes_the_corner_and_declares_it_in_the_folder_it_is_given(tmp_path):
    """The L chain alone at 0.70 V, in a copy of the settings with its own signoff folder."""
    settings = tmp_path / "settings"
    shutil.copytree(ROOT / "config", settings)
    grids = settings / "grids.toml"
    grids.write_text(grids.read_text().replace('flavours = ["R", "L", "SL"]', 'flavours = ["L"]')
                     .replace('build = "build/waveform"', f'build = "{tmp_path / "build"}"'))
    (settings / "waveforms.toml").unlink()
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "fast.toml").write_text('[[corner]]\nname = "tt_0p70v"\n')
    project = {path: path.read_text() for path in (ROOT / "signoff").glob("*.toml")}
    found = flow.build_waveform("tt_0p70v", 2, settings, folder)
    assert list(found["stage_ps"]) == ["L"] and 10.0 < found["stage_ps"]["L"] < 25.0
    assert 15.0 < found["slew_ps"] < 35.0
    assert waveform.read(settings / "waveforms.toml")["tt_0p70v"]["points"] == found["points"]
    assert tomllib.loads((folder / "fast.toml").read_text())["models"]["waveform"] == found["points"]
    assert {path: path.read_text() for path in (ROOT / "signoff").glob("*.toml")} == project
    flow.build_waveform("tt_0p70v", 2, settings)
    assert {path: path.read_text() for path in (ROOT / "signoff").glob("*.toml")} == project
