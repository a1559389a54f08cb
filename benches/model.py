"""Block runs at the corner, the fit of the real-number model, and the model against the extracted core."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import logic
import reading

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
WORKERS = 3
FAILURE = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open|no such command"
                     r"|interrupted due to error|measure .* failed|out of interval", re.M)
RETRY_OPTIONS = ["", "chgtol=1e-17", "abstol=1e-16", "chgtol=1e-18"]
DRAWN_CORE = re.compile(r"^\s*\.subckt\s+ll_core\s", re.M | re.I)

BOLTZMANN_Q = 8.617333262e-5
CHARGE = 1.602176634e-19

# m1 and the other current every 10 C; the detector pair, capacitance, gate and noise runs at the sweep's temperatures
DC_TEMPS = tuple(range(0, 101, 10))
BLOCK_TEMPS = reading.SWEEP_TEMPS
# n and the leakage prefactor are taken at this drain voltage, inside the window
REFERENCE_DRAIN = 0.2
# the detector runs time both trips from this sense level, above either detector's reach
START_LEVEL = 0.45
RELEASE = 16.384e-6
# the release drop is over within a few ns; sense is read this long after the release
DROP_SETTLED = 50e-9
SWEEP_LOOP = re.compile(r"^foreach celsius .*$", re.M)
NOISE_BAND = (1.0, 1e9)


class Failed(Exception):
    pass


# ngspice runs

def template(name, fields):
    text = (BENCHES / name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise Failed(f"{name}: no value for {', '.join(sorted(set(left)))}")
    return text


def deck(title_and_body, extra_includes=()):
    """A deck from a template's text: its title line, then the corner and the cells, then the rest."""
    title, _, body = title_and_body.partition("\n")
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    return "\n".join(lines) + "\n" + body


def simulate(folder, name, text, retry=False):
    """Runs one deck; a transient that stops on 'timestep too small' runs again with tighter charge tolerances."""
    options = RETRY_OPTIONS if retry else [""]
    for attempt, option in enumerate(options):
        path = folder / f"{name}{'_retry' * bool(attempt)}{attempt or ''}.sp"
        body = text if not option else text.replace("\n.control", f"\n.option {option}\n.control", 1)
        path.write_text(body)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        found = FAILURE.search(log)
        if not (done.returncode or found):
            return log
        if not found or "Timestep too small" not in found[0] or attempt == len(options) - 1:
            reason = found[0].strip() if found else f"exit {done.returncode}"
            raise Failed(f"{name}: ngspice failed ({reason}); see {path.with_suffix('.log')}")
    raise Failed(f"{name}: no attempt ran")


def table(path, columns, rows_needed=2):
    """The scale and the vectors of a wrdata file, whose every vector comes with its own copy of the scale."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            try:
                numbers = [float(word.rstrip(",")) for word in line.split()]
            except ValueError:
                raise Failed(f"{path}: '{line.strip()}' is not a row of numbers")
            if len(numbers) != 2 * columns:
                raise Failed(f"{path}: '{line.strip()}' has not {columns} vectors")
            rows.append(numbers[:1] + numbers[1::2])
    if len(rows) < rows_needed:
        raise Failed(f"{path} has {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def values(log):
    """The 'name = number' lines that print writes, in lower case."""
    return reading.values("\n".join(line for line in log.splitlines() if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", line)))


# numbers

def thermal_voltage(celsius):
    return BOLTZMANN_Q * (celsius + reading.ZERO_C)


def scaled(celsius):
    """The variable of the temperature polynomials, -1 at 0 C and 1 at 100 C."""
    return (celsius - 50.0) / 50.0


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise Failed("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def polyfit(xs, ys, degree):
    """Least-squares polynomial, lowest power first."""
    normal = [[sum(x ** (i + j) for x in xs) for j in range(degree + 1)] for i in range(degree + 1)]
    right = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(degree + 1)]
    return solve(normal, right)


def polyval(coefficients, x):
    return sum(c * x ** power for power, c in enumerate(coefficients))


def bracket(xs, x):
    """Index of the upper of the two points around x, or of the end pair past either end."""
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    return index


def interpolate(xs, ys, x):
    """Linear through the points, straight on past either end."""
    if len(xs) == 1:
        return ys[0]
    index = bracket(xs, x)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def interpolate_signed(xs, ys, x):
    """Log-linear between neighbours of one sign, for currents that grow exponentially with temperature."""
    if len(xs) == 1:
        return ys[0]
    index = bracket(xs, x)
    y0, y1 = ys[index - 1], ys[index]
    if y0 * y1 <= 0:
        return interpolate(xs, ys, x)
    share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return math.copysign(math.exp(math.log(abs(y0)) + share * (math.log(abs(y1)) - math.log(abs(y0)))), y0)


def descending(xs, ys, x):
    """Linear interpolation in a table whose abscissa falls."""
    return interpolate(xs[::-1], ys[::-1], x)


# the model's equations, as rtl/ll_core_model.sv has them

COARSE_STEP = 0.01
FINE_STEP = 0.001
FINE_BELOW = 0.5
FLOOR = 0.03


class Model:
    def __init__(self, params):
        self.p = params

    def series(self, name):
        return [self.p[f"{name}_{index}"] for index in range(int(self.p[f"{name}_count"]))]

    def polynomial(self, name, celsius):
        return polyval(self.series(name), scaled(celsius))

    def n(self, celsius):
        return self.polynomial("n", celsius)

    def gate(self, level, celsius):
        return self.polynomial("bias", celsius) if level else 0.0

    def table(self, name, celsius):
        return interpolate(self.series("block_celsius"), self.series(name), celsius)

    def dibl(self, level, volts, celsius):
        knots = self.series("drain_volts")
        temps = self.series("law_celsius")
        rows = [[self.p[f"dibl{'b' if level else '0'}_{row}_{k}"] for k in range(len(knots))] for row in range(len(temps))]
        return interpolate(temps, [interpolate(knots, row, volts) for row in rows], celsius)

    def m1(self, level, gate, volts, celsius):
        """Weak inversion: prefactor and n at the reference drain, the 1 - exp(-V_DS/U_T) term and DIBL."""
        thermal = thermal_voltage(celsius)
        reference = self.p["reference_drain"]
        channel = (1 - math.exp(-volts / thermal)) / (1 - math.exp(-reference / thermal))
        return math.exp(self.polynomial("leak", celsius) + gate / (self.n(celsius) * thermal) + self.dibl(level, volts, celsius)) * channel

    def other(self, volts, celsius):
        temps = self.series("other_celsius")
        at_reference = interpolate_signed(temps, self.series("other"), celsius)
        return at_reference + interpolate(temps, self.series("other_slope"), celsius) * (volts - self.p["reference_drain"])

    def trip_level(self, which, slope, celsius):
        """A detector's effective trip on sense: its level tap, an offset, and its delay times the slope."""
        tap = self.polynomial(which, celsius)
        if f"{which}_offset_0" not in self.p:
            return tap
        return tap + self.table(f"{which}_offset", celsius) - slope * self.table(f"{which}_delay", celsius)


def discharge(model, celsius, level, to_floor=False, start=None):
    """Sense from release to below both trips in voltage steps, [(volts, seconds, step middle, m1's amperes there)], and the trip times.

    The first discharge starts where the release drop leaves sense, the second at the precharge level."""
    p = model.p
    capacitance = p["c_s"]
    bias = model.gate(level, celsius)
    tag = "b" if level else "0"
    fast = model.table(f"pull{tag}_fast", celsius)
    slow = model.table(f"pull{tag}_slow", celsius)
    tau = model.table(f"pull{tag}_tau", celsius)
    if start is None:
        start = p["v_pre"] if level else p["v_drop"]
    volts, seconds, slope, lag = start, 0.0, 0.0, 0.0
    current = model.m1(level, bias, volts, celsius)
    path = [(volts, seconds, volts, current)]
    trips = {"upper": None, "lower": None}
    while volts > FLOOR and (to_floor or trips["lower"] is None):
        step = min(COARSE_STEP, volts - FINE_BELOW) if volts > FINE_BELOW + 1e-12 else FINE_STEP
        middle = volts - step / 2
        gate = bias + fast * slope + lag
        current = model.m1(level, gate, middle, celsius)
        total = current + model.other(middle, celsius)
        if total <= 0:
            raise Failed(f"no discharge at {celsius} C, level {level}, {middle:.3f} V")
        delta = capacitance * step / total
        slope = -total / capacitance
        decay = math.exp(-delta / tau) if tau > 0 else 0.0
        lag = lag * decay + slow * slope * (1 - decay)
        before = volts
        volts -= step
        for which in ("upper", "lower"):
            if trips[which] is None:
                threshold = model.trip_level(which, -slope, celsius)
                if volts <= threshold:
                    trips[which] = seconds + delta * min(1.0, max(0.0, (before - threshold) / step))
        seconds += delta
        path.append((volts, seconds, middle, current))
    if not to_floor and (trips["upper"] is None or trips["lower"] is None):
        raise Failed(f"the model does not trip at {celsius} C, level {level}")
    return path, trips["upper"], trips["lower"]


# fit from the block runs

DRAIN_KNOTS = ([round(0.04 + 0.01 * k, 3) for k in range(17)] + [round(0.225 + 0.025 * k, 3) for k in range(10)]
               + [0.5, 0.6, 0.7, 0.8, 1.0, 1.2])
LAW_TEMPS = (0, 20, 40, 60, 80, 100)
PULL_BAND = 3e7
CAPACITANCE_FREQUENCY = 1e6


def put_series(params, name, numbers):
    params[f"{name}_count"] = len(numbers)
    for index, number in enumerate(numbers):
        params[f"{name}_{index}"] = number


def fit_law(folder, vdd):
    """n, the leakage prefactor and the levels as cubics in temperature; DIBL tables; the other current."""
    params = {"vdd": vdd, "reference_drain": REFERENCE_DRAIN}
    n, leak, bias, upper, lower, dibl = [], [], [], [], [], {}
    other, other_slope = [], []
    for celsius in DC_TEMPS:
        thermal = thermal_voltage(celsius)
        curves = {}
        for tag in "0b":
            _, drain, current, gate = table(folder / f"m1_{tag}_{celsius}c.txt", 3)
            current = [-value for value in current]
            if min(current) <= 0:
                raise Failed(f"m1 at {celsius} C, level {tag}: a drain current is not positive")
            curves[tag] = (drain, [math.log(value) for value in current], gate)
        at_reference = {tag: interpolate(curves[tag][0], curves[tag][1], REFERENCE_DRAIN) for tag in "0b"}
        gate = {tag: interpolate(curves[tag][0], curves[tag][2], REFERENCE_DRAIN) for tag in "0b"}
        n.append((gate["b"] - gate["0"]) / (thermal * (at_reference["b"] - at_reference["0"])))
        leak.append(at_reference["0"])
        bias.append(gate["b"])
        if celsius in LAW_TEMPS:
            reference_channel = math.log(1 - math.exp(-REFERENCE_DRAIN / thermal))
            knots = [knot for knot in DRAIN_KNOTS if knot <= max(curves["0"][0])]
            for tag in "0b":
                drain, logs, _ = curves[tag]
                dibl[(tag, celsius)] = [interpolate(drain, logs, knot) - at_reference[tag]
                                        - math.log(1 - math.exp(-knot / thermal)) + reference_channel for knot in knots]
        _, _, levels_upper, levels_lower, _ = table(folder / f"levels_{celsius}c.txt", 4, 1)
        upper.append(levels_upper[0])
        lower.append(levels_lower[0])
        _, sense, current = table(folder / f"other_{celsius}c.txt", 2)
        window = [(volts, -amperes) for volts, amperes in zip(sense, current) if volts <= 0.5]
        slope, intercept = fit_line(window)
        other.append(intercept + slope * REFERENCE_DRAIN)
        other_slope.append(slope)

    xs = [scaled(celsius) for celsius in DC_TEMPS]
    for name, numbers in (("n", n), ("leak", leak), ("bias", bias), ("upper", upper), ("lower", lower)):
        put_series(params, name, polyfit(xs, numbers, 3))
    put_series(params, "drain_volts", knots)
    put_series(params, "law_celsius", list(LAW_TEMPS))
    for (tag, celsius), row in dibl.items():
        for index, number in enumerate(row):
            params[f"dibl{tag}_{LAW_TEMPS.index(celsius)}_{index}"] = number
    put_series(params, "other_celsius", list(DC_TEMPS))
    put_series(params, "other", other)
    put_series(params, "other_slope", other_slope)
    return params


def fit_line(points):
    """Slope and intercept of a least-squares line through (x, y) points."""
    intercept, slope = polyfit([x for x, _ in points], [y for _, y in points], 1)
    return slope, intercept


def fit_pull(frequencies, real, imaginary):
    """Gate against sense as jw (fast + slow/(1 + jw tau)): fast and slow in seconds (volts per volt a second), tau."""
    points = [(2 * math.pi * f, complex(re, im) / complex(0, 2 * math.pi * f))
              for f, re, im in zip(frequencies, real, imaginary) if f <= PULL_BAND]
    best = None
    for step in range(241):
        tau = 10 ** (-10 + step * 5 / 240)
        rows, right = [], []
        for omega, response in points:
            shape = 1 / complex(1, omega * tau)
            rows += [[1.0, shape.real], [0.0, shape.imag]]
            right += [response.real, response.imag]
        normal = [[sum(row[i] * row[j] for row in rows) for j in range(2)] for i in range(2)]
        fast, slow = solve(normal, [sum(row[i] * value for row, value in zip(rows, right)) for i in range(2)])
        error = sum((fast * row[0] + slow * row[1] - value) ** 2 for row, value in zip(rows, right))
        if best is None or error < best[0]:
            best = (error, fast, slow, tau)
    return best[1:]


def nearest(frequencies, column, frequency):
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    return column[index], frequencies[index]


def window_variance(frequencies, spectrum, seconds):
    """Charge variance over one window from a one-sided current noise density (A/sqrt(Hz))."""
    def weight(f):
        x = math.pi * f * seconds
        return seconds ** 2 if x < 1e-6 else (math.sin(x) / (math.pi * f)) ** 2
    total = 0.0
    for k in range(1, len(frequencies)):
        low, high = frequencies[k - 1], frequencies[k]
        a = spectrum[k - 1] ** 2 * weight(low) * low
        b = spectrum[k] ** 2 * weight(high) * high
        total += (a + b) / 2 * math.log(high / low)
    return total


def fit_ac(folder, params, gate_coupling):
    """C_S, m1's drain capacitance, m1's pull on its gate at both levels, and the shot-noise factor of each discharge (an estimate from .noise)."""
    model = Model(params)
    sense, drain = [], []
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    for celsius in BLOCK_TEMPS:
        _, bench, alone = table(folder / f"cs_{celsius}c.txt", 2, 1)
        sense.append(bench[0] / omega)
        drain.append(alone[0] / omega)
    for celsius in BLOCK_TEMPS:
        for tag, level in (("0", 0), ("b", 1)):
            frequency, pull_real, pull_imaginary, overlap = table(folder / f"ac_{level}_{celsius}c.txt", 3)
            drain_gate = abs(overlap[0]) / (2 * math.pi * frequency[0])
            fast, slow, tau = fit_pull(frequency, pull_real, pull_imaginary)
            share = (drain_gate + gate_coupling) / drain_gate
            params.setdefault(f"pull{tag}_fast", []).append(fast * share)
            params.setdefault(f"pull{tag}_slow", []).append(slow * share)
            params.setdefault(f"pull{tag}_tau", []).append(tau)
    for name in [key for key, value in params.items() if isinstance(value, list)]:
        put_series(params, name, params.pop(name))
    put_series(params, "block_celsius", list(BLOCK_TEMPS))
    params["c_s"] = sum(sense) / len(sense)
    params["v_pre"] = params["vdd"]

    noise = {"0": [], "b": []}
    for celsius in BLOCK_TEMPS:
        for tag, level in (("0", 0), ("b", 1)):
            frequency, density = table(folder / f"noise_{level}_{celsius}c.txt", 1)
            amperes = -table(folder / f"op_{level}_{celsius}c.txt", 2, 1)[1][0]
            upper, lower = model.polynomial("upper", celsius), model.polynomial("lower", celsius)
            path, _, _ = discharge(model, celsius, level, start=params["v_pre"])
            seconds = descending([point[0] for point in path], [point[1] for point in path], lower) \
                - descending([point[0] for point in path], [point[1] for point in path], upper)
            noise[tag].append(window_variance(frequency, density, seconds) / (CHARGE * amperes * seconds))
    for tag in "0b":
        put_series(params, f"noise{tag}", noise[tag])
    return sum(drain) / len(drain)


def bench_current(model, celsius, level):
    """m1's current along the model's discharge as pwl pairs over sense, from 0 V to above the precharge."""
    path, _, _ = discharge(model, celsius, level, to_floor=True, start=model.p["v_pre"])
    points = sorted((middle, current) for _, _, middle, current in path[1:])
    thinned = [point for index, point in enumerate(points) if point[0] > FINE_BELOW or index % 5 == 0]
    top = model.p["vdd"] + 0.3
    pairs = [(0.0, 0.0)] + thinned + [(top, thinned[-1][1])]
    return "\n".join(f"+ {volts:.6f},{amperes:.8e}," for volts, amperes in pairs).rstrip(",")


def trip_deck(model, celsius, level, drain, netlist, drop=False):
    """A detector run with sel high, so that sense falls from the precharge level; with drop, sel is low as in the
    first discharge, and the run gives the level that the release drop leaves."""
    core, _ = bench_core(netlist)
    sel = 0.0 if drop else model.p["vdd"]
    fields = {"CELSIUS": celsius, "CURRENT": bench_current(model, celsius, level), "DRAIN_CAPACITANCE": f"{drain:.6e}",
              "BENCH_CORE": core, "SEL": f"{sel:g}", "RELEASE": RELEASE, "SETTLED": RELEASE + 3e-9,
              "DROPPED": RELEASE + DROP_SETTLED, "START": START_LEVEL}
    return deck(template("model_trip.sp", fields))


def fit_trips(model, found):
    """Each detector's offset and delay at each block temperature, from its trips at the slopes of both discharges.

    A trip is placed where the model's own discharge has fallen for the measured time from the start level, so the
    model gives back the detector runs' windows."""
    params = model.p
    params["v_pre"] = sum(found[key]["precharged"] for key in found) / len(found)
    levels = {}
    for celsius in BLOCK_TEMPS:
        for level in (0, 1):
            path, _, _ = discharge(model, celsius, level, to_floor=True, start=params["v_pre"])
            volts = [point[0] for point in path]
            seconds = [point[1] for point in path]
            start = descending(volts, seconds, START_LEVEL)
            for which in ("upper", "lower"):
                elapsed = found[(celsius, level)][which]
                trip = interpolate(seconds, volts, start + elapsed)
                middle = min(range(1, len(path)), key=lambda k: abs(path[k][0] - trip))
                amperes = path[middle][3] + model.other(trip, celsius)
                levels[(celsius, level, which)] = (trip, amperes / params["c_s"])
    for which in ("upper", "lower"):
        offsets, delays = [], []
        for celsius in BLOCK_TEMPS:
            (trip0, slope0), (trip1, slope1) = levels[(celsius, 0, which)], levels[(celsius, 1, which)]
            delay = (trip0 - trip1) / (slope1 - slope0)
            delays.append(delay)
            offsets.append(trip0 + slope0 * delay - model.polynomial(which, celsius))
        put_series(params, f"{which}_offset", offsets)
        put_series(params, f"{which}_delay", delays)
    return levels


def write_params(path, params, corner):
    lines = [f"# generated by benches/model.py, the model bench, from block runs at corner {corner} (make model-params)",
             "# polynomials are in x = (celsius - 50)/50, lowest power first; tables are indexed from 0"]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            if len(words) != 2:
                raise Failed(f"{path}: '{line.strip()}' is not one name and one value")
            params[words[0]] = float(words[1])
    return params


def gate_wiring(netlist):
    """The drawn core's wire capacitance between sense and m1's gate, none on a schematic run."""
    text = pathlib.Path(netlist).read_text()
    farads = 0.0
    if drawn(text):
        for line in subcircuit(text, "ll_core").splitlines():
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC" and {words[1].lower(), words[2].lower()} == {"sense", "gate"}:
                farads += float(words[3])
    return farads


def subcircuit(text, name):
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{name}\s.*?^[ \t]*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise Failed(f"no {name} in the netlist")
    return match[0]


def drawn(text):
    """The netlist holds the extracted core, which is flat."""
    return bool(DRAWN_CORE.search(text)) and not re.search(r"^\s*x\S*\s.*\sll_sense\s*$", subcircuit(text, "ll_core"), re.M | re.I)


def device_nodes(line):
    words = line.split(";")[0].split()
    return [word for word in words[1:] if "=" not in word][:-1]


def bench_core(netlist):
    """ll_core without m1, with sense as a port, and m1 on its own: from the drawn core's netlist when it is
    there (so that the detectors keep their drawn wiring), else from the schematic."""
    text = pathlib.Path(netlist).read_text()
    if drawn(text):
        core = subcircuit(text, "ll_core").splitlines()
        m1 = [line for line in core[1:-1] if line.split() and line.split()[0][0] in "xXmM"
              and "sg13_lv_nmos" in line.lower() and len(device_nodes(line)) == 4
              and device_nodes(line)[1].lower() == "gate" and "sense" in map(str.lower, device_nodes(line)[::2])]
        if not m1:
            raise Failed("no m1 on sense and gate in the drawn core")
        body = [line for line in core[1:-1] if line not in m1]
    else:
        source = text if DRAWN_CORE.search(text) else (ROOT / "circuit" / "ll_core.sp").read_text()
        core = subcircuit(source, "ll_core").splitlines()
        # ll_sense's own nets are SENSE, GATE and VSS, the ports of ll_m1
        m1 = [line for line in subcircuit(text, "ll_sense").splitlines()[1:-1]
              if line.split() and line.split()[0][0] in "xXmM" and "cap_cmim" not in line]
        body = [f"xsense_capacitor SENSE VSS {sense_capacitor(netlist)}" if re.match(r"^\s*xsense\s", line, re.I) else line
                for line in core[1:-1]]
    ports = core[0].split()[2:]
    core_text = "\n".join([f".subckt ll_core_bench {' '.join(ports)} SENSE"] + body + [".ends ll_core_bench"])
    m1_text = "\n".join([".subckt ll_m1 SENSE GATE VSS"] + m1 + [".ends ll_m1"])
    return core_text, m1_text


def sense_capacitor(netlist):
    """The cap_cmim line of ll_sense, which stands for ll_sense in the schematic core without m1."""
    found = re.search(r"^\s*x\w*\s+\S+\s+\S+\s+(cap_cmim\s+.*)$", subcircuit(pathlib.Path(netlist).read_text(), "ll_sense"),
                      re.M | re.I)
    if not found:
        raise Failed("no cap_cmim in ll_sense")
    return found[1].strip()


# the extracted core and the model at the sweep's temperatures

def core_deck(celsius):
    """The core's own sweep bench, narrowed to one temperature, so that the six run side by side."""
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    # the drawn core comes extracted in the netlist; a schematic run may have to build it from its leaves
    extra = [] if DRAWN_CORE.search(netlist.read_text()) else [ROOT / "circuit" / "ll_core.sp"]
    text, loops = SWEEP_LOOP.subn(f"foreach celsius {celsius}", (BENCHES / "core_sweep.sp").read_text())
    if loops != 1:
        raise Failed(f"core_sweep.sp: {loops} temperature loops, not one")
    return deck(text, extra)


def spice_windows(log, celsius):
    found = values(log)
    windows = []
    for name in (f"t0_{celsius}c", f"tb_{celsius}c"):
        window = found.get(name)
        if window is None or not window > 0:
            raise Failed(f"core at {celsius} C: no {name}")
        windows.append(window)
    return windows


def run_model(folder, params_path, temps):
    """The model in Icarus: one release at each gate level and temperature, timed from trip_hi to trip_lo."""
    built = folder / "model_tb.vvp"
    sources = [ROOT / "rtl" / "ll_core_model.sv", BENCHES / "model_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(built), *map(str, sources)], capture_output=True, text=True)
    if done.returncode or done.stdout.strip() or done.stderr.strip():
        raise Failed(f"iverilog: {(done.stdout + done.stderr).strip() or f'exit {done.returncode}'}")
    arguments = [f"+params={params_path}", f"+count={len(temps)}"] + [f"+celsius{k}={t}" for k, t in enumerate(temps)]
    done = subprocess.run(["vvp", "-n", str(built), *arguments], capture_output=True, text=True)
    (folder / "model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise Failed(f"vvp: exit {done.returncode}; see {folder / 'model_tb.log'}")
    found = values(done.stdout)
    return {temp: reading.need(found, f"lnr_model_{temp}c") for temp in temps}


def agreement(model_lnr, spice_lnr):
    """Model against the extracted core on lnR, in degrees through dT/dlnR = T/lnR."""
    figures = {}
    errors = []
    for temp in reading.SWEEP_TEMPS:
        figures[f"lnr_model_{temp}c"] = model_lnr[temp]
        figures[f"lnr_spice_{temp}c"] = spice_lnr[temp]
        errors.append((temp + reading.ZERO_C) / spice_lnr[temp] * abs(model_lnr[temp] - spice_lnr[temp]))
    figures["model_err_c"] = max(errors)
    return figures


def noise_estimate_c(model, celsius):
    """One sigma of a reading from single discharges, in degrees: an estimate from .noise, through the shot-noise
    factors and each window's charge."""
    charge = model.p["c_s"] * (model.polynomial("upper", celsius) - model.polynomial("lower", celsius))
    variance = sum(model.table(name, celsius) * CHARGE / charge for name in ("noise0", "noiseb"))
    _, upper0, lower0 = discharge(model, celsius, 0)
    _, upper1, lower1 = discharge(model, celsius, 1)
    lnr = math.log((lower0 - upper0) / (lower1 - upper1))
    return math.sqrt(variance) * (celsius + reading.ZERO_C) / lnr


def bench(folder, corner, vdd):
    netlist = os.environ["SIGNOFF_NETLIST"]
    core, m1 = bench_core(netlist)
    gate_coupling = gate_wiring(netlist)
    temps = " ".join(map(str, DC_TEMPS))
    blocks = " ".join(map(str, BLOCK_TEMPS))
    drain_sweep = f"0.04 {vdd} 0.01"
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        dc = pool.submit(simulate, folder, "dc", deck(template("model_dc.sp", {
            "TEMPS": temps, "DRAIN_SWEEP": drain_sweep, "SENSE_SWEEP": "0.04 0.5 0.02", "VDD": vdd, "MID": REFERENCE_DRAIN})))
        ac = pool.submit(simulate, folder, "ac", deck(template("model_ac.sp", {
            "TEMPS": blocks, "VDD": vdd, "MID": REFERENCE_DRAIN,
            "NOISE_BAND": f"{NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"})))
        cs = pool.submit(simulate, folder, "cs", deck(template("model_cs.sp", {
            "TEMPS": blocks, "MID": REFERENCE_DRAIN, "BENCH_CORE": core, "M1": m1, "FREQUENCY": f"{CAPACITANCE_FREQUENCY:g}"})))
        cores = {temp: pool.submit(simulate, folder, f"core_{temp}c", core_deck(temp), True) for temp in reading.SWEEP_TEMPS}
        dc.result()
        ac.result()
        cs.result()

        params = fit_law(folder, vdd)
        drain = fit_ac(folder, params, gate_coupling)
        model = Model(params)
        trips = {(temp, level): pool.submit(simulate, folder, f"trip_{level}_{temp}c",
                                            trip_deck(model, temp, level, drain, netlist), True)
                 for temp in BLOCK_TEMPS for level in (0, 1)}
        dropped = pool.submit(simulate, folder, "drop", trip_deck(model, BLOCK_TEMPS[0], 0, drain, netlist, drop=True), True)
        found = {}
        for key, future in trips.items():
            measured = values(future.result())
            found[key] = {name: reading.need(measured, name) for name in ("precharged", "upper", "lower")}
        fit_trips(model, found)
        params["v_drop"] = reading.need(values(dropped.result()), "dropped")
        params_path = folder / "model_params.txt"
        write_params(params_path, params, corner)

        model_lnr = run_model(folder, params_path, reading.SWEEP_TEMPS)
        spice_lnr = {}
        for temp, future in cores.items():
            window0, window1 = spice_windows(future.result(), temp)
            spice_lnr[temp] = reading.log_ratio(window0, window1)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    figures = {"model_n_0c": model.n(0), "model_n_100c": model.n(100), "model_cs_ff": params["c_s"] * 1e15,
               "model_noise_est_c_100c": noise_estimate_c(model, 100)}
    figures |= agreement(model_lnr, spice_lnr)

    # quantisation through the controller's code, at the corner that the specification names
    if corner == "tt":
        figures["quant_step_c"] = logic.quantisation(params_path, folder / "quantisation")
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: model.py (in a signoff command bench)", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    began = time.monotonic()
    try:
        figures = bench(folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
    except (Failed, logic.Failed, reading.Missing, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    (folder / "model_time.txt").write_text(f"{time.monotonic() - began:.1f} s\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
