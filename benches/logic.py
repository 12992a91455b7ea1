#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import logicresults as lr  # noqa: E402
import modelfit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN_LIMIT_S = 600

# Case, parameter set and noise seed. The sets cite the runs they come from.
LOGIC_CASES = [
    ("lock_3g0_slow", "model_ss_hot", 1),
    ("lock_4g0_slow", "model_ss_hot", 2),
    ("lock_3g0_fast", "model_ff_cold", 3),
    ("lock_4g0_fast", "model_ff_cold", 4),
    ("lock_4g0_typical", "model_tt", 5),
    ("ff_cold_3g0_lowest_less", "model_ff_cold", 6),
    ("cal_fail_slow_input", "model_ff_cold", 7),
    ("cal_fail_stuck_low", "model_tt", 8),
    ("cal_fail_stuck_high", "model_tt", 9),
    ("warm_coarse3_4g0_slow", "model_slow_budget", 10),
    ("warm_own_codes_fast", "model_ff_cold", 11),
    ("warm_eight_off", "model_tt", 12),
    ("clock_stop_restart", "model_tt", 13),
    ("boundary_drift", "model_tt", 14),
    ("drift_past_top", "model_tt", 15),
    ("drift_past_bottom", "model_tt", 16),
    ("room_step", "model_tt", 17),
    ("register_writes", "model_tt", 18),
    ("noise_on_code", "model_tt", 19),
    ("noise_on_code", "model_ss_hot", 20),
    ("noise_on_code", "model_ff_cold", 21),
    ("cal_fail_top_3g0", "range_end_top", 22),
    ("cal_fail_bottom_4g0", "range_end_bottom", 23),
    ("restart_on_crossing", "model_ss_hot", 24),
]


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise lr.LogicError(f"{' '.join(command)} ran over {RUN_LIMIT_S} s")
    log.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def compile_bench(target, sources, log, include=None):
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target)]
    if include:
        command += ["-I", include]
    code, text = run(command + sources, log)
    if code != 0 or text.strip():
        raise lr.LogicError(f"compiling {target.name} failed or warned:\n{text}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))

    bench = folder / "tb_logic.vvp"
    compile_bench(bench, ["-f", "model/cestrel_model.f"] + rtl + ["tests/logic/tb_logic.sv"], folder / "compile.log")

    failures = 0
    cases = 0
    for name, params, seed in LOGIC_CASES:
        log = folder / f"{name}_{params}_{seed}.log"
        code, text = run(["vvp", "-n", str(bench), f"+case={name}", f"+cestrel_params=tests/cases/{params}.params",
                          f"+cestrel_seed={seed}"], log)
        if code != 0:
            raise lr.LogicError(f"case {name} on {params} stopped with code {code}, log in {log}")
        failed = lr.case_failures(name, text)
        print(f"logic: {name} on {params}, seed {seed}: {failed} failed checks", file=sys.stderr)
        failures += failed
        cases += 1

    # Every bad parameter file must stop the model before a case runs.
    bad_files = sorted((CASES / "bad").glob("*.params"))
    if not bad_files:
        raise lr.LogicError("no bad parameter files in tests/cases/bad")
    for path in bad_files:
        log = folder / f"bad_{path.stem}.log"
        code, text = run(["vvp", "-n", str(bench), "+case=lock_4g0_typical", f"+cestrel_params={path.relative_to(ROOT)}",
                          "+cestrel_seed=1"], log)
        ok = code != 0 and lr.rejected(text)
        print(f"logic: bad parameter file {path.name} {'rejected' if ok else 'NOT rejected'}", file=sys.stderr)
        failures += 0 if ok else 1
        cases += 1

    # RESET TEST
    reset = folder / "tb_reset.vvp"
    compile_bench(reset, ["tests/rtl/tb_reset.sv"] + rtl, folder / "tb_reset.compile.log", include="tests/rtl")
    code, text = run(["vvp", "-n", str(reset)], folder / "tb_reset.log")
    unknown, other = lr.reset_figures(text)
    if code != 0 and unknown + other == 0:
        raise lr.LogicError(f"tb_reset stopped with code {code} and no failed check")
    failures += other

    print(f"logic: {cases} cases in {time.time() - start:.0f} s", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"bench_cpu_minutes = {modelfit.bench_cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lr.LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
