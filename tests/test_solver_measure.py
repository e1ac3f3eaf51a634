import os
import shutil
import subprocess

import numpy
import pytest

from glimmerdelay import spice
from glimmerdelay.measure import MeasureError, Waveform, evaluate, parse

# PWL corners in ps and V, with v(d) resting on the 0.35 V level from 20 ps to 30 ps
CORNERS = {
    "a": [(0, 0), (10, 0), (20, 0.7), (30, 0.7), (40, 0.35), (45, 0.1), (55, 0.7), (60, 0.7), (70, 0), (80, 0.6),
          (90, 0.2), (100, 0.7), (120, 0.7), (130, 0), (150, 0)],
    "b": [(0, 0.7), (25, 0.7), (35, 0), (60, 0), (70, 0.7), (95, 0.7), (105, 0), (150, 0)],
    "c": [(0, 0), (12, 0), (14, 0.7), (50, 0.7), (52, 0), (80, 0), (81, 0.5), (110, 0.5), (112, 0), (150, 0)],
    "d": [(0, 0), (10, 0), (20, 0.35), (30, 0.35), (40, 0.7), (150, 0.7)],
}

MEASURES = """
meas tran rise_first when v(a)=0.35 rise=1
meas tran rise_second when v(a)=0.35 rise=2
meas tran rise_last when v(a)=0.35 rise=last
meas tran fall_first when v(a)=0.35 fall=1
meas tran fall_second when v(a)=0.35 fall=2
meas tran fall_last when v(a)=0.35 fall=last
meas tran cross_third when v(A)=0.35 cross=3
meas tran cross_last when v(a)=0.35 cross=last
meas tran fall_window when v(a)=0.35 fall=last from=52.5p to=97.5p
meas tran fall_exponent when v(a)=0.35 fall=1 from=5.25e-11 to=97.5p
meas tran rise_none when v(a)=0.35 rise=1 from=101p to=119p
meas tran rise_opening when v(a)=0.35 rise=1 from=14.6p
meas tran fall_opening when v(a)=0.35 fall=1 from=64p
meas tran touch_rise when v(d)=0.35 rise=1
meas tran touch_fall when v(d)=0.35 fall=1
meas tran delay_plain trig v(a) val=0.35 rise=1 targ v(b) val=0.35 fall=1
meas tran delay_arc trig v(a) val=0.35 rise=2 targ v(b) val=0.35 fall=last from=40p to=140p
meas tran delay_back trig v(b) val=0.35 rise=1 targ v(a) val=0.35 fall=1
meas tran delay_held trig v(a) val=0.35 rise=1 td=45p targ v(b) val=0.35 rise=1
meas tran delay_none trig v(a) val=0.35 rise=1 targ v(b) val=0.35 rise=1 from=80p to=140p
meas tran slew_fall trig v(a) val=0.56 fall=last from=55p to=75p targ v(a) val=0.14 fall=last from=55p to=75p
meas tran level_corner find v(a) at=42.5p
meas tran level_start find v(b) at=0
meas tran level_after find v(a) at=200p
meas tran level_exponent find v(a) at=6.990000499e-11
meas tran charge_c integ i(vc) from=13.3p to=111.1p
meas tran charge_whole integ i(VC) from=0 to=150p
meas tran idle_c avg i(vc) from=13.3p to=111.1p
meas tran idle_a avg v(a) from=21.7p to=148.1p
meas tran idle_empty avg v(a) from=20.04p to=20.06p
"""


def pwl(points):
    return " ".join(f"{time}p {level}" for time, level in points)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("second")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = ["* measure check"] + [f"v{name} {name} 0 pwl({pwl(points)})" for name, points in CORNERS.items()]
    deck += ["rc c e 1", "ce e 0 20p", ".control", "set numdgt=17", "set wr_singlescale", "set wr_vecnames"]
    deck += ["tran 1p 150p 0 1p"] + MEASURES.strip().splitlines()
    deck += ["wrdata samples.txt v(a) v(b) v(d) i(vc)", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    # Integrals print six digits unless told otherwise
    environment = dict(os.environ, NGSPICE_MEAS_PRECISION="10")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env=environment, stdin=subprocess.DEVNULL, timeout=120)
    output = process.stdout + process.stderr
    table = spice.read_data(folder, "samples.txt", ["v(a)", "v(b)", "v(d)", "i(vc)"], None)
    waveform = Waveform(table[:, 0], {"v(a)": table[:, 1], "v(b)": table[:, 2], "v(d)": table[:, 3],
                                      "i(vc)": table[:, 4]})
    return output, waveform


def test_ngspice_agrees(second):
    output, waveform = second
    printed, failed = {}, set()
    for line in output.splitlines():
        if match := spice.MEASURE_FAILED.match(line):
            failed.add(match.group(1).lower())
        elif match := spice.VALUE.match(line):
            printed[match.group(1).lower()] = match.group(2)
    lines = MEASURES.strip().splitlines()
    measures = [parse(line, f"MEASURES:{number}") for number, line in enumerate(lines, 1)]

    # Cases the deck is built for
    touch = next(measure for measure in measures if measure.name == "touch_rise")
    assert numpy.any(waveform.vectors["v(d)"] == touch.crossings[0].level), "no sample sits on the level"
    rising, falling = (waveform.vectors["v(a)"][index:index + 2]
                       for index in numpy.searchsorted(waveform.time, [14.6e-12, 64e-12]))
    assert rising[0] < 0.35 < rising[1] and falling[0] > 0.35 > falling[1], "no crossing opens a window"
    empty = (waveform.time >= 20.04e-12) & (waveform.time <= 20.06e-12)
    assert not numpy.any(empty), "the empty window holds a sample"

    for line, measure in zip(lines, measures):
        ours = evaluate(measure, waveform)
        if measure.name in failed:
            assert ours is None, f"{line}: ngspice fails, we give {ours}"
            continue
        theirs = float(printed[measure.name])
        assert ours == pytest.approx(theirs, rel=1e-6, abs=1e-18), line
    assert failed == {"rise_none", "touch_fall", "delay_none", "level_after"}


def test_rise_and_fall_kept_apart():
    waveform = Waveform(numpy.array([0, 1, 2, 3, 4, 5]) * 1e-12, {"v(y)": numpy.array([0, 0, 1, 1, 0, 0.0])})
    rise = evaluate(parse("meas tran t when v(y)=0.5 rise=1", "hand"), waveform)
    fall = evaluate(parse("meas tran t when v(y)=0.5 fall=1", "hand"), waveform)
    assert rise == pytest.approx(1.5e-12)
    assert fall == pytest.approx(3.5e-12)


def test_last_and_first():
    waveform = Waveform(numpy.arange(9) * 1e-12, {"v(y)": numpy.array([0, 0, 1, 1, 0, 0, 1, 1, 1.0])})
    first = evaluate(parse("meas tran t when v(y)=0.5 rise=1", "hand"), waveform)
    last = evaluate(parse("meas tran t when v(y)=0.5 rise=last", "hand"), waveform)
    assert first == pytest.approx(1.5e-12)
    assert last == pytest.approx(5.5e-12)


def test_window_without_crossing():
    waveform = Waveform(numpy.arange(9) * 1e-12, {"v(y)": numpy.array([0, 0, 1, 1, 0, 0, 1, 1, 1.0])})
    assert evaluate(parse("meas tran t when v(y)=0.5 rise=1 from=2.5p to=5p", "hand"), waveform) is None
    assert evaluate(parse("meas tran t trig v(y) val=0.5 rise=1 targ v(y) val=0.5 fall=2", "hand"), waveform) is None


def test_integral_of_constant_and_ramp():
    time = numpy.array([0, 1, 2, 3, 5, 6, 7, 9, 10]) * 1e-12
    waveform = Waveform(time, {"i(vdd)": numpy.full(time.size, 2e-3), "i(vin)": time * 1e9})
    constant = evaluate(parse("meas tran q integ i(vdd) from=1.5p to=8.25p", "hand"), waveform)
    ramp = evaluate(parse("meas tran q integ i(vin) from=1.5p to=8.25p", "hand"), waveform)
    assert constant == pytest.approx(2e-3 * 6.75e-12, rel=1e-12)
    assert ramp == pytest.approx(1e9 * (8.25e-12 ** 2 - 1.5e-12 ** 2) / 2, rel=1e-12)


@pytest.mark.parametrize("line", [
    "meas tran delay trig v(a val=0.35 rise=1 targ v(y) val=0.35 fall=1",
    "meas ac delay when v(y)=0.35 rise=1",
    "meas tran delay when v(y)=0.35 rise=1 within=20p",
    "meas tran delay trig v(a) rise=1 targ v(y) val=0.35 fall=1",
])
def test_refused_lines(line):
    with pytest.raises(MeasureError, match=r"^decks/arc\.sp:12: "):
        parse(line, "decks/arc.sp:12")


def test_unknown_vector():
    measure = parse("meas tran level find v(q) at=5p", "decks/arc.sp:17")
    waveform = Waveform(numpy.arange(9) * 1e-12, {"v(y)": numpy.zeros(9)})
    with pytest.raises(MeasureError, match=r"^decks/arc\.sp:17: .*v\(q\)"):
        evaluate(measure, waveform)
