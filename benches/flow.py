"""Takes ll_ctrl through the stock OpenROAD flow, times the routed design at the slow and fast corners, and
takes the energy of one conversion, controller and analog core."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ll_ctrl.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "ll_ctrl"
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# liberty and wire capacitance scale of each corner; the kit's extraction rules are nominal, and
# the spread of its other rule sets is 12% either way
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
LINE_CELLS = "release_line.stage*"

# power: activity from a gate-level simulation of the routed netlist with the core's model at tt,
# 27 C, one window between conversions and one conversion, at the typical Liberty and nominal wiring
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_VERILOG = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
POWER_BENCH = ["benches/power_tb.sv", "rtl/ll_core_model.sv"]
POWER_PARAMS = "tests/cases/model_params/tt.txt"
POWER_CELSIUS = 27.0
POWER_WINDOWS = ("idle", "conversion")
NO_PATH_NS = 1e6

# the core's energy, from a transient of the extracted core in signoff's netlists at the corner of the
# controller's power
CORE_DECK = ROOT / "benches" / "core_energy.sp"
CORE_CORNER = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": POWER_CELSIUS, "SIGNOFF_VDD": 1.2, "SIGNOFF_VREF": 1.2}
CORE_VOLTS = 1.2
PRECHARGE_NS = 4096 * 4.0
CORE_FIGURES = ("wake_charge_pc", "settled_ua", "refill_pc")
SPICE_FAILURE = re.compile(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|Unable to open|"
                           r"no such (command|vector)|failed", re.M)

TIMING = """
read_liberty $liberty
read_db $odb
read_spef $spef
set ::clock_tree_built 1
read_sdc $sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

sta::redirect_file_begin $folder/setup.rpt
report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 3
sta::redirect_file_end
sta::redirect_file_begin $folder/hold.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3
sta::redirect_file_end
puts "setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"

puts "antenna_nets [check_antennas -report_file $folder/antennas.rpt]"

foreach cell [get_cells $line_cells] {
    set input [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    set output [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
    puts "line_cell [get_full_name $cell] [get_property $cell ref_name] [get_full_name $input] [get_full_name $output]"
}
"""


DELAYS = """
read_liberty $liberty
read_db $odb
read_spef $spef
set ::clock_tree_built 1
read_sdc $sdc
write_sdf -divider . $sdf
"""

POWER = """
read_liberty $liberty
read_db $odb
read_spef $spef
set ::clock_tree_built 1
read_sdc $sdc
read_vcd -scope power_tb/dut $vcd
report_activity_annotation
report_power -digits 9
"""


class Failed(Exception):
    pass


# report readers

def slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for kind, value in re.findall(r"^(setup|hold)_slack (.*)$", log, re.M):
        if kind in found:
            raise Failed(f"the timing log gives two {kind} slacks")
        try:
            number = float(value)
        except ValueError:
            raise Failed(f"unreadable {kind} slack '{value}'") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
            raise Failed(f"no constrained {kind} path")
        found[kind] = number
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise Failed(f"the timing log has no {' or '.join(sorted(missing))} slack")
    return found


def worst(corners):
    """Least setup and least hold slack over the corners, each with its corner."""
    if not corners:
        raise Failed("no corner was timed")
    return {kind: min((slack[kind], corner) for corner, slack in corners.items()) for kind in ("setup", "hold")}


def drc_violations(report):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise Failed(f"unread line in the DRC report: {line.strip()}")
        elif line.strip() and not count:
            raise Failed("the DRC report starts inside a violation")
    return count


def antenna_nets(log):
    counts = re.findall(r"^antenna_nets (\d+)$", log, re.M)
    if len(counts) != 1:
        raise Failed("the timing log gives no antenna count")
    return int(counts[0])


def line_cells(log):
    """The delay line's cells in the final design: name, cell, input net and output net."""
    return [tuple(line.split()[1:]) for line in log.splitlines() if line.startswith("line_cell ")]


def check_line(synthesized, final):
    """The line must leave the flow as synthesis made it: the same cells, chained with no cell between."""
    if not synthesized:
        raise Failed(f"the synthesized netlist has no delay line ({LINE_CELLS})")
    if any(len(cell) != 4 for cell in final):
        raise Failed("unreadable delay line cell in the timing log")
    if sorted(cell[:2] for cell in final) != sorted(synthesized):
        raise Failed("the flow changed the delay line's cells")
    outputs = {cell[3] for cell in final}
    inputs = [cell[2] for cell in final]
    if len(set(inputs)) != len(inputs) or sum(net not in outputs for net in inputs) != 1:
        raise Failed("the delay line is no longer one chain")


def synthesized_line(netlist):
    pattern = re.escape(LINE_CELLS.rstrip("*"))
    return [(name, cell) for cell, name in re.findall(rf"^\s*(sg13g2_\w+)\s+\\({pattern}\S*)\s", netlist, re.M)]


# flow

def core_deck(header, netlist):
    """The core's deck with signoff's models and cells included after its title line."""
    title, body = CORE_DECK.read_text().split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def core_figures(log):
    """Wake-and-precharge charge in pC, settled current in uA and the refill bound in pC from the deck's log."""
    found = SPICE_FAILURE.search(log)
    if found:
        raise Failed(f"the core's transient failed ({found[0].strip()})")
    figures = {}
    for name in CORE_FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(values) != 1:
            raise Failed(f"the core's transient gives no single {name}")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise Failed(f"unreadable {name} '{values[0]}'") from None
        if not math.isfinite(figures[name]):
            raise Failed(f"{name} is {values[0]}")
    return figures


def check_core_corner():
    """The core's deck must run where the controller's power is taken, or the two energies do not add."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", *CORE_CORNER):
        if not os.environ.get(name):
            raise Failed(f"{name} is not set: the core's energy needs signoff's netlists (signoff sim ... flow)")
    for name, value in CORE_CORNER.items():
        given = os.environ[name]
        try:
            same = given == value if isinstance(value, str) else float(given) == value
        except ValueError:
            same = False
        if not same:
            raise Failed(f"{name} is {given}, but the core's energy is taken at {value}")


def core_charges(folder):
    check_core_corner()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "core_energy.sp"
    deck.write_text(core_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "core_energy.log").write_text(log)
    if done.returncode:
        raise Failed(f"ngspice stopped with status {done.returncode} on the core; see {folder / 'core_energy.log'}")
    try:
        return core_figures(log)
    except Failed as error:
        raise Failed(f"{error}; see {folder / 'core_energy.log'}") from None


def core_energy(charges, conversion_ns, releases):
    """The core's energy of one conversion in nJ: the wake and first precharge, the settled current over the
    rest of the conversion, and a refill bound for each release."""
    picocoulombs = (charges["wake_charge_pc"] + charges["settled_ua"] * (conversion_ns - PRECHARGE_NS) * 1e-3
                    + charges["refill_pc"] * releases)
    return CORE_VOLTS * picocoulombs * 1e-3


def run_flow(work, log_path):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    # a make above this one, such as the project's own, must not pass its flags on to the flow
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT, env=environment).returncode
    if status:
        raise Failed(f"the flow stopped with status {status}; see {log_path}")


def scaled_spef(spef, scale, path):
    text = spef.read_text()
    if "*C_UNIT 1 PF" not in text or "*D_NET" not in text:
        raise Failed(f"{spef} has no routed nets in pF")
    path.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
    return path


def time_corner(corner, results, folder):
    liberty, scale = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    settings = {
        "liberty": pathlib.Path(os.environ["PDK_ROOT"]) / LIBRARY / liberty,
        "odb": results / "6_final.odb",
        "spef": scaled_spef(results / "6_final.spef", scale, folder / f"{corner}.spef"),
        "sdc": SDC,
        "folder": folder,
        "line_cells": LINE_CELLS,
    }
    script = folder / "timing.tcl"
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + TIMING)
    log_path = folder / "timing.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    log = log_path.read_text()
    if status or re.search(r"^(Error|\[ERROR|\[WARNING)", log, re.M):
        raise Failed(f"timing at the {corner} corner did not run cleanly; see {log_path}")
    return log


def openroad(script, log_path, what):
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=script.parent).returncode
    log = log_path.read_text()
    if status or re.search(r"^(Error|\[ERROR)", log, re.M):
        raise Failed(f"{what} did not run cleanly; see {log_path}")
    return log


def power_settings(results):
    return {
        "liberty": pathlib.Path(os.environ["PDK_ROOT"]) / LIBRARY / POWER_LIBERTY,
        "odb": results / "6_final.odb",
        "spef": results / "6_final.spef",
        "sdc": SDC,
    }


def simulate_window(results, folder, window):
    """Gate-level run of the routed netlist with its typical delays for one window; gives its VCD, its
    length in ns and the core's releases in it. Without the delays the gated clocks race their data in
    the simulator."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ["PDK_ROOT"])
    built = folder / "power.vvp"
    sdf = folder / "typical.sdf"
    if not sdf.exists():
        script = folder / "delays.tcl"
        settings = power_settings(results) | {"sdf": sdf}
        script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + DELAYS)
        openroad(script, folder / "delays.log", "the delay file")
        if not sdf.is_file():
            raise Failed(f"no delay file was written; see {folder / 'delays.log'}")
    if not built.exists():
        # -gspecify: the kit models take their clocks and data through the nets of their timing checks
        command = ["iverilog", "-g2012", "-gspecify", "-s", "power_tb", "-o", str(built), *(str(ROOT / path) for path in POWER_BENCH),
                   str(results / "6_final.v"), *(str(kit / path) for path in KIT_VERILOG)]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "compile.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise Failed(f"the routed netlist did not compile for simulation; see {folder / 'compile.log'}")
    run = folder / window
    run.mkdir(exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(built), f"+params={ROOT / POWER_PARAMS}", f"+window={window}",
                           f"+celsius={POWER_CELSIUS:g}", f"+sdf={sdf}"], cwd=run, capture_output=True, text=True)
    (run / "simulation.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^window_ns = (\S+)$", done.stdout, re.M)
    releases = re.findall(r"^releases = (\d+)$", done.stdout, re.M)
    if done.returncode or "end of test power" not in done.stdout or len(found) != 1 or len(releases) != 1:
        raise Failed(f"the {window} simulation did not finish; see {run / 'simulation.log'}")
    return run / "power.vcd", float(found[0]), int(releases[0])


def cell_area(report):
    """Area of the synthesised cells in um2, from the synthesis statistics."""
    found = re.findall(r"Chip area for module '\\?ll_ctrl': (\S+)", report)
    if len(found) != 1:
        raise Failed("the synthesis statistics give no single area for ll_ctrl")
    return float(found[0])


def total_power(log):
    """Total power in W from report_power."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", log, re.M)
    if len(rows) != 1:
        raise Failed("the power report has no single total")
    try:
        return float(rows[0][3])
    except ValueError:
        raise Failed(f"unreadable total power '{rows[0][3]}'") from None


def window_power(results, folder, window):
    vcd, length_ns, releases = simulate_window(results, folder, window)
    script = vcd.parent / "power.tcl"
    settings = power_settings(results) | {"vcd": vcd}
    script.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()) + POWER)
    log = openroad(script, vcd.parent / "power.log", f"the {window} power report")
    return total_power(log), length_ns, releases


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args(argv[1:])
    work = args.work.resolve()
    orfs = work / "orfs"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise Failed(f"{name} is not set")

        charges = core_charges(work / "core")

        # a fresh run, so that no stage is taken over from an older one
        shutil.rmtree(orfs, ignore_errors=True)
        orfs.mkdir(parents=True)
        began = time.monotonic()
        run_flow(orfs, work / "flow.log")
        minutes = (time.monotonic() - began) / 60

        drc = drc_violations((reports / "5_route_drc.rpt").read_text())
        synthesized = synthesized_line((results / "1_2_yosys.v").read_text())
        corners, antennas = {}, []
        for corner in CORNERS:
            log = time_corner(corner, results, work / "timing" / corner)
            corners[corner] = slacks(log)
            antennas.append(antenna_nets(log))
            check_line(synthesized, line_cells(log))
        if len(set(antennas)) != 1:
            raise Failed("the corners disagree on the antenna count")
        least = worst(corners)
        area = cell_area((reports / "synth_stat.txt").read_text())
        power = {window: window_power(results, work / "power", window) for window in POWER_WINDOWS}
        conversion_watts, conversion_ns, releases = power["conversion"]
        if not releases:
            raise Failed("the conversion window holds no release of the core")
        core_nj = core_energy(charges, conversion_ns, releases)
    except (Failed, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"{corner} corner: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns")
    print(f"detailed routing: {drc} DRC violations, {antennas[0]} antenna violations")
    print(f"setup_slack_ns = {least['setup'][0]:.3f}")
    print(f"hold_slack_ns = {least['hold'][0]:.3f}")
    print(f"route_violations = {drc + antennas[0]}")
    idle_watts = power["idle"][0]
    controller_nj = conversion_watts * conversion_ns
    print(f"cell_area_um2 = {area:.1f}")
    print(f"idle_power_uw = {idle_watts * 1e6:.4f}")
    print(f"conversion_power_uw = {conversion_watts * 1e6:.3f}")
    print(f"conversion_us = {conversion_ns / 1e3:.2f}")
    print(f"controller_energy_nj = {controller_nj:.4f}")
    print(f"core_wake_charge_pc = {charges['wake_charge_pc']:.3f}")
    print(f"core_settled_ua = {charges['settled_ua']:.4f}")
    print(f"core_refill_pc = {charges['refill_pc']:.3f}")
    print(f"core_releases = {releases}")
    print(f"core_energy_nj = {core_nj:.4f}")
    print(f"conversion_energy_nj = {controller_nj + core_nj:.4f}")
    print(f"flow_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
