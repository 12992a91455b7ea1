#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import deck_corner

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "clockstop.sp"
FIGURES = ("ckdiv_edges_stop_high", "ckdiv_edges_stop_low", "clkok_max_stop_high_v", "clkok_max_stop_low_v")
STOP_PARAM = re.compile(r"^(\.param\b.*\bstop_cycles=)(\d+)\b", re.IGNORECASE | re.MULTILINE)

# CORNERS
# The sign-off corners and the two crossings of make crossings, as changes to a sign-off corner.
CROSSINGS = {"ss_cold": ("ss_hot", {"temp": -40}),
             "ff_hot_low": ("ff_cold", {"temp": 125, "vdd": 0.665})}


def corners(names):
    with open(ROOT / "signoff" / "cestrel.limits.toml", "rb") as handle:
        signoff_corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    found = {}
    for name in names:
        base, changes = CROSSINGS.get(name, (name, {}))
        if base not in signoff_corners:
            raise SystemExit(f"clockstop_phases: no corner {name}")
        corner = dict(signoff_corners[base]) | changes
        params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0} | corner.get("params", {})
        found[name] = (corner["process"], corner["vdd"], corner["temp"], params)
    return found


def deck_at(stop_cycles):
    text = DECK.read_text()
    moved, count = STOP_PARAM.subn(lambda match: f"{match[1]}{stop_cycles}", text)
    if count != 1:
        raise SystemExit("clockstop_phases: benches/clockstop.sp has no single stop_cycles parameter")
    return moved.splitlines()


def run(folder):
    """One ngspice process in its run folder. Returns the figures, the first error and the elapsed seconds."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = dict(re.findall(rf"^({'|'.join(FIGURES)}) = (\S+)\s*$", result.stdout, re.MULTILINE))
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(ERROR|Error)\b", line) or "too small" in line or "aborted" in line]
    if result.returncode != 0:
        errors.insert(0, f"ngspice exited with {result.returncode}")
    seconds = re.findall(r"Total elapsed time \(seconds\) = (\S+)", log)
    return figures, errors, float(seconds[-1]) if seconds else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold,ss_cold,ff_hot_low")
    parser.add_argument("--first", type=int, default=24, help="first stop, in input cycles from power-up")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "clockstop_phases")
    args = parser.parse_args()

    # RUN FOLDERS
    runs = {}
    for name, (process, vdd, temp, params) in corners(args.corners.split(",")).items():
        for stop_cycles in range(args.first, args.first + args.cycles):
            folder = args.out / name / f"stop{stop_cycles}"
            deck_corner.write_run(folder, deck_corner.corner_deck(deck_at(stop_cycles), process, vdd, temp, params))
            runs[name, stop_cycles] = folder

    # RUNS
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(runs, pool.map(run, runs.values())))

    # TABLE
    header = ("corner", "stop", "edges_high", "edges_low", "clkok_high_v", "clkok_low_v", "cpu_s", "error")
    rows = []
    for (name, stop_cycles), (figures, errors, seconds) in results.items():
        values = [figures.get(figure, "failed") for figure in FIGURES]
        rows.append((name, str(stop_cycles), *values, f"{seconds:.0f}" if seconds else "-",
                     errors[0] if errors else ""))
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header) - 1)]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]
             for row in [header] + rows]
    table = "\n".join(line.rstrip() for line in lines) + "\n"
    (args.out / "table.txt").write_text(table)
    print(table, end="")
    return 1 if any(errors or set(figures) != set(FIGURES) for figures, errors, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
