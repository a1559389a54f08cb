"""Readings from the trip times that the benches print: log ratio, trim and error."""

import math
import re

ZERO_C = 273.15
SWEEP_TEMPS = (0, 20, 50, 75, 90, 100)
TRIM_POINTS = (20, 90)
GAIN_POINT = 50
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Missing(Exception):
    pass


def values(text):
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise Missing(f"'{line.strip()}' has no number")
    return found


def need(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise Missing(f"no value for {name}")
    return found[name]


def log_ratio(t0, tb):
    if t0 <= 0 or tb <= 0:
        raise Missing(f"a discharge time is not positive (t0 {t0}, tb {tb})")
    return math.log(t0 / tb)


def two_point_trim(lnr, low=TRIM_POINTS[0], high=TRIM_POINTS[1]):
    """A and B of T = A/lnR + B in kelvin, through the readings at low and high (Celsius)."""
    slope = (high - low) / (1 / lnr[high] - 1 / lnr[low])
    return slope, low + ZERO_C - slope / lnr[low]


def reading_c(lnr, slope, offset):
    return slope / lnr + offset - ZERO_C


def gain_trim(lnr, point=GAIN_POINT):
    """A of T = A/lnR in kelvin, through the reading at one point."""
    return (point + ZERO_C) * lnr[point]


def worst(numbers):
    return max(numbers, key=abs)


def rises(text, low=0.3, high=0.7):
    """Rising edges of a waveform written by wrdata (time, volts), with hysteresis as a share of its swing."""
    samples = []
    for line in text.split("\n"):
        if line.strip():
            try:
                samples.append(float(line.split()[1]))
            except (IndexError, ValueError):
                raise Missing(f"'{line.strip()}' is no time and voltage")
    if len(samples) < 2:
        raise Missing("the waveform is empty")
    top = max(samples)
    count, state = 0, samples[0] > high * top
    for volts in samples:
        if not state and volts > high * top:
            count, state = count + 1, True
        elif state and volts < low * top:
            state = False
    return count


def sweep(found, waveforms):
    lnr = {temp: log_ratio(need(found, f"t0_{temp}c"), need(found, f"tb_{temp}c")) for temp in SWEEP_TEMPS}
    figures = {f"lnr_{temp}c": lnr[temp] for temp in SWEEP_TEMPS}
    figures["lnr_step_min"] = min(lnr[low] - lnr[high] for low, high in zip(SWEEP_TEMPS, SWEEP_TEMPS[1:]))
    slope, offset = two_point_trim(lnr)
    errors = {temp: reading_c(lnr[temp], slope, offset) - temp for temp in SWEEP_TEMPS}
    figures |= {f"err_{temp}c": errors[temp] for temp in SWEEP_TEMPS}
    figures["err_abs_max_c"] = abs(worst(errors.values()))
    gain = gain_trim(lnr)
    figures["err1_abs_max_c"] = abs(worst([gain / lnr[temp] - ZERO_C - temp for temp in SWEEP_TEMPS]))
    figures["vbias_excursion_max_uv"] = 1e6 * max(abs(need(found, f"vbias_excursion_{temp}c")) for temp in SWEEP_TEMPS)
    labels = [f"{temp}c" for temp in SWEEP_TEMPS]
    figures["raw_width_err_pct_max"] = max(raw_width_errors(found, labels))
    figures |= reference_pin(found, labels)
    pulses = [rises(waveforms(f"raw_{temp}c.txt")) for temp in SWEEP_TEMPS]
    figures |= {f"raw_pulses_{temp}c": count for temp, count in zip(SWEEP_TEMPS, pulses)}
    figures["raw_pulse_faults"] = sum(count != 2 for count in pulses)
    return figures


def raw_width_errors(found, labels):
    """trip_raw pulse widths against the trip windows of both discharges, in percent."""
    errors = []
    for label in labels:
        for raw, window in ((f"raw0_{label}", f"t0_{label}"), (f"raw1_{label}", f"tb_{label}")):
            errors.append(100 * abs(need(found, raw) - need(found, window)) / need(found, window))
    return errors


def reference_pin(found, labels):
    """VREF's load at the start of each conversion and its largest change during one."""
    return {"vref_load_ua_max": max(need(found, f"vref_load_ua_{label}") for label in labels),
            "vref_change_na_max": max(need(found, f"vref_change_na_{label}") for label in labels)}


def supply(found):
    """Trim at 1.2 V from the 20 and 90 C pairs, then the shift of the 50 C reading."""
    lnr = {temp: log_ratio(need(found, f"t0_{temp}c"), need(found, f"tb_{temp}c")) for temp in (20, 90)}
    slope, offset = two_point_trim(lnr)
    reference = reading_c(log_ratio(need(found, "t0_1v20"), need(found, "tb_1v20")), slope, offset)
    figures = {}
    for name in ("1v08", "1v32"):
        figures[f"shift_{name}_c"] = reading_c(log_ratio(need(found, f"t0_{name}"), need(found, f"tb_{name}")), slope, offset) - reference
    figures["shift_abs_max_c"] = abs(worst([figures["shift_1v08_c"], figures["shift_1v32_c"]]))
    for name in ("down", "up"):
        figures[f"step_{name}_c"] = reading_c(log_ratio(need(found, f"t0_step_{name}"), need(found, f"tb_step_{name}")), slope, offset) - reference
    figures["step_shift_abs_max_c"] = abs(worst([figures["step_down_c"], figures["step_up_c"]]))
    return figures


def precharge(found):
    """lnR with the precharge switch weakened, against the drawn switch, in percent."""
    shifts = []
    for temp in (0, 100):
        drawn = log_ratio(need(found, f"t0_drawn_{temp}c"), need(found, f"tb_drawn_{temp}c"))
        weak = log_ratio(need(found, f"t0_weak_{temp}c"), need(found, f"tb_weak_{temp}c"))
        shifts.append(100 * (weak - drawn) / drawn)
    return {"lnr_shift_pct_max": abs(worst(shifts))}


def convert(found):
    """One conversion at the normal phase lengths."""
    figures = {name: need(found, f"{name}_conv") for name in ("conv_time_ms", "iavg_ua", "t0", "tb")}
    return figures | reference_pin(found, ["conv"])


def figures(kind, text, waveforms):
    """The figures of one bench from the lines that its runs printed; waveforms(name) gives a written file."""
    found = values(text)
    if kind == "sweep":
        return sweep(found, waveforms)
    return {"supply": supply, "precharge": precharge, "convert": convert}[kind](found)


def table(found, figures):
    """The reading table of a sweep: trip times, log ratio and trimmed error at each temperature."""
    lines = ["  T (C)           t0 (s)           tB (s)     lnR   error (C)"]
    for temp in SWEEP_TEMPS:
        lines.append(f"{temp:7d} {found[f't0_{temp}c']:16.9e} {found[f'tb_{temp}c']:16.9e} {figures[f'lnr_{temp}c']:7.4f} {figures[f'err_{temp}c']:11.3f}")
    return "\n".join(lines) + "\n"
