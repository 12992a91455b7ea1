import os
import pathlib
import re

from modelfit import FitError, crossings, read_table, run_ngspice, spiceinit
from wirecap import logical_lines

CELL = "cestrel_div8"
KEPT = {"NINP": ("INB", "IN"), "NINN": ("INB", "IN"),
        "NOBP": ("CKDIV", "Q3B"), "NOBN": ("CKDIV", "Q3B")}    # drain and gate of the kept inverters
KEPT_NODES = {"IN", "INB", "Q3B", "CKDIV", "VDD", "VSS"}

SKIP_PERIODS = 2
COUNT_PERIODS = 2
PERIOD_TOLERANCE_PS = 1.0
CHECK_TOLERANCE_PS = 0.5
STEP = "1p"
NOMINAL_PS = 20.0           # last-stage delay before calibration
STAGE_PS = 1.0              # every other digital delay
MIN_DELAY_PS = 0.1
COLUMNS = ("v(in)", "v(ckdiv)", "v(xdiv.q3b)")


# TABLE MEASUREMENTS
def column(table, name):
    if name not in table:
        raise FitError(f"no {name} in the table")
    return table[name]


def last_before(edges, time, what="input"):
    earlier = [edge for edge in edges if edge < time]
    if not earlier:
        raise FitError(f"no {what} edge before {time:.2f} ps")
    return earlier[-1]


def divider_delays(time, source, divided, vdd, period_ps, skip=SKIP_PERIODS, count=COUNT_PERIODS):
    """Mean delays (ps) from the rising input edge to the rising and falling divided edges.

    Periods are taken from rising divided edges. The first skip periods are dropped and
    at least count must follow, each exactly 8 input periods and holding 8 input edges.
    Each delay is taken from the latest input edge, so it must be under one input period.
    """
    half = vdd / 2
    inputs = crossings(time, source, half)
    rises = crossings(time, divided, half)
    falls = crossings(time, divided, half, rising=False)
    starts = rises[skip:]
    if len(starts) < count + 1:
        raise FitError(f"{len(rises)} rising CKDIV edges where {skip + count + 1} are needed")

    rise_delays, fall_delays, counted = [], [], []
    for start, end in zip(starts, starts[1:]):
        if abs(end - start - 8 * period_ps) > PERIOD_TOLERANCE_PS:
            raise FitError(f"CKDIV period {end - start:.2f} ps at {start:.1f} ps is not 8 input periods")
        inside = [edge for edge in inputs if start <= edge < end]
        if len(inside) != 8:
            raise FitError(f"{len(inside)} input edges in the CKDIV period at {start:.1f} ps")
        fall = [edge for edge in falls if start < edge < end]
        if len(fall) != 1:
            raise FitError(f"{len(fall)} falling CKDIV edges in the period at {start:.1f} ps")
        rise_delays.append(start - last_before(inputs, start))
        fall_delays.append(fall[0] - last_before(inputs, fall[0]))
        counted.append((start, fall[0]))

    return {"rise_ps": sum(rise_delays) / len(rise_delays),
            "fall_ps": sum(fall_delays) / len(fall_delays),
            "edges": counted}


def transition_time(time, values, vdd, edges, rising):
    """Mean 20-80% time (ps) of the edges whose 50% crossings are given."""
    low = crossings(time, values, 0.2 * vdd, rising)
    high = crossings(time, values, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    times = []
    for edge in edges:
        before = [t for t in first if t <= edge]
        after = [t for t in second if t >= edge]
        if not before or not after:
            raise FitError(f"edge at {edge:.2f} ps does not cross 20% and 80%")
        times.append(after[0] - before[-1])
    if not times:
        raise FitError("no edges to time")
    return sum(times) / len(times)


def run_figures(path, vdd, period_ps):
    """Delays and edges (ps) of one fixture run from its table."""
    table = read_table(path)
    time = [t * 1e12 for t in column(table, "time")]
    source, divided, driver = (column(table, name) for name in COLUMNS)
    figures = divider_delays(time, source, divided, vdd, period_ps)
    rises = [rise for rise, _ in figures["edges"]]
    falls = [fall for _, fall in figures["edges"]]
    figures["rise_time_ps"] = transition_time(time, divided, vdd, rises, True)
    figures["fall_time_ps"] = transition_time(time, divided, vdd, falls, False)

    # Q3B falls just ahead of the rising CKDIV edge and rises ahead of the falling one.
    driver_falls = [last_before(crossings(time, driver, vdd / 2, False), rise, "Q3B") for rise in rises]
    driver_rises = [last_before(crossings(time, driver, vdd / 2), fall, "Q3B") for fall in falls]
    figures["driver_rise_ps"] = transition_time(time, driver, vdd, driver_rises, True)
    figures["driver_fall_ps"] = transition_time(time, driver, vdd, driver_falls, False)
    return figures


# CELL NETLIST
def split_cells(netlist):
    """The cell netlist less the divider, with absolute includes, and the divider's own lines."""
    netlist = pathlib.Path(netlist)
    try:
        lines = logical_lines(netlist.read_text())
    except OSError as error:
        raise FitError(f"cannot read {netlist}: {error}")
    kept, found = [], []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = True
        if inside:
            found.append(line)
            if keyword == ".ends":
                inside = False
            continue
        if keyword in (".include", ".inc") and len(words) > 1:
            path = pathlib.Path(words[1].strip("\"'"))
            if not path.is_absolute():
                path = netlist.parent / path
            try:
                included = path.read_text()
            except OSError as error:
                raise FitError(f"cannot read {path}: {error}")
            if re.search(rf"^\.subckt\s+{CELL}\s", included, re.I | re.M):
                found += [entry for entry in logical_lines(included) if entry.strip()]
                continue
            line = f'.include "{path}"'
        kept.append(line)
    subckts = [entry for entry in found if entry.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise FitError(f"{len(subckts)} definitions of {CELL} in {netlist}")
    return kept, found


def kept_devices(divider):
    """Device lines of the drawn input and output inverters and the wire loads of their nets."""
    devices, wires = {}, []
    for line in divider:
        words = line.split()
        if not words:
            continue
        name = words[0].upper()
        if name in KEPT:
            if (words[1].upper(), words[2].upper()) != KEPT[name]:
                raise FitError(f"{name} is not on {' and '.join(KEPT[name])}")
            devices[name] = line
        elif name.startswith("C") and {node.upper() for node in words[1:3]} <= KEPT_NODES:
            wires.append(line)
    missing = [name for name in KEPT if name not in devices]
    if missing:
        raise FitError(f"{CELL} has no {', '.join(missing)}")
    return [devices[name] for name in KEPT] + wires


# STAND-IN
def standin_text(devices, vdd, rise_delay_ps, fall_delay_ps, edge_rise_ps, edge_fall_ps):
    """Stand-in subcircuit with the drawn inverters around a digital divide-by-8.

    The last stage drives Q3B, so its fall delay sets the rising CKDIV edge and its rise
    delay the falling one.
    """
    stage = f"{STAGE_PS:g}p"
    lines = [f"* Behavioural stand-in: {CELL}, fitted at the corner by scripts/div8fit.py",
             f".subckt {CELL} IN CKDIV VDD VSS",
             "* DRAWN INVERTERS"] + devices + [
        "* DIVIDE BY 8",
        # Digital nets carry a d_ prefix because node names ignore case and Q3B is analog.
        "Asense [INB] [d_inb] div8_sense",
        "Ainvert d_inb d_in div8_invert",
        "Ahigh d_high div8_high",
        "Astage1 d_high d_in null null d_q1 d_q1b div8_stage",
        "Astage2 d_high d_q1b null null d_q2 d_q2b div8_stage",
        "Astage3 d_high d_q2b null null d_q3b d_q3 div8_last",
        "Adrive [d_q3b] [Q3B] div8_drive",
        f".model div8_sense adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={stage} fall_delay={stage})",
        f".model div8_invert d_inverter(rise_delay={stage} fall_delay={stage})",
        ".model div8_high d_pullup(load=0)",
        f".model div8_stage d_tff(clk_delay={stage} set_delay={stage} reset_delay={stage} "
        f"rise_delay={stage} fall_delay={stage} ic=0)",
        f".model div8_last d_tff(clk_delay={stage} set_delay={stage} reset_delay={stage} "
        f"rise_delay={rise_delay_ps:.4f}p fall_delay={fall_delay_ps:.4f}p ic=0)",
        # dac_bridge ramps linearly over t_rise, so the 20-80% time is 0.6 of it.
        f".model div8_drive dac_bridge(out_low=0 out_high={vdd:.6g} "
        f"t_rise={edge_rise_ps / 0.6:.4f}p t_fall={edge_fall_ps / 0.6:.4f}p)",
        f".ends {CELL}",
    ]
    return "\n".join(lines) + "\n"


# FIXTURE
def fixture_deck(includes, vdd, period_ps, table):
    period = period_ps * 1e-12
    stop = 0.4e-9 + 8 * period * (SKIP_PERIODS + COUNT_PERIODS + 1)
    lines = ["* cestrel_div8 in its fanout and CKDIV loads"] + [f".include {path}" for path in includes] + [
        "* SUPPLY AND CK0",
        f"vvdd vdd 0 pwl(0 0 100p {vdd:.6g})",
        f"vck ck 0 pulse(0 {vdd:.6g} 150p 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
        "rck ck ck0 50",
        "xfan ck0 in vdd 0 cestrel_fanout",
        "* DIVIDER",
        f"xdiv in ckdiv vdd 0 {CELL}",
        "* CKDIV LOADS",
        "xpd 0 0 ckdiv late vdd 0 cestrel_pd",
        "Ncodebufp codebuf ckdiv vdd vdd pmos_lvt l=20n nfin=2",
        "Ncodebufn codebuf ckdiv 0 0 nmos_lvt l=20n nfin=2",
        "Nclkdetp clkdet ckdiv vdd vdd pmos_lvt l=20n nfin=2",
        "Nclkdetn clkdet ckdiv 0 0 nmos_lvt l=20n nfin=2",
        "Nlogicp logic ckdiv vdd vdd pmos_lvt l=20n nfin=4",
        "Nlogicn logic ckdiv 0 0 nmos_lvt l=20n nfin=4",
        "Nportp port ckdiv vdd vdd pmos_lvt l=20n nfin=4",
        "Nportn port ckdiv 0 0 nmos_lvt l=20n nfin=4",
        ".save " + " ".join(COLUMNS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # The divider has no operating point, so the run starts from the ramping supply.
        f"tran {STEP} {stop * 1e9:.4f}n 0 {STEP} uic",
        f"wrdata {table} " + " ".join(COLUMNS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_fixture(work, name, includes, vdd, period_ps):
    deck = work / f"{name}.sp"
    table = f"{name}.txt"
    (work / table).unlink(missing_ok=True)
    deck.write_text(fixture_deck(includes, vdd, period_ps, table))
    log = run_ngspice(deck)

    # ngspice keeps the first of two definitions of a subckt and only warns.
    if re.search(r"redefinition of \.subckt", log, re.I):
        raise FitError(f"{deck.name} defines a subckt twice")
    if re.search(r"FATAL:", log):
        raise FitError(f"ngspice failed on {deck.name}")
    return run_figures(work / table, vdd, period_ps)


def fit_div8(work, vdd, period_ps=250.0):
    """Fit the divider stand-in at the corner of $SIGNOFF_HEADER and check it in the same fixture."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise FitError(f"{name} is not set")
    header = os.environ["SIGNOFF_HEADER"]
    if not (work / ".spiceinit").exists():
        spiceinit(work)

    # DRAWN DIVIDER
    drawn = run_fixture(work, "div8fit_drawn", [header, os.environ["SIGNOFF_NETLIST"]], vdd, period_ps)

    # CELLS WITHOUT THE DIVIDER
    cells, divider = split_cells(os.environ["SIGNOFF_NETLIST"])
    devices = kept_devices(divider)
    cells_path = work / "div8fit_cells.spice"
    cells_path.write_text("\n".join(cells) + "\n")

    def standin(name, rise_delay_ps, fall_delay_ps):
        if min(rise_delay_ps, fall_delay_ps) < MIN_DELAY_PS:
            raise FitError(f"stand-in needs a last-stage delay of {min(rise_delay_ps, fall_delay_ps):.2f} ps")
        path = work / f"{name}.sp"
        path.write_text(standin_text(devices, vdd, rise_delay_ps, fall_delay_ps,
                                     drawn["driver_rise_ps"], drawn["driver_fall_ps"]))
        return path

    # NOMINAL STAND-IN
    nominal = standin("div8_nominal", NOMINAL_PS, NOMINAL_PS)
    first = run_fixture(work, "div8fit_nominal", [header, cells_path, nominal], vdd, period_ps)

    # CALIBRATED STAND-IN
    rise_delay = NOMINAL_PS + drawn["fall_ps"] - first["fall_ps"]
    fall_delay = NOMINAL_PS + drawn["rise_ps"] - first["rise_ps"]
    fitted = standin("div8_fitted", rise_delay, fall_delay)
    check = run_fixture(work, "div8fit_check", [header, cells_path, fitted], vdd, period_ps)
    for edge in ("rise_ps", "fall_ps"):
        if abs(check[edge] - drawn[edge]) > CHECK_TOLERANCE_PS:
            raise FitError(f"stand-in {edge} {check[edge]:.2f} ps against {drawn[edge]:.2f} ps drawn")

    return {"rise_ps": drawn["rise_ps"], "fall_ps": drawn["fall_ps"],
            "rise_time_ps": drawn["rise_time_ps"], "fall_time_ps": drawn["fall_time_ps"],
            "standin_rise_ps": check["rise_ps"], "standin_fall_ps": check["fall_ps"],
            "standin_rise_time_ps": check["rise_time_ps"], "standin_fall_time_ps": check["fall_time_ps"],
            "path": fitted, "cells": cells_path}
