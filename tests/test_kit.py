import re
import shutil

import pytest

from conftest import ROOT
from glimmerdelay import kit as kit_module
from glimmerdelay.kit import KitError
from glimmerdelay.settings import ConfigError

CELLS = ["INVx2", "NAND2xp5", "NOR3xp33", "AOI21xp5", "XOR2xp5", "MAJIxp5"]
STANDIN = ROOT / "tests" / "cases" / "kit_standin"
ENTRIES = {                     # a cell's entry in each file of the stand-in kit, CELL standing for its name
    "standin_R.sp": r"^\.subckt CELL .*?^\.ends\n",
    "standin_R.cdl": r"^\.SUBCKT CELL .*?^\.ENDS\n",
    "standin_RVT_TT.lib": r"^  cell \(CELL\) \{\n.*?^  \}\n",
    "standin_R.lef": r"^MACRO CELL\n.*?^END CELL\n",
}


def standin_kit(folder, monkeypatch, removed=()):
    """The stand-in kit of three inverters read from a copy in folder, without each (file, base name) of removed."""
    shutil.copytree(STANDIN, folder, dirs_exist_ok=True)
    for file, base in removed:
        path = folder / file
        pattern = ENTRIES[file].replace("CELL", re.escape(f"{base}_ASAP7_75t_R"))
        text, count = re.subn(pattern, "", path.read_text(), flags=re.M | re.S)
        assert count == 1, f"{base} is not in {file} once"
        path.write_text(text)
    monkeypatch.setenv("STANDIN_KIT", str(folder))
    return kit_module.load("nokit", folder)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_module.load("nokit")


def test_missing_kit_file_is_named():
    kit = kit_module.load("asap7", ROOT / "tests" / "cases" / "kit_missing_file")
    with pytest.raises(KitError, match="_absent.pm"):
        kit.models("TT")


def test_missing_configuration_is_named(tmp_path):
    with pytest.raises(ConfigError, match="kit.toml"):
        kit_module.load("asap7", tmp_path)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_requested_cell_is_in_the_kit(kit, flavour):
    for request in CELLS:
        cell = kit.cell(request, flavour)
        assert cell.name == f"{request}_ASAP7_75t_{flavour}"
        assert cell.note == ""
        assert kit.area(cell) > 0


def test_missing_drive_takes_the_nearest(kit):
    cell = kit.cell("NAND2xp4", "R")
    assert cell.name == "NAND2xp33_ASAP7_75t_R"
    assert "NAND2xp33" in cell.note


# STAND-IN KIT
def test_standin_kit_has_each_of_its_drives(tmp_path, monkeypatch):
    kit = standin_kit(tmp_path, monkeypatch)
    for request in ("INVx1", "INVx2", "INVx3"):
        cell = kit.cell(request, "R")
        assert (cell.name, cell.note) == (f"{request}_ASAP7_75t_R", "")


@pytest.mark.parametrize("file", ENTRIES)
def test_a_cell_missing_from_one_kit_file_is_an_error_naming_that_file(tmp_path, monkeypatch, file):
    kit = standin_kit(tmp_path, monkeypatch, [(file, "INVx2")])
    with pytest.raises(KitError) as error:
        kit.cell("INVx2", "R")
    message = str(error.value)
    assert message.startswith("INVx2_ASAP7_75t_R is in kit nokit but not in ")
    assert str(tmp_path / file) in message
    assert [name for name in ENTRIES if name in message] == [file]


def test_a_drive_missing_from_every_kit_file_takes_the_nearest(tmp_path, monkeypatch):
    kit = standin_kit(tmp_path, monkeypatch, [(file, "INVx2") for file in ENTRIES])
    cell = kit.cell("INVx2", "R")
    assert cell.name == "INVx1_ASAP7_75t_R"
    assert cell.note == "INVx2 is not in the kit; the nearest drive INVx1 stands in"


def test_a_nearest_drive_missing_from_one_kit_file_is_an_error(tmp_path, monkeypatch):
    kit = standin_kit(tmp_path, monkeypatch, [(file, "INVx2") for file in ENTRIES] + [("standin_R.cdl", "INVx1")])
    with pytest.raises(KitError) as error:
        kit.cell("INVx2", "R")
    assert str(error.value) == (f"INVx1_ASAP7_75t_R, the nearest drive to INVx2, is in kit nokit but not in "
                                f"{tmp_path / 'standin_R.cdl'}")


@pytest.mark.parametrize("drives", [["xp33", "xp67"], ["xp67", "xp33"]])
def test_drive_tie_goes_to_the_weaker_in_either_order(drives):
    assert kit_module.nearest_drive("xp5", drives) == "xp33"


@pytest.mark.parametrize("drives", [["x1", "x2"], ["x2", "x1"]])
def test_nearest_drive_in_either_order(drives):
    assert kit_module.nearest_drive("x1p67", drives) == "x2"


def test_function_without_a_cell_is_an_error():
    kit = kit_module.load("asap7", ROOT / "tests" / "cases" / "kit_one_function")
    with pytest.raises(KitError, match="no NAND7 cell"):
        kit.cell("NAND7xp5", "R")


def test_function_without_logic_is_an_error(kit):
    with pytest.raises(KitError, match="no logic"):
        kit.cell("DFFHQNx1", "R")


@pytest.mark.parametrize("name, value", [("x2", 2.0), ("xp5", 0.5), ("xp33", 0.33), ("x1p5", 1.5), ("x13", 13.0)])
def test_drive_numbers(name, value):
    assert kit_module.drive_number(name) == pytest.approx(value)


@pytest.mark.parametrize("name", ["x", "xp", "2", "xq5"])
def test_garbled_drive_is_an_error(name):
    with pytest.raises(KitError):
        kit_module.drive_number(name)


def test_header_values(kit):
    header = kit.header("R")
    assert header["nom_voltage"] == 0.7
    assert header["nom_temperature"] == 25
    assert header["slew_lower_threshold_pct_rise"] == 10
    assert header["slew_upper_threshold_pct_fall"] == 90
    assert header["slew_derate_from_library"] == 1
    assert header["time_unit"] == (1.0, "ps")
    assert header["capacitive_load_unit"] == (1.0, "ff")


def test_garbled_header_value_is_an_error():
    text = (ROOT / "tests" / "cases" / "header_garbled.lib").read_text()
    with pytest.raises(KitError, match="nom_voltage"):
        kit_module.parse_header(text, "header_garbled.lib")


@pytest.mark.parametrize("derate, good", [("0", False), ("-0.5", False), ("0.001", True)])
def test_derate_must_be_above_zero(derate, good):
    text = (ROOT / "tests" / "cases" / "header_derate.lib").read_text().replace(
        "slew_derate_from_library : 0.5;", f"slew_derate_from_library : {derate};")
    if good:
        assert kit_module.parse_header(text)["slew_derate_from_library"] == float(derate)
    else:
        with pytest.raises(KitError, match="slew_derate_from_library"):
            kit_module.parse_header(text)


def test_kit_path_with_an_unknown_field_is_named(tmp_path):
    text = (ROOT / "config" / "kit.toml").read_text().replace("7nm_{process}.pm", "7nm_{corner}.pm")
    (tmp_path / "kit.toml").write_text(text)
    kit = kit_module.load("asap7", tmp_path)
    with pytest.raises(KitError, match="models in kit.toml may name only {process}"):
        kit.models("TT")


def test_missing_header_value_is_an_error():
    text = (ROOT / "tests" / "cases" / "header_garbled.lib").read_text()
    text = text.replace("0.7V", "0.7").replace("  nom_process : 1;\n", "")
    with pytest.raises(KitError, match="nom_process"):
        kit_module.parse_header(text)


def test_netlist_devices_are_rewritten_for_osdi(kit):
    cell = kit.cell("XOR2xp5", "SL")
    for plain in (False, True):
        text = kit.netlist(cell, plain=plain)
        devices = [line for line in text.splitlines() if line[:1] in "MmNn" and "mos_" in line]
        assert len(devices) == 10
        assert all(line.startswith("N") and " W=" not in line.upper() and "nfin=" in line for line in devices)
        assert "$" not in text and "\n+" not in text


def test_ports_follow_each_netlist(kit):
    cell = kit.cell("INVx2", "R")
    assert kit.ports(cell.name, "R") == ["VSS", "VDD", "A", "Y"]
    assert kit.netlist(cell, plain=True).splitlines()[0].split()[2:] == ["A", "VDD", "VSS", "Y"]


# WRITTEN HEADER AGAINST THE KIT'S
def kit_like_header():
    return kit_module.parse_header((ROOT / "tests" / "cases" / "header_derate.lib").read_text()) | {
        "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
        "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
        "slew_derate_from_library": 1.0}


def test_equal_headers_differ_in_nothing():
    assert kit_module.header_differences(kit_like_header(), kit_like_header()) == []


@pytest.mark.parametrize("mine, theirs", [(0.6961, 1.0), (1.0, 0.6961)])
def test_a_derate_off_the_kit_s_is_found_in_both_orders(mine, theirs):
    written, shipped = kit_like_header(), kit_like_header()
    written["slew_derate_from_library"], shipped["slew_derate_from_library"] = mine, theirs
    assert kit_module.header_differences(written, shipped) == [("slew_derate_from_library", mine, theirs)]


def test_a_derate_just_past_the_rounding_is_found():
    written = kit_like_header()
    written["slew_derate_from_library"] = 1.0 + 1e-8
    assert [key for key, _, _ in kit_module.header_differences(written, kit_like_header())] == \
        ["slew_derate_from_library"]


def test_slew_thresholds_and_units_off_the_kit_s_are_found():
    written = kit_like_header()
    written["slew_upper_threshold_pct_fall"] = 80.0
    written["time_unit"] = (1.0, "ns")
    written["capacitive_load_unit"] = (10.0, "ff")
    assert [key for key, _, _ in kit_module.header_differences(written, kit_like_header())] == \
        ["slew_upper_threshold_pct_fall", "time_unit", "capacitive_load_unit"]


def test_a_header_without_a_compared_key_is_refused():
    written = kit_like_header()
    del written["slew_derate_from_library"]
    with pytest.raises(kit_module.KitError, match="slew_derate_from_library"):
        kit_module.header_differences(written, kit_like_header())
