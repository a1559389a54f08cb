"""Runs test-mode conversions, one ngspice deck a case, and prints the trip times and the readings."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import reading

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRAWN_SWITCH = "0.4u"
WEAK_SWITCH = "1.6u"
FAILURE = re.compile(r"^\s*(Error: time reversal|Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open|no such command", re.M)
# a case that stops on 'timestep too small', or on a time step that the controller's co-simulation
# refuses to take back, is run again with these solver tolerances, in turn, because both depend on
# the time steps that they give; each run keeps its own log
RETRIED = re.compile(r"Timestep too small|time reversal")
RETRY_OPTIONS = ["", "chgtol=1e-17", "abstol=1e-16", "chgtol=1e-18"]
DRAWN_CORE = re.compile(r"^\s*\.subckt\s+ll_core\s", re.M | re.I)

# label, temperature, supply (None: the corner's), step between the discharges, precharge switch length
CASES = {
    "sweep": [(f"{temp}c", temp, None, 0.0, DRAWN_SWITCH) for temp in reading.SWEEP_TEMPS],
    "supply": [("20c", 20, 1.2, 0.0, DRAWN_SWITCH), ("90c", 90, 1.2, 0.0, DRAWN_SWITCH),
               ("1v08", 50, 1.08, 0.0, DRAWN_SWITCH), ("1v20", 50, 1.2, 0.0, DRAWN_SWITCH),
               ("1v32", 50, 1.32, 0.0, DRAWN_SWITCH),
               ("step_down", 50, 1.2, -0.06, DRAWN_SWITCH), ("step_up", 50, 1.2, 0.06, DRAWN_SWITCH)],
    "precharge": [(f"{name}_{temp}c", temp, None, 0.0, length)
                  for name, length in (("drawn", DRAWN_SWITCH), ("weak", WEAK_SWITCH)) for temp in (0, 100)],
}


# ripple on a pin from the release of the first discharge on, at 100 C where the discharges are fastest:
# 20 mV on VDD and 1 mV on VREF, each at three frequencies, against clean conversions
QUIET = ("0", "0")
RIPPLE_START = 16.384e-6
RIPPLES = {f"{pin}_{name}": (f"sin(0 {amplitude} {hertz:g} {RIPPLE_START:g})", "0")[::1 if pin == "vdd" else -1]
           for pin, amplitude in (("vdd", 0.02), ("vref", 0.001))
           for name, hertz in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7))}
CASES["ripple"] = ([(f"{temp}c", temp, None, 0.0, DRAWN_SWITCH) for temp in (20, 90, 100)]
                   + [(label, 100, None, 0.0, DRAWN_SWITCH, waves) for label, waves in RIPPLES.items()])

# what drives the core's pd: the controller, which holds it low through test mode, or the bench. The woken
# case falls at 20 us, the strobe edge that enters the first precharge, as the controller does in normal mode
CONTROLLER_PD = "vcore_pd pd core_pd 0"
HELD_PD = "vcore_pd pd_source 0 0\nrcore_pd pd_source core_pd 1k"
WOKEN_PD = ("xbuf_pd core_pd pd_in vdd 0 sg13g2_buf_2\n"
            "vcore_pd pd_source 0 pwl(0 0 10u {level} 20u {level} 20.001u 0)\nrcore_pd pd_source pd_in 1k")

KINDS = (*CASES, "convert", "wake")


def cases(kind):
    """A convert run is one case at the corner's own temperature, and a wake run two."""
    if kind == "convert":
        return [("conv", float(os.environ["SIGNOFF_TEMP"]), None, 0.0, DRAWN_SWITCH)]
    if kind == "wake":
        celsius = float(os.environ["SIGNOFF_TEMP"])
        return [("settled", celsius, None, 0.0, DRAWN_SWITCH, QUIET, HELD_PD),
                ("woken", celsius, None, 0.0, DRAWN_SWITCH, QUIET, WOKEN_PD)]
    return CASES[kind]


def deck(label, celsius, level, step, switch_length, options, ripple=QUIET, drive=CONTROLLER_PD):
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    lines = [f"lumen-leak conversion {label}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{netlist}"']
    # the drawn core comes extracted in the netlist; the schematic benches build it from its leaves
    if not DRAWN_CORE.search(netlist.read_text()):
        lines.append(f'.include "{ROOT}/circuit/ll_core.sp"')
    lines.append('.include "ctrl_io.sp"')
    if options:
        lines.append(f".option {options}")
    body = (ROOT / "benches" / "pair.sp").read_text()
    # the alter erases the kit's mismatch draw of the switch length, so only the weak case has it
    alter = "" if switch_length == DRAWN_SWITCH else f"alter @n.xcore.xpre.xmp.nsg13_hv_pmos[l] = {switch_length}"
    fields = {"LABEL": label, "CELSIUS": f"{celsius:g}", "STEP": f"{step:g}", "SWITCH_ALTER": alter,
              "VDD_RIPPLE": ripple[0], "VREF_RIPPLE": ripple[1], "CORE_PD": drive}
    for name, value in fields.items():
        body = body.replace(f"@{name}@", value)
    lines.append(body)
    if level is not None:
        lines.append(f".param level={level:g}")
    return "\n".join(lines) + "\n.end\n"


def run(kind, folder):
    # without the controller d_cosim never answers and ngspice spins on the first case
    built = ROOT / "build" / "rtl" / "ll_ctrl.vvp"
    if not built.is_file():
        raise reading.Missing(f"the controller is not built ({built} is missing): run make rtl first")

    # ngspice lowers the case of a path in sim_args, so the controller is linked beside the decks
    controller = folder / "controller.vvp"
    controller.unlink(missing_ok=True)
    controller.symlink_to(built)
    fragment = (ROOT / "benches" / "ctrl_io.sp").read_text().replace("$ROOT/build/rtl/ll_ctrl.vvp", "./controller.vvp")
    (folder / "ctrl_io.sp").write_text(fragment)
    # the cases are independent decks, so they run side by side; the text keeps the cases' order
    todo = cases(kind)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(todo)) as pool:
        return "".join(pool.map(lambda case: run_case(folder, *case), todo))


def run_case(folder, label, celsius, level, step, switch_length, ripple=QUIET, drive=CONTROLLER_PD):
    for attempt, options in enumerate(RETRY_OPTIONS):
        path = folder / f"case_{label}{'_retry' * bool(attempt)}{attempt or ''}.sp"
        path.write_text(deck(label, celsius, level, step, switch_length, options, ripple, drive))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        found = FAILURE.search(log)
        if not (done.returncode or found):
            break
        if not found or not RETRIED.search(found[0]) or attempt == len(RETRY_OPTIONS) - 1:
            raise reading.Missing(f"case {label}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {path.with_suffix('.log')}")
    text = f"retries_{label} = {attempt}\ncelsius_{label} = {celsius:g}\n"
    text += "\n".join(line for line in log.splitlines() if line.startswith(("t0_", "tb_", "ideal0_", "ideal1_", "raw0_", "raw1_", "vbias_excursion_", "vref_load_ua_", "vref_change_na_", "conv_time_ms_", "iavg_ua_"))) + "\n"
    return text


def main(argv):
    if len(argv) != 2 or argv[1] not in KINDS:
        print(f"usage: pairs.py {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        text = run(argv[1], folder)
        (folder / "pairs.log").write_text(text)
        figures = reading.figures(argv[1], text, lambda name: (folder / name).read_text())
        if argv[1] == "sweep":
            (folder / "reading.txt").write_text(reading.table(reading.values(text), figures))
    except (OSError, KeyError, reading.Missing, ZeroDivisionError) as error:
        print(f"pairs.py: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
