#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FAILURE = re.compile(r"error|abort|too small|converge|\bnan\b|failed", re.IGNORECASE)


def bench_post(bench):
    """The post command that signoff/cestrel.toml gives the bench, or None."""
    with open(ROOT / "signoff" / "cestrel.toml", "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            return entry.get("post")
    return None


def corner_deck(deck, process, vdd, temp, params):
    """The lines of a deck with a header written as signoff writes it, for a corner that signoff
    refuses to place the deck at."""
    cells = sorted((ROOT / "build" / "netlist").glob("cestrel_*.spice"))
    settings = [f".param vdd={vdd:g}"] + [f".param {name}={value:g}" for name, value in params.items()]
    body = [line for line in deck[1:] if line.strip().lower() != ".end"]
    lines = [deck[0], f"* run at {process}, {vdd:g} V, {temp:g} C, "
             + ", ".join(f"{name} {value:g}" for name, value in params.items()),
             f".include {pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'asap7/models/ngspice' / MODELS[process]}",
             ".option seed=1", f".temp {temp:g}"] + settings
    return lines + [f'.include "{cell}"' for cell in cells] + body + settings + [".end"]


def write_run(folder, lines):
    """A run folder with the deck as run.sp and a start-up file for one thread and the kit's OSDI model."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def run_deck(bench, process, vdd, temp, params, out):
    """Run one deck bench at a corner that signoff refuses to place it at. Returns the log text."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    folder = out / bench
    write_run(folder, corner_deck(deck, process, vdd, temp, params))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"{bench}: ngspice exited with {result.returncode}")
    # A failed gmin stepping is followed by source stepping, whose own failure is still caught.
    for line in text.splitlines():
        if FAILURE.search(line) and "meas_failed" not in line and "gmin stepping failed" not in line:
            raise RuntimeError(f"{bench}: {line.strip()}")

    # POST
    post = bench_post(bench)
    if post:
        result = subprocess.run(post, shell=True, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder.resolve())))
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{bench}: {post} exited with {result.returncode}")
        text += result.stdout
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", choices=sorted(MODELS), required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, for res_scale, cap_scale, wire_scale")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("bench", nargs="+")
    args = parser.parse_args()

    params = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    for item in args.param:
        name, value = item.split("=")
        if name not in params:
            raise SystemExit(f"deck_corner: unknown parameter {name}")
        params[name] = float(value)

    status = 0
    for bench in args.bench:
        try:
            run_deck(bench, args.process, args.vdd, args.temp, params, args.out)
            print(f"{bench}: log in {args.out / bench / 'run.log'}")
        except (RuntimeError, OSError) as error:
            print(f"deck_corner: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
