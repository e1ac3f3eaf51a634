import re
import shutil

import pytest

from conftest import ROOT
from glimmerdelay import kit as kit_module
from glimmerdelay import netlist, nldm, settings, solver, spice
from glimmerdelay.netlist import NetlistError

CELL = """.subckt inv a vdd vss y
NM0 y a vss vss nmos_rvt l=20n nfin=2
NM1 y a vdd vdd pmos_rvt l=20n nfin=2
.ends
"""
MODELS = """* two cards
.model nmos_rvt bsimcmg_va type=1
+ l=2e-8
.model pmos_rvt bsimcmg_va type=0
"""


def deck_text(*lines):
    body = "\n".join(lines)
    return f"* inverter\n.include models.pm\n.include cell.sp\n.temp 25\n{body}\n.end\n"


def read(*lines, files=None):
    return netlist.read(deck_text(*lines), files={"cell.sp": CELL, "models.pm": MODELS, **(files or {})})


# NUMBERS
@pytest.mark.parametrize("text, expected", [("20n", 20e-9), ("0.7", 0.7), ("1.5meg", 1.5e6), ("2m", 2e-3),
                                            ("10pF", 10e-12), ("1e-12", 1e-12), ("-3u", -3e-6), (".5", 0.5)])
def test_spice_numbers_take_their_scale(text, expected):
    assert netlist.value(text, "here") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "x1", "1..2", "{vdd}", "1e"])
def test_a_garbled_number_names_where_it_stands(text):
    with pytest.raises(NetlistError, match="^deck.sp:7: "):
        netlist.value(text, "deck.sp:7")


# ELEMENTS AND FLATTENING
def test_subcircuit_is_flattened_with_ports_by_position():
    deck = read("vdd vdd 0 0.5", "vss vss 0 0", "vin a 0 pwl(0 0 10p 0 20p 0.5)", "xcell a vdd vss y inv",
                "cload y 0 1.5f")
    assert [device.name for device in deck.devices] == ["xcell.nm0", "xcell.nm1"]
    first = deck.devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("y", "a", "vss", "vss")
    assert first.model == "nmos_rvt" and first.length == pytest.approx(20e-9) and first.fins == 2
    assert deck.passives[0].value == pytest.approx(1.5e-15)
    assert deck.source("vin").pwl == [(0.0, 0.0), (pytest.approx(10e-12), 0.0), (pytest.approx(20e-12), 0.5)]
    assert deck.temp == 25.0 and set(deck.models) == {"nmos_rvt", "pmos_rvt"}


def test_internal_nodes_take_the_instance_path():
    cell = ".subckt two a y vdd vss\nx1 a vdd vss m inv\nx2 m vdd vss y inv\n.ends\n" + CELL
    text = "* chain\n.include models.pm\n.include cell.sp\nvdd vdd 0 0.5\nvss vss 0 0\nvin a 0 0\nxc a y vdd vss two\n.end\n"
    deck = netlist.read(text, files={"cell.sp": cell, "models.pm": MODELS})
    assert {device.drain for device in deck.devices} == {"xc.m", "y"}


def test_control_lines_are_kept_in_order_with_their_line():
    deck = read("vdd vdd 0 0.5", ".control", "tran 1p 100p 0 1p", "meas tran d when v(y)=0.25 fall=last", ".endc")
    assert [command.words[0] for command in deck.commands] == ["tran", "meas"]
    assert deck.commands[1].where == "deck.sp:8"


# ERRORS
@pytest.mark.parametrize("line, message", [
    ("r1 a", "deck.sp:5: r1 needs two nodes and a value"),
    ("l1 a 0 1n", "deck.sp:5: the solver does not take the element l1"),
    ("e1 a 0 b 0 2", "deck.sp:5: the solver does not take the element e1"),
    ("vin a 0 dc 0 ac 1", "deck.sp:5: vin must hold a DC value or pwl"),
    ("vin a 0 pwl(0 0 10p)", "deck.sp:5: a PWL list needs pairs"),
    ("vin a 0 pwl(1p 0 10p 1)", "deck.sp:5: PWL times must start at 0"),
    ("c1 y 0 -1f", "deck.sp:5: c1 has the value -1f"),
    (".option reltol=1e-4", "deck.sp:5: the solver does not take the card .option"),
    ("x1 a vdd vss inv", "deck.sp:5: x1 connects 3 nodes to the 4 ports of inv"),
    ("x1 a vdd vss y nand", "deck.sp:5: subcircuit nand is not defined"),
    ("n1 y a 0 0 nmos_rvt l=20n nfin=1 w=27n", "deck.sp:5: n1 has the parameter 'w=27n'"),
    ("n1 y a 0 0 nmos_rvt l=20n nfin=1.5", "deck.sp:5: device line 'n1 y a 0 0 nmos_rvt l=20n nfin=1.5': nfin must be a "
                                               "whole number"),
    ("n1 y a 0 0 nmos_rvt l=20n", "deck.sp:5: device line 'n1 y a 0 0 nmos_rvt l=20n' has no nfin"),
    ("n1 y a 0 0 nmos_hvt l=20n nfin=1", "deck.sp:5: model nmos_hvt is not defined"),
])
def test_a_line_the_solver_cannot_take_is_an_error_naming_the_line(line, message):
    with pytest.raises(NetlistError) as error:
        read(line)
    assert str(error.value).startswith(message)


def test_a_line_of_an_included_file_is_named_by_that_file():
    with pytest.raises(NetlistError, match=r"^cell.sp:2: the solver does not take the element DM0"):
        read("xcell a vdd vss y inv", files={"cell.sp": CELL.replace("NM0", "DM0")})


def test_a_missing_include_names_the_file(tmp_path):
    text = f"* deck\n.include {tmp_path / 'absent.pm'}\n.end\n"
    with pytest.raises(NetlistError, match=r"^deck.sp:2: cannot read the included file .*absent.pm"):
        netlist.read(text)


def test_an_unended_control_block_or_subcircuit_is_an_error():
    with pytest.raises(NetlistError, match=".control without .endc"):
        read(".control", "tran 1p 10p")
    with pytest.raises(NetlistError, match="subcircuit inv has no .ends"):
        read("vdd vdd 0 0.5", files={"cell.sp": CELL.replace(".ends\n", "")})


def test_the_kit_netlist_of_every_requested_cell_is_read(kit):
    models = kit.models("TT")
    for flavour in ("R", "L", "SL"):
        for request in ("INVx2", "NAND2xp5", "NOR3xp33", "AOI21xp5", "XOR2xp5", "MAJIxp5"):
            cell = kit.cell(request, flavour)
            ports = " ".join(port.lower() for port in kit.ports(cell.name, flavour, plain=True))
            text = f"* {cell.name}\n.include {models}\n.include cell.sp\nxcell {ports} {cell.name}\n.end\n"
            deck = netlist.read(text, files={"cell.sp": kit.netlist(cell, plain=True)})
            assert deck.devices and all(device.model in deck.models for device in deck.devices)
            assert {device.bulk for device in deck.devices} <= {"vdd", "vss"}


def test_atto_and_gnd_are_read_as_spice_reads_them():
    assert netlist.value("2a", "here") == pytest.approx(2e-18)
    deck = read("vdd vdd 0 0.5", "r1 vdd b 1k", "r2 b gnd 1k")
    assert deck.passives[1].nodes == ("b", "0")


# KIT LINES
STANDIN = ROOT / "tests" / "cases" / "kit_standin"
PULL_DOWN = "MM0 Y A VSS VSS nmos_rvt w=162.00n l=20n nfin=6\n"
PULL_UP = "MM1 Y A VDD VDD pmos_rvt w=162.00n l=20n\n+ nfin=6\n"


def standin_cell(folder, monkeypatch, old=None, new=None):
    """INVx2 of the stand-in kit copied to folder, with one text of its plain netlist replaced where old is given."""
    shutil.copytree(STANDIN, folder, dirs_exist_ok=True)
    if old is not None:
        path = folder / "standin_R.cdl"
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    monkeypatch.setenv("STANDIN_KIT", str(folder))
    kit = kit_module.load("nokit", folder)
    return kit, kit.cell("INVx2", "R")


def kit_line(path, start):
    """Line number of the one line of a kit file that starts with start."""
    numbers = [number for number, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(start)]
    assert len(numbers) == 1
    return numbers[0]


def read_kit_cell(kit, cell, plain):
    ports = " ".join(port.lower() for port in kit.ports(cell.name, cell.flavour, plain))
    text = f"* {cell.name}\n.include models.pm\n.include cell.sp\nxcell {ports} {cell.name}\n.end\n"
    return netlist.read(text, files={"cell.sp": kit.netlist(cell, plain), "models.pm": MODELS})


def test_the_elements_of_a_kit_netlist_are_named_by_their_kit_lines(tmp_path, monkeypatch):
    kit, cell = standin_cell(tmp_path, monkeypatch)
    extracted = tmp_path / "standin_R.sp"
    deck = read_kit_cell(kit, cell, plain=False)
    places = {item.name: item.where for item in deck.devices + deck.passives}
    assert places == {
        "xcell.nm0": f"{extracted}:{kit_line(extracted, 'M0 Y N_M0_g')}",
        "xcell.nm1": f"{extracted}:{kit_line(extracted, 'M1 Y N_M1_g')}",
        "xcell.cc_1": f"{extracted}:{kit_line(extracted, 'cc_1 ')}",
        "xcell.x_pm_invx2_asap7_75t_r%a.r1": f"{extracted}:{kit_line(extracted, 'r1 ')}",
        "xcell.x_pm_invx2_asap7_75t_r%a.c1": f"{extracted}:{kit_line(extracted, 'c1 ')}",
        "xcell.x_pm_invx2_asap7_75t_r%a.r2": f"{extracted}:{kit_line(extracted, 'r2 ')}",
    }


@pytest.mark.parametrize("old, new, start, message", [
    (PULL_UP, PULL_UP.replace("VDD VDD", "VDD"), "MM1 Y A VDD pmos_rvt",
     "device line 'NMM1 Y A VDD pmos_rvt l=20n  nfin=6' must give a name, four nodes and a model"),
    (PULL_DOWN, PULL_DOWN + "LL0 Y VSS 1n\n", "LL0 ", "the solver does not take the element LL0"),
], ids=["garbled", "inductor"])
def test_an_error_in_a_kit_netlist_names_the_kit_file_and_line(tmp_path, monkeypatch, old, new, start, message):
    kit, cell = standin_cell(tmp_path, monkeypatch, old, new)
    plain = tmp_path / "standin_R.cdl"
    with pytest.raises(NetlistError) as error:
        read_kit_cell(kit, cell, plain=True)
    assert str(error.value).startswith(f"{plain}:{kit_line(plain, start)}: {message}"), str(error.value)


def test_the_solver_runner_names_the_kit_line_of_an_element_it_does_not_take(tmp_path, monkeypatch, corner, grids):
    kit, cell = standin_cell(tmp_path / "kit", monkeypatch, PULL_DOWN, PULL_DOWN + "LL0 Y VSS 1n\n")
    plain = tmp_path / "kit" / "standin_R.cdl"
    limits = solver.Limits.from_settings(settings.read(ROOT / "config" / "solver.toml", "solver")["limits"])
    runner = solver.SolverRunner(tmp_path / "build", {}, {}, limits, 4, {"leakage": 1}, workers=1)
    job = nldm.Characteriser(kit, corner, runner, grids, plain=True).leakage_job(cell, {"A": 0})
    with pytest.raises(spice.SpiceError) as error:
        runner.run("leakage", [job])
    found = re.fullmatch(r"(.*?): the solver does not take the element LL0 .*\(run folder (.*)\)", str(error.value))
    assert found, str(error.value)
    assert found.group(1) == f"{plain}:{kit_line(plain, 'LL0 ')}"
    assert re.fullmatch(rf"{re.escape(str(tmp_path / 'build' / 'runs' / 'leakage'))}/\w+\..*\.part", found.group(2))
