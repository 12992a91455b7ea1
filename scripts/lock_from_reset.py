"""Lock from reset on the real-number model at 3.0 and 4.0 GHz, plotted and summarised."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop" / "tb_lock_from_reset.sv"
MODEL_FILES = ROOT / "model" / "cestrel_model.f"
FREQUENCIES_GHZ = (3.0, 4.0)
HOLD_CYCLES = 20
MAX_CYCLES = 2000
SEED = 1


class RunError(Exception):
    pass


def compile_bench(work):
    vvp = work / "lock_from_reset.vvp"
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp), "-f", str(MODEL_FILES)] + rtl + [str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise RunError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def read_trace(path):
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            time_ns, coarse, fine, lock, cal_fail, error = float(fields[0]), *map(int, fields[1:5]), float(fields[5])
        except (ValueError, IndexError) as error:
            raise RunError(f"{path}:{number} is not a trace line") from error
        rows.append((time_ns, coarse, fine, lock, cal_fail, error))
    if not rows:
        raise RunError(f"{path} is empty")
    return rows


def run(vvp, work, params, ghz):
    trace = work / f"trace_{ghz:.1f}g.txt"
    command = ["vvp", "-n", str(vvp), f"+cestrel_params={params}", f"+cestrel_seed={SEED}",
               f"+period_ps={1000 / ghz:.4f}", f"+hold={HOLD_CYCLES}", f"+max_cycles={MAX_CYCLES}",
               f"+trace={trace}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log = work / f"run_{ghz:.1f}g.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"model run at {ghz} GHz failed, see {log}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    for name in ("locked", "cal_fail", "violations"):
        if name not in figures:
            raise RunError(f"model run at {ghz} GHz printed no {name}, see {log}")
    return figures, read_trace(trace)


def plot(runs, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    for ghz, (figures, rows) in runs.items():
        time = [row[0] for row in rows]
        label = f"{ghz:.1f} GHz"
        axes[0].step(time, [row[1] for row in rows], where="post", label=label)
        axes[1].step(time, [row[2] for row in rows], where="post", label=label)
        locked = [(row[0], row[5]) for row in rows if row[3]]
        axes[2].plot([t for t, _ in locked], [e for _, e in locked], ".", markersize=2, label=label)
        if figures.get("locked"):
            for axis in axes:
                axis.axvline(figures["lock_ns"], linestyle="--", linewidth=0.6,
                             color=axes[1].lines[-1].get_color())
    axes[0].set_ylabel("coarse")
    axes[1].set_ylabel("fine code f")
    axes[2].set_ylabel("OUT90 - OUT0 - T/4 (ps)")
    axes[2].set_xlabel("time from reset (ns)")
    axes[0].legend(loc="lower right", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--work", default=str(ROOT / "build" / "lock_from_reset"))
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(args.params).resolve()
    if not params.exists():
        raise RunError(f"no parameter file {params}")

    vvp = compile_bench(work)
    runs = {ghz: run(vvp, work, params, ghz) for ghz in FREQUENCIES_GHZ}
    plot(runs, args.plot)

    failed = False
    print(f"Lock from reset, real-number model, parameters {pathlib.Path(args.params).name}, seed {SEED}:")
    for ghz, (figures, rows) in runs.items():
        quarter = [row[5] for row in rows if row[3]][-HOLD_CYCLES:]
        if figures["locked"] and not figures["violations"]:
            print(f"  {ghz:.1f} GHz: LOCK at {figures['lock_ns']:.0f} ns, code ({figures['lock_coarse']:.0f}, "
                  f"{figures['lock_fine']:.0f}), OUT90 - OUT0 - T/4 {sum(quarter) / len(quarter):+.2f} ps "
                  f"over the last {len(quarter)} CKDIV cycles")
        else:
            failed = True
            state = "CAL_FAIL" if figures["cal_fail"] else f"no lock within {MAX_CYCLES} CKDIV cycles"
            print(f"  {ghz:.1f} GHz: {state}, {figures['violations']:.0f} model assertions failed")
    print(f"Plot: {args.plot}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunError as error:
        print(f"lock_from_reset: {error}", file=sys.stderr)
        sys.exit(1)
