#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import exchange  # noqa: E402
import modelfit as mf  # noqa: E402

PERIOD_4G0 = 250.0
PERIOD_3G0 = 1e12 / 3.0e9
SEEDS = 20
TESTBENCH = ROOT / "benches" / "model" / "tb_model_bench.sv"
LINE = re.compile(r"^model_bench: (.*)$", re.M)


# TRANSISTOR MEASUREMENTS
def lock_setting(ends, quarter):
    """Lowest coarse setting whose ends span a quarter period, or the one above it where the
    loop's search takes its room step (f above ROOM_FINE and more room in the setting above)."""
    def fine_at(coarse):
        low, high = ends[(coarse, 0)], ends[(coarse, mf.FINE_MAX)]
        if not low < quarter <= high:
            return None
        return mf.FINE_MAX * (quarter - low) / (high - low)

    for coarse in range(mf.TAPS):
        fine = fine_at(coarse)
        if fine is None:
            continue
        above = fine_at(coarse + 1) if fine > mf.ROOM_FINE and coarse + 1 < mf.TAPS else None
        if above is not None and mf.room(above) > mf.room(fine):
            return coarse + 1
        return coarse
    raise mf.FitError("no coarse setting spans a quarter period")


def detector_sigma(corner):
    if corner not in mf.SIGMA_PS:
        raise mf.FitError(f"no detector noise estimate for corner {corner}")
    return mf.SIGMA_PS[corner]


def measure(work, vdd, corner):
    started = time.time()

    # ends of every setting, then the setting that holds the lock point on a grid of DAC codes
    ends = [(c, f) for c in range(mf.TAPS) for f in (0, mf.FINE_MAX)]
    sweep = mf.run_sweep(work, ends, vdd, "ends")
    quarter = PERIOD_4G0 / 4
    setting = lock_setting(sweep, quarter)
    sweep.update(mf.run_sweep(work, [code for code in mf.grid_codes(setting) if code not in sweep], vdd, "grid"))
    taps, fine = mf.segment_curve(sweep, setting)

    # detector aperture and slave delay in the loop's own context, re-centred if the flip is far
    guess = next(f for f in range(mf.FINE_MAX + 1) if taps[setting] + fine[f] >= quarter)
    runs = []
    for attempt in range(3):
        try:
            aperture, window, base, _ = mf.aperture_stairs(work, setting, guess, PERIOD_4G0, vdd, runs)
            break
        except mf.FitError as error:
            if "no flip" not in str(error) or attempt == 2:
                raise
            step = (fine[mf.FINE_MAX] - fine[0]) / mf.FINE_MAX
            move = round(mf.SKEW_SPAN_PS / (4 * step))
            guess = min(mf.FINE_MAX - 1, max(1, guess + (-move if runs[-1]["more"] is False else move)))
            print(f"model: aperture re-centred at f = {guess}", file=sys.stderr)

    # every f of the two banks beside the boundary that the dither run crosses, and the context code
    full_banks = []
    for sweeps in range(3):
        taps, fine = mf.segment_curve(sweep, setting, full_banks)
        shift = base["slave_ps"] - (taps[setting] + fine[guess])
        taps = [tap + shift for tap in taps]
        offset = mf.effective_offset(base["slave_ps"], base["excess_ps"], aperture, PERIOD_4G0)
        lock_coarse, lock_fine, _ = mf.predict_lock(taps, fine, offset, PERIOD_4G0)
        boundary = exchange.dither_boundary(lock_fine)
        wanted = [boundary // mf.DAC_CODES - 1, boundary // mf.DAC_CODES]
        codes = [code for bank in wanted for code in mf.bank_codes(setting, bank)] + [(setting, guess)]
        codes = [code for code in dict.fromkeys(codes) if code not in sweep]
        if not codes and set(wanted) <= set(full_banks):
            break
        if sweeps == 2:
            raise mf.FitError("the dither boundary moves with every bank swept")
        if codes:
            sweep.update(mf.run_sweep(work, codes, vdd, f"banks{sweeps + 1}"))
        full_banks = sorted(set(full_banks + wanted))
    swept = sum(1 for coarse, _ in sweep if coarse == setting)

    # bank exchange at the product's update phase, next to the lock point
    exchange_started = time.time()
    context = mf.read_table(work / f"context_{setting}_{guess}_0.txt")
    swap = exchange.measure(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, lock_coarse,
                            lock_fine, fine, context, guess, PERIOD_4G0)
    edge = "rising" if swap["polarity"] == "r" else "falling"
    print(f"model: {swap['direction']} exchange at f = {swap['boundary']} moves a {edge} input edge by "
          f"{swap['jump_ps']:.4f} ps, lines {swap['offset_ps']:+.1f} ps from the slave's falling node C",
          file=sys.stderr)
    exchange_minutes = (time.time() - exchange_started) / 60

    # input buffer, DAC and clock detector
    deck = work / "inbuf.sp"
    deck.write_text(mf.inbuf_deck(PERIOD_4G0))
    mf.run_ngspice(deck)
    inbuf, duty = mf.inbuf_figures(mf.read_table(work / "inbuf.txt"), vdd, PERIOD_4G0)

    steps = [(7, 8), (8, 7), (0, 1), (15, 14)]
    deck = work / "dac.sp"
    deck.write_text(mf.dac_deck(steps))
    mf.run_ngspice(deck)
    taus = []
    for index in range(len(steps)):
        table = mf.read_table(work / f"dac_{index}.txt")
        taus.append(mf.settling_tau([t * 1e12 for t in table["time"]], table["v(fine)"], 115.0))

    deck = work / "clkdet.sp"
    deck.write_text(mf.clkdet_deck())
    timeout = mf.parse_figures(mf.run_ngspice(deck), ["clkdet_timeout_ns"])["clkdet_timeout_ns"]

    values = {
        "replica_ps": base["replica_ps"], "fanout_ps": base["fanout_ps"], "outbuf_ps": base["outbuf_ps"],
        "inbuf_ps": inbuf, "duty": duty, "pd_offset_ps": offset, "pd_window_ps": max(window, 0.1),
        "pd_resolve_ps": max(run["resolve_ps"] for run in runs), "jump_ps": swap["jump_ps"],
        "dac_tau_ps": max(taus), "clkdet_timeout_ns": timeout, "sigma_ps": detector_sigma(corner),
    }
    figures = {"fit_setting": setting, "fit_swept_codes": swept, "fit_context_fine": guess,
               "fit_context_runs": len(runs), "fit_slave_ps": base["slave_ps"], "fit_excess_ps": base["excess_ps"],
               "fit_aperture_ps": aperture, "fit_context_shift_ps": shift, "fit_minutes": (time.time() - started) / 60,
               "jump_steps": swap["steps"], "jump_up_ps": swap["up_ps"], "jump_down_ps": swap["down_ps"],
               "jump_boundary": swap["boundary"], "static_jump_ps": mf.crossing_jump(fine),
               "update_phase_ps": swap["offset_ps"], "update_ckdiv_ps": swap["ckdiv_ps"],
               "update_local_ps": swap["local_ps"], "update_line_ps": swap["line_ps"],
               "update_node_c_ps": swap["node_c_ps"], "exchange_minutes": exchange_minutes}
    return taps, fine, values, figures


# MODEL RUNS
def compile_model(work):
    sources = [ROOT / line.strip() for line in (ROOT / "model" / "cestrel_model.f").read_text().splitlines()
               if line.strip()]
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in sources + [TESTBENCH] if not path.exists()]
    if missing or not rtl:
        raise mf.FitError(f"model sources missing: {missing or 'rtl/*.sv'}")
    vvp = work / "model_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp)]
                            + [str(path) for path in sources + rtl + [TESTBENCH]], capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise mf.FitError("iverilog failed or warned:\n" + result.stdout + result.stderr)
    return vvp


def run_model(work, vvp, params, mode, period, seed):
    log = work / f"model_{mode}_{period:.0f}_{seed}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+cestrel_params={params}", f"+cestrel_seed={seed}",
                                 f"+mode={mode}", f"+period={period:.6f}"], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text or "MODEL ASSERTION" in text:
        raise mf.FitError(f"model run {mode} at {period:.1f} ps, seed {seed} failed, see {log}")
    found = {}
    for line in LINE.findall(text):
        for name, value in re.findall(r"(\w+) = (\S+?),?(?:\s|$)", line):
            found[name] = value
    if found.get("assertions") != "0":
        raise mf.FitError(f"model run {mode} at {period:.1f} ps, seed {seed}: assertions {found.get('assertions')}")
    return found


def lock_time(work, vvp, params, period):
    """Worst lock time over the seeds and both placements, or None with the first failure."""
    times = []
    for mode in ("lock_on", "lock_between"):
        for seed in range(1, SEEDS + 1):
            value = run_model(work, vvp, params, mode, period, seed).get("lock_ns")
            if value is None or value == "none":
                print(f"model: no lock from reset at {period:.1f} ps, {mode}, seed {seed}", file=sys.stderr)
                return None
            times.append(float(value))
    return mf.worst_lock(times)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="run the model on this parameter file and skip the transistor measurements")
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if name not in os.environ:
            raise mf.FitError(f"{name} is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    mf.spiceinit(work)
    started = time.time()

    params = work / "model.params"
    if args.params:
        taps, fine, values = mf.read_params(args.params)
        params.write_text(pathlib.Path(args.params).read_text())
        figures = {}
        print(f"model: parameters from {args.params}, no transistor measurement", file=sys.stderr)
    else:
        taps, fine, values, figures = measure(work, vdd, corner)
        mf.write_params(params, taps, fine, values, [f"measured by the model bench at {corner}"])
    coarse, upper, error = mf.predict_lock(taps, fine, values["pd_offset_ps"], PERIOD_4G0)
    figures.update({"model_lock_coarse": coarse, "model_lock_fine": upper, "model_qerr_ps": error})
    figures.update({name: value for name, value in values.items()})
    figures.update({f"tap_ps_{c}": value for c, value in enumerate(taps)})
    figures["fine_range_ps"] = fine[mf.FINE_MAX]

    vvp = compile_model(work)
    dither = run_model(work, vvp, params, "dither", PERIOD_4G0, 1)
    figures["dither_pp_ps"] = float(dither["dither_pp_ps"])
    drift = run_model(work, vvp, params, "drift", PERIOD_4G0, 1)
    figures["drift_to_top_pct"] = 100 * abs(float(drift["drift_to_top"]))
    figures["drift_to_bottom_pct"] = 100 * abs(float(drift["drift_to_bottom"]))
    figures["drift_covered_pct"] = min(figures["drift_to_top_pct"], figures["drift_to_bottom_pct"])
    figures["relock_failures"] = int(drift["relock_failures"])
    for name, period in (("lock_ns_4g0", PERIOD_4G0), ("lock_ns_3g0", PERIOD_3G0)):
        worst = lock_time(work, vvp, params, period)
        if worst is not None:
            figures[name] = worst
    figures["run_minutes"] = (time.time() - started) / 60
    figures["bench_cpu_minutes"] = mf.bench_cpu_minutes()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mf.FitError, exchange.lf.LineError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
