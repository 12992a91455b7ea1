#!/usr/bin/env python3
import argparse
import gzip
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gatelevel  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import power_logic  # noqa: E402

TOP = ROOT / "spice" / "cestrel_top.sp"
FLOW_DIR = ROOT / "build" / "flow"
ROUTED = ("6_final.v", "6_final.spef", "6_final.odb")
LIBERTY_DIR = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
SUPPLY = "VDD"
NBIAS = "nbias"
FREQUENCY = loop.FREQUENCY
DIVIDE = 8
OUTPUT_LOAD = "20f"
# Top ports that drive logic inputs, by the logic's port name. Each carries the extracted net and pin load.
LOGIC_INPUTS = {"CKDIV": "ckdiv", "LATE": "late", "CLKOK": "clk_ok"}
RAMP_NS = 0.5
SETTLE_NS = 10.0    # NBIAS settles within about 10 ns of the supply ramp
WINDOW_CYCLES = 2   # whole CKDIV cycles averaged
# The loop's own step. At 2 ps the total moved by under 0.01% but the detector's own figure by 8%,
# because its latch resolves near the threshold at the lock code.
STEP = "1p"
NBIAS_SPREAD_V = 0.5e-3     # largest spread of the NBIAS cycle means inside the window
POWER_SPREAD = 0.01         # largest spread of the total power cycle means, as a share of their mean
SUM_TOLERANCE = 0.002       # block supplies against the total


class BenchError(Exception):
    pass


# ROUTED LOGIC
def routed_results(flow_dir):
    """The one folder under flow_dir that holds the routed design."""
    flow_dir = pathlib.Path(flow_dir)
    found = sorted({path.parent for path in flow_dir.rglob(ROUTED[0])
                    if all((path.parent / name).is_file() for name in ROUTED)}) if flow_dir.is_dir() else []
    if not found:
        raise BenchError(f"no routed logic ({', '.join(ROUTED)}) under {flow_dir}: run make flow")
    if len(found) > 1:
        raise BenchError(f"more than one routed design under {flow_dir}: {', '.join(map(str, found))}")
    return found[0]


def port_loads(extraction, ports):
    """Extracted capacitance of each port's net in F, and the cell input pins on it as (cell, pin)."""
    loads = {}
    for port in ports:
        if port not in extraction.capacitance:
            raise BenchError(f"the SPEF holds no net {port}")
        pins = [(cell, pin) for cell, pin, direction in extraction.pins[port] if direction == "I"]
        if not pins:
            raise BenchError(f"net {port} drives no cell input in the SPEF")
        if any(cell is None for cell, _ in pins):
            raise BenchError(f"net {port} drives a pin whose cell the SPEF does not name")
        loads[port] = (extraction.capacitance[port], pins)
    return loads


def liberty_pin_capacitance(text, cell, pin):
    """Input capacitance in F of one pin of one cell in a Liberty text."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(ff|pf)\s*\)", text, re.I)
    if not unit:
        raise BenchError("the Liberty names no capacitive_load_unit")
    scale = float(unit.group(1)) * {"ff": 1e-15, "pf": 1e-12}[unit.group(2).lower()]
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not start:
        raise BenchError(f"no cell {cell} in the Liberty")
    following = re.search(r"\bcell\s*\(", text[start.end():])
    body = text[start.end():start.end() + following.start()] if following else text[start.end():]
    pin_start = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", body)
    if not pin_start:
        raise BenchError(f"no pin {pin} on {cell} in the Liberty")
    value = re.search(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", body[pin_start.end():], re.M)
    if not value:
        raise BenchError(f"no capacitance on {cell}/{pin} in the Liberty")
    return float(value.group(1)) * scale


def liberty_text(cell):
    """The typical Liberty file of the cell's threshold flavour that defines the cell."""
    flavour = {"R": "RVT", "L": "LVT", "SL": "SLVT"}.get(cell.rsplit("_", 1)[-1])
    if flavour is None:
        raise BenchError(f"cell {cell} names no threshold flavour")
    for path in sorted(LIBERTY_DIR.glob(f"asap7sc7p5t_*_{flavour}_TT_nldm_*.lib*")):
        opener = gzip.open if path.suffix == ".gz" else open
        with opener(path, "rt") as handle:
            text = handle.read()
        if re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text):
            return text
    raise BenchError(f"no typical Liberty under {LIBERTY_DIR} defines {cell}")


def logic_input_loads(results):
    """Capacitance in F that each logic input port puts on the analog top: its extracted net and the pins on it."""
    extraction = power_logic.read_spef((results / "6_final.spef").read_text())
    loads = {}
    for port, (net_farads, pins) in port_loads(extraction, LOGIC_INPUTS.values()).items():
        loads[port] = net_farads + sum(liberty_pin_capacitance(liberty_text(cell), cell, pin) for cell, pin in pins)
    return loads


# SUPPLY SPLIT
def top_body(path=TOP):
    """Ports and element lines of cestrel_top, continuation lines joined and comments dropped."""
    try:
        lines = modelfit.spice_lines([path])
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    ports, body = None, []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "cestrel_top":
            ports, body = tokens[2:], []
        elif tokens[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    raise BenchError(f"no whole cestrel_top in {path}")


def split_supplies(body, supply=SUPPLY):
    """Body with every element on supply moved to a node of its own, and {block: node}.

    An element that touches supply gets the node vdd_<name>, named after the
    element less its leading X. Every subcircuit instance must touch supply.
    """
    lines, supplies = [], {}
    for line in body:
        tokens = line.split()
        name = tokens[0]
        instance = name[0].lower() == "x"
        nodes = [index for index, token in enumerate(tokens[1:-1] if instance else tokens[1:], start=1)
                 if "=" not in token]
        hits = [index for index in nodes if tokens[index].lower() == supply.lower()]
        if instance and len(tokens) < 3:
            raise BenchError(f"instance line without nodes: {line}")
        if not hits:
            if instance:
                raise BenchError(f"{name} is on no supply: no {supply} among its nodes")
            lines.append(line)
            continue
        block = (name[1:] if instance else name).lower()
        if not block or block in supplies:
            raise BenchError(f"element {name} cannot take a supply of its own")
        supplies[block] = f"vdd_{block}"
        for index in hits:
            tokens[index] = supplies[block]
        lines.append(" ".join(tokens))
    if not supplies:
        raise BenchError(f"no element of the top is on {supply}")
    return lines, supplies


# DECK
def power_deck(coarse, fine, body, supplies, loads, stop_ns, step=STEP):
    """The whole analog top at a held code, driven at FREQUENCY, each block on its own supply source."""
    lines = ["* Cestrel analog power in lock",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in modelfit.LEVELS]
    lines += [
        f"vdd {SUPPLY} 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        "vss VSS 0 0",

        "* FORWARDED CLOCK",
        f"vckp ckp_src 0 sin(0.5 0.2 {FREQUENCY:.4g} 0 0 0)",
        f"vckn ckn_src 0 sin(0.5 0.2 {FREQUENCY:.4g} 0 0 180)",
        "rckp ckp_src CKP 50",
        "rckn ckn_src CKN 50",

        "* BLOCK SUPPLIES",
        *[f"vsup_{block} {SUPPLY} {node} 0" for block, node in supplies.items()],

        "* ANALOG TOP",
        *body,

        "* LOADS",
        f"Cout0 OUT0 VSS {OUTPUT_LOAD}",
        f"Cout90 OUT90 VSS {OUTPUT_LOAD}",
        *[f"Clogic_{port.lower()} {port} VSS {loads[name]:.4g}" for port, name in LOGIC_INPUTS.items()],

        "* CODE LINES",
        "* Sources stand for the logic's outputs, whose own power the logic deck counts.",
    ]
    for name, level in loop.line_levels(coarse, fine).items():
        lines.append(f"v{name.lower()} {name} 0 pwl(0 0 {RAMP_NS}n {{{level}*vdd}})")
    saved = saved_vectors(supplies)
    lines += [
        "* The whole top has no operating point, so the run starts from zero with the supply ramping.",
        ".options method=trap rshunt=1e10 klu",
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop_ns:.3f}n uic",
        "wrdata power.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def saved_vectors(supplies):
    return ([f"v({SUPPLY})", "v(CKDIV)", f"v({NBIAS})", "i(vdd)"]
            + [f"i(vsup_{block})" for block in supplies])


# MEASUREMENT
def window_average(time, values, start, end):
    """Time average of a sampled signal from start to end, trapezoidal with the ends interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise measure.MeasureError("time and values differ in length or hold under two points")
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")

    def at(t):
        index = max(1, min(len(time) - 1, next(i for i, u in enumerate(time) if u >= t)))
        t0, t1 = time[index - 1], time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else values[index]

    points = [(start, at(start))] + [(t, v) for t, v in zip(time, values) if start < t < end] + [(end, at(end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def cycle_edges(time, clock, level, after, cycles):
    """Rising clock edges that bound the first cycles whole clock cycles starting after a time."""
    edges = [edge for edge in measure.crossings(time, clock, level) if edge >= after]
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"{max(len(edges) - 1, 0)} whole clock cycles after {after * 1e9:.3g} ns, "
                                   f"{cycles} needed")
    return edges[:cycles + 1]


def block_powers(table, supplies, edges):
    """Average power in W of each block and of the whole supply over the window, and the cycle means.

    Each block's current flows from the common supply through its own zero-volt
    source, so the blocks must add up to the whole supply's current.
    """
    time = table["time"]
    rail = table[f"v({SUPPLY})"]
    start, end = edges[0], edges[-1]
    if set(table) - {"time"} != set(saved_vectors(supplies)):
        raise measure.MeasureError("the table does not hold exactly the supplies of the split")
    powers = {}
    for block in supplies:
        current = table[f"i(vsup_{block})"]
        powers[block] = window_average(time, [v * i for v, i in zip(rail, current)], start, end)
    total_current = [-v * i for v, i in zip(rail, table["i(vdd)"])]
    total = window_average(time, total_current, start, end)
    if total <= 0:
        raise measure.MeasureError(f"the supply delivers {total * 1e3:.4g} mW")
    if abs(sum(powers.values()) - total) > SUM_TOLERANCE * total:
        raise measure.MeasureError(f"the blocks draw {sum(powers.values()) * 1e3:.5g} mW, "
                                   f"the supply delivers {total * 1e3:.5g} mW")
    negative = [block for block, power in powers.items() if power < -SUM_TOLERANCE * total]
    if negative:
        raise measure.MeasureError(f"{', '.join(negative)} return power to the supply")
    cycles = [window_average(time, total_current, a, b) for a, b in zip(edges, edges[1:])]
    return powers, total, cycles


def check_settled(table, edges, cycle_powers):
    """Fail unless NBIAS and the total power hold steady from cycle to cycle of the window."""
    nbias = [window_average(table["time"], table[f"v({NBIAS})"], a, b) for a, b in zip(edges, edges[1:])]
    if max(nbias) - min(nbias) > NBIAS_SPREAD_V:
        raise measure.MeasureError(f"NBIAS moves by {(max(nbias) - min(nbias)) * 1e3:.3g} mV over the window")
    mean = sum(cycle_powers) / len(cycle_powers)
    if max(cycle_powers) - min(cycle_powers) > POWER_SPREAD * mean:
        raise measure.MeasureError(f"the power moves by {(max(cycle_powers) - min(cycle_powers)) / mean * 100:.3g}% "
                                   "from cycle to cycle over the window")
    return nbias


# RUNS
def search(work, vdd):
    """Lock point (coarse, f) at FREQUENCY by the loop bench's search, and the decks it read."""
    count = 0

    def read(coarse, fine):
        nonlocal count
        count += 1
        return loop.decision(work, coarse, fine, {}, count)

    def sweep(codes):
        return modelfit.run_sweep(work, codes, vdd, f"search_{len(predictor.delays):03d}", parallel=1)

    predictor = loop.Predictor(sweep)
    first = predictor.first_code(loop.PERIOD * 1e12)
    coarse, fine, seen, predicted = loop.find_lock_point(read, predictor, {first: read(*first)})
    return coarse, fine, len(seen), len(predicted)


def analog_power(work, coarse, fine, loads, vdd, step=STEP):
    """Block powers in W at a held code, the window and the CPU minutes of the run."""
    ports, body = top_body()
    missing = [port for port in list(LOGIC_INPUTS) + [SUPPLY] if port not in ports]
    if missing:
        raise BenchError(f"cestrel_top has no port {', '.join(missing)}")
    body, supplies = split_supplies(body)
    if not any(NBIAS in line.split() for line in body):
        raise BenchError(f"no net {NBIAS} in cestrel_top")
    period = DIVIDE / FREQUENCY
    stop_ns = SETTLE_NS + (WINDOW_CYCLES + 1) * period * 1e9 + 0.2
    deck = work / "power.sp"
    deck.write_text(power_deck(coarse, fine, body, supplies, loads, stop_ns, step))
    _, cpu_minutes = loop.run_ngspice(deck, work / "power.log")
    table = measure.read_table(work / "power.txt", saved_vectors(supplies))
    edges = cycle_edges(table["time"], table["v(CKDIV)"], vdd / 2, SETTLE_NS * 1e-9, WINDOW_CYCLES)
    powers, total, cycles = block_powers(table, supplies, edges)
    nbias = check_settled(table, edges, cycles)
    return powers, total, edges, nbias, cpu_minutes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flow", default=str(FLOW_DIR), help="folder that holds the routed logic")
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ROUTED LOGIC
    results = routed_results(args.flow)
    loads = logic_input_loads(results)

    # LOCK POINT
    (work / ".spiceinit").write_text(loop.SPICEINIT)
    coarse, fine, reads, predictions = search(work, vdd)
    search_cpu = measure.own_cpu_minutes()
    print(f"power bench: lock point coarse {coarse} f {fine}, {reads} decks read, {predictions} codes predicted",
          file=sys.stderr)

    # ANALOG TOP
    powers, analog, edges, nbias, analog_cpu = analog_power(work, coarse, fine, loads, vdd)
    print(f"power bench: window {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns, "
          f"NBIAS {min(nbias) * 1e3:.2f} to {max(nbias) * 1e3:.2f} mV", file=sys.stderr)
    for block, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"power bench: {block} {power * 1e3:.4f} mW", file=sys.stderr)

    # LOGIC
    logic = power_logic.logic_power(results, work, vdd)
    for name in ("logic_mw", "logic_liberty_mw"):
        if name not in logic:
            raise BenchError(f"the logic deck gave no {name}")
    try:
        logic = {name: float(value) for name, value in logic.items()}
    except (TypeError, ValueError):
        raise BenchError(f"the logic deck gave a figure that is not a number: {logic}")
    if logic["logic_mw"] <= 0:
        raise BenchError(f"the logic deck gave {logic['logic_mw']} mW")

    # FIGURES
    total = analog * 1e3 + logic["logic_mw"]
    figures = {"total_mw": total, "analog_mw": analog * 1e3, "logic_pct": logic["logic_mw"] / total * 100,
               "lock_coarse": coarse, "lock_fine": fine, "analog_window_ns": (edges[-1] - edges[0]) * 1e9,
               "search_cpu_minutes": search_cpu, "analog_cpu_minutes": analog_cpu}
    for block, power in powers.items():
        if f"{block}_mw" in figures or f"{block}_pct" in figures:
            raise BenchError(f"block {block} clashes with a figure of the bench")
        figures[f"{block}_mw"] = power * 1e3
        figures[f"{block}_pct"] = power * 1e3 / total * 100
    clash = set(figures) & set(logic)
    if clash:
        raise BenchError(f"the logic deck's figures clash with the bench's: {', '.join(sorted(clash))}")
    figures.update(logic)
    figures["bench_cpu_minutes"] = modelfit.bench_cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.BenchError, measure.MeasureError, modelfit.FitError, power_logic.PowerError,
            gatelevel.GateLevelError, OSError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
