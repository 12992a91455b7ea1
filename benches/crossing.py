import argparse
import os
import pathlib
import re
import subprocess
import sys

import linefigures as lf

ROOT = pathlib.Path(__file__).resolve().parents[1]

CLOCK_PS = 250.0                # 4.0 GHz input
CKDIV_PS = 8 * CLOCK_PS
QUARTER_PS = CLOCK_PS / 4       # master segments are a quarter period apart in lock
SKEW_PS = 30.0                  # routed skew of the bank inputs against FON and FOFF
CLOCK_START_PS = 100.0
CLOCK_EDGE_PS = 15.0
CKDIV_EDGE_PS = 30.0
LOGIC_EDGE_PS = 20.0
LOGIC_OHMS = 200
SWAP_PERIOD_PS = 500.0         # CKDIV of the exchange-only decks
SWAP_TAIL_PS = 400.0           # exchange-only decks run on this long after the exchange
SWAP_OFFSETS_PS = (-45.0, -35.0, -25.0, -15.0, -5.0)   # update phases the exchange search may run

# The other segments on the shared lines, in quarter periods after the segment under test. The
# kick canceller's node swings against the slave's, half a period from it.
OTHER_SEGMENTS = (("seg2", 1), ("seg3", 2), ("seg4", 3), ("slave", 0), ("cancel", 2))

STATE = re.compile(r"^cycle (\d+) sel ([01]{8}) bank ([01]{8}) on ([01]) off ([01]) vfine ([01]) "
                   r"gray ([01]{4}) fine (\d+) busy ([01])$")
EDGE = re.compile(r"^(d|t)(r|f)_(\d+)\s*=\s*(\S+)", re.MULTILINE)
CALIBRATION = re.compile(r"^(node_c|node_other|line)_ps\s*=\s*(\S+)", re.MULTILINE)


def bus(name):
    return " ".join(f"{name}{k}" for k in range(8))


# LOGIC SEQUENCE

def parse_track(text, cycles):
    """Logic outputs of cestrel_track, one dict a CKDIV cycle, from the crossing_track log."""
    states = []
    for line in text.splitlines():
        if line.startswith("cycle "):
            match = STATE.match(line.strip())
            if not match:
                raise lf.LineError(f"unreadable logic state: {line.strip()}")
            if int(match.group(1)) != len(states):
                raise lf.LineError(f"logic state {match.group(1)} out of order")
            states.append({
                "sel": int(match.group(2), 2),
                "bank": int(match.group(3), 2),
                "on": int(match.group(4)),
                "off": int(match.group(5)),
                "vfine": int(match.group(6)),
                "gray": int(match.group(7), 2),
                "fine": int(match.group(8)),
            })
        elif re.search(r"fatal|error", line, re.IGNORECASE):
            raise lf.LineError(f"logic run reported: {line.strip()}")
    if len(states) != cycles:
        raise lf.LineError(f"{len(states)} logic states for {cycles} cycles")
    return states


def track_states(coarse, fine, moves, folder):
    """Run the tracking logic in Icarus from a loaded code through one move a character of
    moves (u, d, or . to hold) and return its outputs cycle by cycle."""
    folder = pathlib.Path(folder)
    image = folder / "crossing_track.vvp"
    sources = [ROOT / "benches" / "crossing_track.sv", ROOT / "rtl" / "cestrel_track.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise lf.LineError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), f"+coarse={coarse}", f"+fine={fine}", f"+moves={moves}"],
                         capture_output=True, text=True)
    (folder / f"track_{coarse}_{fine}_{moves.replace('.', 'h')}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise lf.LineError(f"vvp exited with {run.returncode}")
    return parse_track(run.stdout, len(moves) + 1)


# DECK

def logic_inputs(states):
    """Input levels of codebuf and DAC for each state, as booleans keyed by source name."""
    levels = []
    for state in states:
        level = {f"c{k}": bool(state["sel"] >> k & 1) for k in range(8)}
        level.update({f"b{k}": bool(state["bank"] >> k & 1) for k in range(8)})
        level.update({"fon": bool(state["on"]), "foff": bool(state["off"]), "fvf": bool(state["vfine"])})
        level.update({f"d{k}": bool(state["gray"] >> k & 1) for k in range(4)})
        levels.append(level)
    return levels


def launch_times(cycles, phase_ps, launch_ps, bank_offsets_ps, period_ps=CKDIV_PS):
    """Time at which each source moves to the state of cycle k (k from 1), in ps. The bank
    inputs move bank_offsets_ps[k] after the others."""
    times = {}
    for k in range(1, cycles):
        rise = phase_ps + period_ps / 2 + (k - 1) * period_ps
        times[k] = {"logic": rise + launch_ps, "bank": rise + launch_ps + bank_offsets_ps[k]}
    return times


def pwl(name, levels, times, vdd, group):
    value = vdd if levels[0][name] else 0.0
    points = [f"0 {value:g}"]
    for k in range(1, len(levels)):
        if levels[k][name] != levels[k - 1][name]:
            start = times[k][group]
            new = vdd if levels[k][name] else 0.0
            points += [f"{start:.2f}p {value:g}", f"{start + LOGIC_EDGE_PS:.2f}p {new:g}"]
            value = new
    return f"pwl({' '.join(points)})"


def crossing_deck(header, netlist, unit, vdd, states, phase_ps, launch_ps, others_ps, bank_offsets_ps,
                  stop_ps, measures, step="0.5p", period_ps=CKDIV_PS):
    """ngspice deck of one segment with its load, clocked at 4.0 GHz, the code buffer and the DAC
    driven through the given logic states, and the other segments' loaded nodes on every line."""
    levels = logic_inputs(states)
    times = launch_times(len(states), phase_ps, launch_ps, bank_offsets_ps, period_ps)
    first = states[0]
    hold = [f"v(xbuf.bank{k}_hold)={0 if first['bank'] >> k & 1 else vdd:g}" for k in range(8)]
    hold += [f"v(xbuf.fon_hold)={0 if first['on'] else vdd:g}", f"v(xbuf.foff_hold)={vdd if first['off'] else 0:g}"]
    lines = [
        "line crossing",
        f".include {header}",
        f".include {netlist}",
        ".options klu noinit rshunt=1e10",
        "",
        "* OTHER SEGMENT STAND-IN",
        "* Node C of a segment as the shared lines see it: its driver, nine units, the tap inverter and wire.",
        f".subckt crossing_node drive node {bus('bank')} fine vdd vss",
        f"Ndrivep node drive vdd vdd pmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        f"Ndriven node drive vss vss nmos_lvt l=20n nfin=4 {lf.junctions(4)}",
    ]
    lines += [f"Nunit{k} bank{k} node bank{k} vss {unit}" for k in range(8)]
    lines += [
        f"Nunitfine fine node fine vss {unit}",
        f"Ntapp vdd node vdd vdd pmos_lvt l=20n nfin=6 {lf.junctions(6)}",
        f"Ntapn vss node vss vss nmos_lvt l=20n nfin=6 {lf.junctions(6)}",
        "cwire node vss {0.15f*wire_scale*cap_scale}",
        ".ends",
        "",
        "* SUPPLY AND CLOCK",
        "vdd vdd 0 {vdd}",
        f"vck ck 0 pulse(0 {{vdd}} {CLOCK_START_PS:g}p {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p "
        f"{CLOCK_PS / 2 - CLOCK_EDGE_PS:g}p {CLOCK_PS:g}p)",
        "rck ck ckr 50",
        "xdrive ckr in vdd 0 cestrel_fanout",
        "",
        "* SEGMENT AND THE NEXT SEGMENT INPUT",
        f"xdut in out {bus('sel')} {bus('selb')}",
        f"+ {bus('bank')} fine vdd 0 cestrel_segment",
        f"Nnextp nexta out vdd vdd pmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        f"Nnextn nexta out 0 0 nmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        f"Nnext2p nextb nexta vdd vdd pmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        f"Nnext2n nextb nexta 0 0 nmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        "cnexta nexta 0 {0.15f*wire_scale*cap_scale}",
        "cnextb nextb 0 {0.15f*wire_scale*cap_scale}",
        "",
        "* OTHER SEGMENTS AT THEIR LOCK PHASES",
    ]
    for name, quarters in OTHER_SEGMENTS:
        delay = others_ps + quarters * QUARTER_PS
        lines += [
            f"vph_{name} ph_{name}s 0 pulse(0 {{vdd}} {delay:.2f}p {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p "
            f"{CLOCK_PS / 2 - CLOCK_EDGE_PS:g}p {CLOCK_PS:g}p)",
            f"rph_{name} ph_{name}s ph_{name} 50",
            f"x{name} ph_{name} node_{name} {bus('bank')} fine vdd 0 crossing_node",
        ]
    lines += [
        "",
        "* CODE BUFFER",
        "* CKDIV starts high, where the dynamic flops hold, so they start from the first state and",
        "* the fine line's rail driver does not fight the DAC at the operating point. The first",
        "* falling edge loads the same state.",
        f"vckdiv ckdivs 0 pulse({{vdd}} 0 {phase_ps:.2f}p {CKDIV_EDGE_PS:g}p {CKDIV_EDGE_PS:g}p "
        f"{period_ps / 2 - CKDIV_EDGE_PS:g}p {period_ps:g}p)",
        "rckdiv ckdivs ckdiv 200",
        f"xbuf ckdiv {bus('c')} {bus('b')} fon foff",
        f"+ {bus('sel')} {bus('selb')} {bus('bank')} fine vdd 0 cestrel_codebuf",
        ".ic " + " ".join(hold),
        "",
        "* DAC",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac",
        "",
        "* LOGIC INPUTS",
    ]
    for name in levels[0]:
        group = "bank" if re.fullmatch(r"b\d", name) else "logic"
        lines += [f"v{name} {name}s 0 {pwl(name, levels, times, vdd, group)}",
                  f"r{name} {name}s {name} {LOGIC_OHMS}"]
    lines += ["", ".control", f"tran {step} {stop_ps:.0f}p"] + measures + [".endc", ".end"]
    return lines


def edge_measures(vdd, stop_ps, guard_ps=CLOCK_PS / 2):
    """One delay and one input time a clock edge, each polarity, for edges that leave the
    segment before the run stops."""
    half = vdd / 2
    lines = []
    for polarity, word, offset in (("r", "rise", 0.0), ("f", "fall", CLOCK_PS / 2)):
        k = 1
        while CLOCK_START_PS + offset + (k - 1) * CLOCK_PS + guard_ps < stop_ps:
            lines.append(f"meas tran t{polarity}_{k} when v(in)={half} {word}={k}")
            lines.append(f"meas tran d{polarity}_{k} trig v(in) val={half} {word}={k} "
                         f"targ v(out) val={half} {word}={k}")
            k += 1
    return lines


def calibration_measures(vdd, line):
    half = vdd / 2
    return [
        f"meas tran cal_node_c trig v(ck) val={half} rise=2 targ v(xdut.c) val={half} fall=2",
        f"meas tran cal_node_other trig v(ph_slave) val={half} rise=2 targ v(node_slave) val={half} fall=2",
        f"meas tran cal_line trig v(ckdiv) val={half} fall=2 targ v({line}) val={half} cross=1 td={CKDIV_PS / 8:.0f}p",
        "let node_c_ps = 1e12*cal_node_c",
        "let node_other_ps = 1e12*cal_node_other",
        "let line_ps = 1e12*cal_line",
        "print node_c_ps node_other_ps line_ps",
    ]


# MEASUREMENT

def parse_edges(text):
    """Input time and delay of every measured clock edge, in ps, as {"r": [...], "f": [...]}
    of (time, delay) in edge order."""
    lf.check_log(text)
    values = {}
    for match in EDGE.finditer(text):
        key = (match.group(1), match.group(2), int(match.group(3)))
        try:
            value = float(match.group(4)) * 1e12
        except ValueError:
            raise lf.LineError(f"unreadable edge value {match.group(0).strip()}")
        if key in values:
            raise lf.LineError(f"edge {key} measured twice")
        values[key] = value
    edges = {}
    for polarity in "rf":
        count = max([k for (_, p, k) in values if p == polarity], default=0)
        if count < 2:
            raise lf.LineError(f"fewer than two {polarity} edges measured")
        series = []
        for k in range(1, count + 1):
            if ("t", polarity, k) not in values or ("d", polarity, k) not in values:
                raise lf.LineError(f"edge {polarity}{k} not measured")
            delay = values[("d", polarity, k)]
            if not 0 < delay < CLOCK_PS:
                raise lf.LineError(f"edge {polarity}{k} has a delay of {delay:.3f} ps")
            series.append((values[("t", polarity, k)], delay))
        edges[polarity] = series
    return edges


def largest_jump(edges, start_ps, stop_ps):
    """Largest change of delay from one edge to the next of the same polarity, in ps, with the
    input time and polarity of the later edge. Edges before start_ps or after stop_ps are left out."""
    worst = None
    for polarity, series in edges.items():
        inside = [(t, d) for t, d in series if start_ps <= t <= stop_ps]
        for (_, before), (time, after) in zip(inside, inside[1:]):
            jump = after - before
            if worst is None or abs(jump) > abs(worst[0]):
                worst = (jump, time, polarity)
    if worst is None:
        raise lf.LineError(f"no pair of edges between {start_ps:.0f} and {stop_ps:.0f} ps")
    return worst


def jump_in_steps(jump_ps, fine_step_ps):
    if not fine_step_ps > 0:
        raise lf.LineError(f"local fine step of {fine_step_ps} ps is not positive")
    return abs(jump_ps) / fine_step_ps


def parse_calibration(text):
    lf.check_log(text)
    values = {}
    for match in CALIBRATION.finditer(text):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise lf.LineError(f"unreadable calibration value {match.group(0).strip()}")
    for name in ("node_c", "node_other", "line"):
        if name not in values or not 0 < values[name] < CLOCK_PS:
            raise lf.LineError(f"calibration {name}_ps is {values.get(name)}")
    return values


def update_phase(node_c_ps, line_ps):
    """First falling CKDIV edge that puts the code buffer's line transitions on the 50% point of
    node C in the segment under test, for a rising input edge."""
    target = CLOCK_START_PS + CLOCK_EDGE_PS / 2 + node_c_ps - line_ps - CKDIV_EDGE_PS / 2
    return 20.0 + (target - 20.0) % CLOCK_PS


# RUNS

def simulate(folder, name, lines):
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise lf.LineError(f"ngspice exited with {result.returncode}, see {folder / name}.log")
    return text


def calibrate(folder, header, netlist, unit, vdd, state, step="1p"):
    """Delays from the clock source to node C, from a stand-in drive to its node, and from
    CKDIV to a bank line, for the phase of the crossing runs."""
    units = bin(state["bank"]).count("1")
    toggled = dict(state, bank=state["bank"] ^ (1 << min(units, 7)))
    period = 500.0
    lines = crossing_deck(header, netlist, unit, vdd, [state, toggled], 10.0, 40.0, CLOCK_START_PS, [0.0, 0.0],
                          700.0, calibration_measures(vdd, f"bank{min(units, 7)}"), step, period)
    return parse_calibration(simulate(folder, "crossing_calibration", lines))


def crossing_run(folder, name, header, netlist, unit, vdd, states, timing, bank_offsets_ps, step="1p"):
    """Run one crossing deck through the given logic states and return its edges and the
    first rising CKDIV edge, after which the logic moves to the second state. The run ends
    1 ns after the last falling CKDIV edge, once the slowest step (vfine taking the line over
    from a rail) has settled."""
    phase = timing["phase"]
    stop = phase + (len(states) - 1) * CKDIV_PS + 1000.0
    lines = crossing_deck(header, netlist, unit, vdd, states, phase, timing["launch"], timing["others"],
                          bank_offsets_ps, stop, edge_measures(vdd, stop), step)
    edges = parse_edges(simulate(folder, name, lines))
    return edges, phase + CKDIV_PS / 2


def crossing_timing(calibration):
    phase = update_phase(calibration["node_c"], calibration["line"])
    return {
        "phase": phase,
        "launch": CKDIV_EDGE_PS / 2 + calibration["line"] - LOGIC_EDGE_PS / 2,
        "others": CLOCK_START_PS + calibration["node_c"] - calibration["node_other"],
    }


def swap_search(folder, header, netlist, unit, vdd, exchange, timing, offsets_ps, step="1p"):
    """Largest jump through each bank exchange of a crossing sequence alone, with CKDIV moved by
    each offset from the phase that centres the line transitions on node C. Each deck starts
    in the state ahead of the exchange and exchanges on its second falling CKDIV edge. The fine
    line sits on a rail and vfine is open in both states, so CKDIV runs at 2 GHz here to keep
    the decks short. Returns {offset: {"up": (jump, time, polarity), "down": ...}}."""
    swaps = [k for k in range(1, len(exchange)) if exchange[k]["bank"] != exchange[k - 1]["bank"]]
    if len(swaps) != 2 or exchange[swaps[0]]["bank"] < exchange[swaps[0] - 1]["bank"]:
        raise lf.LineError("the logic did not exchange a bank unit up and then down")
    results = {}
    for offset in offsets_ps:
        phase = timing["phase"] + offset
        phase = phase if phase >= 20.0 else phase + CLOCK_PS
        stop = phase + SWAP_PERIOD_PS + SWAP_TAIL_PS
        results[offset] = {}
        for name, swap, skew in (("up", swaps[0], -SKEW_PS), ("down", swaps[1], SKEW_PS)):
            lines = crossing_deck(header, netlist, unit, vdd, exchange[swap - 1:swap + 1], phase, timing["launch"],
                                  timing["others"], [0.0, skew], stop, edge_measures(vdd, stop), step,
                                  SWAP_PERIOD_PS)
            edges = parse_edges(simulate(folder, f"crossing_swap_{name}_{offset:+.0f}", lines))
            results[offset][name] = largest_jump(edges, phase + SWAP_PERIOD_PS - 300.0, float("inf"))
    return results


def worst_swap(search):
    """Offset and direction of the largest jump, by size, in the results of swap_search."""
    worst = None
    for offset, jumps in search.items():
        for direction in ("up", "down"):
            if direction not in jumps:
                raise lf.LineError(f"no {direction} exchange at offset {offset}")
            if worst is None or abs(jumps[direction][0]) > abs(search[worst[0]][worst[1]][0]):
                worst = (offset, direction)
    if worst is None:
        raise lf.LineError("no exchange run")
    return worst


def peak_search(measure, grid):
    """Worst exchange over the offsets of grid, which measure(offset) runs and returns as
    {"up": ..., "down": ...}. The inner offsets run first, and the search moves out one offset
    at a time while the worst jump lies at an end of what has run, so it stops at a peak or
    at an end of the grid. Returns the results of the offsets run."""
    if len(grid) < 3:
        raise lf.LineError("the exchange search needs at least three offsets")
    low, high = 1, len(grid) - 2
    results = {offset: measure(offset) for offset in grid[low:high + 1]}
    while True:
        worst = grid.index(worst_swap(results)[0])
        if worst == low and low > 0:
            low -= 1
            results[grid[low]] = measure(grid[low])
        elif worst == high and high < len(grid) - 1:
            high += 1
            results[grid[high]] = measure(grid[high])
        else:
            return results


def bank_crossing(folder, header, netlist, vdd, coarse, bank, crossing_step_ps, dac_step_ps, step="1p",
                  unit=None):
    """Largest delay jump per edge of one segment through a bank crossing up and down between
    f = 16 bank + 15 and 16 (bank + 1), through each bank exchange alone at the worst of the
    update phases from 45 to 5 ps ahead of node C (see peak_search), and through the DAC move
    from 7 to 8 and back inside the same bank. The bank inputs lead FON and FOFF by 30 ps in
    the upward crossing and trail them in the downward one. crossing_step_ps and dac_step_ps
    are the local fine steps at those codes. Returns, for "exchange" (the whole crossing at the
    centred phase), "swap" (the worst exchange of the phase search) and "dac", the largest jump
    in ps and in fine steps, the part of it beyond one fine step, the input time of the edge
    that showed it and its polarity (r or f), and for "swap" also the offset and the direction.
    An exchange alone should move no edge, so its whole jump counts as the part beyond the fine
    step. folder must hold a .spiceinit that loads the device models."""
    folder = pathlib.Path(folder)
    if unit is None:
        unit = lf.unit_device(lf.cell_text(pathlib.Path(netlist)))
    low = lf.DAC_CODES * bank + lf.DAC_CODES - 1
    middle = lf.DAC_CODES * bank + lf.DAC_CODES // 2 - 1
    exchange = track_states(coarse, low, "u....d....", folder)
    if exchange[-1]["fine"] != low or exchange[5]["fine"] != low + 1:
        raise lf.LineError("the logic did not cross the bank boundary and back")
    offsets = [-SKEW_PS if k <= 5 else SKEW_PS for k in range(len(exchange))]
    dac = track_states(coarse, middle, "ud", folder)
    if [s["fine"] for s in dac] != [middle, middle + 1, middle]:
        raise lf.LineError("the logic did not move the DAC from 7 to 8 and back")

    timing = crossing_timing(calibrate(folder, header, netlist, unit, vdd, exchange[0], step))
    results = {}
    for name, states, offsets, fine_step in (("exchange", exchange, offsets, crossing_step_ps),
                                             ("dac", dac, [0.0] * len(dac), dac_step_ps)):
        edges, first = crossing_run(folder, f"crossing_{name}", header, netlist, unit, vdd, states, timing,
                                    offsets, step)
        # The DAC inputs are not retimed and move just after the first rising CKDIV edge, so
        # the edges of the input period ahead of it are the baseline.
        jump, time, polarity = largest_jump(edges, first - CLOCK_PS, float("inf"))
        results[name] = {"jump_ps": jump, "time_ps": time, "polarity": polarity,
                         "steps": jump_in_steps(jump, fine_step), "extra_ps": max(0.0, abs(jump) - fine_step)}

    search = peak_search(lambda offset: swap_search(folder, header, netlist, unit, vdd, exchange, timing,
                                                    [offset], step)[offset], SWAP_OFFSETS_PS)
    offset, direction = worst_swap(search)
    jump, time, polarity = search[offset][direction]
    results["swap"] = {"jump_ps": jump, "time_ps": time, "polarity": polarity, "offset_ps": offset,
                       "direction": direction, "steps": jump_in_steps(jump, crossing_step_ps), "extra_ps": abs(jump)}
    return results


def figures(results):
    """Figures printed by a bench from the results of bank_crossing."""
    for name in ("exchange", "swap", "dac"):
        if name not in results:
            raise lf.LineError(f"crossing result {name} missing")
    exchange = max(results["exchange"]["steps"], results["swap"]["steps"])
    return {
        "crossing_jump_steps": max(exchange, results["dac"]["steps"]),
        "crossing_exchange_steps": exchange,
        "crossing_dac78_steps": results["dac"]["steps"],
        "crossing_jump_ps": max(abs(results[name]["jump_ps"]) for name in ("exchange", "swap", "dac")),
    }


def main():
    parser = argparse.ArgumentParser(description="bank exchange jump against the update phase")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--offsets", default="-60,-45,-30,-15,0,15,30,45,60", help="ps, commas between")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (args.out / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    header = pathlib.Path(args.header).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    unit = lf.unit_device(lf.cell_text(netlist))
    exchange = track_states(0, 63, "u....d....", args.out)
    timing = crossing_timing(calibrate(args.out, header, netlist, unit, args.vdd, exchange[0]))
    offsets = [float(x) for x in args.offsets.split(",")]
    for offset, jumps in swap_search(args.out, header, netlist, unit, args.vdd, exchange, timing, offsets).items():
        print(f"offset {offset:+.0f} ps: up {jumps['up'][0]:+.4f} ps, down {jumps['down'][0]:+.4f} ps", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lf.LineError, OSError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        sys.exit(1)
