import tomllib

import pytest

from conftest import ROOT
from glimmerdelay import arcs, nldm
from glimmerdelay import kit as kit_module
from glimmerdelay.kit import Cell
from glimmerdelay.spice import MeasureMissing

SLEW = 20.0
LOAD = 1.0
DELAY = 10.0
VDD = 0.70


DERATE_HEADER = kit_module.parse_header((ROOT / "tests" / "cases" / "header_derate.lib").read_text())


class WaveformKit:
    """Stands in for the kit with an inverter made of an ideal delay line, so every figure is known by hand."""

    def __init__(self, kit, glitch, header=None):
        self.kit = kit
        self.glitch = glitch
        self.library_header = header

    def header(self, flavour):
        return self.library_header or self.kit.header(flavour)

    def models(self, process):
        return self.kit.models(process)

    def ports(self, name, flavour, plain=False):
        return ["VSS", "VDD", "A", "Y"]

    def netlist(self, cell, plain=False):
        points = " ".join(f"{time:.6g}p {level:.6g}" for time, level in self.glitch)
        return (
            ".subckt FAKE VSS VDD A Y\n"
            f"tline a vss delayed vss z0=50 td={DELAY}p\n"
            "rmatch delayed vss 50\n"
            "einverse inner vss vdd delayed 1\n"
            f"vglitch y inner pwl({points})\n"
            ".ends\n"
        )


def kit_thresholds(grids):
    """Grids without a transition setting, so the decks take the kit header's own thresholds and derate."""
    return {key: value for key, value in grids.items() if key != "transition"}


def run(kit, corner, grids, runner, glitch, header=None):
    cell = Cell("FAKE", "INV", "x1", "R", "!A", ["A"], "Y")
    arc = arcs.derive("!A", ["A"])[0]
    characteriser = nldm.Characteriser(WaveformKit(kit, glitch, header), corner, runner, grids)
    value, = runner.run("second", [characteriser.arc_job(cell, arc, arc.states[0], SLEW, LOAD)])
    return characteriser.measured(value, cell, arc.states[0]), value


def test_delay_and_slew_by_hand(kit, corner, grids, runner):
    figures, _ = run(kit, corner, grids, runner, [(0, 0.0), (1, 0.0)])
    for name in ("cell_rise", "cell_fall"):
        assert figures[name] == pytest.approx(DELAY, abs=0.02), name
    for name in ("rise_transition", "fall_transition"):
        assert figures[name] == pytest.approx(SLEW, abs=0.02), name


def test_feed_through_dip_across_a_threshold_is_passed_over(kit, corner, grids, runner):
    """The falling output dips below 50% and recovers before it switches; delay and slew are those of the fall."""
    start = grids["transient"]["settle_ps"]
    glitch = [(0, 0.0), (start + 2, 0.0), (start + 4, -0.4), (start + 6, 0.0)]
    figures, _ = run(kit, corner, grids, runner, glitch)
    assert figures["cell_fall"] == pytest.approx(DELAY, abs=0.02)
    assert figures["fall_transition"] == pytest.approx(SLEW, abs=0.02)
    assert figures["cell_rise"] == pytest.approx(DELAY, abs=0.02)


def test_derated_slews_by_hand(kit, corner, grids, runner):
    """With thresholds at 20/80 and a derate of 0.5, a 20 ps index is a 10 ps input between 20% and 80%.

    The delay line copies that edge to the output, whose measured 10 ps is written back as 20 ps.
    """
    figures, value = run(kit, corner, kit_thresholds(grids), runner, [(0, 0.0), (1, 0.0)], DERATE_HEADER)
    assert value["slew_a"] == pytest.approx(SLEW * 0.5e-12, rel=2e-3)
    assert value["slew_b"] == pytest.approx(SLEW * 0.5e-12, rel=2e-3)
    for name in ("rise_transition", "fall_transition"):
        assert figures[name] == pytest.approx(SLEW, abs=0.04), name
    for name in ("cell_rise", "cell_fall"):
        assert figures[name] == pytest.approx(DELAY, abs=0.02), name


def test_written_derate_of_a_waveform_by_hand(kit, grids, runner):
    """With the 0.30 V waveform and transitions from 20 to 80%, a 20 ps index is an edge whose 20-80% time is 20 ps
    times 0.6923, the waveform's share of its 10-90% time between 20% and 80%. The delay line copies it, and 20 ps
    is written back."""
    waveform = tomllib.loads((ROOT / "config" / "waveforms.toml").read_text())["tt_0p30v"]["points"]
    shaped = nldm.Corner("tt_0p70v", "TT", VDD, 25.0, {"*": (60.0, 40.0)}, waveform)
    figures, value = run(kit, shaped, {**grids, "transition": {"share": [0.2, 0.8]}}, runner, [(0, 0.0), (1, 0.0)])
    assert value["slew_a"] == pytest.approx(SLEW * 0.6923e-12, rel=2e-3)
    assert value["slew_b"] == pytest.approx(SLEW * 0.6923e-12, rel=2e-3)
    for name in ("rise_transition", "fall_transition"):
        assert figures[name] == pytest.approx(SLEW, abs=0.04), name


class StuckKit(WaveformKit):
    def netlist(self, cell, plain=False):
        return ".subckt FAKE VSS VDD A Y\nrpull y vdd 1k\nrin a vss 1meg\n.ends\n"


class ShortKit(WaveformKit):
    def netlist(self, cell, plain=False):
        return ".subckt FAKE VSS VDD A Y\ne1 y vdd vss a 0.95\nrin a vss 1meg\n.ends\n"


def test_output_short_of_the_far_rail_names_the_corner_cell_and_point(kit, corner, grids, runner):
    """An output that falls from VDD to a twentieth of it passes 10% but never reaches its rail."""
    cell = Cell("FAKE", "INV", "x1", "R", "!A", ["A"], "Y")
    arc = arcs.derive("!A", ["A"])[0]
    characteriser = nldm.Characteriser(ShortKit(kit, []), corner, runner, grids)
    job = characteriser.arc_job(cell, arc, arc.states[0], SLEW, LOAD)
    with pytest.raises(MeasureMissing) as raised:
        runner.run("second", [job])
    text = str(raised.value)
    assert text.startswith(f"tt_0p70v/FAKE/A/none/{SLEW:g}ps/{LOAD:g}fF: no result in a window 4 times longer")
    assert "short of the rail at 0 V" in text


def test_output_that_never_switches_fails_after_one_retry(kit, corner, grids, runner):
    cell = Cell("FAKE", "INV", "x1", "R", "!A", ["A"], "Y")
    arc = arcs.derive("!A", ["A"])[0]
    characteriser = nldm.Characteriser(StuckKit(kit, []), corner, runner, grids)
    job = characteriser.arc_job(cell, arc, arc.states[0], SLEW, LOAD)
    scales = []
    make = job.make
    job.make = lambda scale: scales.append(scale) or make(scale)
    with pytest.raises(MeasureMissing, match="delay_a"):
        runner.run("second", [job])
    assert scales == [1.0, 4.0]
