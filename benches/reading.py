"""Readings from the trip times that the benches print: log ratio, trim and error."""

import collections
import math
import re

ZERO_C = 273.15
SWEEP_TEMPS = (0, 20, 50, 75, 90, 100)
TRIM_POINTS = (20, 90)
GAIN_POINT = 50
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# the reading is T = A/lnR + B + C/lnR^2 in kelvin, with C = c0 + c1 (A - reference); the one-point
# reading keeps B and C fixed and takes A from 50 C
Curve = collections.namedtuple("Curve", "c0 c1 reference")
OnePoint = collections.namedtuple("OnePoint", "offset curvature")
FLAT = Curve(0.0, 0.0, 0.0)

# fitted by python3 benches/curvature.py over the sweep of the extracted core at tt, ss and ff and its 30
# mismatch samples (run S2 in the readme); sf and fs were left out of the fit
CURVE = Curve(c0=-778.3858, c1=-2.276117, reference=1589.278)
ONE_POINT = OnePoint(offset=-81.80573, curvature=-868.686)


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


def two_point_trim(lnr, low=TRIM_POINTS[0], high=TRIM_POINTS[1], curve=None):
    """A, B and C of the reading in kelvin, through the readings at low and high (Celsius)."""
    curve = CURVE if curve is None else curve
    fixed = curve.c0 - curve.c1 * curve.reference

    # C is linear in A, so the difference of the two trim equations is a linear equation in A
    inverse = 1 / lnr[high] - 1 / lnr[low]
    square = 1 / lnr[high] ** 2 - 1 / lnr[low] ** 2
    slope = ((high - low) - fixed * square) / (inverse + curve.c1 * square)
    curvature = fixed + curve.c1 * slope

    offset = low + ZERO_C - slope / lnr[low] - curvature / lnr[low] ** 2
    return slope, offset, curvature


def reading_c(lnr, slope, offset, curvature=0.0):
    return slope / lnr + offset + curvature / lnr ** 2 - ZERO_C


def one_point_trim(lnr, point=GAIN_POINT, constants=None):
    """A, B and C of the one-point reading in kelvin, with B and C fixed and A through the reading at one point."""
    offset, curvature = ONE_POINT if constants is None else constants
    slope = (point + ZERO_C - offset - curvature / lnr[point] ** 2) * lnr[point]
    return slope, offset, curvature


def errors_c(lnr, trim):
    return {temp: reading_c(ratio, *trim) - temp for temp, ratio in lnr.items()}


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


def sweep_ratios(found):
    return {temp: log_ratio(need(found, f"t0_{temp}c"), need(found, f"tb_{temp}c")) for temp in SWEEP_TEMPS}


def sweep(found, waveforms):
    lnr = sweep_ratios(found)
    figures = {f"lnr_{temp}c": lnr[temp] for temp in SWEEP_TEMPS}
    figures["lnr_step_min"] = min(lnr[low] - lnr[high] for low, high in zip(SWEEP_TEMPS, SWEEP_TEMPS[1:]))

    errors = errors_c(lnr, two_point_trim(lnr))
    figures |= {f"err_{temp}c": errors[temp] for temp in SWEEP_TEMPS}
    figures["err_abs_max_c"] = abs(worst(errors.values()))
    plain = errors_c(lnr, two_point_trim(lnr, curve=FLAT))
    figures |= {f"plain_err_{temp}c": plain[temp] for temp in SWEEP_TEMPS}
    figures["plain_err_abs_max_c"] = abs(worst(plain.values()))
    figures["err1_abs_max_c"] = abs(worst(errors_c(lnr, one_point_trim(lnr)).values()))

    labels = [f"{temp}c" for temp in SWEEP_TEMPS]
    detector = detector_errors(found, labels)
    figures |= {f"detector_error_pct_{label}": detector[label] for label in labels}
    figures["detector_error_pct_max"] = abs(worst(detector.values()))
    figures["vbias_excursion_max_uv"] = 1e6 * max(abs(need(found, f"vbias_excursion_{temp}c")) for temp in SWEEP_TEMPS)
    figures["raw_width_err_pct_max"] = max(raw_width_errors(found, labels))
    figures |= reference_pin(found, labels)

    pulses = [rises(waveforms(f"raw_{temp}c.txt")) for temp in SWEEP_TEMPS]
    figures |= {f"raw_pulses_{temp}c": count for temp, count in zip(SWEEP_TEMPS, pulses)}
    figures["raw_pulse_faults"] = sum(count != 2 for count in pulses)
    return figures


def detector_errors(found, labels):
    """The detectors' share of the ratio error: trip windows against SENSE's own times between the taps, in percent."""
    shares = {}
    for label in labels:
        times = [need(found, f"{name}_{label}") for name in ("t0", "ideal0", "tb", "ideal1")]
        if min(times) <= 0:
            raise Missing(f"a time at {label} is not positive ({', '.join(f'{time:g}' for time in times)})")
        first, ideal_first, second, ideal_second = times
        shares[label] = 100 * math.log((first / ideal_first) / (second / ideal_second))
    return shares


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


def trimmed_reader(found):
    """The reading of any case, in Celsius, with the trim from the cases at 20 and 90 C."""
    lnr = {temp: log_ratio(need(found, f"t0_{temp}c"), need(found, f"tb_{temp}c")) for temp in TRIM_POINTS}
    trim = two_point_trim(lnr)
    return lambda name: reading_c(log_ratio(need(found, f"t0_{name}"), need(found, f"tb_{name}")), *trim)


def supply(found):
    """Trim at 1.2 V from the 20 and 90 C pairs, then the shift of the 50 C reading."""
    read = trimmed_reader(found)
    reference = read("1v20")
    figures = {f"shift_{name}_c": read(name) - reference for name in ("1v08", "1v32")}
    figures["shift_abs_max_c"] = abs(worst([figures["shift_1v08_c"], figures["shift_1v32_c"]]))
    figures |= {f"step_{name}_c": read(f"step_{name}") - reference for name in ("down", "up")}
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


def ripple(found):
    """Shift of the 100 C reading with ripple on a pin (cases named PIN_FREQUENCY), trimmed from clean
    conversions at 20 and 90 C."""
    labels = sorted(name[3:] for name in found if re.match(r"t0_v(dd|ref)_", name))
    if not labels:
        raise Missing("no ripple case")
    read = trimmed_reader(found)
    reference = read("100c")
    figures = {f"shift_{label}_c": read(label) - reference for label in labels}
    for pin in sorted({label.split("_")[0] for label in labels}):
        figures[f"{pin}_ripple_shift_abs_max_c"] = abs(worst([figures[f"shift_{label}_c"] for label in labels
                                                              if label.startswith(pin + "_")]))
    return figures


def convert(found):
    """One conversion at the normal phase lengths."""
    figures = {name: need(found, f"{name}_conv") for name in ("conv_time_ms", "iavg_ua", "t0", "tb")}
    return figures | reference_pin(found, ["conv"])


def wake(found):
    """The first conversion after power-down against a settled one, as a reading shift at the case's temperature:
    T = A/lnR gives dT = T dlnR/lnR to first order."""
    settled = log_ratio(need(found, "t0_settled"), need(found, "tb_settled"))
    woken = log_ratio(need(found, "t0_woken"), need(found, "tb_woken"))
    kelvin = need(found, "celsius_settled") + ZERO_C
    return {"lnr_settled": settled, "lnr_woken": woken, "wake_shift_c": kelvin * abs(woken - settled) / settled}


def figures(kind, text, waveforms):
    """The figures of one bench from the lines that its runs printed; waveforms(name) gives a written file."""
    found = values(text)
    if kind == "sweep":
        return sweep(found, waveforms)
    return {"supply": supply, "precharge": precharge, "convert": convert, "ripple": ripple, "wake": wake}[kind](found)


def table(found, figures):
    """The reading table of a sweep: trip times, log ratio, and the error after trim with and without the curvature term."""
    lines = ["  T (C)           t0 (s)           tB (s)     lnR   error (C)   A/lnR+B (C)"]
    for temp in SWEEP_TEMPS:
        lines.append(f"{temp:7d} {found[f't0_{temp}c']:16.9e} {found[f'tb_{temp}c']:16.9e} {figures[f'lnr_{temp}c']:7.4f}"
                     f" {figures[f'err_{temp}c']:11.3f} {figures[f'plain_err_{temp}c']:13.3f}")
    return "\n".join(lines) + "\n"
