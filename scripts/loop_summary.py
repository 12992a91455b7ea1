"""Short summary of loop bench runs made by signoff sim: figures of each run and the status of the rows."""

import argparse
import pathlib
import re
import sys

SHOWN = ["locked", "lock_coarse", "lock_fine", "warm_fine", "code_min", "code_max", "lock_ns", "qerr_ps",
         "fit_lock_fine", "fit_qerr_ps", "model_error_pct", "model_lock_code_diff", "model_qerr_diff_ps",
         "search_runs", "search_predicted", "run_ns", "whole_divide_min", "whole_divide_max", "whole_correction",
         "whole_run_ns", "search_minutes", "fit_minutes", "settle_minutes", "run_minutes"]


class SummaryError(Exception):
    pass


def bench_figures(log):
    """Figures printed by the bench, name = number a line."""
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise SummaryError(f"cannot read {log}: {error}") from error
    if "loop bench failed" in text:
        raise SummaryError(next(line for line in text.splitlines() if "loop bench failed" in line))
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    if "locked" not in figures:
        raise SummaryError(f"{log} holds no figures of the loop bench")
    return figures


def row_status(table):
    """(row, limit, worst, unit, status) from the table that signoff sim writes."""
    try:
        lines = pathlib.Path(table).read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"cannot read {table}: {error}") from error
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SummaryError(f"{table}: cannot read the line {line!r}")
        rows.append((cells[0], cells[1], cells[2], cells[3], cells[7]))
    if not rows:
        raise SummaryError(f"{table} lists no rows")
    return rows


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of the signoff sim run")
    parser.add_argument("runs", nargs="+", help="folders of the loop bench runs")
    args = parser.parse_args(argv)

    for run in args.runs:
        figures = bench_figures(pathlib.Path(run) / "command.log")
        print(f"Loop bench, {pathlib.Path(run).name}, 4.0 GHz:")
        print("  " + ", ".join(f"{name} {figures[name]}" for name in SHOWN if name in figures))

    missed = []
    print("Rows:")
    for about, limit, worst, unit, status in row_status(pathlib.Path(args.spec) / "table.md"):
        print(f"  {status:<14} {worst or '-':>9} {unit:<5} {limit:<14} {about}")
        if status.startswith("missed") and "stretch" not in status:
            missed.append(about)
    if missed:
        print(f"{len(missed)} rows missed their limits")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SummaryError as error:
        print(f"loop_summary: {error}", file=sys.stderr)
        sys.exit(1)
