import math
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from glimmerdelay import measure, netlist, settings, solver, spice
from glimmerdelay.solver import SolverError

LIMITS = solver.Limits.from_settings(settings.read(ROOT / "config" / "solver.toml", "solver")["limits"])
RESISTANCE = 1e3
CAPACITANCE = 2e-15
TAU = RESISTANCE * CAPACITANCE


def rc_deck(capacitance=CAPACITANCE, node="y", ramp_ps=0.01, stop_ps=20.0, largest="", swing=1.0):
    return f"""* rc step
vin a 0 pwl(0 0 1p 0 {1 + ramp_ps}p {swing})
r1 a y {RESISTANCE}
c1 {node} 0 {capacitance}
.control
tran 0.01p {stop_ps}p{f" 0 {largest}" if largest else ""}
meas tran half when v(y)={swing / 2} rise=1
meas tran charge integ i(vin) from=0 to={stop_ps}p
meas tran final find v(y) at={stop_ps}p
.endc
.end
"""


def values(text):
    """Printed values by name; a failed measure is None."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Error: measure"):
            found[line.split()[2]] = None
        elif line:
            name, number = line.split("=")
            found[name.strip()] = float(number)
    return found


def solve(*texts, limits=LIMITS, tables=None):
    decks = [netlist.read(text) for text in texts]
    return [values(output) for output in solver.solve(decks, tables or {}, limits, [f"run{k}" for k in
                                                                                   range(len(decks))])]


def rc_error(found):
    """Relative error of the 50% time of an RC step, from the middle of its 10 fs edge, against tau ln 2."""
    return (found["half"] - 1.005e-12) / (TAU * math.log(2)) - 1


# LINEAR CIRCUITS
def test_rc_step_against_its_closed_form():
    found = solve(rc_deck())[0]
    assert abs(rc_error(found)) < 0.01
    assert found["final"] == pytest.approx(1 - math.exp(-(20e-12 - 1.005e-12) / TAU), abs=1e-3)


@pytest.mark.parametrize("text", [rc_deck(capacitance=2 * CAPACITANCE), rc_deck(node="a")])
def test_rc_step_check_catches_a_doubled_capacitor_and_a_swapped_node(text):
    found = solve(text)[0]
    assert abs(rc_error(found)) > 0.2


def test_charge_drawn_from_the_source_is_c_v():
    # The source current is counted into its positive terminal, so the charge it gives is negative
    found = solve(rc_deck(stop_ps=40.0, swing=0.5))[0]
    assert -found["charge"] == pytest.approx(CAPACITANCE * 0.5, rel=2e-3)


def test_a_batch_gives_each_run_what_it_gives_alone():
    texts = [rc_deck(), rc_deck(capacitance=3 * CAPACITANCE, stop_ps=40.0)]
    together = solve(*texts)
    alone = [solve(text)[0] for text in texts]
    for batch, single in zip(together, alone):
        for name in batch:
            assert batch[name] == pytest.approx(single[name], rel=1e-9, abs=1e-21)


def test_a_retry_keeps_the_step_of_its_first_window():
    deck = netlist.read(rc_deck(stop_ps=80.0))
    circuit = solver.Circuit([deck], {})
    traces, steps = solver.transient(circuit, LIMITS, np.array([80e-12]), str, scale=4.0)
    assert np.diff(traces[0].times).max() <= 20e-12 / LIMITS.steps_per_window * (1 + 1e-9)
    assert steps[0] >= 4 * LIMITS.steps_per_window


def test_decks_of_another_topology_are_not_batched():
    with pytest.raises(SolverError, match="differ in topology"):
        solve(rc_deck(), rc_deck(node="a"))


# COUNTS
def limited(halvings):
    """Limits under which Newton converges only where the input moves at most limit_volts in a step."""
    return solver.Limits(steps_per_window=1, steps_per_edge=2, newton=2, halvings=halvings, lte_volts=1.0,
                         rejections=12, vntol=1e-6, reltol=1e-5, limit_volts=0.01, source_steps=1)


def step_deck():
    # The step grows while the input is flat, and on the ramp it is held to half its 10-90% time of 160 ps.
    # An 80 ps step moves the input 0.48 V, which six halvings bring to 7.5 mV, below limit_volts, and five
    # leave at 15 mV.
    return """* ramp into rc
vin a 0 pwl(0 0 100p 0 300p 1.2)
r1 a y 1k
c1 y 0 1f
.control
tran 1p 300p
.endc
.end
"""


def test_a_step_that_needs_every_halving_passes():
    solve(step_deck(), limits=limited(6))


def test_a_step_one_halving_past_the_limit_fails_with_its_time():
    with pytest.raises(SolverError, match=r"^run0: Newton does not converge at 100 ps after 5 halvings"):
        solve(step_deck(), limits=limited(5))


# COMMANDS
@pytest.mark.parametrize("line, message", [
    ("ac lin 1 1 1", "the solver does not take the command ac"),
    ("tran 1p 20p 5p", "the solver takes tran from 0 only"),
    ("print v(y)", "the solver prints vectors of an op analysis only"),
    ("alter r1 = 2k", "the solver takes alter only as alter @source"),
])
def test_a_command_the_solver_cannot_take_names_its_line(line, message):
    text = rc_deck().replace(".control\n", f".control\ntran 0.01p 20p\n{line}\n")
    with pytest.raises(SolverError, match=f"^deck.sp:\\d+: {message}"):
        solve(text)


# TABLE DEVICES
def cell_deck(kit, request, flavour, level="0.5"):
    cell = kit.cell(request, flavour)
    ports = " ".join(port.lower() for port in kit.ports(cell.name, flavour, plain=True))
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {level}" for pin in cell.inputs)
    text = (f"* {cell.name}\n.include {kit.models('TT')}\n.include cell.sp\n.temp 25\nvdd vdd 0 0.5\nvss vss 0 0\n"
            f"{sources}\nxcell {ports} {cell.name}\ncload y 0 1f\n.control\nop\n.endc\n.end\n")
    return netlist.read(text, files={"cell.sp": kit.netlist(cell, plain=True)})


def test_jacobian_is_the_slope_of_the_residual(kit, tables):
    deck = cell_deck(kit, "XOR2xp5", "SL")
    circuit = solver.Circuit([deck], tables)
    rng = np.random.default_rng(5)
    x = np.concatenate([rng.uniform(0.05, 0.45, len(circuit.nodes)), rng.uniform(-1e-6, 1e-6, len(circuit.sources))])
    x = x[None, :]
    previous = (x + rng.uniform(-0.02, 0.02, x.shape), rng.uniform(-1e-16, 1e-16, (1, len(circuit.nodes) + 1)))
    levels = np.array([[0.5, 0.0, 0.5, 0.0]])
    step = np.array([1e-12])
    for held, stepping in ((None, None), (previous, step)):
        _, jacobian, _, _ = circuit.system(x, np.array([0]), levels, held, stepping)
        for k in range(circuit.size):
            delta = 1e-6 if k < len(circuit.nodes) else 1e-9
            shifted = [x.copy(), x.copy()]
            shifted[0][0, k] += delta
            shifted[1][0, k] -= delta
            upper, lower = (circuit.system(point, np.array([0]), levels, held, stepping)[0] for point in shifted)
            numeric = (upper - lower)[0] / (2 * delta)
            scale = np.abs(jacobian[0]).max(axis=1) + 1e-15
            names = circuit.nodes + circuit.sources
            assert np.all(np.abs(numeric - jacobian[0][:, k]) <= 1e-4 * scale), f"column {names[k]}"


def ngspice_values(kit, text, folder):
    """Printed values of one ngspice run of a deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                pass
    return found


@pytest.fixture(scope="module")
def small_table(kit, tmp_path_factory):
    """An nmos_rvt table of 50 mV steps from one ngspice sweep, whose nodes hold Vgs 0 V and Vds 0.70 V."""
    from glimmerdelay import devices
    kind = devices.DeviceType("n_R", "nmos_rvt", 1, "R")
    gate, drain = devices.axis(-0.5, 0.2, 0.05), devices.axis(0.0, 0.8, 0.05)
    lengths = np.array([17e-9, 19e-9, 20e-9, 21e-9, 23e-9])
    runner = spice.Runner(tmp_path_factory.mktemp("table"), kit.osdi(), {"tables": 1}, workers=1)
    job = devices.sweep_job(kind, kit.models("TT"), 25.0, [(length, 1, "s") for length in lengths], gate, drain,
                            "n_R/small")
    values = runner.run("tables", [job])[0]
    return {"nmos_rvt": devices.table_from_sweeps(kind, 25.0, gate, drain, lengths,
                                                  devices.sweeps(kind, values, len(lengths), gate, drain))}


def test_terminal_currents_of_a_device_against_ngspice(kit, small_table, tmp_path):
    # GIDL leaves by the bulk: a solver that put the bulk current into the source would give i(vs) the
    # whole 16 pA and i(vb) nothing.
    text = (f"* one nfet off\n.include {kit.models('TT')}\n.temp 25\nvd d 0 0.7\nvg g 0 0\nvs s 0 0\nvb b 0 0\n"
            f"n1 d g s b nmos_rvt l=20n nfin=1\n.control\nop\nprint i(vd) i(vg) i(vs) i(vb)\n.endc\n.end\n")
    expected = ngspice_values(kit, text, tmp_path / "ngspice")
    found = solve(text, tables=small_table)[0]
    for name in ("i(vd)", "i(vs)", "i(vb)", "i(vg)"):
        assert found[name] == pytest.approx(expected[name], rel=0.02), name
    assert abs(expected["i(vb)"]) > 0.2 * abs(expected["i(vd)"])


# SECOND SIMULATION
def arc_figures(kit, grids, runner, corner, slew, load, request="INVx2", flavour="R", pin="A"):
    """Figures of every side state of one arc at one point, by state label, with the pin capacitance of each
    input edge and the supply charge of each output edge in fC."""
    from glimmerdelay import arcs, nldm
    characteriser = nldm.Characteriser(kit, corner, runner, grids, plain=True)
    cell = kit.cell(request, flavour)
    arc = next(item for item in arcs.derive(cell.function, cell.inputs) if item.pin == pin)
    values = runner.run("tables", [characteriser.arc_job(cell, arc, state, slew, load) for state in arc.states])
    found = {}
    for state, value in zip(arc.states, values):
        figures = characteriser.measured(value, cell, state, load)
        rise, fall = ("a", "b") if state.positive else ("b", "a")
        figures["rise_capacitance"] = nldm.input_capacitance_ff(value["charge_in_a"], corner.vdd)
        figures["fall_capacitance"] = nldm.input_capacitance_ff(value["charge_in_b"], corner.vdd)
        figures["rise_supply_charge"] = -value[f"charge_vdd_{rise}"] * 1e15
        figures["fall_supply_charge"] = -value[f"charge_vdd_{fall}"] * 1e15
        found[state.label()] = figures
    return found


def runners(kit, tables, folder, budget=None):
    budget = budget or {"tables": 4}
    paths = {model: folder / f"{model}.npz" for model in tables}
    for model, table in tables.items():
        table.save(paths[model])
    return (solver.SolverRunner(folder / "solver", tables, paths, LIMITS, 8, budget, workers=1),
            spice.Runner(folder / "ngspice", kit.osdi(), budget, workers=1))


# Figures of one arc point against ngspice, within the arc tolerance of grids.toml. Pin capacitance, supply
# charge and internal energy come from the charge integrals of the run alone and take the tolerance's percent
# without its floor, which is in ps.
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHARGES = ("rise_capacitance", "fall_capacitance", "rise_supply_charge", "fall_supply_charge", "fall_energy")
POINTS = {"INVx2_R": ("INVx2", "R", "A"), "XOR2xp5_SL": ("XOR2xp5", "SL", "B")}


def arc_bound(tolerance, name, value):
    return max(tolerance["percent"] / 100 * abs(value), tolerance["ps"] if name in TIMES else 0.0)


def arc_misses(found, expected, tolerance, names):
    """Every figure of every side state outside its bound, one line each."""
    misses = []
    for label, figures in expected.items():
        for name in names:
            error = found[label][name] - figures[name]
            if abs(error) > arc_bound(tolerance, name, figures[name]):
                misses.append(f"{label} {name}: solver {found[label][name]:.5g}, ngspice {figures[name]:.5g} "
                              f"({100 * error / abs(figures[name]):+.1f}%)")
    return misses


@pytest.fixture(scope="module")
def arc_points(kit, grids, tables, tmp_path_factory):
    """Solver and ngspice figures of a point of POINTS at 40 ps and 5.76 fF at 0.50 V, run once a module."""
    from glimmerdelay import nldm
    corner = nldm.Corner("tt_0p50v", "TT", 0.50, 25.0, {"*": (150.0, 100.0)})
    own, reference = runners(kit, tables, tmp_path_factory.mktemp("points"))
    found = {}

    def figures(point):
        if point not in found:
            found[point] = [arc_figures(kit, grids, runner, corner, 40.0, 5.76, *POINTS[point])
                            for runner in (own, reference)]
        return found[point]

    return figures


def check_point(found, expected, tolerance):
    misses = arc_misses(found, expected, tolerance, TIMES + CHARGES)
    assert not misses, "\n".join(misses)

    # At this point the bound is narrower than half of every figure and than the rise and fall apart, so a
    # factor of 2 or a swapped edge would fail it
    for figures in expected.values():
        assert all(arc_bound(tolerance, name, figures[name]) < abs(figures[name]) / 2 for name in TIMES + CHARGES)
        for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            assert abs(figures[rise] - figures[fall]) > arc_bound(tolerance, rise, min(figures[rise], figures[fall]))


def test_solver_against_ngspice_on_one_inverter_point_at_0p50v(grids, arc_points):
    check_point(*arc_points("INVx2_R"), grids["arc"])


def test_solver_against_ngspice_on_one_xor_point_at_0p50v(grids, arc_points):
    # With A at 0 the B edge reaches Y through the NOR2 stage at net036, so a charge error of that stage moves
    # the delay
    check_point(*arc_points("XOR2xp5_SL"), grids["arc"])


# The internal energy of a rising output is its supply energy less C V^2 of the load, a thirteenth to a
# fortieth of it at this point, so an error of 1% in the supply charge is 10% to 46% of the energy. Simpson's
# rule over backward Euler's step currents put the supply charge 0.65% to 1.14% high and the energy 9.7% to
# 45.7%, which the step sum of integ removes.
@pytest.mark.parametrize("point", POINTS)
def test_internal_energy_of_a_rising_output_against_ngspice(grids, arc_points, point):
    found, expected = arc_points(point)
    tolerance = grids["arc"]
    assert all(arc_bound(tolerance, "rise_energy", figures["rise_energy"]) < figures["rise_energy"] / 2
               for figures in expected.values())
    misses = arc_misses(found, expected, tolerance, ("rise_energy",))
    assert not misses, "\n".join(misses)


def test_a_deck_that_needs_a_retry_against_ngspice(kit, grids, tables, tmp_path):
    from glimmerdelay import nldm
    # A window of 314 ps ends before the output of 46 fF has settled, so both backends retry with four times
    # the window; the solver keeps the step of the first window and takes four times as many.
    corner = nldm.Corner("tt_0p50v", "TT", 0.50, 25.0, {"*": (30.0, 4.0)})
    own, reference = runners(kit, tables, tmp_path)
    found, = arc_figures(kit, grids, own, corner, 40.0, 46.08).values()
    expected, = arc_figures(kit, grids, reference, corner, 40.0, 46.08).values()
    assert own.simulated["tables"] == 2 and reference.simulated["tables"] == 2
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert found[name] == pytest.approx(expected[name], rel=grids["arc"]["percent"] / 100), name


@pytest.mark.parametrize("reltol, passes", [(4e-6, True), (5e-6, False)])
def test_newton_tolerance_must_lie_a_decade_below_the_truncation_bound(reltol, passes):
    values = dict(settings.read(ROOT / "config" / "solver.toml", "solver")["limits"], lte_mv=0.05, vntol_uv=1.0,
                  reltol=reltol)
    if passes:
        solver.Limits.from_settings(values)
    else:
        with pytest.raises(SolverError, match="above a tenth of lte_mv"):
            solver.Limits.from_settings(values)


def test_steps_land_on_the_windows_of_the_measures():
    # With a 10 ns stop the step may reach 100 ps, which would leave the 10 ps window of avg without the two
    # samples ngspice's avg needs
    text = """* divider
vin a 0 pwl(0 1 5n 1 5.01n 0)
r1 a y 1k
r2 y 0 1k
c1 y 0 1f
.control
tran 1p 10n
meas tran idle avg i(vin) from=10p to=20p
meas tran drawn integ i(vin) from=13p to=17p
.endc
.end
"""
    found = solve(text)[0]
    assert found["idle"] == pytest.approx(-0.5e-3, rel=1e-6)
    assert found["drawn"] == pytest.approx(-0.5e-3 * 4e-12, rel=1e-6)


# RUNNER
def rc_job(name, capacitance=CAPACITANCE, retry=True, check=None):
    def make(scale):
        return rc_deck(capacitance=capacitance, stop_ps=20.0 * scale)
    return spice.Job(name, make, ["half", "charge", "final"], retry=retry, check=check)


def test_runner_caches_a_run_by_its_content(tmp_path):
    runner = solver.SolverRunner(tmp_path, {}, {}, LIMITS, 4, {"tables": 4}, workers=1)
    first = runner.run("tables", [rc_job("a"), rc_job("b", 3 * CAPACITANCE)])
    again = runner.run("tables", [rc_job("a"), rc_job("b", 3 * CAPACITANCE)])
    assert runner.simulated["tables"] == 2
    assert first == again
    assert first[1]["half"] > first[0]["half"]


def test_runner_retries_a_run_whose_measure_missed_with_a_longer_window(tmp_path):
    # Three times the capacitance puts the 50% point past 2.5 ps, so a 2.5 ps window misses it
    def make(scale):
        return rc_deck(capacitance=3 * CAPACITANCE, stop_ps=2.5 * scale)
    job = spice.Job("slow", make, ["half", "final"], retry=True)
    runner = solver.SolverRunner(tmp_path, {}, {}, LIMITS, 4, {"tables": 1}, workers=1)
    found = runner.run("tables", [job])[0]
    assert runner.simulated["tables"] == 2
    assert found["half"] == pytest.approx(1.005e-12 + 3 * TAU * math.log(2), rel=0.01)


def test_runner_names_the_folder_of_a_batch_that_fails(tmp_path):
    job = spice.Job("broken", lambda scale: rc_deck().replace("c1 y 0", "l1 y 0"), ["half"])
    runner = solver.SolverRunner(tmp_path, {}, {}, LIMITS, 4, {"tables": 1}, workers=1)
    with pytest.raises(spice.SpiceError, match=r"runs/tables/.*\.part: deck.sp:\d+: the solver does not take the "
                                                r"element l1"):
        runner.run("tables", [job])


def test_runner_counts_its_runs_against_the_budget(tmp_path):
    runner = solver.SolverRunner(tmp_path, {}, {}, LIMITS, 4, {"tables": 1}, workers=1)
    with pytest.raises(spice.BudgetError, match="2 solver runs, over its budget of 1"):
        runner.run("tables", [rc_job("a"), rc_job("b")])


# LEAKAGE
LEAKAGE_PERCENT = 2.0   # twice the tables' 1% playback bound on each terminal current


@pytest.mark.parametrize("request_name, flavour", [("INVx2", "R"), ("NAND2xp5", "L"), ("XOR2xp5", "SL")])
def test_leakage_of_every_input_state_against_ngspice(kit, grids, tables, tmp_path, request_name, flavour):
    from glimmerdelay import arcs, nldm
    corner = nldm.Corner("tt_0p50v", "TT", 0.50, 25.0, {"*": (150.0, 100.0)})
    own, reference = runners(kit, tables, tmp_path, budget={"leakage": 8})
    characteriser = nldm.Characteriser(kit, corner, None, grids, plain=True)
    cell = kit.cell(request_name, flavour)
    jobs = [characteriser.leakage_job(cell, inputs) for inputs in arcs.input_states(cell.inputs)]
    found = own.run("leakage", jobs)
    expected = reference.run("leakage", jobs)
    errors = [100 * (mine["i(vdd)"] / theirs["i(vdd)"] - 1) for mine, theirs in zip(found, expected)]
    assert max(abs(error) for error in errors) <= LEAKAGE_PERCENT, errors


def test_a_stacked_cell_against_ngspice_within_a_count_of_steps(kit, grids, tables, tmp_path, monkeypatch):
    # The internal node of the nfet stack is where a charge handed on from another point than the voltages
    # stalled the step; the run must finish within the window count and the edge counts of its two edges
    from glimmerdelay import arcs, nldm
    corner = nldm.Corner("tt_0p50v", "TT", 0.50, 25.0, {"*": (150.0, 100.0)})
    own, reference = runners(kit, tables, tmp_path)
    counts = []
    transient = solver.transient

    def counted(*arguments, **keywords):
        traces, steps = transient(*arguments, **keywords)
        counts.append(int(steps[0]))
        return traces, steps

    monkeypatch.setattr(solver, "transient", counted)
    characteriser = nldm.Characteriser(kit, corner, None, grids, plain=True)
    cell = kit.cell("NAND2xp5", "L")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    job = characteriser.arc_job(cell, arc, arc.states[0], 10.0, 0.72)
    found = spice.parse(solver.solve([netlist.read(job.make(1.0), "deck.sp", job.files)], tables, LIMITS,
                                     [job.name])[0], job.expected, job.name)
    expected = reference.run("tables", [job])[0]
    for name in ("delay_a", "delay_b", "slew_a", "slew_b"):
        assert found[name] == pytest.approx(expected[name], rel=grids["arc"]["percent"] / 100), name
    assert len(counts) == 2 and max(counts) < 4 * (LIMITS.steps_per_window + 2 * LIMITS.steps_per_edge)


def test_solving_twice_gives_the_same_result():
    text = rc_deck().replace(".control\n", ".control\ntran 0.01p 20p\nmeas tran first find v(y) at=10p\n"
                                            "alter @vin[pwl] = [ 0 0 1p 0 1.01p 0.5 ]\n")
    decks = [netlist.read(text)]
    first = solver.solve(decks, {}, LIMITS, ["run0"])
    assert solver.solve(decks, {}, LIMITS, ["run0"]) == first


def test_a_batch_of_cell_decks_gives_each_what_it_gives_alone(kit, grids, tables):
    from glimmerdelay import arcs, nldm
    corner = nldm.Corner("tt_0p50v", "TT", 0.50, 25.0, {"*": (150.0, 100.0)})
    characteriser = nldm.Characteriser(kit, corner, None, grids, plain=True)
    cell = kit.cell("NAND2xp5", "L")
    arc = arcs.derive(cell.function, cell.inputs)[1]
    jobs = [characteriser.arc_job(cell, arc, arc.states[0], slew, load) for slew, load in ((10.0, 0.72), (80.0, 2.88))]
    decks = [netlist.read(job.make(1.0), "deck.sp", job.files) for job in jobs]
    together = solver.solve(decks, tables, LIMITS, [job.name for job in jobs])
    alone = [solver.solve([deck], tables, LIMITS, [job.name])[0] for deck, job in zip(decks, jobs)]
    for batch, single, job in zip(together, alone, jobs):
        found, expected = spice.parse(batch, job.expected, job.name), spice.parse(single, job.expected, job.name)
        for name in found:
            assert found[name] == pytest.approx(expected[name], rel=1e-9, abs=1e-24), name


@pytest.mark.parametrize("lines, reason", [
    ("vdd vdd 0 1.3\n", "with a device bias outside its table"),
    ("vdd vdd 0 0.5\nc1 y float 1f\n", "with a singular matrix"),
])
def test_an_operating_point_that_fails_says_why(small_table, lines, reason):
    text = (f"* nfet under a resistor\n.temp 25\n{lines}vss vss 0 0\nva a 0 0\nr1 vdd y 1meg\n"
            f"n1 y a vss vss nmos_rvt l=20n nfin=1\n.model nmos_rvt bsimcmg_va type=1\n.control\nop\n"
            f"print i(vdd)\n.endc\n.end\n")
    with pytest.raises(SolverError, match=f"operating point does not converge .*{reason}"):
        solve(text, tables=small_table)


# A deck without .temp is at 27 C, as in ngspice, and the check allows 0.01 C
@pytest.mark.parametrize("line, deck_temp", [("", "27"), (".temp 27\n", "27"), (".temp 25.02\n", "25.02"),
                                             (".temp 24.98\n", "24.98"), (".temp 25.005\n", None)],
                         ids=["none", "27", "25.02", "24.98", "25.005"])
def test_a_deck_at_another_temperature_than_its_tables_fails(small_table, line, deck_temp):
    text = (f"* nfet under a resistor\n{line}vdd vdd 0 0.5\nvss vss 0 0\nva a 0 0\nr1 vdd y 1meg\n"
            f"n1 y a vss vss nmos_rvt l=20n nfin=1\n.model nmos_rvt bsimcmg_va type=1\n.control\nop\n"
            f"print i(vdd)\n.endc\n.end\n")
    if deck_temp is None:
        assert solve(text, tables=small_table)[0]["i(vdd)"] < 0
        return
    message = f"the deck is at {deck_temp} C and the device tables at 25 C"
    with pytest.raises(SolverError, match=f"^{re.escape(message)}$"):
        solve(text, tables=small_table)


def test_a_model_without_a_table_names_its_first_device(small_table):
    text = ("* inverter with one table\n.temp 25\nvdd vdd 0 0.5\nvss vss 0 0\nva a 0 0\n"
            "n1 y a vss vss nmos_rvt l=20n nfin=1\nn2 y a vdd vdd pmos_rvt l=20n nfin=1\n"
            ".model nmos_rvt bsimcmg_va type=1\n.model pmos_rvt bsimcmg_va type=0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SolverError, match=r"^deck.sp:7: no device table of model pmos_rvt$"):
        solve(text, tables=small_table)


# STEP INTEGRAL
@pytest.mark.parametrize("start, stop, expected", [
    (0.0, None, 1.0 + 2.0 + 3.0),
    (0.5, 2.5, 1.0 * 0.5 + 2.0 + 3.0 * 0.5),
    (1.0, 2.0, 2.0),
    (2.5, 3.0, 3.0 * 0.5),
])
def test_step_integral_takes_each_sample_over_the_step_it_closes(start, stop, expected):
    # The first sample closes no step, so its 9 is never counted
    time, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([9.0, 1.0, 2.0, 3.0])
    assert measure.step_integral(time, values, start, stop) == pytest.approx(expected, rel=1e-12)


def test_a_table_at_another_temperature_is_the_one_named(small_table):
    import dataclasses
    tables = {"nmos_rvt": small_table["nmos_rvt"],
              "pmos_rvt": dataclasses.replace(small_table["nmos_rvt"], model="pmos_rvt", polarity=-1, temp=27.0)}
    text = ("* inverter\n.temp 25\nvdd vdd 0 0.5\nvss vss 0 0\nva a 0 0\n"
            "n1 y a vss vss nmos_rvt l=20n nfin=1\nn2 y a vdd vdd pmos_rvt l=20n nfin=1\n"
            ".model nmos_rvt bsimcmg_va type=1\n.model pmos_rvt bsimcmg_va type=0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SolverError, match=r"^the deck is at 25 C and the device tables at 27 C$"):
        solve(text, tables=tables)
