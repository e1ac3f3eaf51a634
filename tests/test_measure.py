import pytest

from glimmerdelay import arcs, nldm
from glimmerdelay.kit import Cell

SLEW = 20.0
LOAD = 1.0
VDD = 0.70


class WaveformKit:
    """Stands in for the kit with a cell whose output is a fixed waveform, so every figure is known by hand."""

    def __init__(self, kit, output):
        self.kit = kit
        self.output = output

    def header(self, flavour):
        return self.kit.header(flavour)

    def models(self, process):
        return self.kit.models(process)

    def ports(self, name, flavour):
        return ["VSS", "VDD", "A", "Y"]

    def netlist(self, cell):
        points = " ".join(f"{time:.6g}p {level:.6g}" for time, level in self.output)
        return f".subckt FAKE VSS VDD A Y\nvout y vss pwl({points})\nrin a vss 1meg\n.ends\n"


def times(corner, grids):
    share = {"slew_upper_threshold_pct_rise": 0.9, "slew_lower_threshold_pct_rise": 0.1}
    ramp = nldm.ramp_ps(SLEW, share, 1.0)
    window = nldm.window_ps(corner, ramp, LOAD)
    t_rise = nldm.SETTLE_PS
    t_fall = t_rise + ramp + window
    return ramp, t_rise, t_fall


def run(kit, corner, grids, runner, output):
    cell = Cell("FAKE", "INV", "x1", "R", "!A", ["A"], "Y")
    arc = arcs.derive("!A", ["A"])[0]
    characteriser = nldm.Characteriser(WaveformKit(kit, output), corner, runner, grids)
    value, = runner.run("second", [characteriser.arc_job(cell, arc, arc.states[0], SLEW, LOAD)])
    return characteriser.measured(value, arc.states[0])


def test_delay_and_slew_by_hand(kit, corner, grids, runner):
    ramp, t_rise, t_fall = times(corner, grids)
    output = [(0, VDD), (t_rise + 10, VDD), (t_rise + 20, 0.0), (t_fall + 30, 0.0), (t_fall + 50, VDD)]
    figures = run(kit, corner, grids, runner, output)
    assert figures["cell_fall"] == pytest.approx(15.0 - ramp / 2, abs=0.01)
    assert figures["fall_transition"] == pytest.approx(8.0, abs=0.01)
    assert figures["cell_rise"] == pytest.approx(40.0 - ramp / 2, abs=0.01)
    assert figures["rise_transition"] == pytest.approx(16.0, abs=0.01)


def test_feed_through_dip_across_a_threshold_is_passed_over(kit, corner, grids, runner):
    """The output dips below 50% and recovers before it falls; delay and slew are those of the fall."""
    ramp, t_rise, t_fall = times(corner, grids)
    output = [(0, VDD), (t_rise + 2, VDD), (t_rise + 4, 0.30), (t_rise + 6, VDD), (t_rise + 10, VDD),
              (t_rise + 20, 0.0), (t_fall + 30, 0.0), (t_fall + 50, VDD)]
    figures = run(kit, corner, grids, runner, output)
    assert figures["fall_transition"] == pytest.approx(8.0, abs=0.01)
    assert figures["cell_fall"] == pytest.approx(15.0 - ramp / 2, abs=0.01)
