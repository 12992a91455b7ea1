import bisect
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from measure import MeasureError, crossings, line_fields, read_table  # noqa: E402

CODES = range(1, 16)
LEVELS = ["v(vdd)"] + [f"v(xdac.v{k})" for k in CODES]
FINE = "v(fine)"
VFINE = "v(xdac.vfine)"
CROSSING_NODES = ["v(xseg1.xseg.c)", "v(xseg2.xseg.c)", "v(xseg3.xseg.c)", "v(xseg4.xseg.c)", "v(xslave.xseg.c)"]


def read_levels(path):
    """Supply and string taps from the one-row table that wrdata writes at an operating point."""
    lines = line_fields(path)
    if len(lines) != 2:
        raise MeasureError(f"{path} holds {len(lines)} lines, expected a header and one row")
    header = [name.lower() for name in lines[0]]
    if len(lines[1]) != len(header):
        raise MeasureError(f"{path} has {len(lines[1])} values for {len(header)} names")
    try:
        row = [float(field) for field in lines[1]]
    except ValueError as error:
        raise MeasureError(f"{path} is not numeric") from error
    levels = []
    for name in LEVELS:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        levels.append(row[header.index(name)])
    return levels


def smallest_step(levels):
    """Smallest step of the string from the supply down through every tap to ground."""
    points = list(levels) + [0.0]
    steps = [high - low for high, low in zip(points, points[1:])]
    if min(steps) <= 0:
        raise MeasureError("the string taps do not fall from the supply to ground")
    return min(steps)


def value_at(time, values, at):
    index = bisect.bisect_left(time, at)
    if index == 0 or index == len(time):
        raise MeasureError(f"{at} lies outside the table")
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossing_samples(table, level):
    """FINE wherever each node C crosses level, once rising and once falling. The table holds one
    period, so any other count means a wrong window or a node that did not switch."""
    samples = {}
    for node in CROSSING_NODES:
        for rising in (True, False):
            found = crossings(table["time"], table[node], level, rising)
            edge = "rise" if rising else "fall"
            if len(found) != 1:
                raise MeasureError(f"{node} {edge}s {len(found)} times in the window, expected once")
            samples[(node, edge)] = value_at(table["time"], table[FINE], found[0])
    return samples


def code_ripple(table, level):
    """Spread of FINE over the crossings, and the swing of vfine, in V."""
    samples = crossing_samples(table, level).values()
    return max(samples) - min(samples), max(table[VFINE]) - min(table[VFINE])


def worst(figures):
    """Code with the largest figure, the lower code on a tie."""
    if not figures:
        raise MeasureError("no code was read")
    return max(sorted(figures), key=lambda code: figures[code])


def main(folder):
    levels = read_levels(folder / "dac_levels.txt")
    step = smallest_step(levels)
    half = levels[0] / 2
    spreads = {}
    swings = {}
    for code in CODES:
        table = read_table(folder / f"dac_ripple_code{code}.txt", [FINE, VFINE] + CROSSING_NODES)
        spreads[code], swings[code] = code_ripple(table, half)
    code = worst(spreads)

    print(f"dac_step_min_mv = {1000 * step:.4f}")
    for each in CODES:
        print(f"dac_ripple_at_code{each}_mv = {1000 * spreads[each]:.4f}")
    print(f"dac_ripple_fine_mv = {1000 * spreads[code]:.4f}")
    print(f"dac_ripple_code = {code}")
    print(f"dac_ripple_vfine_mv = {1000 * max(swings.values()):.4f}")
    print(f"dac_ripple_over_step = {spreads[code] / step:.4f}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dac ripple: give the run folder, or run as the dac bench's post with SIGNOFF_DIR set")
    try:
        main(pathlib.Path(folder))
    except MeasureError as error:
        sys.exit(f"dac ripple: {error}")
