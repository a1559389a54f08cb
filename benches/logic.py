"""Runs the controller's testbench in Icarus around the real-number model of the core, and prints its figures."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import reading

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ["rtl/ll_ctrl.sv", "rtl/ll_counter.sv", "rtl/ll_clock_gate.sv", "rtl/ll_delay_line.sv", "rtl/ll_log2.sv"]
ENCODER = ["benches/log2_tb.sv", "rtl/ll_log2.sv"]
ENCODER_FIGURES = ("log2_error_lsb", "log2_count_error_lsb", "log2_clocks")
MODEL = ROOT / "rtl" / "ll_core_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WORKERS = min(8, os.cpu_count() or 1)
CLK_NS = 4.0
FRACTION = 512
TAPS = 56

# rising delay of one sg13g2_dlygate4sd1_1 into 6 fF (the next cell, a sample flip-flop and the tap
# multiplexer) at its own settled output slew, from the kit's libs.ref/sg13g2_stdcell/lib:
# tt sg13g2_stdcell_typ_1p20V_25C.lib, ss and sf sg13g2_stdcell_slow_1p08V_125C.lib,
# ff and fs sg13g2_stdcell_fast_1p32V_m40C.lib (the kit has no Liberty at the skewed corners)
TAP_NS = {"tt": 0.1379, "ss": 0.2245, "ff": 0.0899, "sf": 0.2245, "fs": 0.0899}

# a 1 C sweep takes up to some 50 million clk at ss, so each corner's sweep is dealt out over
# interleaved processes
SWEEP_SPLIT = 6
SWEEP_TEMPS = range(0, 101)
# fine sweeps near 100 C: the quantisation step at tt, and at ff with and without the dither
FINE = (99.0, 100.0, 0.01)
FINE_FF = (99.5, 100.0, 0.01)
FINE_SPLIT = 2
TEST_MODE_TEMPS = "0,25,50,75,100"
BAD_INPUTS = ("trip_lo_stuck", "trip_hi_stuck", "trip_hi_pulses", "start_during", "reset_during", "strobe_in_normal_mode",
              "gates_swapped")

# calibration spread: parts, each trimmed from the first and from the mean of this many noisy conversions
SPREAD_PARTS = 40
SPREAD_AVERAGE = 16

# the code against the model's own window ratio, both trimmed at 20 and 90 C
LOGIC_ERROR_LIMIT_C = 0.5

CONVERSION = re.compile(r"^conversion celsius=(\S+) code=(\d+) overflow=([01]) r0=(\d+) rb=(\d+) "
                        r"window0_ns=(\S+) windowb_ns=(\S+) taps=(\d+)$")
RAW = re.compile(r"^raw celsius=(\S+) gate=([01]) count=(\d+) width_ns=(\S+) period_ns=(\S+)$")
CHECK = re.compile(r"^check (.+) (pass|fail)$")
UNKNOWN = re.compile(r"^reset_unknown = (\d+)$")
END = re.compile(r"^end of test (\S+)$")
KNOWN = ("conversion", "raw ", "check ", "reset_unknown", "end of test")


class Failed(Exception):
    pass


def parse(text, name):
    """Results of one testbench run; a garbled line or a missing end fails."""
    found = {"conversions": [], "raw": [], "checks": [], "unknown": None}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(KNOWN):
            continue
        if match := CONVERSION.match(line):
            celsius, code, overflow, r0, rb, window0, windowb, taps = match.groups()
            found["conversions"].append({"celsius": float(celsius), "code": int(code), "overflow": int(overflow),
                                         "r0": int(r0), "rb": int(rb), "window0_ns": float(window0),
                                         "windowb_ns": float(windowb), "taps": int(taps)})
        elif match := RAW.match(line):
            celsius, gate, count, width, period = match.groups()
            found["raw"].append({"celsius": float(celsius), "gate": int(gate), "count": int(count),
                                 "width_ns": float(width), "period_ns": float(period)})
        elif match := CHECK.match(line):
            found["checks"].append((match[1], match[2] == "pass"))
        elif match := UNKNOWN.match(line):
            found["unknown"] = int(match[1])
        elif match := END.match(line):
            ended = match[1] == name
        else:
            raise Failed(f"unreadable line '{line}'")
    if not ended:
        raise Failed(f"test {name} did not reach its end")
    return found


def lnr(code):
    return code * math.log(2) / FRACTION


def readings(points, log_ratio):
    """Trimmed readings at 20 and 90 C from the conversions of one corner, by temperature."""
    ratios = {point["celsius"]: log_ratio(point) for point in points}
    for trim in reading.TRIM_POINTS:
        if trim not in ratios:
            raise Failed(f"no conversion at the trim point {trim} C")
    trim = reading.two_point_trim(ratios)
    return {celsius: reading.reading_c(ratio, *trim) for celsius, ratio in ratios.items()}


def code_ratio(point):
    return lnr(point["code"])


def exact_ratio(point):
    if point["window0_ns"] <= 0 or point["windowb_ns"] <= 0:
        raise Failed(f"no model window at {point['celsius']} C")
    return math.log(point["window0_ns"] / point["windowb_ns"])


def trimmed_errors(points):
    """Error after trim of the code, and of the code against the exact window ratio, in C."""
    code = readings(points, code_ratio)
    exact = readings(points, exact_ratio)
    return ({celsius: code[celsius] - celsius for celsius in code},
            {celsius: code[celsius] - exact[celsius] for celsius in code})


def monotonic_faults(points):
    """Steps of a sweep at which the code does not fall as the temperature rises."""
    ordered = sorted(points, key=lambda point: point["celsius"])
    return sum(high["code"] >= low["code"] for low, high in zip(ordered, ordered[1:]))


def repeats_fit(repeats, window_ns):
    """Repeats double from one until the sum reaches 1024 counts or there are 64, within a count a discharge."""
    counts = window_ns / CLK_NS
    if repeats < 1 or repeats > 64 or repeats & (repeats - 1):
        return False
    enough = repeats == 64 or repeats * counts >= 1024 - repeats
    not_more = repeats == 1 or (repeats // 2) * counts < 1024 + repeats // 2
    return enough and not_more


def repeat_faults(points):
    return sum(not (repeats_fit(point["r0"], point["window0_ns"]) and repeats_fit(point["rb"], point["windowb_ns"]))
               for point in points)


def quantisation_step(points, fine):
    """Largest jump of the trimmed reading between neighbouring points of a fine sweep, in C."""
    trims = [point for point in points if point["celsius"] in reading.TRIM_POINTS]
    values = readings(trims + fine, code_ratio)
    ordered = sorted(point["celsius"] for point in fine)
    if len(ordered) < 2:
        raise Failed("the fine sweep has fewer than two points")
    return max(abs(values[high] - values[low]) for low, high in zip(ordered, ordered[1:]))


def raw_count_error(raw):
    if not raw:
        raise Failed("no raw counts were read")
    return max(abs(entry["count"] - entry["width_ns"] / entry["period_ns"]) for entry in raw)


def compile_bench(folder, model):
    benches = sorted(str(path) for path in (ROOT / "benches").glob("logic_*.sv"))
    built = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_tb", "-o", str(built), *benches,
               *(str(ROOT / path) for path in CONTROLLER), str(model)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"iverilog failed; see {folder / 'compile.log'}")
    return built


def encoder(folder):
    """The log2 encoder against exact log2 of every normalised value and of counts over every octave."""
    built = folder / "encoder.vvp"
    command = ["iverilog", "-g2012", "-s", "log2_tb", "-o", str(built), *(str(ROOT / path) for path in ENCODER)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "encoder_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"iverilog failed on the encoder; see {folder / 'encoder_compile.log'}")
    done = subprocess.run(["vvp", "-n", str(built)], cwd=folder, capture_output=True, text=True)
    log = folder / "encoder.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"encoder: vvp exited with {done.returncode}; see {log}")
    figures = {}
    for name, value in re.findall(r"^(log2_\w+) = (\S+)$", done.stdout, re.M):
        if name in figures:
            raise Failed(f"the encoder bench gives {name} twice")
        figures[name] = float(value)
    missing = [name for name in ENCODER_FIGURES if name not in figures]
    if missing:
        raise Failed(f"the encoder bench gives no {', '.join(missing)}")
    found = parse("\n".join(line for line in done.stdout.splitlines() if not line.startswith("log2_")), "log2")
    faults = [name for name, passed in found["checks"] if not passed]
    if not found["checks"]:
        raise Failed("the encoder bench made no checks")
    figures["encoder_checks"] = len(found["checks"])
    figures["encoder_failures"] = len(faults)
    return figures, faults


def fine_temps(index, split, sweep=FINE):
    low, high, step = sweep
    return low + index * step, high, split * step


def jobs(params):
    """(label, test, corner, plusargs) for every run, the longest first."""
    todo = []
    for corner in ("ss", "sf", "tt", "fs", "ff"):
        for index in range(SWEEP_SPLIT):
            todo.append((f"sweep_{corner}_{index}", "sweep", corner,
                         [f"+from={index}", f"+to={SWEEP_TEMPS[-1]}", f"+step={SWEEP_SPLIT}"]))
    todo.append(("trip_lo_stuck", "trip_lo_stuck", "tt", []))
    for suffix, extra in (("", []), ("_no_dither", ["+no_dither"])):
        todo.append((f"trim_ff{suffix}", "sweep", "ff", ["+from=20", "+to=90", "+step=70", *extra]))
        for index in range(FINE_SPLIT):
            low, high, step = fine_temps(index, FINE_SPLIT, FINE_FF)
            todo.append((f"fine_ff{suffix}_{index}", "sweep", "ff",
                         [f"+from={low:.2f}", f"+to={high:.2f}", f"+step={step:.2f}", *extra]))
    todo.append(("test_mode", "test_mode", "tt", [f"+temps={TEST_MODE_TEMPS}"]))
    todo += [(name, name, "tt", []) for name in BAD_INPUTS]
    todo.append(("reset", "reset", "tt", []))
    return todo


def run_one(folder, built, params, job):
    label, test, corner, plusargs = job
    command = ["vvp", "-n", str(built), f"+test={test}", f"+params={params[corner]}", f"+tap_ns={TAP_NS[corner]}", *plusargs]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{label}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"{label}: vvp exited with {done.returncode}; see {log}")
    return label, parse(done.stdout, test)


def run_all(folder, model, params, todo):
    built = compile_bench(folder, model)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(lambda job: run_one(folder, built, params, job), todo))


def parameter_files(params_folder):
    files = {corner: params_folder / f"{corner}.txt" for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise Failed(f"model parameters missing: {', '.join(missing)}")
    return files


def figures(results):
    """Figures of the bench from the parsed runs, and the names of the checks that failed."""
    figures = {}
    faults = [name for result in results.values() for name, passed in result["checks"] if not passed]
    logic_errors = []
    for corner in CORNERS:
        points = [point for label, result in results.items() if label.startswith(f"sweep_{corner}_")
                  for point in result["conversions"]]
        temps = sorted(point["celsius"] for point in points)
        if temps != [float(celsius) for celsius in SWEEP_TEMPS]:
            raise Failed(f"the {corner} sweep lacks temperatures")
        errors, logic = trimmed_errors(points)
        figures[f"err_trimmed_c_{corner}"] = abs(reading.worst(errors.values()))
        figures[f"logic_err_c_{corner}"] = abs(reading.worst(logic.values()))
        logic_errors += logic.values()
        taps = {point["taps"] for point in points}
        figures[f"taps_per_period_{corner}"] = min(taps)
        figures[f"code_0c_{corner}"] = next(point["code"] for point in points if point["celsius"] == 0)
        figures[f"code_100c_{corner}"] = next(point["code"] for point in points if point["celsius"] == 100)
        if any(point["overflow"] for point in points):
            faults.append(f"overflow_clear {corner}")
        if monotonic_faults(points):
            faults.append(f"monotonic {corner}")
        if repeat_faults(points):
            faults.append(f"repeats {corner}")
        if not all(1 < count < TAPS for count in taps):
            faults.append(f"line_spans_period {corner}")
        if figures[f"logic_err_c_{corner}"] > LOGIC_ERROR_LIMIT_C:
            faults.append(f"logic_error {corner}")
    figures["err_trimmed_c_max"] = max(figures[f"err_trimmed_c_{corner}"] for corner in CORNERS)
    figures["logic_err_c_max"] = abs(reading.worst(logic_errors))

    for suffix in ("", "_no_dither"):
        trims = results[f"trim_ff{suffix}"]["conversions"]
        fine = [point for index in range(FINE_SPLIT) for point in results[f"fine_ff{suffix}_{index}"]["conversions"]]
        figures[f"quant_step_c_ff{suffix}"] = quantisation_step(trims, fine)
        if any(point["overflow"] for point in trims + fine):
            faults.append(f"overflow_clear fine ff{suffix}")
    figures["code_100c_ff_no_dither"] = next(point["code"] for index in range(FINE_SPLIT)
                                             for point in results[f"fine_ff_no_dither_{index}"]["conversions"]
                                             if abs(point["celsius"] - 100) < 1e-6)

    raw = results["test_mode"]["raw"]
    figures["raw_count_error"] = raw_count_error(raw)
    figures["raw_counts_read"] = len(raw)
    if results["reset"]["unknown"] is None:
        raise Failed("the reset test printed no count of unknown outputs")
    figures["reset_unknown"] = results["reset"]["unknown"]
    figures["checks"] = sum(len(result["checks"]) for result in results.values()) + 5 * len(CORNERS) + 2
    figures["failures"] = len(faults)
    return figures, faults


def write_sweeps(folder, results):
    """Each corner's 1 C sweep as temperature, lnR of the code and error after trim, for the datasheet's plots."""
    for corner in CORNERS:
        points = sorted((point for label, result in results.items() if label.startswith(f"sweep_{corner}_")
                         for point in result["conversions"]), key=lambda point: point["celsius"])
        errors, _ = trimmed_errors(points)
        lines = ["# celsius lnr err_c, from the model through the controller's code"]
        lines += [f"{point['celsius']:g} {code_ratio(point):.6f} {errors[point['celsius']]:.4f}" for point in points]
        (folder / f"sweep_{corner}.txt").write_text("\n".join(lines) + "\n")


def quantisation(params_file, folder, model=MODEL):
    """quant_step_c at tt for one parameter file: trim at 20 and 90 C, then 99 to 100 C in 0.01 C steps."""
    folder.mkdir(parents=True, exist_ok=True)
    params = {"tt": pathlib.Path(params_file).resolve()}
    if not params["tt"].is_file():
        raise Failed(f"model parameters missing: {params['tt']}")
    todo = [("trim_tt", "sweep", "tt", ["+from=20", "+to=90", "+step=70"])]
    for index in range(WORKERS - 1):
        low, high, step = fine_temps(index, WORKERS - 1)
        todo.append((f"fine_tt_{index}", "sweep", "tt", [f"+from={low:.2f}", f"+to={high:.2f}", f"+step={step:.2f}"]))
    results = run_all(folder, model, params, todo)
    failed = [name for result in results.values() for name, passed in result["checks"] if not passed]
    if failed:
        raise Failed(f"testbench checks failed: {', '.join(failed)}")
    fine = [point for label, result in results.items() if label.startswith("fine_") for point in result["conversions"]]
    return quantisation_step(results["trim_tt"]["conversions"], fine)


def spread_errors(sweep, trims, averaged):
    """Error after trim over a noiseless sweep, with the trim codes from the first or the mean of noisy conversions."""
    codes = {}
    for trim in reading.TRIM_POINTS:
        found = [point["code"] for point in trims if point["celsius"] == trim]
        if len(found) < averaged:
            raise Failed(f"{len(found)} noisy conversions at {trim} C, fewer than {averaged}")
        codes[trim] = sum(found[:averaged]) / averaged
    trim = reading.two_point_trim({celsius: lnr(code) for celsius, code in codes.items()})
    return {point["celsius"]: reading.reading_c(code_ratio(point), *trim) - point["celsius"] for point in sweep}


def three_sigma(values):
    mean = sum(values) / len(values)
    return 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread(params_file, folder, model=MODEL, parts=SPREAD_PARTS):
    """3 sigma of the error after trim at tt over parts trimmed from 1 and from 16 noisy conversions, in C."""
    params = {"tt": pathlib.Path(params_file).resolve()}
    if not params["tt"].is_file():
        raise Failed(f"model parameters missing: {params['tt']}")
    todo = [(f"sweep_tt_{index}", "sweep", "tt", [f"+from={index}", f"+to={SWEEP_TEMPS[-1]}", f"+step={SWEEP_SPLIT}"])
            for index in range(SWEEP_SPLIT)]
    todo += [(f"spread_{part}", "spread", "tt", [f"+seed={part}", f"+conversions={SPREAD_AVERAGE}"])
             for part in range(1, parts + 1)]
    results = run_all(folder, model, params, todo)
    failed = [name for result in results.values() for name, passed in result["checks"] if not passed]
    if failed:
        raise Failed(f"testbench checks failed: {', '.join(failed)}")
    sweep = [point for label, result in results.items() if label.startswith("sweep_") for point in result["conversions"]]
    figures = {}
    for averaged in (1, SPREAD_AVERAGE):
        errors = [spread_errors(sweep, results[f"spread_{part}"]["conversions"], averaged) for part in range(1, parts + 1)]
        figures[f"spread_3sigma_c_{averaged}"] = max(three_sigma([error[celsius] for error in errors])
                                                      for celsius in errors[0])
    figures["spread_parts"] = parts
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="controller testbench in Icarus")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="model source")
    parser.add_argument("--params", type=pathlib.Path, default=PARAMS, help="folder of <corner>.txt model parameters")
    parser.add_argument("--quantisation", type=pathlib.Path, metavar="PARAMS",
                        help="print quant_step_c at tt for this parameter file only")
    parser.add_argument("--spread", type=pathlib.Path, metavar="PARAMS",
                        help="print the calibration spread at tt for this parameter file only")
    parser.add_argument("--encoder", action="store_true", help="run the log2 encoder's bench only")
    options = parser.parse_args(argv[1:])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not options.model.is_file():
            raise Failed(f"model missing: {options.model}")
        if options.quantisation:
            print(f"quant_step_c = {quantisation(options.quantisation, folder, options.model.resolve()):.6g}")
            return 0
        if options.spread:
            for name, value in spread(options.spread, folder, options.model.resolve()).items():
                print(f"{name} = {value:.6g}")
            return 0
        if options.encoder:
            values, faults = encoder(folder)
            for name in faults:
                print(f"failed: {name}")
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
            return 0
        params = parameter_files(options.params.resolve())
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
            encoded = side.submit(encoder, folder)
            results = run_all(folder, options.model.resolve(), params, jobs(params))
            encoder_values, encoder_faults = encoded.result()
        values, faults = figures(results)
        values.update(encoder_values)
        faults += encoder_faults
        values["checks"] += encoder_values["encoder_checks"]
        values["failures"] = len(faults)
        write_sweeps(folder, results)
    except (OSError, Failed, reading.Missing, KeyError, StopIteration, ZeroDivisionError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name in faults:
        print(f"failed: {name}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
