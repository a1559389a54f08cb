import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import curvature  # noqa: E402
import reading  # noqa: E402

C0, C1 = -820.0, -2.0
CORNERS = {"tt": (1616.0, 0.5), "ss": (1580.0, -2.0), "ff": (1660.0, 3.0), "sf": (1600.0, 1.0)}
SAMPLES = {f"tt_vdd_1.08_sample_{seed}": (1616.0 + 7 * math.sin(seed), 0.3 * math.cos(seed)) for seed in range(1, 6)}


def law_lnr(celsius, slope, offset, bend):
    rise = celsius + reading.ZERO_C - offset
    return (slope + math.sqrt(slope ** 2 + 4 * bend * rise)) / (2 * rise)


def corner(slope, offset, bend=None):
    bend = C0 + C1 * (slope - CORNERS["tt"][0]) if bend is None else bend
    return {temp: law_lnr(temp, slope, offset, bend) for temp in reading.SWEEP_TEMPS}


def runs(names):
    return {name: corner(*law) for name, law in {**CORNERS, **SAMPLES}.items() if name in names}


def test_fit_recovers_the_constants():
    corners, samples, others = curvature.split(runs([*CORNERS, *SAMPLES]))
    assert list(others) == ["sf"]
    assert len(samples) == len(SAMPLES)
    shape, worst = curvature.fit_curve(corners, samples)
    assert shape.c0 == pytest.approx(C0, rel=1e-5)
    assert shape.c1 == pytest.approx(C1, rel=1e-4)
    assert shape.reference == pytest.approx(CORNERS["tt"][0], rel=1e-6)
    assert worst < 1e-3


def test_fit_without_samples():
    corners, samples, _ = curvature.split(runs(["tt", "ss", "ff"]))
    shape, worst = curvature.fit_curve(corners, samples)
    assert shape.c0 == pytest.approx(C0, rel=1e-5)
    assert shape.c1 == pytest.approx(C1, rel=1e-4)


def test_one_point_fit_recovers_its_constants():
    lnr = corner(1616.0, -81.0, -890.0)
    constants, worst = curvature.fit_one_point(lnr)
    assert constants.offset == pytest.approx(-81.0, rel=1e-4)
    assert constants.curvature == pytest.approx(-890.0, rel=1e-4)
    assert worst < 1e-3


def test_spread_is_mean_and_three_sigma():
    samples = {"a_sample_1": corner(1616.0, 0.0), "a_sample_2": corner(1616.0, 0.0)}
    samples["a_sample_2"][50] += 0.01
    shape = reading.Curve(C0, C1, 1616.0)
    errors = [reading.errors_c(lnr, reading.two_point_trim(lnr, curve=shape))[50] for lnr in samples.values()]
    mean = (errors[0] + errors[1]) / 2
    sigma = abs(errors[0] - errors[1]) / math.sqrt(2)
    assert curvature.spread(samples, shape)[50] == pytest.approx(abs(mean) + 3 * sigma)


def write_run(folder, lnr):
    folder.mkdir()
    lines = []
    for temp, ratio in lnr.items():
        lines += [f"t0_{temp}c = {1e-6 * math.exp(ratio):.15e}", f"tb_{temp}c = 1e-6"]
    (folder / "pairs.log").write_text("\n".join(lines) + "\n")


def test_main_prints_the_constants(tmp_path, capsys):
    for name, lnr in runs([*CORNERS, *SAMPLES]).items():
        write_run(tmp_path / name, lnr)
    assert curvature.main(["curvature.py", *sorted(str(path) for path in tmp_path.iterdir())]) == 0
    text = capsys.readouterr().out
    assert "CURVE = Curve(c0=-820" in text
    assert "mismatch |mean|+3 sigma" in text


@pytest.mark.parametrize("damage", ["no_ss", "no_log", "garbled", "one_sample", "file"])
def test_bad_input_fails(tmp_path, damage):
    names = ["tt", "ss", "ff", *list(SAMPLES)[:1 if damage == "one_sample" else 3]]
    for name, lnr in runs(names).items():
        if not (damage == "no_ss" and name == "ss"):
            write_run(tmp_path / name, lnr)
    if damage == "no_log":
        (tmp_path / "ff" / "pairs.log").unlink()
    if damage == "garbled":
        log = tmp_path / "tt" / "pairs.log"
        log.write_text(log.read_text().replace("tb_75c = 1e-6", "tb_75c = 1e-6x"))
    if damage == "file":
        (tmp_path / "notes.txt").write_text("")
    assert curvature.main(["curvature.py", *sorted(str(path) for path in tmp_path.iterdir())]) == 1
