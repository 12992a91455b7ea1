"""Tuning curves of one segment from the line bench tables of several corners."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_delays(path):
    delays = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            delays[(int(row["tap"]), int(row["f"]))] = float(row["delay_ps"])
    if not delays:
        raise ValueError(f"{path} holds no delays")
    return delays


def main(argv):
    if len(argv) < 4 or len(argv) % 2 == 1:
        sys.stderr.write("usage: plot_tuning.py OUT_PNG CORNER LINE_DELAYS_CSV [CORNER CSV ...]\n")
        return 2
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, path) in enumerate(zip(argv[2::2], argv[3::2])):
        delays = read_delays(pathlib.Path(path))
        colour = colours[index % len(colours)]
        for tap in sorted({tap for tap, _ in delays}):
            codes = sorted(f for t, f in delays if t == tap)
            axis.plot(codes, [delays[(tap, f)] for f in codes], "-" if len(codes) > 3 else "o-",
                      color=colour, linewidth=0.8, markersize=2, label=corner if tap == 0 else None)
    axis.set_xlabel("fine code f = 16 b + d")
    axis.set_ylabel("segment delay (ps)")
    axis.axhline(62.5, color="grey", linewidth=0.5)
    axis.axhline(83.3, color="grey", linewidth=0.5)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
