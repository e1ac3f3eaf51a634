import numpy as np
import pytest

from conftest import bench_summary
from glimmerdelay import arcs, flow, libread, nldm, paths, settings, spice
from glimmerdelay import waveform as waveform_module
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


# DELAY-MATCHED PIN CAPACITANCE
MATCHED_DECK = """* glimmerdelay INVx2_R driving a load {label}
.include {models}
.include cells.sp
.temp 25
.options abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
{sides}
vin a 0 pwl({pwl})
xdriver {driver} INVx2_ASAP7_75t_R
{load}
.control
tran {step}p {t_stop}p 0 {step}p
meas tran delay trig v(a) val={v_mid} {input_edge}=1 targ v(n) val={v_mid} {output_edge}=1
{measures}
.endc
.end
"""
SHARES = (0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 1.6)       # capacitors tried, as shares of the written value


def matched_job(kit, corner, label, load, sides, rising_output, files):
    """INVx2_R driving node n from the corner's waveform at 10 ps, into a receiving pin or a capacitor."""
    driver = kit.cell("INVx2", "R")
    nodes = {"vss": "vss", "vdd": "vdd", "a": "a", "y": "n"}
    points = waveform_module.scaled(corner.waveform, 10.0, 0.1, 0.9)
    text = MATCHED_DECK.format(
        label=label, models=kit.models("TT"), vdd=VDD, sides=sides, load=load, v_mid=VDD / 2,
        driver=" ".join(nodes[port.lower()] for port in kit.ports(driver.name, driver.flavour)),
        pwl=nldm.pwl_text(waveform_module.pwl(points, VDD, 20.0, not rising_output)), step=0.02, t_stop=300,
        input_edge="fall" if rising_output else "rise", output_edge="rise" if rising_output else "fall", measures="")
    return Job(label, lambda scale: text, ["delay"], files, retry=False)


@pytest.mark.parametrize("request_name, flavour, pin", [
    pytest.param("NAND2xp5", "L", "B", marks=pytest.mark.xfail(
        strict=True, reason="glimmer:capacitance:threshold_match in signoff/pending: the fall charge is 15.2% above "
                            "the delay-matched capacitor")),
    ("XOR2xp5", "SL", "A"),
])
def test_threshold_capacitance_matches_the_delay_of_a_real_receiver(kit, corner, ci_build, tmp_path, request_name,
                                                                     flavour, pin):
    """The capacitor that gives an INVx2_R driver the delay it has into the real receiving pin, found between
    capacitors of set shares of the charge up to the delay threshold, lies within 15% of that rise or fall charge."""
    receiver = kit.cell(request_name, flavour)
    arc = next(arc for arc in arcs.derive(receiver.function, receiver.inputs) if arc.pin == pin)
    state = arc.states[0]
    written = ci_build["corners"]["tt_0p70v"]["cells"][receiver.name]["threshold_capacitance"][pin]
    first_load = ci_build["corners"]["tt_0p70v"]["cells"][receiver.name]["loads"][0]
    nodes = {"vss": "vss", "vdd": "vdd", pin.lower(): "n", "y": "y"}
    nodes.update({side.lower(): f"side_{side.lower()}" for side, _ in state.values})
    sides = "\n".join(f"vside_{side.lower()} side_{side.lower()} 0 {level * VDD}" for side, level in state.values)
    real = (f"xreceiver {' '.join(nodes[port.lower()] for port in kit.ports(receiver.name, receiver.flavour))} "
            f"{receiver.name}\ncload y 0 {first_load}f")
    files = {"cells.sp": kit.netlist(kit.cell("INVx2", "R")) + "\n" + kit.netlist(receiver)}
    runner = spice.Runner(tmp_path, kit.osdi(), {"matched": 2 * (1 + len(SHARES))}, workers=2)
    jobs = []
    for rising, value in zip((True, False), written):
        jobs.append(matched_job(kit, corner, f"{receiver.name}/{pin}/real", real, sides, rising, files))
        jobs += [matched_job(kit, corner, f"{receiver.name}/{pin}/{share}", f"cload n 0 {share * value}f", "",
                             rising, files) for share in SHARES]
    values = [value["delay"] for value in runner.run("matched", jobs)]
    for edge, value in enumerate(written):
        delays = values[edge * (1 + len(SHARES)):(edge + 1) * (1 + len(SHARES))]
        target, sweep = delays[0], delays[1:]
        assert all(later > earlier for earlier, later in zip(sweep, sweep[1:])), "delay must grow with the load"
        assert sweep[0] < target < sweep[-1], "the real receiver's delay lies outside the capacitors tried"
        matched = float(np.interp(target, sweep, [share * value for share in SHARES]))
        assert value == pytest.approx(matched, rel=0.15), f"{'rise' if edge == 0 else 'fall'} capacitance"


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


# REAL RECEIVERS
# Receiving pins with their side inputs held so that each passes the edge on, four copies of each
AT_0P70V = ("build/ci", "tt_0p70v", [("XOR2xp5", "SL", "A", {"B": 0}), ("NAND2xp5", "L", "B", {"A": 1})])
AT_0P30V = ("build/ci_low", "tt_0p30v", [("INVx2", "R", "A", {})])
COPIES = 4


def receiver_lines(kit, entry, receiving):
    """Instance lines of every receiving pin on node n, each output on its cell's first load, and their written
    rise and fall capacitance summed."""
    lines, rise, fall = [], 0.0, 0.0
    for request_name, flavour, pin, side in receiving:
        cell = kit.cell(request_name, flavour)
        figures = entry["cells"][cell.name]
        for copy in range(COPIES):
            name = f"{cell.name}_{copy}"
            nodes = {"vss": "vss", "vdd": "vdd", pin.lower(): "n", "y": f"y_{name}"}
            nodes.update({other.lower(): "high" if level else "vss" for other, level in side.items()})
            lines.append(f"x{name} {' '.join(nodes[port.lower()] for port in kit.ports(cell.name, flavour))} {cell.name}")
            lines.append(f"cload_{name} y_{name} 0 {figures['loads'][0]}f")
            rise += figures["capacitance"][pin][0]
            fall += figures["capacitance"][pin][1]
    return "\n".join(lines), rise, fall


def into_receivers(kit, tmp_path, build, corner_name, receiving, rising_output):
    """Table delay and transition of INVx2_R at the receivers' written capacitance, off the grid between its second
    and third input index, and the same figures of one ngspice run into the real receivers."""
    summary = bench_summary(f"{build}", "make test")
    entry = summary["corners"][corner_name]
    liberty = flow.ROOT / entry["liberty"]
    text = liberty.read_text()
    share = paths.liberty_share(text, liberty.name)
    lower, upper = share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]
    corners = settings.read(flow.CONFIG / "corners.toml", "corners")
    corner = flow.corner_of(corners, corner_name, "test", flow.CONFIG / "corners.toml",
                            flow.CONFIG / "waveforms.toml")
    edge = "rise" if rising_output else "fall"
    slews, loads, transitions = libread.table(text, liberty.name, "INVx2_ASAP7_75t_R", "A", f"{edge}_transition")
    _, _, delays = libread.table(text, liberty.name, "INVx2_ASAP7_75t_R", "A", f"cell_{edge}")
    slew = (slews[1] * slews[2]) ** 0.5
    receivers, rise, fall = receiver_lines(kit, entry, receiving)
    load = rise if rising_output else fall

    # The driver inverts, so a rising output follows a falling input, which covers 1 - upper to 1 - lower
    points = waveform_module.scaled(corner.waveform, slew * share["derate"],
                                    round(1.0 - upper, 9) if rising_output else lower,
                                    round(1.0 - lower, 9) if rising_output else upper)
    levels = (lower, upper) if rising_output else (upper, lower)
    driver = kit.cell("INVx2", "R")
    nodes = {"vss": "vss", "vdd": "vdd", "a": "a", "y": "n"}
    span = max(max(row) for row in transitions) + max(max(row) for row in delays)
    measures = (f"meas tran lower when v(n)={levels[0] * corner.vdd:.6g} {edge}=1\n"
                f"meas tran upper when v(n)={levels[1] * corner.vdd:.6g} {edge}=1")
    deck = MATCHED_DECK.format(
        label=f"{corner_name}/{edge}", models=kit.models("TT"), vdd=corner.vdd, sides=f"vhigh high 0 {corner.vdd}",
        load=receivers, v_mid=corner.vdd / 2,
        driver=" ".join(nodes[port.lower()] for port in kit.ports(driver.name, driver.flavour)),
        pwl=nldm.pwl_text(waveform_module.pwl(points, corner.vdd, 20.0, not rising_output)),
        step=nldm.fmt(span / 20000), t_stop=nldm.fmt(20.0 + 3 * slew + span),
        input_edge="fall" if rising_output else "rise", output_edge=edge, measures=measures)
    cells = [driver] + [kit.cell(request_name, flavour) for request_name, flavour, _, _ in receiving]
    files = {"cells.sp": "\n".join(kit.netlist(cell) for cell in cells)}
    runner = spice.Runner(tmp_path, kit.osdi(), {"receivers": 1}, workers=1)
    value, = runner.run("receivers", [Job(edge, lambda scale: deck, ["delay", "lower", "upper"], files, retry=False)])
    return {"delay": (nldm.interpolate(delays, slews, loads, slew, load), value["delay"] * 1e12),
            "transition": (nldm.interpolate(transitions, slews, loads, slew, load),
                           abs(value["upper"] - value["lower"]) * 1e12 / share["derate"])}


@pytest.mark.parametrize("case", [AT_0P70V, pytest.param(AT_0P30V, marks=pytest.mark.xfail(
    strict=True, reason="glimmer:receivers:delay in signoff/pending: the table at the written capacitance is 11.5 and "
                        "12.6% slow against four real INVx2_R pins at 0.30 V"))],
                         ids=["8 pins at 0.70 V", "fanout of four at 0.30 V"])
@pytest.mark.parametrize("rising_output", [True, False], ids=["rise", "fall"])
def test_delay_into_real_receivers_is_the_table_s(kit, grids, tmp_path, case, rising_output):
    """INVx2_R driving real receiving pins takes the delay that its table gives at their written capacitance,
    within the arc bound. The written capacitance is the mean of the charge up to the delay threshold from an edge
    of the flavour's fanout-of-four slew, which is the edge such a net carries, and the charge over the swing."""
    table, real = into_receivers(kit, tmp_path, *case, rising_output)["delay"]
    assert abs(table - real) <= nldm.bound(real, grids["arc"]), f"table {table:.3f} ps, real receivers {real:.3f} ps"


@pytest.mark.xfail(strict=True, reason="glimmer:receivers:transition in signoff/pending: the transition table "
                                       "read at the receivers' written capacitance is fast against real receivers")
@pytest.mark.parametrize("rising_output", [True, False], ids=["rise", "fall"])
def test_transition_into_real_receivers_is_the_table_s(kit, grids, tmp_path, rising_output):
    """INVx2_R driving eight real receiving pins at 0.70 V passes on the transition that its table gives at their
    written capacitance, within the arc bound."""
    table, real = into_receivers(kit, tmp_path, *AT_0P70V, rising_output)["transition"]
    assert abs(table - real) <= nldm.bound(real, grids["arc"]), f"table {table:.3f} ps, real receivers {real:.3f} ps"
