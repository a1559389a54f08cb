"""Largest wiring capacitance from a detector output to a level net or sense, from the extracted core."""

import os
import pathlib
import re
import sys

OUTPUTS = ("trip_hi", "trip_lo")
QUIET = ("vh", "vl", "vbn", "vbias", "vref", "sense")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class Failed(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise Failed(f"'{text}' is no capacitance")
    unit = match[2].lower()
    if unit and unit[0] not in SUFFIX:
        raise Failed(f"'{text}' has an unknown unit")
    return float(match[1]) * (SUFFIX[unit[0]] if unit else 1.0)


def core_lines(text):
    match = re.search(r"^[ \t]*\.subckt[ \t]+ll_core\s.*?^[ \t]*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise Failed("no ll_core in the netlist")
    return match[0].splitlines()


def couplings(text):
    """Capacitance between each detector output and each quiet net, parallel pieces summed, in farads."""
    lines = core_lines(text)
    nets = {word.lower() for line in lines[:1] for word in line.split()[2:]}
    total = {(output, net): 0.0 for output in OUTPUTS for net in QUIET}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise Failed(f"'{line.strip()}' is no capacitor")
        nets.update((words[1].lower(), words[2].lower()))
        pair = {words[1].lower(), words[2].lower()}
        for output in OUTPUTS:
            for net in QUIET:
                if pair == {output, net}:
                    total[output, net] += farads(words[3])
    missing = [net for net in OUTPUTS + QUIET if net not in nets]
    if missing:
        raise Failed(f"no net {', '.join(missing)} in the core")
    return total


def main():
    try:
        text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        total = couplings(text)
    except (KeyError, OSError, Failed) as error:
        print(f"couplings.py: {error}", file=sys.stderr)
        return 1
    for (output, net), value in total.items():
        print(f"coupling_{output}_{net}_ff = {value * 1e15:.4f}")
    print(f"trip_coupling_max_ff = {max(total.values()) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
