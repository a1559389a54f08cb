"""Fits the curvature constants of the reading in benches/reading.py to signoff runs of the sweep bench."""

import argparse
import math
import pathlib
import re
import sys

import reading

FIT_CORNERS = ("tt", "ss", "ff")
# signoff names a run folder after its corner, changed conditions and sample (tt_vdd_1.08_sample_7)
SAMPLE = re.compile(r"_sample_\d+$")
GRID = 10
ROUNDS = 30
MOVES = 30


class Failed(Exception):
    pass


def load(folder):
    """lnR at the sweep temperatures from the pairs.log of one run."""
    log = folder / "pairs.log"
    if not log.is_file():
        raise Failed(f"{log} is missing")
    return reading.sweep_ratios(reading.values(log.read_text()))


def split(runs):
    """The runs by role: the fitted corners, the mismatch samples and the rest, which are only reported."""
    corners, samples, others = {}, {}, {}
    for name, lnr in sorted(runs.items()):
        if name in FIT_CORNERS:
            corners[name] = lnr
        elif SAMPLE.search(name):
            samples[name] = lnr
        else:
            others[name] = lnr
    missing = [name for name in FIT_CORNERS if name not in corners]
    if missing:
        raise Failed(f"no run of {', '.join(missing)}")
    if len(samples) == 1:
        raise Failed("one mismatch sample has no spread; give none or at least two")
    return corners, samples, others


def reference(lnr, c0):
    """A of tt when its own C is c0, which is what C = c0 + c1 (A - reference) gives at A = reference."""
    return reading.two_point_trim(lnr, curve=reading.Curve(c0, 0.0, 0.0))[0]


def curve(corners, c0, c1):
    return reading.Curve(c0, c1, reference(corners["tt"], c0))


def errors(lnr, shape):
    return reading.errors_c(lnr, reading.two_point_trim(lnr, curve=shape))


def mean_sigma(numbers):
    mean = math.fsum(numbers) / len(numbers)
    return mean, math.sqrt(math.fsum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))


def spread(samples, shape):
    """|mean| + 3 sigma of the samples' errors, by temperature."""
    found = [errors(lnr, shape) for lnr in samples.values()]
    bounds = {}
    for temp in reading.SWEEP_TEMPS:
        mean, sigma = mean_sigma([error[temp] for error in found])
        bounds[temp] = abs(mean) + 3 * sigma
    return bounds


def cost(corners, samples, shape):
    worst = max(max(abs(error) for error in errors(lnr, shape).values()) for lnr in corners.values())
    if samples:
        worst = max(worst, max(spread(samples, shape).values()))
    return worst


def minimise(function, centre, span):
    """Smallest value of function(x, y) on a grid that closes in on its best point, or moves and widens while that lies on an edge."""
    best = centre
    rounds, moves = ROUNDS, 0
    while rounds:
        grid = [(best[0] + span[0] * i / GRID, best[1] + span[1] * j / GRID)
                for i in range(-GRID, GRID + 1) for j in range(-GRID, GRID + 1)]
        values = [function(*point) for point in grid]
        index = values.index(min(values))
        best = grid[index]
        if index // (2 * GRID + 1) in (0, 2 * GRID) or index % (2 * GRID + 1) in (0, 2 * GRID):
            moves += 1
            if moves > MOVES:
                raise Failed(f"no minimum within {MOVES} moves of the grid; last point {best}")
            span = (span[0] * 2, span[1] * 2)
            continue
        span = (span[0] / 2, span[1] / 2)
        rounds -= 1
    return best, function(*best)


def bow(lnr, low=reading.TRIM_POINTS[0], high=reading.TRIM_POINTS[1]):
    """Largest error after trim that a unit C leaves, (1/lnR - 1/lnR_low)(1/lnR - 1/lnR_high)."""
    return max(abs((1 / ratio - 1 / lnr[low]) * (1 / ratio - 1 / lnr[high])) for ratio in lnr.values())


def fit_curve(corners, samples):
    """c0 and c1, with the reference at tt's trimmed A."""
    everything = {**corners, **samples}
    plain = max(abs(error) for lnr in everything.values() for error in errors(lnr, reading.FLAT).values())
    scale = max(plain, 0.01) / bow(corners["tt"])
    slopes = [reading.two_point_trim(lnr, curve=reading.FLAT)[0] for lnr in everything.values()]
    width = max(slopes) - min(slopes) or abs(slopes[0])
    (c0, c1), worst = minimise(lambda c0, c1: cost(corners, samples, curve(corners, c0, c1)), (0.0, 0.0), (scale, scale / width))
    return curve(corners, c0, c1), worst


def one_point_errors(lnr, constants):
    return reading.errors_c(lnr, reading.one_point_trim(lnr, constants=constants))


def fit_one_point(lnr):
    """B0 and C1p of the one-point reading, on tt alone."""
    plain = max(abs(error) for error in one_point_errors(lnr, reading.OnePoint(0.0, 0.0)).values())

    # B0 and C1p nearly cancel each other, so the search runs over the shifts that they give the
    # errors at the ends of the sweep, in kelvin, and maps those back
    ratio = lnr[reading.GAIN_POINT]
    ends = [lnr[reading.SWEEP_TEMPS[0]], lnr[reading.SWEEP_TEMPS[-1]]]
    rows = [(1 - ratio / value, 1 / value ** 2 - 1 / (ratio * value)) for value in ends]
    determinant = rows[0][0] * rows[1][1] - rows[0][1] * rows[1][0]

    def constants(first, last):
        return reading.OnePoint((first * rows[1][1] - last * rows[0][1]) / determinant,
                                (last * rows[0][0] - first * rows[1][0]) / determinant)

    def worst(first, last):
        return max(abs(error) for error in one_point_errors(lnr, constants(first, last)).values())

    span = max(plain, 0.01)
    (first, last), value = minimise(worst, (0.0, 0.0), (span, span))
    return constants(first, last), value


def report(corners, samples, others, shape, constants):
    lines = [f"CURVE = Curve(c0={shape.c0:.7g}, c1={shape.c1:.7g}, reference={shape.reference:.7g})",
             f"ONE_POINT = OnePoint(offset={constants.offset:.7g}, curvature={constants.curvature:.7g})", ""]
    temps = reading.SWEEP_TEMPS
    lines.append("run" + " " * 21 + "".join(f"{temp:>8d}" for temp in temps) + "     max   plain  1-point")
    for name, lnr in {**corners, **others, **samples}.items():
        found = errors(lnr, shape)
        plain = max(abs(error) for error in errors(lnr, reading.FLAT).values())
        single = max(abs(error) for error in one_point_errors(lnr, constants).values())
        worst = max(abs(error) for error in found.values())
        lines.append(f"{name:24s}" + "".join(f"{found[temp]:8.3f}" for temp in temps) + f"{worst:8.3f}{plain:8.3f}{single:9.3f}")
    if samples:
        found = [errors(lnr, shape) for lnr in samples.values()]
        moments = {temp: mean_sigma([error[temp] for error in found]) for temp in temps}
        mean = {temp: moments[temp][0] for temp in temps}
        sigma = {temp: moments[temp][1] for temp in temps}
        lines.append(f"{'mismatch mean':24s}" + "".join(f"{mean[temp]:8.3f}" for temp in temps))
        lines.append(f"{'mismatch sigma':24s}" + "".join(f"{sigma[temp]:8.3f}" for temp in temps))
        lines.append(f"{'mismatch |mean|+3 sigma':24s}" + "".join(f"{abs(mean[temp]) + 3 * sigma[temp]:8.3f}" for temp in temps)
                     + f"{max(abs(mean[temp]) + 3 * sigma[temp] for temp in temps):8.3f}")
    else:
        lines.append("no mismatch samples were given, so the fit holds the corners alone")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="fit of the reading's curvature constants to sweep runs")
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="run folders of the sweep bench, named by corner or sample")
    options = parser.parse_args(argv[1:])
    try:
        runs = {}
        for folder in options.folders:
            if not folder.is_dir():
                raise Failed(f"{folder} is no run folder")
            if folder.name in runs:
                raise Failed(f"two runs are named {folder.name}")
            runs[folder.name] = load(folder)
        corners, samples, others = split(runs)
        shape, worst = fit_curve(corners, samples)
        constants, single = fit_one_point(corners["tt"])
    except (OSError, Failed, reading.Missing, ZeroDivisionError) as error:
        print(f"curvature.py: {error}", file=sys.stderr)
        return 1
    print(report(corners, samples, others, shape, constants), end="")
    print(f"fitted worst: {worst:.4f} C over {', '.join(FIT_CORNERS)}{' and the mismatch samples' * bool(samples)}, "
          f"one-point {single:.4f} C at tt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
