import pytest

from glimmerdelay import arcs, nldm
from glimmerdelay.spice import Job, render

VDD = 0.70


def ports(kit, cell):
    return " ".join(port.lower() for port in kit.ports(cell.name, cell.flavour))


def swing_capacitance_job(kit, cell, arc, state, load):
    sides = "\n".join(f"vside_{pin.lower()} {pin.lower()} 0 {level * VDD}" for pin, level in state.values)
    text = render("capacitance.sp", label=f"{cell.name}/{arc.pin}", models=kit.models("TT"), temp=25, vdd=VDD,
                  sides=sides, pin=arc.pin.lower(), cell=cell.name, ports=ports(kit, cell), load=load,
                  level_step=VDD / 40, frequency="1e6")
    return Job(f"{cell.name}/{arc.pin}/ac", lambda scale: text, ["swing_capacitance"], {"cell.sp": kit.netlist(cell)},
               retry=False)


# PIN CAPACITANCE
@pytest.mark.parametrize("request_name, flavour", [("INVx2", "R"), ("NAND2xp5", "L")])
def test_charge_over_swing_matches_small_signal_capacitance(kit, grids, corner, runner, request_name, flavour):
    """A slow input edge gives the quasi-static charge, which the AC admittance integrated over the swing also gives."""
    cell = kit.cell(request_name, flavour)
    arc = arcs.derive(cell.function, cell.inputs)[0]
    state = arc.states[0]
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    load = characteriser.loads(cell)[0]
    transient, small_signal = runner.run("second", [
        characteriser.arc_job(cell, arc, state, 2000.0, load),
        swing_capacitance_job(kit, cell, arc, state, load),
    ])
    rise = nldm.input_capacitance_ff(transient["charge_in_a"], VDD)
    fall = nldm.input_capacitance_ff(transient["charge_in_b"], VDD)
    reference = small_signal["swing_capacitance"] * 1e15
    assert rise == pytest.approx(reference, rel=0.15)
    assert fall == pytest.approx(reference, rel=0.15)


# LEAKAGE
def test_leakage_matches_sum_of_device_currents(kit, grids, corner, runner):
    """Supply current of each state against the terminal currents of the devices tied to VDD.

    BSIM-CMG's ids follows the device's own orientation, so the terminal currents ideff and iseff are summed.
    """
    cell = kit.cell("XOR2xp5", "SL")
    netlist = kit.netlist(cell)
    terminals = []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("NM"):
            device = fields[0].lower()
            if fields[1].upper() == "VDD":
                terminals.append(f"@n.xcell.{device}[ideff]")
            if fields[3].upper() == "VDD":
                terminals.append(f"@n.xcell.{device}[iseff]")
    assert len(terminals) == 3, "XOR2xp5_SL ties three device terminals to VDD"
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    states = arcs.input_states(cell.inputs)
    values = runner.run("second", [characteriser.leakage_job(cell, state, terminals) for state in states])
    for state, value in zip(states, values):
        into_devices = sum(value[name] for name in terminals)
        supply = -value["i(vdd)"]
        assert into_devices == pytest.approx(supply, rel=0.05), state


# ENERGY
def test_energy_of_a_heavy_load_is_its_cv_squared(kit, grids, corner, runner):
    """At the largest load the rising output takes C V squared from VDD and the falling one almost nothing."""
    cell = kit.cell("INVx2", "R")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    load = characteriser.loads(cell)[-1]
    value, = runner.run("second", [characteriser.arc_job(cell, arc, arc.states[0], 20.0, load)])
    hand = load * VDD ** 2
    rising_output = "b"
    assert nldm.supply_energy_fj(value, rising_output, VDD) == pytest.approx(hand, rel=0.05)
    figures = characteriser.measured(value, cell, arc.states[0], load)
    assert 0 < figures["rise_energy"] < 0.05 * hand
    assert abs(figures["fall_energy"]) < 0.05 * hand


def test_internal_energy_does_not_depend_on_the_window(kit, grids, corner, runner):
    """Leakage is taken from the operating points, so settling current at a window's end is never counted as leakage."""
    cell = kit.cell("INVx2", "R")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    load = characteriser.loads(cell)[-1]
    job = characteriser.arc_job(cell, arc, arc.states[0], 20.0, load)
    longer = characteriser.arc_job(cell, arc, arc.states[0], 20.0, load)
    make = longer.make
    longer.make = lambda scale: make(3.0 * scale)
    values = runner.run("second", [job, longer])
    energies = [characteriser.measured(value, cell, arc.states[0], load) for value in values]
    assert energies[0]["rise_energy"] == pytest.approx(energies[1]["rise_energy"], rel=0.02)
    assert energies[0]["fall_energy"] == pytest.approx(energies[1]["fall_energy"], rel=0.05, abs=0.005)


def test_supply_and_input_charge_follow_their_edges(kit, grids, corner, runner):
    """The source charges the pin on the rising input, and VDD charges the load on the rising output.

    The falling output takes from VDD only crowbar and coupled charge, well under half of what the
    rising output takes, so a swapped edge or sign fails here.
    """
    cell = kit.cell("INVx2", "R")
    arc = arcs.derive(cell.function, cell.inputs)[0]
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    load = 0.72
    value, = runner.run("second", [characteriser.arc_job(cell, arc, arc.states[0], 20.0, load)])
    assert value["charge_in_a"] < 0 < value["charge_in_b"]
    supplied = -value["charge_vdd_b"]
    assert supplied > load * 1e-15 * VDD
    assert abs(value["charge_vdd_a"]) < 0.5 * supplied
