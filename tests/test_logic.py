import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import reading  # noqa: E402

GAIN = 1200.0
TB_NS = 200.0


def law_lnr(celsius):
    """lnR at which the reading, with its curvature at A = GAIN and no offset, gives celsius exactly."""
    curvature = reading.CURVE.c0 + reading.CURVE.c1 * (GAIN - reading.CURVE.reference)
    kelvin = celsius + reading.ZERO_C
    return (GAIN + math.sqrt(GAIN ** 2 + 4 * curvature * kelvin)) / (2 * kelvin)


def ideal_point(celsius, code_shift=0.0):
    ratio = math.exp(law_lnr(celsius))
    code = round(512 * math.log2(ratio) + code_shift)
    return {"celsius": float(celsius), "code": code, "overflow": 0, "r0": 1, "rb": 8,
            "window0_ns": TB_NS * ratio, "windowb_ns": TB_NS, "taps": 29}


def sweep(shifts=None):
    shifts = shifts or {}
    return [ideal_point(celsius, shifts.get(celsius, 0.0)) for celsius in range(0, 101)]


def test_ideal_code_reads_within_quantisation():
    errors, logic_errors = logic.trimmed_errors(sweep())
    assert abs(reading.worst(errors.values())) < 0.2
    assert abs(reading.worst(logic_errors.values())) < 0.2


def test_code_one_octave_off_is_seen():
    errors, logic_errors = logic.trimmed_errors(sweep({50: 512}))
    assert abs(logic_errors[50]) > 20
    assert logic_errors[50] < 0
    assert abs(errors[50]) > 20


def test_monotonic():
    assert logic.monotonic_faults(sweep()) == 0
    points = sweep()
    points[40]["code"], points[41]["code"] = points[41]["code"], points[40]["code"]
    assert logic.monotonic_faults(points) == 1
    assert logic.monotonic_faults(list(reversed(points))) == 1


def test_repeats_rule():
    assert logic.repeats_fit(1, 5000 * logic.CLK_NS)
    assert not logic.repeats_fit(2, 5000 * logic.CLK_NS)
    assert logic.repeats_fit(64, 12 * logic.CLK_NS)
    assert not logic.repeats_fit(32, 12 * logic.CLK_NS)
    assert logic.repeats_fit(8, 200 * logic.CLK_NS)
    assert not logic.repeats_fit(16, 200 * logic.CLK_NS)
    assert not logic.repeats_fit(3, 400 * logic.CLK_NS)


def test_quantisation_step_of_a_staircase():
    trims = [ideal_point(20), ideal_point(90)]
    fine = [ideal_point(99 + index / 100) for index in range(101)]
    step = logic.quantisation_step(trims, fine)
    # one code is 1/512 octave, which is 132 K per unit of lnR times ln2/512 at 100 C
    lsb_c = (100 + reading.ZERO_C) ** 2 / GAIN * math.log(2) / 512
    assert 0.5 * lsb_c < step < 1.5 * lsb_c + 0.01


def test_raw_count_error_picks_the_worst_in_either_order():
    entries = [{"count": 100, "width_ns": 400.0 + 2.0, "period_ns": 4.0},
               {"count": 100, "width_ns": 400.0 - 3.6, "period_ns": 4.0}]
    assert logic.raw_count_error(entries) == pytest.approx(0.9)
    assert logic.raw_count_error(list(reversed(entries))) == pytest.approx(0.9)
    entries[1]["count"] = 102
    assert logic.raw_count_error(entries) == pytest.approx(2.9)


def test_no_raw_counts_fails():
    with pytest.raises(logic.Failed):
        logic.raw_count_error([])


def test_parse():
    text = "\n".join(["conversion celsius=20.0000 code=2811 overflow=0 r0=1 rb=2 window0_ns=398280.8 windowb_ns=8853.8 taps=28",
                      "raw celsius=0.0000 gate=1 count=8326 width_ns=33303.779000 period_ns=4.000000",
                      "check raw_counts 0.00 pass", "check done_pulse 20.00 fail", "reset_unknown = 0",
                      "logic_tb.sv:470: $finish called at 941000 (1ps)", "end of test sweep"])
    found = logic.parse(text, "sweep")
    assert found["conversions"][0]["code"] == 2811
    assert found["conversions"][0]["rb"] == 2
    assert found["raw"][0]["count"] == 8326
    assert found["checks"] == [("raw_counts 0.00", True), ("done_pulse 20.00", False)]
    assert found["unknown"] == 0


def test_parse_fails_on_a_garbled_line_or_a_missing_end():
    with pytest.raises(logic.Failed):
        logic.parse("conversion celsius=20 code=x\nend of test sweep", "sweep")
    with pytest.raises(logic.Failed):
        logic.parse("check done_pulse 20.00 pass\n", "sweep")
    with pytest.raises(logic.Failed):
        logic.parse("end of test reset\n", "sweep")


def results_with(shifts):
    """Parsed runs of the whole bench from ideal points, with code shifts at some corners' sweeps."""
    results = {f"sweep_{corner}_0": {"conversions": sweep(shifts.get(corner)), "raw": [], "checks": [], "unknown": None}
               for corner in logic.CORNERS}
    for suffix in ("", "_no_dither"):
        results[f"trim_ff{suffix}"] = {"conversions": [ideal_point(20), ideal_point(90)], "checks": []}
        for index in range(logic.FINE_SPLIT):
            fine = [ideal_point(99.5 + (index + 2 * step) / 100) for step in range(26) if index + 2 * step <= 50]
            results[f"fine_ff{suffix}_{index}"] = {"conversions": fine, "checks": []}
    results["test_mode"] = {"raw": [{"count": 100, "width_ns": 400.0, "period_ns": 4.0}], "checks": []}
    results["reset"] = {"unknown": 0, "checks": []}
    return results


def test_err_trimmed_max_is_the_worst_corner():
    figures, _ = logic.figures(results_with({"ss": {50: -40}, "fs": {75: 60}}))
    corners = [figures[f"err_trimmed_c_{corner}"] for corner in logic.CORNERS]
    assert figures["err_trimmed_c_max"] == max(corners)
    assert figures["err_trimmed_c_max"] == figures["err_trimmed_c_fs"]
    assert figures["err_trimmed_c_fs"] > figures["err_trimmed_c_ss"] > 1.0
    assert figures["err_trimmed_c_tt"] < 0.2


def test_trim_point_missing_fails():
    with pytest.raises(logic.Failed):
        logic.trimmed_errors([point for point in sweep() if point["celsius"] != 90])


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(logic.Failed):
        logic.parameter_files(tmp_path)
