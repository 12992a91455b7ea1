#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import jitter_budget as jb  # noqa: E402
import modelfit as mf  # noqa: E402
from line import LOCK_CODES  # noqa: E402

PERIOD_PS = 250.0
SWING_V = 0.4               # differential, peak to peak, the specification's minimum
COMMON_MODE_V = 0.60
SOURCE_OHMS = 50
SETTLE_CYCLES = {"input": 12, "slave": 3}
KICKS = 20                  # offsets a node
KICK_VOLTS = {"slow": 0.01, "fast": 0.03}  # kick charge over the node's estimated capacitance
FIN_FARADS = 0.08e-15       # gate or junction capacitance a fin, for the kick size only
NODE_FARADS = {"xinbuf.outp": 10e-15, "out90": 20e-15}     # coupling capacitor and output load
LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7)  # edge read at these shares of the supply, and averaged
KICK_RAMP_PS = 0.5
KICK_FLAT_PS = 1.0
REFERENCE_EVERY = 5         # every fifth cycle carries no kick
MAX_STEP_PS = 1.0
CML_STEP_PS = 0.8           # largest kick-run step of a path with CML nodes
STEPS_PER_TRANSITION = 6    # kick runs resolve the fastest kicked node's 10 to 90% time in this many steps
STEP_GRID_PS = 0.05
KICK_CHARGES = {"full": 1.0, "half": 0.5}
SUPPLY_STEP_V = 0.005
SUPPLY_LEAD_PS = 100.0      # the fast supply step leads the input path's edge by this much
LINE_NOISE_POINTS = "dec 10 1e6 1e11"
BIAS_SLOT_PS = 100.0        # one bias point of a held-line device in the lines deck's transient
OPERATING_VALUES = ("didsdvg", "didsdvd", "didsdvs", "cgs", "cgd", "cdg", "csg", "csd", "cds")
NOISE_POINTS = "dec 10 1e3 1e11"
WHITE_FLOOR_HZ = 200e6      # bias noise white above its flicker corner and below the NBIAS pole

# Kick windows: a switching node from 25 ps plus its own 10 to 90% time before its 10% point to 20 ps
# after its 90% point, and a CML node from 70 ps before the steepest rise of OUTP to 5 ps after the edge
WINDOW_PS = {"before": 25.0, "after": 20.0, "cml": 70.0, "past_edge": 5.0}
WINDOW_EDGE = 0.25          # largest ISF at either end of a window against its peak, for nodes above the floor
SLOW_NODES = ("xinbuf.outp", "xinbuf.outn", "xinbuf.tail")

INPUT_NODES = ["xinbuf.outp", "xinbuf.outn", "xinbuf.tail", "xinbuf.mid1", "xinbuf.mid2",
               "xinbuf.mid3", "ck0", "xfan.mid", "ck_slave"]
INPUT_EDGE = "ck_slave"
SLAVE_EDGE = "out90"
COUPLING = ("c1", "r3", "n4", "n5", "n6", "n7")     # coupling node, trip replica and the gate it drives
PAIR_DEVICES = ("n1", "n2", "n3", "r1", "r2")

NOISE_FREQUENCIES = numpy.array([1e3, 1e6, 1e10])   # the points parse_noise reads
OPTIONS = ".options method=trap rshunt=1e10"
NOISE_LINE = re.compile(r"^noise (d\d+) (\d+)((?: \S+)+)\s*$", re.M)


class BenchError(Exception):
    pass


# NETLIST
def cells(path):
    """Ports and body of every subcircuit, continuation lines joined and includes followed."""
    try:
        lines = mf.spice_lines([path])
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    found, name = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            name = tokens[1].lower()
            found[name] = ([port.lower() for port in tokens[2:] if "=" not in port], [])
        elif tokens[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def instance_devices(library, instance, cell, connections):
    """Devices of one instance: (name, kind, drain, gate, source, bulk, parameters) with deck node names.
    A resistor carries its two nodes as drain and source."""
    if cell not in library:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    ports, body = library[cell]
    if len(ports) != len(connections):
        raise BenchError(f"{instance} connects {len(connections)} nodes to {len(ports)} ports")
    mapping = dict(zip(ports, connections))

    def node(name):
        name = name.lower()
        return mapping.get(name, f"{instance}.{name}")

    found = []
    for line in body:
        tokens = line.split()
        head = tokens[0].lower()
        if head.startswith("n"):
            drain, gate, source, bulk = (node(token) for token in tokens[1:5])
            found.append((head, "mos", drain, gate, source, bulk, " ".join(tokens[5:])))
        elif head.startswith("r"):
            found.append((head, "res", node(tokens[1]), None, node(tokens[2]), None, " ".join(tokens[3:])))
    return found


def instances(circuit):
    """(name, cell, connections) of every subcircuit instance of a deck body."""
    found = []
    for line in circuit:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            nodes = [token.lower() for token in tokens[1:] if "=" not in token]
            found.append((tokens[0].lower(), nodes[-1], nodes[:-1]))
    return found


def path_devices(library, circuit):
    """Noisy devices of the path's own blocks, by instance, with the cell they belong to."""
    found = []
    for instance, cell, connections in instances(circuit):
        if cell not in ("cestrel_bias", "cestrel_inbuf", "cestrel_fanout", "cestrel_segment", "cestrel_outbuf"):
            continue
        if instance.startswith("xfan_other"):
            continue
        found += [(instance, cell, device) for device in instance_devices(library, instance, cell, connections)]
    return found


def instance_parameters(library, cell, device):
    """Everything after the nodes of one device line of a cell, as drawn."""
    for line in library[cell][1]:
        tokens = line.split()
        if tokens[0].lower() == device:
            return " ".join(tokens[5:] if device.startswith("n") else tokens[3:])
    raise BenchError(f"no {device} in {cell}")


# DECKS
def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def segment_input():
    return [".subckt segment_input IN VDD VSS",
            "N1 OUT IN VDD VDD pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} "
            "psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}",
            "N2 OUT IN VSS VSS nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} "
            "psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}",
            "cin IN VSS {0.15f*wire_scale*cap_scale}",
            ".ends"]


def input_circuit(supply="{vdd}"):
    """Bias, input buffer at the minimum swing, ck0 with its six fanouts, the slave's fanout into a segment input.
    supply is the value of the supply source."""
    amplitude = SWING_V / 4
    frequency = 1e12 / PERIOD_PS
    lines = [f"vvdd vdd 0 {supply}",
             f"vckp srcp 0 sin({COMMON_MODE_V} {amplitude} {frequency:.6g})",
             f"vckn srcn 0 sin({COMMON_MODE_V} {-amplitude} {frequency:.6g})",
             f"rckp srcp ckp {SOURCE_OHMS}",
             f"rckn srcn ckn {SOURCE_OHMS}",
             "xbias ckp ckn nbias vdd 0 cestrel_bias",
             "xinbuf ckp ckn nbias ck0 vdd 0 cestrel_inbuf",
             "xfan ck0 ck_slave vdd 0 cestrel_fanout",
             "xload ck_slave vdd 0 segment_input",
             "cwire_nbias nbias 0 {0.15f*wire_scale*cap_scale}",
             "cwire_ck0 ck0 0 {0.15f*wire_scale*cap_scale}",
             "cwire_ck_slave ck_slave 0 {0.15f*wire_scale*cap_scale}"]
    # the other five branches of ck0
    for k in range(5):
        lines += [f"xfan_other{k} ck0 other{k} vdd 0 cestrel_fanout", f"xload_other{k} other{k} vdd 0 segment_input",
                  f"cwire_other{k} other{k} 0 {{0.15f*wire_scale*cap_scale}}"]
    return lines + segment_input()


def held_lines(coarse, fine):
    """Share of the supply at which each control line of the slave sits for a code, FINE aside."""
    units = fine // mf.DAC_CODES
    shares = {}
    for k in range(8):
        shares[f"sel{k}"] = int(k == coarse)
        shares[f"selb{k}"] = int(k != coarse)
        shares[f"bank{k}"] = int(k >= units)
    return shares


def line_sources(coarse, fine, vfine, supply="vdd"):
    sel = " ".join(f"sel{k}" for k in range(8))
    selb = " ".join(f"selb{k}" for k in range(8))
    bank = " ".join(f"bank{k}" for k in range(8))
    lines = [f"xseg ck_slave ck90 {sel} {selb} {bank} fine vdd 0 cestrel_segment"]
    lines += [f"v{name} {name} 0 {{{share}*({supply})}}" for name, share in held_lines(coarse, fine).items()]
    lines.append(f"vfine fine 0 {vfine:.6f}")
    return lines


def slave_circuit(coarse, fine, vfine, supply="vdd"):
    """Fanout into the slave segment at the lock setting, output buffer into 20 fF. supply is an expression
    for the supply, which the clock and the held lines follow."""
    lines = [f"vvdd vdd 0 {{{supply}}}",
             f"vck src 0 pulse(0 {{{supply}}} 20p 15p 15p {PERIOD_PS / 2 - 15:.4g}p {PERIOD_PS:.4g}p)",
             f"rck src ckin {SOURCE_OHMS}",
             "xdrive ckin ck_slave vdd 0 cestrel_fanout",
             "xout ck90 out90 vdd 0 cestrel_outbuf",
             "cload out90 0 20f",
             "cwire_ckin ckin 0 {0.15f*wire_scale*cap_scale}",
             "cwire_ck_slave ck_slave 0 {0.15f*wire_scale*cap_scale}",
             "cwire_ck90 ck90 0 {0.15f*wire_scale*cap_scale}",
             "cwire_out90 out90 0 {0.15f*wire_scale*cap_scale}"]
    return lines + line_sources(coarse, fine, vfine, supply)


def slave_nodes(coarse):
    chain = ["xseg.a", "xseg.b", "xseg.c", "xseg.t0"]
    for tap in range(coarse):
        chain += [f"xseg.h{tap}", f"xseg.t{tap + 1}"]
    return chain + ["xseg.m", "xseg.mid", "ck90", "xout.mid", "out90"]


def dac_deck(fine):
    """Operating point of the DAC at the lock code, for the fine line's level."""
    levels = mf.line_levels(0, fine)
    lines = ["* fine line level at the lock code"] + header() + [
        "vvdd vdd 0 {vdd}",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac"]
    lines += [f"v{name} {name} 0 {{{levels[name.upper()]}*vdd}}" for name in ("d0", "d1", "d2", "d3", "fvf")]
    lines += [OPTIONS, ".control", "op", "print v(fine)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(title, circuit, cycles, saved, kicks=None, step_ps=MAX_STEP_PS):
    """cycles periods of the circuit, optionally with kick current sources (node: PWL points), saving saved."""
    lines = [f"* {title}"] + header() + circuit
    for index, (node, points) in enumerate(sorted((kicks or {}).items())):
        lines.append(f"ikick{index} 0 {node} pwl(" + " ".join(f"{t:.4f}p {i:.6g}" for t, i in points) + ")")
    stop = cycles * PERIOD_PS
    lines += [OPTIONS + " klu",
              ".save " + " ".join(f"v({node})" for node in saved),
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 0.5p {stop:.1f}p 0 {step_ps:g}p",
              "wrdata wave.txt " + " ".join(f"v({node})" for node in saved),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def kick_points(schedule):
    """PWL points of one kick source from (cycle, offset_ps, charge) entries, a trapezoid each."""
    amplitude = 1e-12 * (KICK_RAMP_PS + KICK_FLAT_PS)
    points = [(0.0, 0.0)]
    for cycle, offset, charge in sorted(schedule):
        start = cycle * PERIOD_PS + offset - KICK_FLAT_PS / 2 - KICK_RAMP_PS
        current = charge / amplitude
        points += [(start, 0.0), (start + KICK_RAMP_PS, current), (start + KICK_RAMP_PS + KICK_FLAT_PS, current),
                   (start + 2 * KICK_RAMP_PS + KICK_FLAT_PS, 0.0)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BenchError("kicks overlap")
    return points


# RUNS
class Bench:
    def __init__(self, work, vdd):
        self.work, self.vdd = work, vdd

    def run(self, name, text):
        folder = self.work / name
        folder.mkdir(exist_ok=True)
        mf.spiceinit(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = mf.run_ngspice(deck)
        return folder, log

    def wave(self, name, text):
        folder, _ = self.run(name, text)
        table = mf.read_table(folder / "wave.txt")
        return {key: numpy.array(values) for key, values in table.items()}

    def crossings(self, table, node, rising=True, level=0.5):
        return numpy.array(mf.crossings(list(table["time"] * 1e12), list(table[f"v({node})"]), self.vdd * level,
                                        rising))

    def edges(self, table, node, reach_ps=20.0):
        """Rising edges, each the mean of its crossings of LEVELS, to average out the interpolation error."""
        middle = self.crossings(table, node)
        others = [self.crossings(table, node, True, level) for level in LEVELS]
        found = []
        for edge in middle:
            near = [crossings[numpy.argmin(numpy.abs(crossings - edge))] for crossings in others if len(crossings)]
            if len(near) == len(LEVELS) and all(abs(time - edge) < reach_ps for time in near):
                found.append(numpy.mean(near))
        return numpy.array(found)


def crossing_in_cycle(edges, cycle, start_ps):
    """The edge of one cycle, the first at or after cycle * period + start_ps."""
    later = edges[edges >= cycle * PERIOD_PS + start_ps]
    if not len(later) or later[0] > (cycle + 1) * PERIOD_PS + start_ps:
        raise BenchError(f"no edge in cycle {cycle}")
    return later[0]


def node_windows(bench, table, nodes, cycle, edge_ps):
    """Kick window (first and last offset, ps from the cycle's start), crossing and 10 to 90% time of each
    node, for its own transition before the measured edge. Inverting stages alternate, so a transition of
    either direction counts. The CML nodes never cross half the supply, and take the steepest rise of
    OUTP instead, with no transition time."""
    edge = cycle * PERIOD_PS + edge_ps
    start = cycle * PERIOD_PS
    times = table["time"] * 1e12
    inside = (times > edge - PERIOD_PS) & (times <= edge)
    found = {}
    for node in nodes:
        if node in SLOW_NODES:
            if "v(xinbuf.outp)" not in table:
                raise BenchError("OUTP was not saved")
            slope = numpy.gradient(table["v(xinbuf.outp)"], times)
            centre = times[inside][numpy.argmax(slope[inside])]
            found[node] = (centre - WINDOW_PS["cml"] - start, edge + WINDOW_PS["past_edge"] - start, centre - start,
                           None)
            continue
        best = None
        for rising in (True, False):
            middle = bench.crossings(table, node, rising)
            middle = middle[(middle <= edge + 1e-9) & (middle > edge - PERIOD_PS)]
            if len(middle) and (best is None or middle.max() > best[0]):
                best = (middle.max(), rising)
        if best is None:
            raise BenchError(f"{node} does not switch in the period before the edge")
        centre, rising = best
        ends = []
        for level in (0.1, 0.9):
            near = bench.crossings(table, node, rising, level)
            near = near[numpy.abs(near - centre) < PERIOD_PS / 4]
            if not len(near):
                raise BenchError(f"{node} does not reach {level:.0%} of the supply near its crossing")
            ends.append(near[numpy.argmin(numpy.abs(near - centre))])
        # A slow node's driver restores a kick slowly, so its window opens earlier by its own transition time.
        span = max(ends) - min(ends)
        found[node] = (min(ends) - WINDOW_PS["before"] - span - start, max(ends) + WINDOW_PS["after"] - start,
                       centre - start, span)
    return found


def kick_step(windows):
    """Largest time step (ps) of a kick run: the fastest switching node's 10 to 90% time over
    STEPS_PER_TRANSITION, on a grid of STEP_GRID_PS, never above MAX_STEP_PS, and never above
    CML_STEP_PS where CML nodes are kicked. A CML kick reaches the edge through the coupling node,
    and at 1 ps its response near the trip point came out up to 30% low at ss_hot, while 0.8, 0.6
    and 0.3 ps agreed within 0.3%."""
    spans = [window[3] for window in windows.values() if window[3] is not None]
    if not spans or not all(math.isfinite(span) and span > 0 for span in spans):
        raise BenchError("no switching node with a transition time to set the kick run's step")
    step = math.floor(min(spans) / STEPS_PER_TRANSITION / STEP_GRID_PS + 1e-9) * STEP_GRID_PS
    if step < STEP_GRID_PS:
        raise BenchError(f"a node switches in {min(spans):.2f} ps, too fast for the kick run's step")
    cml = any(window[3] is None for window in windows.values())
    return min(step, CML_STEP_PS if cml else MAX_STEP_PS)


def plan_kicks(windows, charges, first_cycle):
    """Cycle schedule of the kicks: KICKS offsets a node across its window, one kick of twice the
    charge at the node's own crossing, and every REFERENCE_EVERY-th cycle empty. Each node starts
    after an empty cycle, because a CML node's kick leaves about 1% of its shift on the coupling
    node for several cycles."""
    entries = []
    for node, (first, last, centre, _) in windows.items():
        offsets = list(numpy.linspace(first, last, KICKS))
        offsets[int(numpy.argmin(numpy.abs(numpy.array(offsets) - centre)))] = centre
        entries += [(node, offset, charges[node]) for offset in offsets]
        entries.append((node, centre, 2 * charges[node]))
    schedule, cycle, last = [], first_cycle, None
    for entry in entries:
        while (cycle - first_cycle) % REFERENCE_EVERY == 0 or (entry[0] != last and schedule[-1][1] is not None):
            schedule.append((cycle, None))
            cycle += 1
        schedule.append((cycle, entry))
        last = entry[0]
        cycle += 1
    schedule.append((cycle, None))
    return schedule, cycle + 2


def kick_shifts(edges, schedule, edge_ps):
    """Edge shift (s) of every kicked cycle against the empty cycles around it, and the
    rms scatter of the empty cycles about their own interpolation (the bench's floor)."""
    reference = [(cycle, crossing_in_cycle(edges, cycle, edge_ps - PERIOD_PS / 2) - cycle * PERIOD_PS)
                 for cycle, entry in schedule if entry is None]
    if len(reference) < 3:
        raise BenchError("too few empty cycles")
    cycles = numpy.array([c for c, _ in reference], dtype=float)
    phases = numpy.array([p for _, p in reference])
    floor = []
    for index in range(1, len(reference) - 1):
        neighbours = numpy.delete(numpy.arange(len(reference)), index)
        floor.append(phases[index] - numpy.interp(cycles[index], cycles[neighbours], phases[neighbours]))
    shifts = []
    for cycle, entry in schedule:
        if entry is None:
            continue
        phase = crossing_in_cycle(edges, cycle, edge_ps - PERIOD_PS / 2) - cycle * PERIOD_PS
        shifts.append((entry, 1e-12 * (phase - numpy.interp(cycle, cycles, phases))))
    return shifts, 1e-12 * float(numpy.sqrt(numpy.mean(numpy.square(floor))))


def window_edges(times, values, charges, floor):
    """Largest ISF at either end of any node's window as a share of its peak, over the nodes whose
    peak shift is ten times the floor. A larger share means the window cuts the sensitivity off."""
    worst = 0.0
    for node in times:
        magnitude = numpy.abs(values[node])
        if magnitude.max() * charges[node] < 10 * floor:
            continue
        worst = max(worst, magnitude[0] / magnitude.max(), magnitude[-1] / magnitude.max())
    return worst


def gammas(shifts, charges, floor):
    """ISF samples by node from the kick shifts, each node checked for linearity."""
    by_node = {}
    for (node, offset, charge), shift in shifts:
        by_node.setdefault(node, []).append((offset, charge, shift))
    times, values, ratios = {}, {}, {}
    for node, samples in by_node.items():
        single = sorted((offset, shift) for offset, charge, shift in samples if charge == charges[node])
        double = [(offset, shift) for offset, charge, shift in samples if charge != charges[node]]
        if len(single) != KICKS or len(double) != 1:
            raise BenchError(f"{node}: {len(single)} kicks and {len(double)} linearity kicks")
        matched = [shift for offset, shift in single if abs(offset - double[0][0]) < 1e-9]
        if len(matched) != 1:
            raise BenchError(f"{node}: no single kick at the linearity kick's offset")
        try:
            ratios[node] = jb.check_linear(matched[0], double[0][1], floor)
        except jb.BudgetError as error:
            raise BenchError(f"{node}: {error}")
        times[node] = 1e-12 * numpy.array([offset for offset, _ in single])
        values[node] = jb.sensitivity([shift for _, shift in single], charges[node])
    return times, values, ratios


# DEVICE NOISE
def noise_deck(devices, coupling, tail, tail_level):
    """One copy of each noisy device between its own terminal sources, its drain current read through
    a sense resistor behind a blocking capacitor, at each bias point in turn. devices holds
    (name, kind, parameters, bias points), a bias point being the drain, gate, source and bulk levels.
    Then the coupling node's voltage noise with OUTP as a.c. ground, the bias block's noise on NBIAS
    with the tail device as its load, and the transfer from OUTP to ACIN."""
    lines = ["* device noise at the edge bias points"] + header() + ["vvdd vdd 0 {vdd}"]
    control = [".control"]
    for index, (name, kind, parameters, points) in enumerate(devices):
        tag = f"d{index}"
        lines += [f"v{tag}d {tag}_dc 0 0", f"l{tag} {tag}_dc {tag}_d 1", f"c{tag} {tag}_d {tag}_n 1",
                  f"r{tag}n {tag}_n 0 1 noisy=0", f"i{tag} 0 {tag}_d dc 0 ac 1", f"v{tag}s {tag}_s 0 0"]
        if kind == "mos":
            lines += [f"v{tag}g {tag}_g 0 0", f"v{tag}b {tag}_b 0 0",
                      f"N{tag} {tag}_d {tag}_g {tag}_s {tag}_b {parameters}"]
        else:
            lines.append(f"r{tag} {tag}_d {tag}_s {parameters}")
        for step, point in enumerate(points):
            for terminal, value in zip("dgsb", point):
                if value is not None:
                    control.append(f"alter v{tag}{terminal} dc={value:.6f}")
            control += [f"noise v({tag}_n) i{tag} dec 1 1e3 1e10", "setplot noise1",
                        "let low = inoise_spectrum[0]", "let mid = inoise_spectrum[3]",
                        "let high = inoise_spectrum[7]", f"echo noise {tag} {step} $&low $&mid $&high",
                        "destroy all"]
    c1, r3, n4, n5, n6, n7 = coupling
    lines += ["vcoutp c_outp 0 {vdd/2}", "vcmid c_mid 0 {vdd/2}", "ic 0 c_acin dc 0 ac 1",
              f"cc1 c_outp c_acin {c1}",
              f"rc3 c_trip c_acin {r3}",
              f"Nc4 c_trip c_trip vdd vdd {n4}",
              f"Nc5 c_trip c_trip 0 0 {n5}",
              f"Nc6 c_mid c_acin vdd vdd {n6}",
              f"Nc7 c_mid c_acin 0 0 {n7}",
              "cc_wire c_acin 0 {0.15f*wire_scale*cap_scale}",
              f"vbcm b_cm 0 {COMMON_MODE_V}",
              "xbn b_cm b_cm b_nbias vdd 0 cestrel_bias",
              f"vbtail b_tail 0 {tail_level:.6f}",
              f"Nbtail b_tail b_nbias 0 0 {tail}",
              "cb_wire b_nbias 0 {0.15f*wire_scale*cap_scale}",
              "ib 0 b_nbias dc 0 ac 1",
              "vhoutp h_outp 0 dc {vdd/2} ac 0",
              "vhmid h_mid 0 {vdd/2}",
              f"ch1 h_outp h_acin {c1}",
              f"rh3 h_trip h_acin {r3}",
              f"Nh4 h_trip h_trip vdd vdd {n4}",
              f"Nh5 h_trip h_trip 0 0 {n5}",
              f"Nh6 h_mid h_acin vdd vdd {n6}",
              f"Nh7 h_mid h_acin 0 0 {n7}",
              "ch_wire h_acin 0 {0.15f*wire_scale*cap_scale}"]
    control += ["set wr_singlescale", "set wr_vecnames",
                f"noise v(c_acin) ic {NOISE_POINTS}", "setplot noise1", "wrdata coupling.txt onoise_spectrum",
                "destroy all",
                f"noise v(b_nbias) ib {NOISE_POINTS}", "setplot noise1", "wrdata bias.txt onoise_spectrum",
                "destroy all", "op", "let tail_gm = @nbtail[gm]", "echo tail_gm = $&tail_gm", "destroy all",
                "alter vhoutp ac=1", f"ac {NOISE_POINTS}", "let gain = mag(v(h_acin))", "wrdata highpass.txt gain",
                "quit", ".endc"]
    return "\n".join(lines + [OPTIONS] + control + [".end"]) + "\n"


def level(table, node, instant, vdd):
    if node is None:
        return None
    if node == "0":
        return 0.0
    if node == "vdd":
        return vdd
    key = f"v({node})"
    if key not in table:
        raise BenchError(f"{node} was not saved")
    return float(numpy.interp(instant, table["time"], table[key]))


def parse_noise(text, counts):
    """Drain current density (A^2/Hz) at 1 kHz, 1 MHz and 10 GHz of each device at each bias point."""
    found = {}
    for tag, step, values in NOISE_LINE.findall(text):
        numbers = values.split()
        if len(numbers) != 3:
            raise BenchError(f"noise line of {tag} holds {len(numbers)} values")
        try:
            densities = [float(value) ** 2 for value in numbers]
        except ValueError:
            raise BenchError(f"noise of {tag} at point {step} is not a number")
        key = (int(tag[1:]), int(step))
        if key in found:
            raise BenchError(f"noise of {tag} at point {step} printed twice")
        found[key] = densities
    for index, count in enumerate(counts):
        for step in range(count):
            if (index, step) not in found:
                raise BenchError(f"no noise for device {index} at point {step}")
    return found


def read_spectrum(path, column):
    table = mf.read_table(path)
    if "frequency" not in table or column not in table:
        raise BenchError(f"{path} has no {column} against frequency")
    return numpy.array(table["frequency"]), numpy.array(table[column]) ** 2


def acin_slope(table, cycle, edge_ps):
    """Slope (V/s) of ACIN where it rises through the trip level in the period before the edge."""
    times = table["time"]
    difference = table["v(xinbuf.acin)"] - table["v(xinbuf.trip)"]
    edge = 1e-12 * (cycle * PERIOD_PS + edge_ps)
    crossings = numpy.array(mf.crossings(list(times), list(difference), 0.0, True))
    inside = crossings[(crossings < edge) & (crossings > edge - 1e-12 * PERIOD_PS)]
    if len(inside) != 1:
        raise BenchError(f"ACIN crosses the trip level {len(inside)} times in the period before the edge")
    slope = numpy.interp(inside[0], times, numpy.gradient(table["v(xinbuf.acin)"], times))
    if slope <= 0:
        raise BenchError("ACIN does not rise at the trip level")
    return float(slope)


def difference_factor(band=jb.BAND_HZ, points=4000):
    """Share of a 1/f variance in band left in the difference of two samples one period apart."""
    grid = numpy.geomspace(band[0], band[1], points)
    weight = 4 * numpy.sin(math.pi * grid * PERIOD_PS * 1e-12) ** 2 / grid
    return numpy.trapezoid(weight, grid) / math.log(band[1] / band[0])


def stationary_parts(frequency, density, floor, times, gamma):
    """Variance (s^2) of a stationary current through an ISF, split into the part under its white floor
    and the flicker above it, with the timing density in band for the plot."""
    total = jb.stationary_variance(frequency, density, times, gamma)
    white = jb.stationary_variance(frequency, numpy.minimum(density, floor), times, gamma)
    grid = numpy.geomspace(jb.BAND_HZ[0], jb.BAND_HZ[1], 200)

    def timing(values):
        return interpolate(frequency, density, values) * numpy.abs(jb.transform(times, gamma, values)) ** 2

    return white, max(total - white, 0.0), grid, jb.folded(grid, timing)


def interpolate(frequency, density, values):
    return numpy.exp(numpy.interp(numpy.log(values), numpy.log(frequency), numpy.log(density)))


# HELD LINES
def line_drivers(library, port, share):
    """Devices of the code buffer that drive one of its ports, each as (parameters, source, bulk, gate
    share), with the gate at the share of the supply that holds the port at share."""
    if "cestrel_codebuf" not in library:
        raise BenchError("no subcircuit cestrel_codebuf in the netlist")
    rails = {"vdd": "vdd", "vss": "0"}
    found = []
    for line in library["cestrel_codebuf"][1]:
        tokens = line.split()
        if not tokens[0].lower().startswith("n") or tokens[1].lower() != port:
            continue
        source, bulk = tokens[3].lower(), tokens[4].lower()
        if source not in rails or bulk not in rails:
            raise BenchError(f"the driver {tokens[0]} of {port} does not sit on the rails")
        found.append((" ".join(tokens[5:]), rails[source], rails[bulk], 1 - share))
    if not found:
        raise BenchError(f"no driver of {port} in cestrel_codebuf")
    return found


def coupled_devices(found, lines):
    """Path devices with a terminal on a held line, as (name, parameters, drain, gate, source, bulk)."""
    coupled = []
    for instance, _, (name, kind, drain, gate, source, bulk, parameters) in found:
        if kind != "mos" or not {drain, gate, source} & set(lines):
            continue
        if bulk in lines:
            raise BenchError(f"{instance}.{name} has its bulk on a held line")
        coupled.append((f"{instance}.{name}", parameters, drain, gate, source, bulk))
    return coupled


def lines_deck(drivers, fine, devices):
    """Voltage noise of each held line on its own driver with its wire load, FINE from the DAC at the
    lock code, and the operating values of each device on a held line at each of its bias points.
    drivers maps a line to its driving devices, devices holds (parameters, bias points). The bias
    points are stepped through in one transient, one slot each, which costs far less than an
    operating point each."""
    lines = ["* held lines"] + header() + ["vvdd vdd 0 {vdd}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, found in drivers.items():
        node = f"l_{name}"
        lines.append(f"c{node} {node} 0 {{0.15f*wire_scale*cap_scale}}")
        for index, (parameters, source, bulk, gate) in enumerate(found):
            lines += [f"v{node}_{index} {node}_{index} 0 dc {{{gate}*vdd}} ac {int(index == 0)}",
                      f"N{node}_{index} {node} {node}_{index} {source} {bulk} {parameters}"]
        control += [f"noise v({node}) v{node}_0 {LINE_NOISE_POINTS}", "setplot noise1",
                    f"wrdata {node}.txt onoise_spectrum", "destroy all"]

    # DAC
    levels = mf.line_levels(0, fine)
    lines += ["xdac d0 d1 d2 d3 fvf l_dac vdd 0 cestrel_dac", "cl_dac l_dac 0 {0.15f*wire_scale*cap_scale}"]
    lines += [f"v{name} {name} 0 dc {{{levels[name.upper()]}*vdd}} ac {int(name == 'd0')}"
              for name in ("d0", "d1", "d2", "d3", "fvf")]
    control += [f"noise v(l_dac) vd0 {LINE_NOISE_POINTS}", "setplot noise1", "wrdata l_dac.txt onoise_spectrum",
                "destroy all"]

    # OPERATING VALUES
    saved = []
    slots = max((len(points) for _, points in devices), default=0)
    for index, (parameters, points) in enumerate(devices):
        tag = f"h{index}"
        for terminal, values in zip("dgsb", zip(*points)):
            wave = [f"0 {values[0]:.6f}"]
            for step, value in enumerate(values[1:], start=1):
                wave += [f"{step * BIAS_SLOT_PS:g}p {values[step - 1]:.6f}", f"{step * BIAS_SLOT_PS + 1:g}p {value:.6f}"]
            lines.append(f"v{tag}{terminal} {tag}_{terminal} 0 pwl(" + " ".join(wave) + ")")
        lines.append(f"N{tag} {tag}_d {tag}_g {tag}_s {tag}_b {parameters}")
        saved += [f"@n{tag}[{name}]" for name in OPERATING_VALUES]
    # A .save line would hold back the noise spectra too, so the operating values are saved only
    # ahead of the transient.
    if saved:
        control += ["save " + " ".join(saved), f"tran 10p {slots * BIAS_SLOT_PS:g}p 0 {BIAS_SLOT_PS / 2:g}p",
                    "wrdata bias.txt " + " ".join(saved)]
    return "\n".join(lines + [OPTIONS] + control + ["quit", ".endc", ".end"]) + "\n"


def operating_values(table, counts):
    """Operating values (OPERATING_VALUES) of each held-line device at each of its bias points, read in
    the middle of each slot of the lines deck's transient."""
    if "time" not in table:
        raise BenchError("the lines deck wrote no operating values")
    times = numpy.asarray(table["time"]) * 1e12
    found = {}
    for index, count in enumerate(counts):
        columns = []
        for name in OPERATING_VALUES:
            key = f"@nh{index}[{name}]"
            if key not in table:
                raise BenchError(f"no {name} of held-line device {index}")
            columns.append(numpy.asarray(table[key], dtype=float))
        for step in range(count):
            centre = (step + 0.5) * BIAS_SLOT_PS
            if times[-1] < centre:
                raise BenchError(f"no operating values for held-line device {index} at point {step}")
            values = [float(numpy.interp(centre, times, column)) for column in columns]
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"operating values of held-line device {index} at point {step} are not numbers")
            found[(index, step)] = values
    return found


def terminal_grid(times_by_node, nodes):
    grids = [numpy.asarray(times_by_node[node]) for node in nodes if node in times_by_node]
    return numpy.unique(numpy.concatenate(grids)) if grids else None


def line_terms(device, instants, values, times_by_node, gamma_by_node, line):
    """Responses of the edge to the voltage of one held line through one device. values holds the
    device's OPERATING_VALUES at each instant. A terminal on the line moves the charge of the others
    and the drain current."""
    _, _, drain, gate, source, _ = device
    table = {name: numpy.array([point[k] for point in values]) for k, name in enumerate(OPERATING_VALUES)}
    terminals = {"g": gate, "d": drain, "s": source}
    capacitance, conductance = {}, numpy.zeros(len(instants))
    for terminal, node in terminals.items():
        if node != line:
            continue
        conductance = conductance + table[f"didsdv{terminal}"]
        for other, other_node in terminals.items():
            if other_node != line and other_node in times_by_node:
                capacitance[other_node] = capacitance.get(other_node, 0.0) + table[f"c{other}{terminal}"]
    terms = [jb.capacitive_term(times_by_node[node], gamma_by_node[node], instants, charge)
             for node, charge in sorted(capacitance.items()) if numpy.any(charge != 0)]

    def isf(node):
        if node not in times_by_node:
            return numpy.zeros(len(instants))
        return numpy.interp(instants, times_by_node[node], gamma_by_node[node], left=0.0, right=0.0)

    difference = isf(drain) - isf(source)
    if numpy.any(difference * conductance != 0):
        terms.append(jb.conductance_term(instants, difference, conductance))
    return terms


def line_budget(couplings, spectra, times_by_node, gamma_by_node):
    """Variance bound (s^2) of each held line on the slave path's edge. couplings maps a line to its
    (device, instants, operating values), spectra maps it to (frequency, density)."""
    found = {}
    for line, entries in couplings.items():
        terms = []
        for device, instants, values in entries:
            terms += line_terms(device, instants, values, times_by_node, gamma_by_node, line)
        if line not in spectra:
            raise BenchError(f"no noise spectrum of {line}")
        found[line] = jb.line_variance(*spectra[line], terms)
    return found


def line_group(line):
    """Budget source of a held line."""
    for prefix, name in (("sel", "select"), ("bank", "bank"), ("fine", "fine")):
        if line.startswith(prefix):
            return name
    raise BenchError(f"{line} is no held line")


# SUPPLY
def edge_time(bench, table, node, cycle):
    return crossing_in_cycle(bench.edges(table, node), cycle, 0.0)


# MAIN
def measure_path(bench, name, circuit, nodes, edge_node, saved, charges):
    """Reference run, then one kick run at each share of the charge in KICK_CHARGES, and the ISF of
    every kicked node of one path at each."""
    settle = SETTLE_CYCLES[name]
    table = bench.wave(f"{name}_reference", transient_deck(f"{name} path, no kick", circuit, settle + 2, saved))
    edges = bench.edges(table, edge_node)
    cycle = settle + 1
    edge_ps = crossing_in_cycle(edges, cycle, 0.0) - cycle * PERIOD_PS
    windows = node_windows(bench, table, nodes, cycle, edge_ps)
    step_ps = kick_step(windows)
    kicks, times = {}, None
    for label, share in KICK_CHARGES.items():
        scaled = {node: share * charge for node, charge in charges.items()}
        schedule, cycles = plan_kicks(windows, scaled, settle)
        by_node = {}
        for index, entry in schedule:
            if entry is not None:
                by_node.setdefault(entry[0], []).append((index, entry[1], entry[2]))
        sources = {node: kick_points(entries) for node, entries in by_node.items()}
        kicked = bench.wave(f"{name}_kicks_{label}", transient_deck(f"{name} path, {label} kicks", circuit, cycles,
                                                                    [edge_node], sources, step_ps))
        shifts, floor = kick_shifts(bench.edges(kicked, edge_node), schedule, edge_ps)
        try:
            offsets, values, ratios = gammas(shifts, scaled, floor)
        except BenchError as error:
            raise BenchError(f"{name} path, {label} kicks, {error}")
        edge = window_edges(offsets, values, scaled, floor)
        if edge > WINDOW_EDGE:
            raise BenchError(f"a kick window of the {name} path ends at {edge:.2f} of its node's peak sensitivity "
                             f"({label} kicks)")
        # ISF offsets go onto the reference run's own cycle, where the bias points are read
        times = {node: seconds + 1e-12 * cycle * PERIOD_PS for node, seconds in offsets.items()}
        kicks[label] = {"gamma": values, "floor": floor, "linearity": ratios, "window_edge": edge}
    return {"table": table, "cycle": cycle, "edge_ps": edge_ps, "step_ps": step_ps, "times": times, "kicks": kicks}


def kick_charges(found, nodes):
    """Kick charge of each node, KICK_VOLTS on its capacitance estimated from the fins on it."""
    fins = {node: 0.0 for node in nodes}
    for _, _, (name, kind, drain, gate, source, bulk, parameters) in found:
        count = re.search(r"\bnfin=(\d+)", parameters)
        length = re.search(r"\bl=(\d+)n", parameters)
        if kind != "mos" or not count or not length:
            continue
        for node in {drain, source}:
            if node in fins:
                fins[node] += int(count.group(1))
        if gate in fins:
            fins[gate] += int(count.group(1)) * int(length.group(1)) / 20
    return {node: KICK_VOLTS["slow" if node in SLOW_NODES else "fast"]
            * (FIN_FARADS * fins[node] + NODE_FARADS.get(node, 0.0) + 0.15e-15) for node in nodes}


def budget_source(instance, cell, device):
    if cell == "cestrel_inbuf":
        return "pair" if device in PAIR_DEVICES else "taper"
    return {"cestrel_fanout": "fanout", "cestrel_segment": "segment", "cestrel_outbuf": "outbuf"}[cell]


# Devices are silent in a transient, so the OUT90 edge is never timed in a noisy run. Small charge
# kicks, one a cycle at stepped offsets about each node's own transition, give the impulse
# sensitivity of the edge to charge on that node (ISF, s/C), and a kick of twice the charge checks
# that it is linear. The kicks are run twice, at the full and at half the charge, and the larger of
# the two estimates is reported, because a bent response moves the two apart where the check at
# twice the charge may still pass. .noise of every device at its bias point at each kick instant (the operating
# point held there, sparse solver, flicker included) gives its drain current density, white plus
# 1/f. A device between two nodes sees the difference of their ISFs. White noise adds
# S/2 * integral of ISF^2, which all falls in 1 MHz to 2 GHz because the edges sample it at 4 GHz,
# and flicker goes through the ISF's d.c. value over 1 MHz to 2 GHz. Two nodes are slower than an
# edge and are read as voltages instead: the coupling node ACIN through its slope at the trip level,
# and the bias on NBIAS as tail current through the tail's ISF. The CML side reaches ACIN through
# C1 and R3 only, so its flicker and the bias noise are weighted by that high-pass. The slave's
# select, bank and fine lines are ideal sources in its deck, and each is bounded from its own
# driver's noise through the devices that hang on it (HELD LINES). The supply is ideal, and the
# bench prints the edge's sensitivity to it instead.
def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                 "SIGNOFF_WIRE_SCALE"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    wire_scale = float(os.environ["SIGNOFF_WIRE_SCALE"])
    if (corner, wire_scale) not in LOCK_CODES:
        raise BenchError(f"no lock code for {corner} at wire_scale={wire_scale:g}")
    coarse, fine = LOCK_CODES[(corner, wire_scale)]
    bench = Bench(work, vdd)
    started = time.time()
    library = cells(os.environ["SIGNOFF_NETLIST"])

    # FINE LINE LEVEL
    _, log = bench.run("dac", dac_deck(fine))
    match = re.search(r"^v\(fine\)\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BenchError("the DAC operating point printed no v(fine)")
    vfine = float(match.group(1))

    # SENSITIVITIES
    circuits = {"input": (input_circuit(), INPUT_NODES, INPUT_EDGE),
                "slave": (slave_circuit(coarse, fine, vfine), slave_nodes(coarse), SLAVE_EDGE)}
    paths, devices, found_by_path = {}, [], {}
    for name, (circuit, nodes, edge_node) in circuits.items():
        found = found_by_path[name] = path_devices(library, circuit)
        saved = {node for _, _, device in found for node in (device[2], device[3], device[4], device[5]) if node}
        saved |= set(nodes) | {edge_node}
        if name == "input":
            saved |= {"xinbuf.acin", "xinbuf.trip"}
        path = paths[name] = measure_path(bench, name, circuit, nodes, edge_node, sorted(saved - {"0", "vdd"}),
                                          kick_charges(found, nodes))
        for instance, cell, device in found:
            if cell == "cestrel_bias" or (cell == "cestrel_inbuf" and device[0] in COUPLING[1:4]) \
                    or device[2] == device[4]:
                continue
            if device[2] not in path["times"] and device[4] not in path["times"]:
                continue
            gamma = {}
            for label, kicks in path["kicks"].items():
                times, gamma[label] = jb.device_gamma(path["times"], kicks["gamma"], device[2], device[4])
            points = [tuple(level(path["table"], node, instant, vdd)
                            for node in (device[2], device[3], device[4], device[5])) for instant in times]
            devices.append({"name": f"{instance}.{device[0]}", "kind": device[1], "parameters": device[6],
                            "source": budget_source(instance, cell, device[0]), "times": times, "gamma": gamma,
                            "points": points})

    # SUPPLY
    # Both paths are run again with the supply, and every line level with it, 5 mV higher from the
    # start, and the input path once more with the step 100 ps ahead of its edge, where the coupling
    # capacitor still passes it to ACIN in full.
    raised = Bench(work, vdd + SUPPLY_STEP_V)
    supply = f"{{vdd+{SUPPLY_STEP_V}}}"
    nominal, static = [], []
    for name, circuit, edge_node in (
            ("input", input_circuit(supply), INPUT_EDGE),
            ("slave", slave_circuit(coarse, fine, vfine * (1 + SUPPLY_STEP_V / vdd), f"vdd+{SUPPLY_STEP_V}"),
             SLAVE_EDGE)):
        path = paths[name]
        nominal.append(edge_time(bench, path["table"], edge_node, path["cycle"]))
        table = raised.wave(f"{name}_supply", transient_deck(f"{name} path, supply raised", circuit, path["cycle"] + 1,
                                                             [edge_node]))
        static.append(edge_time(raised, table, edge_node, path["cycle"]))
    step_at = paths["input"]["cycle"] * PERIOD_PS + paths["input"]["edge_ps"] - SUPPLY_LEAD_PS
    circuit = input_circuit(f"pwl(0 {{vdd}} {step_at:.1f}p {{vdd}} {step_at + 5:.1f}p {{vdd+{SUPPLY_STEP_V}}})")
    table = raised.wave("input_supply_step", transient_deck("input path, supply stepped", circuit,
                                                            paths["input"]["cycle"] + 1, [INPUT_EDGE]))
    fast = [edge_time(raised, table, INPUT_EDGE, paths["input"]["cycle"]), static[1]]

    # DEVICE NOISE
    coupling = [instance_parameters(library, "cestrel_inbuf", device) for device in COUPLING]
    tail = instance_parameters(library, "cestrel_inbuf", "n3")
    input_path = paths["input"]
    tail_level = float(numpy.mean(input_path["table"]["v(xinbuf.tail)"][input_path["table"]["time"] >
                                                                     1e-12 * (input_path["cycle"] - 1) * PERIOD_PS]))
    folder, log = bench.run("noise", noise_deck([(d["name"], d["kind"], d["parameters"], d["points"])
                                                 for d in devices], coupling, tail, tail_level))
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise BenchError("the noise run did not use the sparse solver")
    densities = parse_noise(log, [len(d["points"]) for d in devices])
    match = re.search(r"^tail_gm = (\S+)", log, re.M)
    if not match or not float(match.group(1)) > 0:
        raise BenchError("no tail transconductance in the noise run")
    tail_gm = float(match.group(1))
    # The kicks on the CML nodes already carry the divider of C1 against the gates on ACIN, so the
    # high-pass is taken relative to its own top.
    frequency_highpass, gain = read_spectrum(folder / "highpass.txt", "gain")
    gain = numpy.sqrt(gain) / numpy.sqrt(gain[-1])
    highpass = jb.highpass_weight(frequency_highpass, gain)
    frequency_bias, density_bias = read_spectrum(folder / "bias.txt", "onoise_spectrum")
    frequency_coupling, density_coupling = read_spectrum(folder / "coupling.txt", "onoise_spectrum")
    fits = [[jb.fit_white_flicker(NOISE_FREQUENCIES, densities[(index, step)]) for step in range(len(d["points"]))]
            for index, d in enumerate(devices)]

    # HELD LINES
    # The slave's select, bank and fine lines are held by sources in its deck. Each is bounded here
    # from its own driver's noise: the code buffer's output stage for the select and bank lines, the
    # DAC at the lock code for FINE, and the code buffer's rail driver for FINE on a rail.
    shares = held_lines(coarse, fine)
    slave = paths["slave"]
    coupled = coupled_devices(found_by_path["slave"], list(shares) + ["fine"])
    drivers = {line: line_drivers(library, line, share) for line, share in shares.items()}
    drivers["rail"] = line_drivers(library, "fine", 0)
    entries = []
    for device in coupled:
        instants = terminal_grid(slave["times"], device[2:5])
        if instants is None:
            continue
        points = [tuple(level(slave["table"], node, instant, vdd) for node in device[2:6]) for instant in instants]
        entries.append((device, instants, points))
    folder, log = bench.run("lines", lines_deck(drivers, fine, [(device[1], points) for device, _, points in entries]))
    operating = operating_values(mf.read_table(folder / "bias.txt"), [len(points) for _, _, points in entries])
    couplings = {}
    for index, (device, instants, points) in enumerate(entries):
        values = [operating[(index, step)] for step in range(len(points))]
        for line in {device[2], device[3], device[4]} & (set(shares) | {"fine"}):
            couplings.setdefault(line, []).append((device, instants, values))
    spectra = {line: read_spectrum(folder / f"l_{line}.txt", "onoise_spectrum") for line in shares}
    spectra["fine"] = read_spectrum(folder / "l_dac.txt", "onoise_spectrum")
    rail_spectrum = read_spectrum(folder / "l_rail.txt", "onoise_spectrum")

    # BUDGET
    estimates, reports = {}, {}
    for label in KICK_CHARGES:
        gamma = {name: path["kicks"][label]["gamma"] for name, path in paths.items()}
        lines = line_budget(couplings, spectra, slave["times"], gamma["slave"])
        rail = line_budget({"fine": couplings.get("fine", [])}, {"fine": rail_spectrum}, slave["times"],
                           gamma["slave"])["fine"]
        groups = {name: sum(value for line, value in lines.items() if line_group(line) == name)
                  for name in ("select", "bank", "fine")}
        estimates[label] = estimate(devices, fits, label, gamma["input"], input_path,
                                    ((frequency_highpass, gain), highpass), tail_gm,
                                    (frequency_bias, density_bias), (frequency_coupling, density_coupling), groups)
        estimates[label]["rail_s2"] = rail
        reports[label] = jb.report(estimates[label])
    label, figures, top = jb.larger_estimate(reports)
    results = dict(estimates[label])
    results.update({"corner": corner, "lock_code": [coarse, fine], "vfine_v": vfine, "kicks": label,
                    "tail_gm_s": tail_gm,
                    "highpass": {"frequency": list(frequency_highpass), "gain": list(gain)},
                    "rj_rms_by_kicks_ps": {name: report[0]["rj_rms_ps"] for name, report in reports.items()},
                    "kick_step_ps": {name: path["step_ps"] for name, path in paths.items()},
                    "kick_floor_s": {name: {label: path["kicks"][label]["floor"] for label in KICK_CHARGES}
                                     for name, path in paths.items()},
                    "linearity": {label: {node: ratio for path in paths.values()
                                          for node, ratio in path["kicks"][label]["linearity"].items()}
                                  for label in KICK_CHARGES},
                    "isf": {label: {node: {"time_s": list(path["times"][node]),
                                           "gamma_s_per_c": list(path["kicks"][label]["gamma"][node])}
                                    for path in paths.values() for node in path["times"]}
                            for label in KICK_CHARGES},
                    "supply_edges_ps": {"nominal": nominal, "raised": static, "stepped": fast}})
    (work / "jitter_results.json").write_text(json.dumps(results, indent=1))
    print(f"jitter bench: the largest source is the {jb.SOURCES[top]} (estimate, {label} kicks)", file=sys.stderr)
    print("jitter bench: pd_sigma_ps leaves out the sense amplifier's own input noise", file=sys.stderr)
    for name in KICK_CHARGES:
        figures[f"rj_rms_{name}_ps"] = reports[name][0]["rj_rms_ps"]
    figures["rj_fine_rail_ps"] = math.sqrt(estimates[label]["rail_s2"]) * 1e12
    figures["supply_ps_per_mv"] = jb.supply_sensitivity(nominal, static, SUPPLY_STEP_V)
    figures["supply_fast_ps_per_mv"] = jb.supply_sensitivity(nominal, fast, SUPPLY_STEP_V)
    figures["kick_step_ps"] = min(path["step_ps"] for path in paths.values())
    figures["kick_floor_ps"] = 1e12 * max(kicks["floor"] for path in paths.values() for kicks in path["kicks"].values())
    figures["kick_window_edge"] = max(kicks["window_edge"] for path in paths.values()
                                      for kicks in path["kicks"].values())
    figures["acin_slope_mv_ps"] = results["acin_slope_v_per_s"] * 1e-9
    figures["run_minutes"] = (time.time() - started) / 60
    figures["bench_cpu_minutes"] = mf.bench_cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def estimate(devices, fits, label, input_gamma, input_path, highpass, tail_gm, bias, coupling, held):
    """Budget by source (white and slow variance, s^2) from the ISFs of one kick charge. highpass holds
    the gain from OUTP to ACIN against frequency and its weight over the band, held the bound of each
    group of held lines."""
    (frequency_highpass, gain), weight = highpass
    white_by = {name: 0.0 for name in jb.SOURCES}
    slow_by = dict(white_by)
    spectra = {name: {"white_s2": 0.0, "flicker_s2": 0.0} for name in jb.SOURCES}
    detector_white, detector_slow, rows = 0.0, 0.0, []
    factor = difference_factor()
    for device, device_fits in zip(devices, fits):
        source = device["source"]
        gamma = device["gamma"][label]
        white = jb.white_variance(device["times"], gamma, [fit[0] for fit in device_fits])
        flicker = jb.flicker_variance(device["times"], gamma, [fit[1] for fit in device_fits],
                                      weight=weight if source == "pair" else None)
        white_by[source] += white
        slow_by[source] += flicker
        spectra[source]["white_s2"] += white
        spectra[source]["flicker_s2"] += flicker / (weight if source == "pair" else
                                                    math.log(jb.BAND_HZ[1] / jb.BAND_HZ[0]))
        rows.append({"device": device["name"], "source": source, "white_s2": white, "flicker_s2": flicker})
        if source in jb.INBUF:
            detector_white += white
            detector_slow += flicker * factor

    # bias block, its noise on NBIAS as tail current through the tail's ISF and the high-pass
    frequency, density = bias
    current = density * tail_gm ** 2 * numpy.interp(frequency, frequency_highpass, gain) ** 2
    floor = numpy.interp(WHITE_FLOOR_HZ, frequency, density) * tail_gm ** 2
    white, slow, grid, timing = stationary_parts(frequency, current, floor, input_path["times"]["xinbuf.tail"],
                                                 input_gamma["xinbuf.tail"])
    white_by["bias"], slow_by["bias"] = white, slow
    spectra["bias"].update({"frequency": list(grid), "density_s2_per_hz": list(timing)})
    detector_white += white
    detector_slow += slow * factor

    # coupling node, its voltage read through the slope of ACIN at the trip level
    slope = acin_slope(input_path["table"], input_path["cycle"], input_path["edge_ps"])
    frequency, density = coupling
    timing = density / slope ** 2
    slow_by["coupling"] = jb.sampled_variance(frequency, timing)
    grid = numpy.geomspace(jb.BAND_HZ[0], jb.BAND_HZ[1], 200)
    spectra["coupling"].update({"frequency": list(grid), "density_s2_per_hz":
                                list(jb.folded(grid, lambda values: interpolate(frequency, timing, values)))})
    detector_slow += jb.period_difference(frequency, timing)

    # held lines, bounds
    for name, variance in held.items():
        white_by[name] = spectra[name]["white_s2"] = variance
    return {"sources": {name: [white_by[name], slow_by[name]] for name in jb.SOURCES},
            "detector": {"inbuf_white": detector_white, "inbuf_pairs": detector_slow},
            "spectra": spectra, "devices": rows, "acin_slope_v_per_s": slope}

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, jb.BudgetError, mf.FitError, OSError, ValueError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
