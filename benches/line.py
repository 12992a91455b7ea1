#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import crossing  # noqa: E402
import linefigures as lf  # noqa: E402
import modelfit  # noqa: E402

EDGE_PS = 1             # drive edge after the operating point
REACH_PS = 400          # run of the first code, longer than any delay at any corner
FIRST_STEP = "0.5p"     # step of that run, which times the chain
FIRST_CODE = (7, 0)     # lowest code of the highest tap
STEP_PER_TAP = 0.1      # sweep step as a share of one tap's delay in the chain
MAX_STEP_PS = 1.0
STEP_BOUND_PS = 0.5     # largest delay step per code that a run's length allows for
MARGIN_PS = 2           # run length beyond the delay expected at most
TAP_MARGIN_PS = 5       # the same for a tap timed only by its node in the first run
OTHER_SEGMENTS = 4
LOGIC_OHMS = 200
CROSSING_TAP = 0
CROSSING_BANK = 3       # f = 63 to 64, and the DAC move from 7 to 8 at f = 55 to 56
CROSSING_STEP = "1p"    # halving it moved no crossing jump by more than 0.004 ps
SETTLED = 0.02          # line within 2% of its rail at the drive edge
NODE_SETTLED = 0.002    # node C within 0.2% of VDD at the drive edge
FINE_SETTLED = 0.002    # fine line within 0.2% of VDD of vfine, so its rail driver is off
LEVELS = ([f"bank{k}" for k in range(8)] + ["fine", "xdut.c", "xdac.vfine"])

# SWEEP IN CONTEXT
# The analog top runs at each code from its own operating point with the clock at 4.0 GHz, and
# the slave and segment 1 are read on their second rising edge. On the first one segment 3 has
# not yet switched against them and the shared lines have not reached their running state, and
# on the first edge of segments 3 and 4 single steps read up to 0.037 ps off those of the fourth
# edge, against 0.006 ps for the slave and segment 1 on the second (tt, 1/104 to 1/106). A code
# costs about 8 CPU s there against 1.3 s in the sweep, and codes cannot share a run because a
# DAC step takes over 1 ns to settle on the fine line. The whole f range of a setting would add
# about 19 CPU minutes a corner, so only the bank of the corner's lock code and the bank beside it
# nearer that code are read, 32 codes with the crossing between them, 4 to 6 CPU minutes.
CONTEXT_START_PS = 5
CONTEXT_EDGE_PS = 4
CONTEXT_EDGE = 2
CONTEXT_LEAD_PS = 30    # clock source to the input of segment 1, 22.7 ps at ss_hot
CONTEXT_PATHS = (("ds", "ck_slave", "ck90"), ("dm", "xmaster.seg_in1", "xmaster.seg_in2"))
CONTEXT_NAMES = {"ds": "slave", "dm": "segment 1"}
CONTEXT_LEVELS = LEVELS[:9] + ["xslave.xseg5.c", "xdac.vfine"]
PERIOD_PS = 250
STATIC = {"paths": (("d", "in", "out"),), "edge": 1, "levels": LEVELS}
CONTEXT = {"paths": CONTEXT_PATHS, "edge": CONTEXT_EDGE, "levels": CONTEXT_LEVELS}
LOCK_CODES = {        # lower dither codes of the loop runs at 25e585a (doc/runs.rst)
    ("tt", 1.0): (1, 105), ("ss_hot", 1.0): (0, 73), ("ff_cold", 1.0): (3, 77),
    ("tt", 2.0): (1, 64), ("ss_hot", 2.0): (0, 19), ("ff_cold", 2.0): (2, 100),
}


def bus(name):
    return " ".join(f"{name}{k}" for k in range(8))


def held_state(tap, f):
    """Flop state of the code buffer that holds a code: bank units on and the fine line on its rail."""
    state = lf.line_state(tap, f)
    return state["units"], state["fine"] == "on"


def logic_part():
    lines = ["", "* LOGIC OUTPUTS"]
    for name in [f"c{k}" for k in range(8)] + [f"b{k}" for k in range(8)] + ["fon", "foff"] \
            + [f"d{k}" for k in range(4)] + ["fvf"]:
        lines += [f"v{name} {name}s 0 0", f"r{name} {name}s {name} {LOGIC_OHMS}"]
    return lines


def held_part(buffer, held, vdd):
    # The flops are dynamic, so an operating point alone leaves them in no state, and the fine
    # line's rail driver then fights the DAC for about a nanosecond. CKDIV stays high, where the
    # flops hold, and the held nodes start from the state of the deck's codes instead.
    units, on_rail = held
    hold = [f"v({buffer}.bank{k}_hold)={0 if k < units else vdd:g}" for k in range(8)]
    hold += [f"v({buffer}.fon_hold)={0 if on_rail else vdd:g}", f"v({buffer}.foff_hold)=0"]
    return ["", "* HELD CODE", ".ic " + " ".join(hold)]


def netlist_part(header, netlist, cells, vdd, held):
    unit = lf.unit_device(cells)
    lines = [
        "line bench",
        f".include {header}",
        f".include {netlist}",
        ".options klu noinit rshunt=1e10",
        "",
        "* SUPPLY AND DRIVE",
        "vdd vdd 0 {vdd}",
        f"vck ck 0 pulse(0 {{vdd}} {EDGE_PS}p 15p 15p 1n 2n)",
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
        "* In the master the segment's input and output nets also carry the wire estimates of",
        "* the line level and of the neighbouring segment's own port, 0.15 fF each.",
        "cwirein in 0 {0.15f*wire_scale*cap_scale}",
        "cwireout out 0 {0.3f*wire_scale*cap_scale}",
        "",
        "* CODE BUFFER AND DAC",
        "vckdiv ckdivs 0 {vdd}",
        f"rckdiv ckdivs ckdiv {LOGIC_OHMS}",
        f"xbuf ckdiv {bus('c')} {bus('b')} fon foff",
        f"+ {bus('sel')} {bus('selb')} {bus('bank')} fine vdd 0 cestrel_codebuf",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac",
    ]
    lines += logic_part() + held_part("xbuf", held, vdd)

    # The other four segments hang their units on the same lines. Their delay nodes are held
    # high, the state ahead of the measured edge, so the lines carry the full inverted load.
    lines += ["", "* OTHER SEGMENTS"]
    lines += [f"Nother{k} bank{k} vdd bank{k} 0 {unit} m={OTHER_SEGMENTS}" for k in range(8)]
    lines.append(f"Notherfine fine vdd fine 0 {unit} m={OTHER_SEGMENTS}")

    # The kick canceller's node swings against the slave's node C, so it is held low. It is held
    # by an inverter as in the cell, because with its gate tied to ground the operating point
    # of a code with every unit on needed gmin stepping that failed (ss_hot).
    lines += [f"Ncancelp cancel vdd vdd vdd pmos_lvt l=20n nfin=4 {lf.junctions(4)}",
              f"Ncanceln cancel vdd 0 0 nmos_lvt l=20n nfin=4 {lf.junctions(4)}"]
    lines += [f"Ncancel{k} bank{k} cancel bank{k} 0 {unit}" for k in range(8)]
    lines.append(f"Ncancelfine fine cancel fine 0 {unit}")
    return lines


def context_part(header, netlist, cells, vdd, held):
    """The analog top as spice/cestrel_top.sp holds it, with the code buffer on the fine line, less
    the bias, input buffer, divider and clock detector, which have no operating point. ck0 comes
    from a source behind 50 ohm and CKDIV stays high."""
    body = modelfit.top_body(codebuf_fine="FINE", reference="ck0")
    levels = [modelfit.ROOT / level for level in modelfit.LEVELS]
    check_cells(body, cells, [level.read_text() for level in levels])
    lines = [
        "line bench in context",
        f".include {header}",
        f".include {netlist}",
    ] + [f".include {level}" for level in levels] + [
        ".options klu noinit rshunt=1e10",
        "",
        "* SUPPLY, CLOCK AND CKDIV",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vck ck 0 pulse(0 {{vdd}} {CONTEXT_START_PS}p {CONTEXT_EDGE_PS}p {CONTEXT_EDGE_PS}p "
        f"{PERIOD_PS / 2 - CONTEXT_EDGE_PS:g}p {PERIOD_PS}p)",
        "rck ck ck0 50",
        "vckdiv ckdivs 0 {vdd}",
        f"rckdiv ckdivs ckdiv {LOGIC_OHMS}",
        "",
        "* DIVIDER INPUT AND OUTPUT LOADS",
        f"Ndivp div_in ck_div VDD VDD pmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        f"Ndivn div_in ck_div VSS VSS nmos_lvt l=20n nfin=4 {lf.junctions(4)}",
        "cout0 OUT0 0 20f",
        "cout90 OUT90 0 20f",
        "",
        "* ANALOG TOP",
    ] + body
    return lines + logic_part() + held_part("xcodebuf", held, vdd)


def check_cells(body, cells, levels):
    """Every block of the top must be defined by the bench's cells or the levels above them."""
    texts = [cells] + levels
    defined = {name.lower() for text in texts for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    instances = list(body)
    for text in levels:
        instances += [line for line in text.replace("\n+", " ").splitlines() if line[:1].lower() == "x"]
    for line in instances:
        if line[:1].lower() == "x" and line.split()[-1].lower() not in defined:
            raise lf.LineError(f"{line.split()[-1]} of the analog top is not among the bench's cells")


def context_codes(lock):
    """The bank of the lock code and the bank beside it nearer that code."""
    tap, f = lock
    bank, level = divmod(f, lf.DAC_CODES)
    other = bank + 1 if level >= lf.DAC_CODES // 2 else bank - 1
    if not 0 <= other < lf.RAIL // lf.DAC_CODES:
        other = 2 * bank - other
    low = min(bank, other) * lf.DAC_CODES
    return [(tap, code) for code in range(low, low + 2 * lf.DAC_CODES)]


def lock_code(text, corner, wire_scale):
    if text:
        match = re.fullmatch(r"(\d+)/(\d+)", text)
        if not match:
            raise lf.LineError(f"unreadable lock code {text}")
        return int(match.group(1)), int(match.group(2))
    if (corner, wire_scale) not in LOCK_CODES:
        raise lf.LineError(f"no lock code for {corner} at wire_scale={wire_scale:g}, give one with --lock")
    return LOCK_CODES[(corner, wire_scale)]


def control_part(codes, vdd, step, stops, first=False, fixture=STATIC):
    """Runs of the codes, each from its own operating point to its stop time in ps. The first
    run also times the input and every tap of the chain."""
    half = vdd / 2
    lines = [".control"]
    for tap, f in codes:
        state = lf.line_state(tap, f)
        on_rail = state["fine"] == "on"
        word = lf.gray(state["dac"])
        for k in range(8):
            lines.append(f"alter vc{k} dc={vdd if k == tap else 0}")
            lines.append(f"alter vb{k} dc={vdd if k < state['units'] else 0}")
        lines.append(f"alter vfon dc={vdd if on_rail else 0}")
        lines.append("alter vfoff dc=0")
        for bit in range(4):
            lines.append(f"alter vd{bit} dc={vdd if word >> bit & 1 else 0}")
        lines.append(f"alter vfvf dc={0 if on_rail else vdd}")

        lines.append(f"tran {step} {stops[(tap, f)]:.1f}p")
        edge = fixture["edge"]
        for name, start, end in fixture["paths"]:
            lines.append(f"meas tran {name}_{tap}_{f} trig v({start}) val={half} rise={edge} "
                         f"targ v({end}) val={half} rise={edge}")
        for index, node in enumerate(fixture["levels"]):
            lines.append(f"meas tran l_{tap}_{f}_{index} find v({node}) at={EDGE_PS}p")
        if first:
            lines.append(f"meas tran reach_in when v(in)={half} rise=1")
            lines += [f"meas tran reach_{k} when v(xdut.t{k})={half} rise=1" for k in range(lf.TAPS)]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return lines


def parse_reach(text):
    """Input crossing and tap crossings of the first run, in ps."""
    values = {}
    for match in re.finditer(r"^reach_(in|\d)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2)) * 1e12
        except ValueError:
            raise lf.LineError(f"unreadable crossing {match.group(0).strip()}")
    for name in ["in"] + [str(k) for k in range(lf.TAPS)]:
        if name not in values or not 0 < values[name] < REACH_PS:
            raise lf.LineError(f"first run: {name} crossing at {values.get(name)} ps")
    return values["in"], [values[str(k)] for k in range(lf.TAPS)]


def delay_bound(tap, f, delays, first, taps):
    """Largest delay that code tap/f can have, in ps, from the codes measured so far: the nearest
    code below it at the same tap, grown as much as a swept tap grew between the same codes
    (or by STEP_BOUND_PS a code), else the first run moved along the chain of taps."""
    below = [code for code in delays if code[0] == tap and code[1] <= f]
    if below:
        base = max(below)
        growth = [delays[(sweep_tap, f)] - delays[(sweep_tap, base[1])] for sweep_tap in lf.SWEPT_TAPS
                  if sweep_tap != tap and (sweep_tap, f) in delays and (sweep_tap, base[1]) in delays]
        grown = max(growth) if growth else (f - base[1]) * STEP_BOUND_PS
        return delays[base] + max(grown, 0.0) + MARGIN_PS
    code, delay = first
    if f < code[1]:
        raise lf.LineError(f"code {tap}/{f} lies below the first run {code[0]}/{code[1]}")
    return delay - (taps[code[0]] - taps[tap]) + (f - code[1]) * STEP_BOUND_PS + TAP_MARGIN_PS


def check_settled(text, codes, vdd, nodes=LEVELS):
    """Lines, node C and the fine line at the drive edge must hold the code, with the fine line
    on vfine unless the code puts it on the on rail. nodes lists the eight bank lines, the fine
    line, node C and vfine."""
    levels = {}
    for match in re.finditer(r"^l_(\d+)_(\d+)_(\d+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            levels[tuple(int(match.group(k)) for k in (1, 2, 3))] = float(match.group(4))
        except ValueError:
            raise lf.LineError(f"unreadable level {match.group(0).strip()}")
    for tap, f in codes:
        measured = [levels.get((tap, f, index)) for index in range(len(nodes))]
        if None in measured:
            raise lf.LineError(f"code {tap}/{f}: net {nodes[measured.index(None)]} not measured")
        state = lf.line_state(tap, f)
        vfine = measured[-1]
        targets = [(0.0 if k < state["units"] else vdd, SETTLED) for k in range(8)]
        targets.append((0.0, SETTLED) if state["fine"] == "on" else (vfine, FINE_SETTLED))
        targets.append((vdd, NODE_SETTLED))
        for node, level, (target, share) in zip(nodes, measured, targets):
            if abs(level - target) > share * vdd:
                raise lf.LineError(f"code {tap}/{f}: {node} at {level:.4f} V, not {target:.4f} V")


def simulate(name, head, codes, vdd, step, stops, folder, first=False, fixture=STATIC):
    """Delays of the codes in ps, {path name: {(tap, f): ps}}, and the log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(head + control_part(codes, vdd, step, stops, first, fixture)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise lf.LineError(f"ngspice exited with {result.returncode}, see {log}")
    delays = {path: lf.parse_delays(text, codes, path) for path, _, _ in fixture["paths"]}
    check_settled(text, codes, vdd, fixture["levels"])
    return delays, text


def deck_order(codes):
    """Codes in decks of one held state each: the swept taps through every state first, then
    the other taps, so that every run's length can be bounded from codes already measured."""
    decks = []
    for swept in (True, False):
        groups = {}
        for code in codes:
            if (code[0] in lf.SWEPT_TAPS) == swept:
                groups.setdefault(held_state(*code), []).append(code)
        decks += [(held, sorted(members)) for held, members in sorted(groups.items())]
    return decks


def sweep_step(taps):
    """Transient step of the sweep in ps: a tenth of one tap's delay in the chain (two
    inverters) to the nearest 0.05 ps and at most 1 ps, so a fast corner keeps as many
    points on its edges as tt."""
    tap_ps = (taps[lf.TAPS - 2] - taps[0]) / (lf.TAPS - 2)
    step = min(MAX_STEP_PS, round(tap_ps * STEP_PER_TAP / 0.05) * 0.05)
    if step < 0.25:
        raise lf.LineError(f"a tap of the chain takes {tap_ps:.2f} ps, too fast for the sweep")
    return step


def sweep(codes, cells, vdd, step, folder):
    """Delays of the codes and the transient step in ps. The first run, the lowest code of the
    highest tap at a fine step, times the chain. It sets the step unless one is given, and
    every later run stops a few ps after the latest edge its code can have."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    head = netlist_part(header, netlist, cells, vdd, held_state(*FIRST_CODE))
    reached, text = simulate("sweep_first", head, [FIRST_CODE], vdd, FIRST_STEP, {FIRST_CODE: REACH_PS}, folder,
                             first=True)
    reach_in, taps = parse_reach(text)
    first = (FIRST_CODE, reached["d"][FIRST_CODE])
    step = step or f"{sweep_step(taps):g}p"

    # the first run's delay is not kept, because it was taken at another step
    delays = {}
    for index, (held, members) in enumerate(deck_order(codes)):
        stops = {code: reach_in + delay_bound(*code, delays, first, taps) for code in members}
        head = netlist_part(header, netlist, cells, vdd, held)
        units, on_rail = held
        name = f"sweep_{index:02d}_{units}{'_on' if on_rail else ''}"
        delays.update(simulate(name, head, members, vdd, step, stops, folder)[0]["d"])
    return delays, step


def context_sweep(codes, static, step, cells, vdd, folder):
    """Delays of the codes in context, {path name: {(tap, f): ps}}. Each run stops a few ps
    after the latest edge that the static delay of its code allows."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    delays = {name: {} for name, _, _ in CONTEXT_PATHS}
    reach = CONTEXT_START_PS + (CONTEXT_EDGE - 1) * PERIOD_PS + CONTEXT_LEAD_PS
    for index, (held, members) in enumerate(deck_order(codes)):
        stops = {code: reach + static[code] + TAP_MARGIN_PS for code in members}
        head = context_part(header, netlist, cells, vdd, held)
        units, on_rail = held
        name = f"context_{index:02d}_{units}{'_on' if on_rail else ''}"
        for path, values in simulate(name, head, members, vdd, step, stops, folder, fixture=CONTEXT)[0].items():
            delays[path].update(values)
    return delays


def write_table(path, delays):
    with open(path, "w") as table:
        table.write("tap,f,delay_ps\n")
        for tap, f in sorted(delays):
            table.write(f"{tap},{f},{delays[(tap, f)]:.4f}\n")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", help="transient step of the sweep, in place of a tenth of a tap's delay")
    parser.add_argument("--tap", type=int, default=0, help="coarse setting for --codes")
    parser.add_argument("--codes", help="fine codes F1-F2 at --tap only, delays to stderr")
    parser.add_argument("--lock", help="lock code TAP/F that sets the codes read in context")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = lf.cell_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    if not re.search(r"^\.subckt\s+cestrel_codebuf\s", cells, re.MULTILINE | re.IGNORECASE):
        raise lf.LineError("no cestrel_codebuf in the netlist, so the code lines cannot be driven")
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    start = time.time()

    codes = lf.sweep_codes()
    if args.codes:
        low, high = (int(x) for x in args.codes.split("-"))
        codes = [(args.tap, f) for f in range(low, high + 1)]
    else:
        placed = context_codes(lock_code(args.lock, os.environ["SIGNOFF_CORNER"],
                                         float(os.environ["SIGNOFF_WIRE_SCALE"])))
        codes += [code for code in placed if code not in codes]

    # FINE SWEEP AND THE ENDS OF EVERY COARSE SETTING
    delays, step = sweep(codes, cells, vdd, args.step, folder)
    write_table(folder / "line_delays.csv", delays)
    print(f"line: sweep step {step}", file=sys.stderr)
    if args.codes:
        for tap, f in sorted(delays):
            print(f"line: tap {tap} f {f} delay {delays[(tap, f)]:.4f} ps", file=sys.stderr)
        return 0
    swept = time.time()

    # SWEEP IN CONTEXT
    # The codes read in context are also in the sweep, which gives the shift of each.
    context = context_sweep(placed, delays, step, cells, vdd, folder)
    for path, values in context.items():
        write_table(folder / f"line_context_{path}.csv", values)
        own = lf.context_figures({path: values}, delays)
        shifts = [values[code] - delays[code] for code in values]
        print(f"line: {CONTEXT_NAMES[path]} in context, {min(values)[0]}/{min(values)[1]} to "
              f"{max(values)[0]}/{max(values)[1]}: largest step {own['lsb_max_context_ps']:.4f} ps, "
              f"{own['nonmonotonic_context_steps']} falls, {min(shifts):+.4f} to {max(shifts):+.4f} ps "
              f"from the sweep", file=sys.stderr)
    in_context = lf.context_figures({CONTEXT_NAMES[path]: values for path, values in context.items()}, delays)
    read = time.time()

    # BANK CROSSING
    # The local fine steps come from the sweep at the same tap, so a crossing that loses a
    # unit is not measured against its own wrong step.
    low = lf.DAC_CODES * CROSSING_BANK + lf.DAC_CODES - 1
    middle = lf.DAC_CODES * CROSSING_BANK + lf.DAC_CODES // 2 - 1
    steps = {name: delays[(CROSSING_TAP, f + 1)] - delays[(CROSSING_TAP, f)]
             for name, f in (("exchange", low), ("dac", middle))}
    results = crossing.bank_crossing(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                     CROSSING_TAP, CROSSING_BANK, steps["exchange"], steps["dac"], CROSSING_STEP,
                                     unit=lf.unit_device(cells))
    steps["swap"] = steps["exchange"]
    for name, result in results.items():
        print(f"line: {name} jump {result['jump_ps']:+.4f} ps ({result['steps']:.3f} fine steps of "
              f"{steps[name]:.4f} ps) on the {result['polarity']} edge at {result['time_ps']:.0f} ps", file=sys.stderr)
    swap = results["swap"]
    print(f"line: worst exchange {swap['direction']} with CKDIV {swap['offset_ps']:+.0f} ps from the centred phase",
          file=sys.stderr)

    print(f"line: {len(delays)} codes in {swept - start:.0f} s, {len(context['ds'])} in context "
          f"in {read - swept:.0f} s and the crossing in {time.time() - read:.0f} s", file=sys.stderr)
    static = lf.figures(delays)
    for text in lf.format_figures(dict(static, **lf.worst_figures(static, in_context))):
        print(text)
    print(f"lsb_max_static_ps = {static['lsb_max_ps']:.4f}")
    print(f"nonmonotonic_static_steps = {static['nonmonotonic_steps']}")
    print(f"lsb_max_context_ps = {in_context['lsb_max_context_ps']:.4f}")
    print(f"nonmonotonic_context_steps = {in_context['nonmonotonic_context_steps']}")
    print(f"context_shift_ps = {in_context['context_shift_ps']:+.4f}")
    for name, value in crossing.figures(results).items():
        print(f"{name} = {value:.4f}")
    print(f"bench_cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lf.LineError, OSError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
