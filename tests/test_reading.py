import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reading  # noqa: E402

IDEAL_GAIN = 1200.0


def ideal_log(temps=reading.SWEEP_TEMPS, tb=1e-6):
    lines = []
    for temp in temps:
        lnr = IDEAL_GAIN / (temp + reading.ZERO_C)
        lines += [f"t0_{temp}c = {tb * math.exp(lnr):.12e}", f"tb_{temp}c = {tb:.12e}",
                  f"raw0_{temp}c = {tb * math.exp(lnr):.12e}", f"raw1_{temp}c = {tb:.12e}",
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


def test_ideal_law_reads_exactly():
    figures = reading.sweep(reading.values(ideal_log()), two_pulses)
    assert figures["err_abs_max_c"] < 1e-9
    assert figures["err1_abs_max_c"] < 1e-9
    assert figures["lnr_0c"] == pytest.approx(IDEAL_GAIN / 273.15)
    assert figures["lnr_step_min"] == pytest.approx(IDEAL_GAIN / 363.15 - IDEAL_GAIN / 373.15)
    assert figures["raw_pulse_faults"] == 0
    assert figures["vbias_excursion_max_uv"] == pytest.approx(10)


def test_reading_table():
    found = reading.values(ideal_log())
    text = reading.table(found, reading.sweep(found, two_pulses))
    assert len(text.splitlines()) == 1 + len(reading.SWEEP_TEMPS)
    assert text.splitlines()[1].split()[0] == "0"


def test_trim_constants():
    lnr = {20: IDEAL_GAIN / 293.15, 90: IDEAL_GAIN / 363.15}
    slope, offset = reading.two_point_trim(lnr)
    assert slope == pytest.approx(IDEAL_GAIN)
    assert offset == pytest.approx(0, abs=1e-9)


def test_short_tb_at_100c_reads_hot_by_the_known_amount():
    found = reading.values(ideal_log())
    found["tb_100c"] *= 0.99
    figures = reading.sweep(found, two_pulses)
    lnr = IDEAL_GAIN / 373.15 - math.log(0.99)
    expected = IDEAL_GAIN / lnr - 373.15
    assert figures["err_100c"] == pytest.approx(expected, rel=1e-6)
    assert expected < -1.0
    assert figures["err_abs_max_c"] == pytest.approx(abs(expected), rel=1e-6)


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
