import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reading  # noqa: E402

IDEAL_GAIN = 1200.0


def law_curvature(slope=IDEAL_GAIN, curve=None):
    curve = curve or reading.CURVE
    return curve.c0 + curve.c1 * (slope - curve.reference)


def law_lnr(celsius, slope=IDEAL_GAIN, offset=0.0, curvature=None):
    """lnR at which T = A/lnR + B + C/lnR^2 reads celsius exactly."""
    curvature = law_curvature(slope) if curvature is None else curvature
    rise = celsius + reading.ZERO_C - offset
    return (slope + math.sqrt(slope ** 2 + 4 * curvature * rise)) / (2 * rise)


def ideal_log(temps=reading.SWEEP_TEMPS, tb=1e-6):
    lines = []
    for temp in temps:
        t0 = tb * math.exp(law_lnr(temp))
        lines += [f"t0_{temp}c = {t0:.15e}", f"tb_{temp}c = {tb:.15e}", f"ideal0_{temp}c = {t0:.15e}", f"ideal1_{temp}c = {tb:.15e}",
                  f"raw0_{temp}c = {t0:.15e}", f"raw1_{temp}c = {tb:.15e}",
                  f"vbias_excursion_{temp}c = 1e-5", f"vref_load_ua_{temp}c = 1.8", f"vref_change_na_{temp}c = 4"]
    return "\n".join(lines)


def pulses(count, top=1.2):
    lines, time = ["0 0"], 0.0
    for _ in range(count):
        lines += [f"{time + 1e-6} {top}", f"{time + 2e-6} 0.02"]
        time += 2e-6
    return "\n".join(lines)


def two_pulses(name):
    return pulses(2)


def test_ideal_law_reads_exactly(monkeypatch):
    curvature = law_curvature()
    monkeypatch.setattr(reading, "ONE_POINT", reading.OnePoint(0.0, curvature))
    figures = reading.sweep(reading.values(ideal_log()), two_pulses)
    assert figures["err_abs_max_c"] < 1e-9
    assert figures["err1_abs_max_c"] < 1e-9
    assert figures["detector_error_pct_max"] < 1e-9
    assert figures["lnr_0c"] == pytest.approx(law_lnr(0))
    assert figures["lnr_step_min"] == pytest.approx(law_lnr(90) - law_lnr(100))
    assert figures["raw_pulse_faults"] == 0
    assert figures["vbias_excursion_max_uv"] == pytest.approx(10)


def test_plain_error_is_the_curvature_term_left_over():
    figures = reading.sweep(reading.values(ideal_log()), two_pulses)
    curvature = law_curvature()
    low, high = (1 / law_lnr(temp) for temp in reading.TRIM_POINTS)
    for temp in reading.SWEEP_TEMPS:
        inverse = 1 / law_lnr(temp)
        expected = -curvature * (inverse - low) * (inverse - high)
        assert figures[f"plain_err_{temp}c"] == pytest.approx(expected, rel=1e-6, abs=1e-9)
    assert figures["plain_err_abs_max_c"] == pytest.approx(max(abs(figures[f"plain_err_{temp}c"]) for temp in reading.SWEEP_TEMPS))


def test_reading_table():
    found = reading.values(ideal_log())
    text = reading.table(found, reading.sweep(found, two_pulses))
    assert len(text.splitlines()) == 1 + len(reading.SWEEP_TEMPS)
    assert text.splitlines()[1].split()[0] == "0"
    assert len(text.splitlines()[1].split()) == 6


def test_trim_gives_back_the_law():
    curve = reading.Curve(c0=-800.0, c1=-2.0, reference=1600.0)
    slope, offset = 1650.0, -4.0
    curvature = law_curvature(slope, curve)
    assert curvature == pytest.approx(-900.0)
    lnr = {temp: law_lnr(temp, slope, offset, curvature) for temp in reading.TRIM_POINTS}
    trim = reading.two_point_trim(lnr, curve=curve)
    assert trim[0] == pytest.approx(slope, rel=1e-12)
    assert trim[1] == pytest.approx(offset, abs=1e-9)
    assert trim[2] == pytest.approx(curvature, rel=1e-12)
    assert reading.reading_c(law_lnr(50, slope, offset, curvature), *trim) == pytest.approx(50, abs=1e-9)


def test_flat_curve_is_the_old_trim():
    lnr = {20: IDEAL_GAIN / 293.15 + 0.01, 90: IDEAL_GAIN / 363.15}
    slope = 70 / (1 / lnr[90] - 1 / lnr[20])
    for curve in (reading.FLAT, reading.Curve(0.0, 0.0, 1234.0)):
        trim = reading.two_point_trim(lnr, curve=curve)
        assert trim == pytest.approx((slope, 293.15 - slope / lnr[20], 0.0), rel=1e-12)


def test_one_point_trim_reads_its_point():
    lnr = {50: 3.2}
    trim = reading.one_point_trim(lnr, constants=reading.OnePoint(-80.0, -900.0))
    assert trim[1:] == (-80.0, -900.0)
    assert reading.reading_c(3.2, *trim) == pytest.approx(50, abs=1e-9)


def test_short_tb_at_100c_reads_hot_by_the_known_amount():
    found = reading.values(ideal_log())
    found["tb_100c"] *= 0.99
    figures = reading.sweep(found, two_pulses)
    lnr = law_lnr(100) - math.log(0.99)
    expected = IDEAL_GAIN / lnr + law_curvature() / lnr ** 2 - 373.15
    assert figures["err_100c"] == pytest.approx(expected, rel=1e-6)
    assert expected < -1.0
    assert figures["err_abs_max_c"] == pytest.approx(abs(expected), rel=1e-6)


def test_detector_error_takes_the_largest_in_both_orders():
    for first, second in ((0.3, -0.5), (0.5, -0.3)):
        found = reading.values(ideal_log())
        found["ideal0_20c"] = found["t0_20c"] * math.exp(-first / 100)
        found["ideal1_75c"] = found["tb_75c"] * math.exp(second / 100)
        figures = reading.sweep(found, two_pulses)
        assert figures["detector_error_pct_20c"] == pytest.approx(first)
        assert figures["detector_error_pct_75c"] == pytest.approx(second)
        assert figures["detector_error_pct_max"] == pytest.approx(0.5)


@pytest.mark.parametrize("change", [("ideal1_50c", "ideal_50c"), ("ideal0_90c = ", "ideal0_90c = x"),
                                    ("ideal0_0c = ", "ideal0_0c = -")])
def test_missing_or_bad_ideal_time_fails(change):
    with pytest.raises(reading.Missing):
        reading.sweep(reading.values(ideal_log().replace(*change)), two_pulses)


def test_swapped_times_fail_the_step():
    found = reading.values(ideal_log())
    for temp in reading.SWEEP_TEMPS:
        found[f"t0_{temp}c"], found[f"tb_{temp}c"] = found[f"tb_{temp}c"], found[f"t0_{temp}c"]
    assert reading.sweep(found, two_pulses)["lnr_step_min"] < 0


def test_worst_keeps_sign_in_both_orders():
    assert reading.worst([1.0, -3.0]) == -3.0
    assert reading.worst([-3.0, 1.0]) == -3.0
    assert reading.worst([3.0, -1.0]) == 3.0


def test_pulse_count():
    assert reading.rises(pulses(2)) == 2
    assert reading.rises(pulses(3, top=1.08)) == 3
    assert reading.rises("0 0\n1e-6 1.2\n2e-6 0.6\n3e-6 1.2\n4e-6 0") == 1


def test_extra_pulse_is_counted():
    counts = {"raw_50c.txt": 3, "raw_75c.txt": 1}
    figures = reading.sweep(reading.values(ideal_log()), lambda name: pulses(counts.get(name, 2)))
    assert figures["raw_pulse_faults"] == 2
    assert figures["raw_pulses_50c"] == 3


def test_supply_shift():
    base = 1e-6
    lines = []
    for temp in (20, 90):
        lines += [f"t0_{temp}c = {base * math.exp(IDEAL_GAIN / (temp + 273.15))}", f"tb_{temp}c = {base}"]
    at50 = math.exp(IDEAL_GAIN / 323.15)
    for name, factor in (("1v20", 1.0), ("1v08", 1.0), ("1v32", 1.02), ("step_down", 0.97), ("step_up", 1.0)):
        lines += [f"t0_{name} = {base * at50}", f"tb_{name} = {base / factor}"]
    figures = reading.supply(reading.values("\n".join(lines)))
    assert figures["shift_1v08_c"] == pytest.approx(0, abs=1e-9)
    assert figures["shift_1v32_c"] < -0.5
    assert figures["shift_abs_max_c"] == pytest.approx(-figures["shift_1v32_c"])
    assert figures["step_down_c"] > 0.5
    assert figures["step_shift_abs_max_c"] == pytest.approx(figures["step_down_c"])


def read_from(folder):
    return lambda name: (folder / name).read_text()


def write_waveforms(folder):
    for temp in reading.SWEEP_TEMPS:
        (folder / f"raw_{temp}c.txt").write_text(pulses(2))


def test_complete_run_passes(tmp_path):
    write_waveforms(tmp_path)
    figures = reading.figures("sweep", ideal_log(), read_from(tmp_path))
    assert figures["raw_pulse_faults"] == 0


def test_missing_waveform_fails(tmp_path):
    write_waveforms(tmp_path)
    (tmp_path / "raw_90c.txt").unlink()
    with pytest.raises(OSError):
        reading.figures("sweep", ideal_log(), read_from(tmp_path))


def test_garbled_waveform_fails(tmp_path):
    write_waveforms(tmp_path)
    (tmp_path / "raw_20c.txt").write_text("0 0\n1e-6 high\n")
    with pytest.raises(reading.Missing):
        reading.figures("sweep", ideal_log(), read_from(tmp_path))


def test_missing_value_fails(tmp_path):
    write_waveforms(tmp_path)
    with pytest.raises(reading.Missing):
        reading.figures("sweep", ideal_log().replace("tb_75c", "tb_75"), read_from(tmp_path))


def test_garbled_value_fails(tmp_path):
    write_waveforms(tmp_path)
    with pytest.raises(reading.Missing):
        reading.figures("sweep", ideal_log().replace("tb_50c = 1", "tb_50c = x1"), read_from(tmp_path))


def test_precharge_shift():
    lines = []
    for name, factor in (("drawn", 1.0), ("weak", 1.001)):
        for temp in (0, 100):
            lines += [f"t0_{name}_{temp}c = 1e-3", f"tb_{name}_{temp}c = {1e-3 / math.exp(3.0) * (factor if temp == 100 else 1.0)}"]
    figures = reading.figures("precharge", "\n".join(lines), None)
    assert figures["lnr_shift_pct_max"] == pytest.approx(100 * math.log(1.001) / 3.0, rel=1e-6)


def test_convert_figures():
    text = ("conv_time_ms_conv = 21.5\niavg_ua_conv = 1.1\nt0_conv = 1e-2\ntb_conv = 2e-4\n"
            "vref_load_ua_conv = 1.75\nvref_change_na_conv = 12")
    figures = reading.figures("convert", text, None)
    assert figures == {"conv_time_ms": 21.5, "iavg_ua": 1.1, "t0": 1e-2, "tb": 2e-4,
                       "vref_load_ua_max": 1.75, "vref_change_na_max": 12}
    with pytest.raises(reading.Missing):
        reading.figures("convert", text.replace("iavg_ua_conv", "iavg_conv"), None)


def test_raw_width_error():
    found = reading.values(ideal_log())
    found["raw1_90c"] = found["tb_90c"] * 0.996
    found["raw0_20c"] = found["t0_20c"] * 1.002
    figures = reading.sweep(found, two_pulses)
    assert figures["raw_width_err_pct_max"] == pytest.approx(0.4, rel=1e-6)
    del found["raw0_50c"]
    with pytest.raises(reading.Missing):
        reading.sweep(found, two_pulses)


def test_reference_pin_takes_the_largest_in_both_orders():
    for first, second in ((3.0, 17.0), (17.0, 3.0)):
        found = reading.values(ideal_log())
        found["vref_change_na_0c"], found["vref_change_na_100c"] = first, second
        found["vref_load_ua_0c"], found["vref_load_ua_100c"] = first / 10, second / 10
        figures = reading.sweep(found, two_pulses)
        assert figures["vref_change_na_max"] == 17.0
        assert figures["vref_load_ua_max"] == pytest.approx(1.8)


def test_ripple_shift_against_the_clean_reading():
    gain = 1200.0
    lines = []
    for label, celsius in (("20c", 20), ("90c", 90), ("100c", 100), ("vdd_1m", 101.0), ("vdd_10m", 99.5),
                           ("vref_1m", 100.2)):
        lines += [f"t0_{label} = {math.exp(gain / (celsius + 273.15)) * 1e-7}", f"tb_{label} = 1e-7"]
    flat = reading.Curve(0.0, 0.0, 0.0)
    original = reading.CURVE
    reading.CURVE = flat
    try:
        figures = reading.figures("ripple", "\n".join(lines), None)
    finally:
        reading.CURVE = original
    assert figures["shift_vdd_1m_c"] == pytest.approx(1.0, abs=1e-6)
    assert figures["shift_vdd_10m_c"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["vdd_ripple_shift_abs_max_c"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vref_ripple_shift_abs_max_c"] == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(reading.Missing):
        reading.figures("ripple", "\n".join(lines[:6]), None)


def wake_log(settled=(2e-5, 1e-6), woken=(2e-5, 1e-6), celsius=100):
    return (f"celsius_settled = {celsius}\ncelsius_woken = {celsius}\nt0_settled = {settled[0]}\ntb_settled = {settled[1]}\n"
            f"t0_woken = {woken[0]}\ntb_woken = {woken[1]}")


def test_wake_shift_at_the_case_temperature():
    figures = reading.figures("wake", wake_log(woken=(2e-5 * 1.001, 1e-6)), None)
    settled = math.log(20)
    assert figures["lnr_settled"] == pytest.approx(settled)
    assert figures["lnr_woken"] == pytest.approx(settled + math.log(1.001))
    assert figures["wake_shift_c"] == pytest.approx(373.15 * math.log(1.001) / settled)


def test_wake_shift_is_the_same_either_way():
    later = reading.figures("wake", wake_log(woken=(2e-5, 1e-6 * 1.001), celsius=0), None)
    sooner = reading.figures("wake", wake_log(woken=(2e-5, 1e-6 / 1.001), celsius=0), None)
    assert later["wake_shift_c"] == pytest.approx(sooner["wake_shift_c"])
    assert later["wake_shift_c"] == pytest.approx(273.15 * math.log(1.001) / math.log(20))
    assert reading.figures("wake", wake_log(), None)["wake_shift_c"] == 0.0


def test_wake_needs_both_cases_and_the_temperature():
    for missing in ("t0_woken", "tb_settled", "celsius_settled"):
        with pytest.raises(reading.Missing):
            reading.figures("wake", wake_log().replace(missing, "other"), None)
