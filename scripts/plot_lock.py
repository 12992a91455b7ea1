"""Lock transient of a whole-loop run: fine code, LOCK and quarter-phase error."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD = 250e-12
CODE_NAMES = [f"v(mon_f{bit})" for bit in range(7, -1, -1)]


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: plot_lock.py LOOP_TXT VDD OUT_PNG\n")
        return 2
    vdd = float(argv[2])
    level = vdd / 2
    table = measure.read_table(argv[1], ["v(out0)", "v(out90)", "v(mon_lock)"] + CODE_NAMES)
    time = table["time"]
    edges0 = measure.crossings(time, table["v(out0)"], level)
    edges90 = measure.crossings(time, table["v(out90)"], level)
    bits = [table[name] for name in CODE_NAMES]
    codes = [measure.sample_code(time, bits, edge, level) for edge in edges0]
    errors = []
    for edge in edges0:
        later = [t for t in edges90 if t >= edge]
        if later and later[0] - edge <= PERIOD:
            errors.append((edge, (later[0] - edge - PERIOD / 4) * 1e12))

    # Show the run from the load of the start code, the last jump of more than one code.
    jumps = [edge for edge, code, previous in zip(edges0[1:], codes[1:], codes) if abs(code - previous) > 1]
    start = (jumps[-1] if jumps else edges0[0]) + 1e-9
    kept = [(edge, code) for edge, code in zip(edges0, codes) if edge >= start]
    errors = [(edge, error) for edge, error in errors if edge >= start]
    samples = [(t, v) for t, v in zip(time, table["v(mon_lock)"]) if t >= start]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].step([edge * 1e9 for edge, _ in kept], [code for _, code in kept], where="post")
    axes[0].set_ylabel("fine code f")
    axes[1].plot([t * 1e9 for t, _ in samples], [v / vdd for _, v in samples])
    axes[1].set_ylabel("LOCK")
    axes[2].plot([t * 1e9 for t, _ in errors], [e for _, e in errors], ".", markersize=2)
    axes[2].set_ylabel("OUT90 - OUT0 - T/4 (ps)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
