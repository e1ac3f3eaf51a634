import pytest

from glimmerdelay import arcs, nldm
from glimmerdelay.kit import Cell
from glimmerdelay.spice import MeasureMissing

SLEW = 20.0
LOAD = 1.0
DELAY = 10.0
VDD = 0.70


class WaveformKit:
    """Stands in for the kit with an inverter made of an ideal delay line, so every figure is known by hand."""

    def __init__(self, kit, glitch):
        self.kit = kit
        self.glitch = glitch

    def header(self, flavour):
        return self.kit.header(flavour)

    def models(self, process):
        return self.kit.models(process)

    def ports(self, name, flavour):
        return ["VSS", "VDD", "A", "Y"]

    def netlist(self, cell):
        points = " ".join(f"{time:.6g}p {level:.6g}" for time, level in self.glitch)
        return (
            ".subckt FAKE VSS VDD A Y\n"
            f"tline a vss delayed vss z0=50 td={DELAY}p\n"
            "rmatch delayed vss 50\n"
            "einverse inner vss vdd delayed 1\n"
            f"vglitch y inner pwl({points})\n"
            ".ends\n"
        )


def run(kit, corner, grids, runner, glitch):
    cell = Cell("FAKE", "INV", "x1", "R", "!A", ["A"], "Y")
    arc = arcs.derive("!A", ["A"])[0]
    characteriser = nldm.Characteriser(WaveformKit(kit, glitch), corner, runner, grids)
    value, = runner.run("second", [characteriser.arc_job(cell, arc, arc.states[0], SLEW, LOAD)])
    return characteriser.measured(value, arc.states[0])


def test_delay_and_slew_by_hand(kit, corner, grids, runner):
    figures = run(kit, corner, grids, runner, [(0, 0.0), (1, 0.0)])
    for name in ("cell_rise", "cell_fall"):
        assert figures[name] == pytest.approx(DELAY, abs=0.02), name
    for name in ("rise_transition", "fall_transition"):
        assert figures[name] == pytest.approx(SLEW, abs=0.02), name


def test_feed_through_dip_across_a_threshold_is_passed_over(kit, corner, grids, runner):
    """The falling output dips below 50% and recovers before it switches; delay and slew are those of the fall."""
    start = nldm.SETTLE_PS
    glitch = [(0, 0.0), (start + 2, 0.0), (start + 4, -0.4), (start + 6, 0.0)]
    figures = run(kit, corner, grids, runner, glitch)
    assert figures["cell_fall"] == pytest.approx(DELAY, abs=0.02)
    assert figures["fall_transition"] == pytest.approx(SLEW, abs=0.02)
    assert figures["cell_rise"] == pytest.approx(DELAY, abs=0.02)


class StuckKit(WaveformKit):
    def netlist(self, cell):
        return ".subckt FAKE VSS VDD A Y\nrpull y vdd 1k\nrin a vss 1meg\n.ends\n"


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
