import math
import os
import re
import statistics
import subprocess

import pytest

from conftest import ROOT
from glimmerdelay import kit as kit_module
from glimmerdelay import variation
from glimmerdelay.settings import ConfigError
from glimmerdelay.variation import Draw, Scheme, VariationError

CASES = ROOT / "tests" / "cases" / "settings"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
MODELS = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]


@pytest.fixture(scope="module")
def scheme():
    return variation.load()


@pytest.fixture(scope="module")
def inverter(kit):
    return kit.netlist(kit.cell("INVx2", "R"))


@pytest.fixture(scope="module")
def models_text(kit):
    return kit_module.read_text(kit.models("TT"))


@pytest.fixture(scope="module")
def polarity(models_text):
    return variation.polarities(models_text)


def edited_file(tmp_path, old, new):
    text = (CASES / "variation.toml").read_text()
    assert old in text
    path = tmp_path / "variation.toml"
    path.write_text(text.replace(old, new))
    return path


def gate_offsets(text):
    """Original gate node and the offset its device sees, read back from the series sources."""
    sources = {}
    for line in text.splitlines():
        if line.startswith("V"):
            words = line.split()
            sources[words[2]] = (words[1], float(words[-1]))
    offsets = {}
    for device in variation.devices(text):
        if device.gate in sources:
            gate, drop = sources[device.gate]
            offsets[device.name] = (gate, -drop)
    return offsets


# CONFIGURATION
def test_config_file_gives_the_assumed_values(scheme):
    assert scheme.seed == 1
    assert scheme.sigma_vth_mv == {model: 25.0 for model in MODELS}
    assert scheme.sigma_l_nm == 0.5
    assert scheme.path == str(ROOT / "config" / "variation.toml")


def test_case_file_loads():
    assert variation.load(CASES / "variation.toml").sigma_vth_mv["pmos_slvt"] == 25.0


def test_missing_sigma_file_is_named(tmp_path):
    path = tmp_path / "variation.toml"
    with pytest.raises(ConfigError, match=re.escape(f"{path}: file not found")):
        variation.load(path)


def test_garbled_sigma_file_is_named(tmp_path):
    path = edited_file(tmp_path, "nmos_rvt = 25.0", "nmos_rvt = 25.0 mV")
    with pytest.raises(ConfigError, match=re.escape(f"{path}: not valid TOML")):
        variation.load(path)


@pytest.mark.parametrize("old, new, key", [
    ("nmos_rvt = 25.0", "nmos_rvt = 0.0", "sigma_vth_mv_per_fin.nmos_rvt"),
    ("pmos_rvt = 25.0", "pmos_rvt = -25.0", "sigma_vth_mv_per_fin.pmos_rvt"),
    ("sigma_nm = 0.5", "sigma_nm = 0", "length.sigma_nm"),
    ("sigma_nm = 0.5", "sigma_nm = -0.5", "length.sigma_nm"),
    ("seed = 1", "seed = -1", "seed"),
])
def test_sigma_file_past_a_limit_fails(tmp_path, old, new, key):
    path = edited_file(tmp_path, old, new)
    with pytest.raises(ConfigError, match=re.escape(f"{path}: {key} must be")):
        variation.load(path)


def test_missing_sigma_for_a_model_used_is_named(tmp_path, inverter):
    path = edited_file(tmp_path, "nmos_rvt = 25.0\n", "")
    scheme = variation.load(path)
    message = f"{path}: sigma_vth_mv_per_fin has no entry for model nmos_rvt"
    with pytest.raises(VariationError, match=re.escape(message)):
        variation.sample(scheme, inverter, 0)


@pytest.mark.parametrize("seed, vth, length, passes", [
    (0, {"nmos_rvt": 1e-3}, 1e-3, True),
    (-1, {"nmos_rvt": 25.0}, 0.5, False),
    (1.5, {"nmos_rvt": 25.0}, 0.5, False),
    (True, {"nmos_rvt": 25.0}, 0.5, False),
    (1, {}, 0.5, False),
    (1, {"nmos_rvt": 0.0}, 0.5, False),
    (1, {"nmos_rvt": -1e-3}, 0.5, False),
    (1, {"nmos_rvt": math.nan}, 0.5, False),
    (1, {"nmos_rvt": 25.0}, 0.0, False),
    (1, {"nmos_rvt": 25.0}, -1e-3, False),
])
def test_scheme_limits(seed, vth, length, passes):
    if passes:
        assert Scheme(seed, vth, length).seed == seed
    else:
        with pytest.raises(VariationError, match="variation scheme: "):
            Scheme(seed, vth, length)


# DRAWS
def test_same_name_gives_the_same_draw_in_two_processes(scheme):
    code = ("from glimmerdelay import variation; "
            "d = variation.draw(variation.load(), 'x3/M2/17', 'pmos_rvt', 3); "
            "print(d.dvth.hex(), d.dl.hex())")
    printed = []
    for hash_seed in ("1", "2"):
        environment = {**os.environ, "PYTHONHASHSEED": hash_seed}
        result = subprocess.run([str(PYTHON), "-c", code], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        printed.append(result.stdout.split())
    here = variation.draw(scheme, "x3/M2/17", "pmos_rvt", 3)
    assert printed[0] == printed[1] == [here.dvth.hex(), here.dl.hex()]


def test_same_name_gives_the_same_draw_on_every_call(scheme):
    assert variation.draw(scheme, "M0/4", "nmos_rvt", 3) == variation.draw(scheme, "M0/4", "nmos_rvt", 3)


def test_draw_holds_plain_floats(scheme):
    shift = variation.draw(scheme, "M0/0", "nmos_rvt", 3)
    assert type(shift.dvth) is float and type(shift.dl) is float


@pytest.mark.parametrize("first, second", [("x1/M0/0", "x2/M0/0"), ("M0/0", "M0/1"), ("x1/M0/0", "x1/M1/0")])
def test_different_names_give_different_draws(scheme, first, second):
    one = variation.draw(scheme, first, "nmos_rvt", 3)
    other = variation.draw(scheme, second, "nmos_rvt", 3)
    assert one.dvth != other.dvth
    assert one.dl != other.dl


def test_seed_changes_the_draw(scheme):
    other = Scheme(2, scheme.sigma_vth_mv, scheme.sigma_l_nm)
    assert variation.draw(scheme, "M0/0", "nmos_rvt", 3) != variation.draw(other, "M0/0", "nmos_rvt", 3)


def test_sigma_scales_as_one_over_root_fins(scheme):
    assert variation.sigma_vth(scheme, "nmos_rvt", 1) == pytest.approx(25e-3, rel=1e-12)
    assert variation.sigma_vth(scheme, "nmos_rvt", 4) == pytest.approx(12.5e-3, rel=1e-12)
    single = variation.draw(scheme, "M0/0", "nmos_rvt", 1)
    quad = variation.draw(scheme, "M0/0", "nmos_rvt", 4)
    assert single.dvth == pytest.approx(2 * quad.dvth, rel=1e-12)
    assert single.dl == quad.dl


@pytest.mark.parametrize("nfin", [0, -1, 1.5, 1.0, True])
def test_fins_past_the_limit_fail(scheme, nfin):
    with pytest.raises(VariationError, match="nfin must be a whole number of at least 1"):
        variation.sigma_vth(scheme, "nmos_rvt", nfin)


def test_unknown_model_is_named_with_the_known_ones(scheme):
    with pytest.raises(VariationError, match=r"variation\.toml: .*model nmos_sram \(it gives nmos_rvt, pmos_rvt"):
        variation.sigma_vth(scheme, "nmos_sram", 3)


def test_draws_have_zero_mean_and_the_set_sigma(scheme):
    shifts = [variation.draw(scheme, f"M0/{index}", "nmos_rvt", 1) for index in range(2000)]
    for values, sigma in (([s.dvth for s in shifts], 25e-3), ([s.dl for s in shifts], 0.5e-9)):
        assert abs(statistics.fmean(values)) < 0.15 * sigma
        assert 0.85 * sigma < statistics.stdev(values) < 1.15 * sigma
    assert abs(statistics.correlation([s.dvth for s in shifts], [s.dl for s in shifts])) < 0.1


# NAMES AND SAMPLES
@pytest.mark.parametrize("device, index, instance, name", [
    ("NM2", 17, "x3", "x3/M2/17"),
    ("NM2", 17, "", "M2/17"),
    ("NM0", 0, "x1/xcell", "x1/xcell/M0/0"),
])
def test_draw_name(device, index, instance, name):
    assert variation.draw_name(device, index, instance) == name


@pytest.mark.parametrize("device, index", [("M2", 0), ("N", 0), ("NM2", -1), ("NM2", 1.5), ("NM2", True)])
def test_draw_name_refuses_a_bad_part(device, index):
    with pytest.raises(VariationError):
        variation.draw_name(device, index)


def test_sample_draws_every_device_under_its_name(scheme, inverter):
    shifts = variation.sample(scheme, inverter, 17, "x3")
    assert list(shifts) == ["NM0", "NM1", "NM2", "NM3"]
    assert shifts["NM2"] == variation.draw(scheme, "x3/M2/17", "pmos_rvt", 3)
    assert variation.sample(scheme, inverter, 0)["NM0"] == variation.draw(scheme, "M0/0", "nmos_rvt", 3)


def test_two_instances_of_one_cell_share_no_draw(scheme, inverter):
    first = variation.sample(scheme, inverter, 0, "x1")
    second = variation.sample(scheme, inverter, 0, "x2")
    values = [shift.dvth for shift in first.values()] + [shift.dvth for shift in second.values()]
    assert len(set(values)) == 8


# DEVICES
def test_devices_of_the_inverter(inverter):
    found = variation.devices(inverter)
    assert [device.name for device in found] == ["NM0", "NM1", "NM2", "NM3"]
    assert found[0] == variation.Device("NM0", "N_M0_d", "N_M0_g", "VSS", "VSS", "nmos_rvt", 2e-08, 3)
    assert [device.model for device in found] == ["nmos_rvt", "nmos_rvt", "pmos_rvt", "pmos_rvt"]


@pytest.mark.parametrize("written", ["L=2e-08", "L=20n", "L=20e-9", "l=20N", "L=0.02u", "L = 20n"])
def test_length_takes_spice_suffixes(inverter, written):
    head = "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt"
    text = inverter.replace(f"{head} L=2e-08", f"{head} {written}")
    assert variation.devices(text)[0].length == pytest.approx(2e-08, rel=1e-12)


@pytest.mark.parametrize("old, new, match", [
    (" L=2e-08", "", "has no L"),
    (" nfin=3", "", "has no nfin"),
    ("L=2e-08", "L=2x", "L=2x is not a number"),
    ("L=2e-08", "L=20nm", "L=20nm is not a number"),
    ("L=2e-08", "L=0", "L must be above 0"),
    ("nfin=3", "nfin=0", "nfin must be a whole number"),
    ("nfin=3", "nfin=2.5", "nfin must be a whole number"),
    ("nfin=3", "nfin=3 l=2e-08", "gives l twice"),
    ("nfin=3", "nfin=3 stray", "cannot be read"),
    ("VSS VSS nmos_rvt", "VSS nmos_rvt", "not 5 words"),
])
def test_garbled_device_line_is_named(inverter, old, new, match):
    line = "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3"
    text = inverter.replace(line, line.replace(old, new))
    with pytest.raises(VariationError, match=re.escape("device line 'NM0 ") + ".*" + re.escape(match)):
        variation.devices(text)


def test_device_named_twice_fails(inverter):
    text = inverter.replace("NM1 N_M1_d", "nm0 N_M1_d")
    with pytest.raises(VariationError, match="device nm0 appears twice"):
        variation.devices(text)


# MODEL POLARITY
def test_polarities_of_the_kit_models(polarity):
    assert polarity == {"nmos_lvt": 1, "nmos_rvt": 1, "nmos_slvt": 1, "nmos_sram": 1,
                        "pmos_lvt": -1, "pmos_rvt": -1, "pmos_slvt": -1, "pmos_sram": -1}


def test_type_may_sit_on_a_continuation_line(models_text):
    text = models_text.replace(".model pmos_rvt bsimcmg_va type = -1",
                               ".model pmos_rvt bsimcmg_va\n* type follows\n+type = -1")
    assert variation.polarities(text)["pmos_rvt"] == -1


@pytest.mark.parametrize("new, match", [
    (".model nmos_rvt bsimcmg_va", "model nmos_rvt has no type"),
    (".model nmos_rvt bsimcmg_va type = 2", "model nmos_rvt has type = 2, not 1 or -1"),
    (".model nmos_rvt bsimcmg_va type = n", "model nmos_rvt has type = n, not 1 or -1"),
])
def test_model_without_a_readable_type_fails(models_text, new, match):
    text = models_text.replace(".model nmos_rvt bsimcmg_va type = 1", new)
    with pytest.raises(VariationError, match=match):
        variation.polarities(text)


def test_type_ends_with_the_card(models_text):
    text = models_text.replace(".model nmos_rvt bsimcmg_va type = 1",
                               ".model nmos_rvt bsimcmg_va\n.param x = 1\n+type = 1")
    with pytest.raises(VariationError, match="model nmos_rvt has no type"):
        variation.polarities(text)


# APPLIED NETLIST
@pytest.mark.parametrize("nfet_shift, pfet_shift", [(0.011, 0.023), (0.023, 0.011), (-0.017, 0.005)])
def test_nfet_sees_gate_minus_shift_and_pfet_gate_plus_shift(inverter, polarity, nfet_shift, pfet_shift):
    shifts = {"NM0": Draw(nfet_shift, 0.0), "NM2": Draw(pfet_shift, 0.0)}
    offsets = gate_offsets(variation.apply(inverter, shifts, polarity))
    assert set(offsets) == {"NM0", "NM2"}
    assert offsets["NM0"][0] == "N_M0_g"
    assert offsets["NM0"][1] == pytest.approx(-nfet_shift, rel=1e-9)
    assert offsets["NM2"][0] == "N_M2_g"
    assert offsets["NM2"][1] == pytest.approx(pfet_shift, rel=1e-9)


def test_length_becomes_own_length_plus_shift(inverter, polarity):
    applied = variation.apply(inverter, {"NM1": Draw(0.0, 0.5e-9), "NM3": Draw(0.0, -1.25e-9)}, polarity)
    assert "nmos_rvt L=2.05e-08 nfin=3" in applied
    lengths = {device.name: device.length for device in variation.devices(applied)}
    assert lengths == pytest.approx({"NM0": 2e-08, "NM1": 2.05e-08, "NM2": 2e-08, "NM3": 1.875e-08}, rel=1e-12)


@pytest.mark.parametrize("dl, passes", [(-2e-08, False), (-2.5e-08, False), (-1.9e-08, True)])
def test_length_must_stay_above_zero(inverter, polarity, dl, passes):
    shifts = {"NM0": Draw(0.0, dl)}
    if passes:
        assert variation.devices(variation.apply(inverter, shifts, polarity))[0].length == pytest.approx(1e-09)
    else:
        with pytest.raises(VariationError, match="device NM0: L of 2e-08 m"):
            variation.apply(inverter, shifts, polarity)


def test_apply_keeps_every_other_line(scheme, inverter, polarity):
    applied = variation.apply(inverter, variation.sample(scheme, inverter, 3, "x1"), polarity)
    original = [line for line in inverter.splitlines(keepends=True) if not line.startswith("N")]
    kept = [line for line in applied.splitlines(keepends=True) if not line.startswith(("N", "Vvth_"))]
    assert kept == original
    assert len(applied.splitlines()) == len(inverter.splitlines()) + 4


def test_devices_left_out_are_unchanged(inverter, polarity):
    applied = variation.apply(inverter, {"NM0": Draw(0.01, 1e-10)}, polarity)
    for line in inverter.splitlines():
        if line.startswith(("NM1", "NM2", "NM3")):
            assert line in applied.splitlines()
    assert variation.apply(inverter, {}, polarity) == inverter


def test_apply_keeps_windows_line_ends(inverter, polarity):
    text = inverter.replace("\n", "\r\n")
    applied = variation.apply(text, {"NM0": Draw(0.01, 0.0)}, polarity)
    assert "\n" not in applied.replace("\r\n", "")
    assert applied.replace("\r\n", "\n") == variation.apply(inverter, {"NM0": Draw(0.01, 0.0)}, polarity)


def test_new_names_do_not_clash(inverter, polarity):
    text = inverter.replace("N_Y_2", "VTH_NM0").replace("cc_1 ", "vvth_nm0 ")
    applied = variation.apply(text, {"NM0": Draw(0.01, 0.0), "NM1": Draw(0.02, 0.0)}, polarity)
    assert "Vvth_NM0_1 N_M0_g vth_NM0_1 DC 0.01" in applied
    assert "Vvth_NM1 N_M1_g vth_NM1 DC 0.02" in applied
    main = applied.split(".ends")[0]
    elements = [line.split()[0].lower() for line in main.splitlines() if line and line[0] not in "*."]
    assert len(elements) == len(set(elements))


def test_unknown_device_in_shifts_fails(inverter, polarity):
    with pytest.raises(VariationError, match=r"no device NM9 in the netlist \(it has NM0, NM1, NM2, NM3\)"):
        variation.apply(inverter, {"NM9": Draw(0.01, 0.0)}, polarity)


def test_model_without_polarity_fails(inverter):
    with pytest.raises(VariationError, match="model nmos_rvt has no type"):
        variation.apply(inverter, {"NM0": Draw(0.01, 0.0)}, {"pmos_rvt": -1})


def test_names_that_share_a_checksum_are_refused():
    variation.distinct(["x0/M4/2019", "x21/M0/15", "x0/M4/2019"])
    for names in (["x0/M4/2019", "x21/M0/14"], ["x21/M0/14", "x0/M4/2019"]):
        with pytest.raises(VariationError, match="share the CRC32"):
            variation.distinct(names)
