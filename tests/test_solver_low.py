import re

import pytest

from conftest import ROOT
from glimmerdelay import arcs, netlist, nldm, settings, solver, spice

LIMITS = solver.Limits.from_settings(settings.read(ROOT / "config" / "solver.toml", "solver")["limits"])
FIGURES = ("delay_a", "delay_b", "slew_a", "slew_b")
FINE_STEP_PS = 0.5          # within 0.01% of a 0.25 ps run on every figure of this point


@pytest.fixture(scope="module")
def xor_job(kit, grids):
    """XOR2xp5_SL, A with B = 0, 600 ps into 2.88 fF at 0.30 V, with the windows of tt_0p50v."""
    corner = nldm.Corner("tt_0p30v", "TT", 0.30, 25.0, {"*": (150.0, 100.0)})
    characteriser = nldm.Characteriser(kit, corner, None, grids, plain=True)
    cell = kit.cell("XOR2xp5", "SL")
    arc = next(arc for arc in arcs.derive(cell.function, cell.inputs) if arc.pin == "A")
    state = next(state for state in arc.states if state.values == (("B", 0),))
    return characteriser.arc_job(cell, arc, state, 600.0, 2.88)


def fine_deck(text):
    # ngspice takes exactly the TMAX of the tran line on this deck, so the deck's own step sets its accuracy
    found, count = re.subn(r"^tran \S+ (\S+) 0 \S+$", rf"tran {FINE_STEP_PS}p \1 0 {FINE_STEP_PS}p", text, flags=re.M)
    assert count == 2, "the arc deck no longer holds two tran lines of step, stop, start and largest step"
    return found


@pytest.fixture(scope="module")
def fine_reference(kit, xor_job, tmp_path_factory):
    runner = spice.Runner(tmp_path_factory.mktemp("low"), kit.osdi(), {"tables": 1}, workers=1)
    job = spice.Job(xor_job.name, lambda scale: fine_deck(xor_job.make(scale)), xor_job.expected, xor_job.files,
                    retry=False, check=xor_job.check)
    return runner.run("tables", [job])[0]


def bound(grids, value):
    return max(grids["arc"]["percent"] / 100 * value, grids["arc"]["ps"] * 1e-12)


def misses(grids, found, expected):
    return [f"{name}: {found[name] * 1e12:.3f} ps against {expected[name] * 1e12:.3f} ps "
            f"({100 * (found[name] / expected[name] - 1):+.2f}%)"
            for name in FIGURES if abs(found[name] - expected[name]) > bound(grids, expected[name])]


def test_solver_against_ngspice_at_0p30v_on_a_slow_input_into_the_xor(grids, tables, xor_job, fine_reference):
    # A 0.5 ps reference, because a deck whose step grew with its window put the fall slew 9% high at 4x
    found = spice.parse(solver.solve([netlist.read(xor_job.make(1.0), "deck.sp", xor_job.files)], tables, LIMITS,
                                     [xor_job.name])[0], xor_job.expected, xor_job.name)
    xor_job.check(found)
    assert not misses(grids, found, fine_reference)

    # A miss of a tenth, such as the 12.6% of a coarse reference, would fail the bound
    assert all(bound(grids, fine_reference[name]) < fine_reference[name] / 10 for name in FIGURES)


@pytest.mark.parametrize("scale", [1.0, spice.RETRY_WINDOW])
def test_the_arc_deck_step_resolves_a_fast_output_after_a_slow_input(kit, grids, xor_job, fine_reference, tmp_path,
                                                                      scale):
    runner = spice.Runner(tmp_path, kit.osdi(), {"tables": 1}, workers=1)
    job = spice.Job(xor_job.name, lambda _: xor_job.make(scale), xor_job.expected, xor_job.files, retry=False,
                    check=xor_job.check)
    found = runner.run("tables", [job])[0]
    assert not misses(grids, found, fine_reference)
