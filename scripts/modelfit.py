"""Transistor measurements behind the model parameter file, and the lock point they predict."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "cestrel_top.sp"
LEVELS = ["spice/cestrel_master.sp", "spice/cestrel_slave.sp"]

TAPS = 8
FINE_MAX = 143
ROOM_FINE = 107     # a lock point above this f tries the setting above, as the search does
DAC_CODES = 16
STEP = "1p"                 # the whole loop's own maximum step
SETTLE_CYCLES = 4           # context runs read the cycles after this many periods
# Detector noise: pd_sigma_ps of the jitter bench on the tree of 053b833 (estimate, schematic), rounded up. It
# leaves out the sense amplifier's own input noise.
SIGMA_PS = {"tt": 0.37, "ss_hot": 0.55, "ff_cold": 0.27}
SKEW_SPAN_PS = 2.4          # aperture search either side of the held code's own ckd
SKEW_STAIRS = 3             # reference skews of one staircase run, evenly inside the bracket
STAIR_STAGES = 2            # staircase runs, each cutting the bracket by SKEW_STAIRS + 1
STAIR_WARMUP = 3            # cycles at the first skew before the first one that is read
GRID_DAC = (0, 4, 8, 12, 15)    # DAC codes swept in every bank of the lock setting
UNITS = ["C", "B"]
SLAVE_NODE_C = "xslave.xseg5.c"     # loaded node of the slave segment

TIMESTEP = re.compile(r"timestep too small", re.I)
ERROR = re.compile(r"^(error|fatal)|simulations? aborted|doAnalyses: |timestep too small", re.I | re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

PARAM_ORDER = ["replica_ps", "fanout_ps", "outbuf_ps", "inbuf_ps", "duty", "pd_offset_ps",
               "pd_window_ps", "pd_resolve_ps", "jump_ps", "dac_tau_ps", "clkdet_timeout_ns", "sigma_ps"]


class FitError(Exception):
    pass


# CODES
def gray(value):
    return value ^ (value >> 1)


def line_levels(coarse, fine):
    """Logic levels of the code-buffer and DAC inputs for one held code, 0 or 1 each."""
    if not 0 <= coarse < TAPS or not 0 <= fine <= FINE_MAX:
        raise FitError(f"code {coarse}/{fine} is out of range")
    units, dac = divmod(fine, DAC_CODES)
    levels = {f"C{i}": int(i == coarse) for i in range(TAPS)}
    levels.update({f"B{i}": int(i < units) for i in range(8)})
    levels.update({"FON": 0, "FOFF": 0, "FVF": 1})
    word = gray(dac)
    levels.update({f"D{i}": (word >> i) & 1 for i in range(4)})
    return levels


# NGSPICE
def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (pathlib.Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi {osdi}\n")


def with_gmin(text):
    """The deck with gmin at 1e-15 on its first .options line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".options"):
            lines[index] = line + " gmin=1e-15"
            return "\n".join(lines) + "\n"
    raise FitError("the deck has no .options line")


def run_ngspice(deck_path):
    """Run one deck in its own folder and return its log, failing on any ngspice error.

    A transient that aborts on its time step is rerun once from a copy with gmin at 1e-15,
    which moved no edge by more than 0.01 ps on decks that run either way.
    """
    deck_path = pathlib.Path(deck_path)
    text, result, log_path = run_once(deck_path)
    if TIMESTEP.search(text):
        retry = deck_path.with_name(f"{deck_path.stem}_gmin.sp")
        retry.write_text(with_gmin(deck_path.read_text()))
        print(f"{deck_path.name}: rerun with gmin=1e-15 after a time step abort", file=sys.stderr)
        deck_path = retry
        text, result, log_path = run_once(deck_path)
    if result.returncode != 0 or ERROR.search(text):
        raise FitError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return text


def run_once(deck_path):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    return log_path.read_text(errors="replace"), result, log_path


def parse_figures(text, names):
    """Named figures printed by a deck as 'name = number'; every name must be there once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FitError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name} is not a number: {value}")
        if math.isnan(number) or math.isinf(number):
            raise FitError(f"{name} is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"not measured: {', '.join(missing)}")
    return found


def header():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise FitError(f"{name} is not set")
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


# NETLIST FILES
def spice_lines(paths):
    """Lines of SPICE files in order, continuation lines joined and includes followed. A file that
    cannot be read raises OSError."""
    lines, pending = [], [pathlib.Path(path) for path in paths]
    while pending:
        for raw in pending.pop(0).read_text().splitlines():
            include = re.match(r'\s*\.include\s+"?([^"\s]+)"?', raw, re.I)
            if include:
                pending.append(pathlib.Path(include.group(1)))
            elif raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    return lines


# EDGES
def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    return found


def edge_delays(reference, signal, window):
    """Delay from each reference edge to the first signal edge at or after it, within window."""
    delays = []
    for edge in reference:
        later = [t for t in signal if t >= edge]
        if not later:
            break
        if later[0] - edge <= window:
            delays.append(later[0] - edge)
    return delays


def settled_mean(values, count, spread):
    """Mean of the last count values, which must agree within spread."""
    if len(values) < count:
        raise FitError(f"{len(values)} edges where {count} are needed")
    tail = values[-count:]
    if max(tail) - min(tail) > spread:
        raise FitError(f"edges not settled: {min(tail):.4g} to {max(tail):.4g}")
    return sum(tail) / count


def read_table(path):
    """wrdata table written with wr_singlescale and wr_vecnames, columns by lower-case name."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise FitError(f"{path} holds no data")
    names = [name.lower() for name in rows[0]]
    try:
        data = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise FitError(f"{path} is not numeric")
    if any(len(row) != len(names) for row in data):
        raise FitError(f"{path} has ragged rows")
    return {name: [row[index] for row in data] for index, name in enumerate(names)}


# CONTEXT DECK
def top_body(codebuf_fine="fine_codebuf", reference="ck0_ref"):
    """Body of the analog top less the blocks that have no operating point. The code buffer's
    fine-line driver goes on codebuf_fine, off FINE unless a deck starts its flops in a state,
    and the reference fanout takes its input from reference."""
    text = TOP.read_text()
    match = re.search(r"^\.subckt\s+cestrel_top\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise FitError(f"no cestrel_top in {TOP}")
    body, current = [], None
    for raw in match.group(1).splitlines():
        if raw.startswith("+"):
            if current is not None:
                body[-1] += " " + raw[1:].strip()
            continue
        current = raw.strip() or None
        if current:
            body.append(current)
    kept = []
    for line in body:
        name = line.split()[0].lower() if line.split() else ""
        if name in ("xbias", "xinbuf", "xdiv", "xclkdet", "cwire_nbias"):
            continue
        if name == "xcodebuf":
            tokens = line.split()
            tokens[tokens.index("FINE")] = codebuf_fine
            line = " ".join(tokens)
        if name == "xfan_ref":
            line = line.replace(" ck0 ", f" {reference} ", 1)
        kept.append(line)
    for needed in ("xfan_ref", "xcodebuf", "xslave", "xmaster", "xpd", "xout90", "xout0"):
        if not any(line.lower().startswith(needed + " ") for line in kept):
            raise FitError(f"{needed} is not in cestrel_top")
    return kept


def context_deck(coarse, fine, period_ps, skew_ps, cycles):
    """The analog top at a held code with ck0 from a source and the reference branch skewed.

    The input buffer, bias, divider and clock detector have no operating point, so
    ck0 and CKDIV come from sources and the divider branch drives a gate of its
    own size. The reference fanout gets its own copy of the ck0 source, delayed by
    skew_ps and loaded like ck0, so the detector can be swept across its aperture
    without touching the lines. skew_ps is one delay for every cycle, or a list
    with one for each cycle from the first. The codebuf flops hold no state at the
    operating point, so its fine-line driver is kept off the fine line, which sits
    on vfine.
    """
    period = period_ps * 1e-12
    stop = (cycles + 0.3) * period
    clock = f"pulse(0 {{vdd}} {{50p+DELAY}} 4p 4p {period / 2 - 4e-12:.5g} {period:.5g})"
    reference = clock.replace("DELAY", f"{skew_ps:.4f}p") if isinstance(skew_ps, (int, float)) \
        else stair_clock(period_ps, skew_ps)
    lines = [f"* held code {coarse}/{fine}"] + header() + [f".include {ROOT / level}" for level in LEVELS] + [
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "rclk clk_src ck0 50",
        "rclkref clk_ref ck0_ref 50",
        "vclk clk_src 0 " + clock.replace("DELAY", "0"),
        "vclkref clk_ref 0 " + reference,
        "* Five dummy branches load ck0_ref as the other fanouts load ck0, and one stands in on ck0.",
        "Xdummy_ck0 ck0 dummy_ck0 VDD VSS cestrel_fanout",
    ]
    lines += [f"Xdummy_ref{k} ck0_ref dummy_ref{k} VDD VSS cestrel_fanout" for k in range(5)]
    lines += ["Cwire_ck0_ref ck0_ref VSS {0.15f*wire_scale*cap_scale}"]
    lines += ["* CK_DIV LOAD AND CKDIV",
              f"Ndivp div_in ck_div VDD VDD pmos_lvt l=20n nfin=4 {LOAD_JUNCTIONS}",
              f"Ndivn div_in ck_div VSS VSS nmos_lvt l=20n nfin=4 {LOAD_JUNCTIONS}",
              "vckdiv CKDIV 0 pulse(0 {vdd} 50p 30p 30p 100p 1n)",
              "Cout0 OUT0 0 20f",
              "Cout90 OUT90 0 20f"]
    lines += ["* ANALOG TOP"] + top_body()
    lines += ["* LOGIC LEVELS"]
    for name, level in line_levels(coarse, fine).items():
        lines.append(f"v{name.lower()} {name} 0 {{{level}*vdd}}")
    saved = ["ck0", "ck0_ref", "ck_master", "ck_slave", "ck_ref", "ck_out0", "xmaster.seg_in1", "ckd",
             "ck90", "OUT0", "OUT90", "xpd.outa", "xpd.outb", "xpd.q", SLAVE_NODE_C]
    lines += [
        ".options method=trap rshunt=1e10 klu",
        ".save " + " ".join(f"v({node})" for node in saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {stop * 1e9:.4f}n 0 {STEP}",
        "wrdata context.txt " + " ".join(f"v({node})" for node in saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def context_figures(table, vdd, period_ps, cycles):
    """Settled delays (ps) of one context run, and the detector's decision in its last cycles."""
    half = vdd / 2
    time = [t * 1e12 for t in table["time"]]
    start = SETTLE_CYCLES * period_ps

    def edges(node, rising=True):
        return [t for t in crossings(time, table[f"v({node})"], half, rising)]

    def delay(a, b, count=3, spread=0.05):
        source = [t for t in edges(a) if t > start]
        return settled_mean(edge_delays(source, edges(b), period_ps), count, spread)

    slave = delay("ck_slave", "ck90")
    replica = delay("ck_master", "xmaster.seg_in1")
    fanout = delay("ck0", "ck_slave")
    outbuf = delay("ck_out0", "out0")
    quarter = delay("out0", "out90", spread=0.1)
    # ckd against the reference edge that samples it
    references = [t for t in edges("ck_ref") if t > start]
    data = edges("ckd")
    excess = []
    for reference in references:
        # A late ckd edge of the last reference can fall after the end of the run.
        if reference + period_ps / 2 > time[-1]:
            continue
        nearest = min(data, key=lambda t: abs(t - reference))
        excess.append(nearest - reference)
    excess = settled_mean(excess, 3, 0.1)
    # decision held in the SR latch just before each later reference edge
    q = table["v(xpd.q)"]
    decisions = []
    for reference in references[1:]:
        index = max(i for i, t in enumerate(time) if t < reference - 2)
        decisions.append(q[index] > half)
    if len(decisions) < 2:
        raise FitError("too few detector decisions")
    # A decision that still toggles in the last cycles lies inside the metastable window.
    decided = decisions[-1] if decisions[-1] == decisions[-2] else None
    # StrongARM evaluation: first of OUTA and OUTB to fall after the reference edge
    resolve = []
    falls = sorted(edges("xpd.outa", False) + edges("xpd.outb", False))
    for reference in references:
        later = [t for t in falls if t > reference]
        if later:
            resolve.append(later[0] - reference)
    if not resolve:
        raise FitError("the sense amplifier never evaluates")
    return {"slave_ps": slave, "replica_ps": replica, "fanout_ps": fanout,
            "outbuf_ps": outbuf, "quarter_ps": quarter, "excess_ps": excess, "more": decided,
            "resolve_ps": max(resolve[-3:])}


def run_context(work, coarse, fine, period_ps, skew_ps, vdd, tag):
    folder = pathlib.Path(work)
    cycles = SETTLE_CYCLES + 3
    deck = folder / f"context_{tag}.sp"
    deck.write_text(context_deck(coarse, fine, period_ps, skew_ps, cycles).replace(
        "context.txt", f"context_{tag}.txt"))
    run_ngspice(deck)
    return context_figures(read_table(folder / f"context_{tag}.txt"), vdd, period_ps, cycles)


# APERTURE
def flip_point(samples):
    """Bracket of the decision flip from (excess_ps, more) samples: largest 'more', smallest 'less'.

    The detector asks for more delay while ckd arrives early enough against its
    reference, so every 'more' must lie below every 'less'.
    """
    more = [x for x, decision in samples if decision]
    less = [x for x, decision in samples if not decision]
    if not more or not less:
        raise FitError("the aperture search saw only one decision")
    if max(more) > min(less):
        raise FitError(f"decisions overlap: 'more' at {max(more):.3f} ps, 'less' at {min(less):.3f} ps")
    return max(more), min(less)


def stair_clock(period_ps, skews_ps):
    """PWL clock with the edges of the context deck's pulse, rising skews_ps[n] late in cycle n."""
    points = ["0 0"]
    for cycle, skew in enumerate(skews_ps):
        rise = 50.0 + cycle * period_ps + skew
        points += [f"{rise:.4f}p 0", f"{rise + 4:.4f}p {{vdd}}", f"{rise + period_ps / 2:.4f}p {{vdd}}",
                   f"{rise + period_ps / 2 + 4:.4f}p 0"]
    return "pwl(" + " ".join(points) + ")"


def cycle_samples(table, vdd, period_ps):
    """Each reference edge of a context run that the run decides on: its ckd excess, the decision
    that the latch holds just before the next reference edge (True for 'more'), and the time
    from the reference edge to the first fall of OUTA or OUTB."""
    half = vdd / 2
    time = [t * 1e12 for t in table["time"]]
    references = crossings(time, table["v(ck_ref)"], half)
    data = crossings(time, table["v(ckd)"], half)
    falls = sorted(crossings(time, table["v(xpd.outa)"], half, False)
                   + crossings(time, table["v(xpd.outb)"], half, False))
    q = table["v(xpd.q)"]
    if not data:
        raise FitError("no ckd edge in the context run")
    samples = []
    for reference, following in zip(references, references[1:]):
        index = max(i for i, t in enumerate(time) if t < following - 2)
        later = [t for t in falls if t > reference]
        if not later:
            raise FitError(f"the sense amplifier does not evaluate after {reference:.1f} ps")
        samples.append({"excess_ps": min(data, key=lambda t: abs(t - reference)) - reference,
                        "more": q[index] > half, "resolve_ps": later[0] - reference})
    return samples


def stair_bracket(near, far, base_more, stairs):
    """Bracket of the flip after a staircase of skews ordered from near toward far.

    The first stair whose decision differs from the base run's closes the bracket and
    the stairs after it are not used, so a decision that toggles near the flip cannot
    order the samples wrongly. Returns the new near and far skews and the (excess, more)
    samples used.
    """
    used = []
    for stair in stairs:
        used.append((stair["excess_ps"], stair["more"]))
        if stair["more"] != base_more:
            return near, stair["skew_ps"], used
        near = stair["skew_ps"]
    return near, far, used


def run_stairs(work, coarse, fine, period_ps, vdd, skews, tag):
    """One context run stepping the reference through skews, one cycle each after the warm-up."""
    cycles = STAIR_WARMUP + len(skews)
    schedule = [skews[0]] * STAIR_WARMUP + list(skews) + [skews[-1]]
    deck = pathlib.Path(work) / f"context_{tag}.sp"
    deck.write_text(context_deck(coarse, fine, period_ps, schedule, cycles).replace("context.txt",
                                                                                    f"context_{tag}.txt"))
    run_ngspice(deck)
    samples = cycle_samples(read_table(pathlib.Path(work) / f"context_{tag}.txt"), vdd, period_ps)
    if len(samples) < cycles:
        raise FitError(f"{len(samples)} decided cycles in context_{tag}, {cycles} expected")
    read = samples[STAIR_WARMUP:cycles]
    for stair, skew in zip(read, skews):
        stair["skew_ps"] = skew
    return read


def aperture_stairs(work, coarse, fine, period_ps, vdd, runs=None):
    """ckd excess over the reference edge at which the decision flips, in the held code's context.

    Each staircase run holds the lines as the base run does and moves only the
    reference edge, by one skew a cycle, and every cycle read is a sample of its own.
    With three stairs a run, two runs cut the span to the bracket that four bisection
    runs reach. Returns the flip, the last bracket, the base run and every run.
    """
    runs = [] if runs is None else runs
    base = run_context(work, coarse, fine, period_ps, 0.0, vdd, f"{coarse}_{fine}_0")
    runs.append(base)
    if base["more"] is None:
        return base["excess_ps"], 0.0, base, runs
    samples = [(base["excess_ps"], base["more"])]
    near, far = 0.0, (-1 if base["more"] else 1) * SKEW_SPAN_PS
    for stage in range(STAIR_STAGES):
        width = (far - near) / (SKEW_STAIRS + 1)
        skews = [near + width * (k + 1) for k in range(SKEW_STAIRS)]
        stairs = run_stairs(work, coarse, fine, period_ps, vdd, skews, f"{coarse}_{fine}_stairs{stage + 1}")
        near, far, used = stair_bracket(near, far, base["more"], stairs)
        samples += used
        runs.append({"more": used[-1][1], "resolve_ps": max(stair["resolve_ps"] for stair in stairs[:len(used)]),
                     "stairs": stairs})
    if all(decision == base["more"] for _, decision in samples):
        raise FitError(f"no flip within {SKEW_SPAN_PS} ps of code {coarse}/{fine}")
    last_more, first_less = flip_point(samples)
    return (last_more + first_less) / 2, first_less - last_more, base, runs


# SEGMENT SWEEP
def sweep_deck(codes, vdd):
    """One segment in the slave's place: fanout in, output buffer out, stand-in line drivers.

    The other four segments hang their units on the same lines with their loaded
    node held high, and the kick canceller switches against the segment as it does
    against the slave. Each code is a transient from its own operating point.
    """
    sel = " ".join(f"sel{k}" for k in range(8))
    selb = " ".join(f"selb{k}" for k in range(8))
    bank = " ".join(f"bank{k}" for k in range(8))
    lines = ["* segment sweep"] + header() + [
        "vdd vdd 0 {vdd}",
        "vck ck 0 pulse(0 {vdd} 20p 4p 4p 1n 2n)",
        "rck ck ck0 50",
        "xfan ck0 in vdd 0 cestrel_fanout",
        "cwire_in in 0 {0.15f*wire_scale*cap_scale}",
        f"xdut in out {sel} {selb} {bank} fine vdd 0 cestrel_segment",
        "cwire_out out 0 {0.15f*wire_scale*cap_scale}",
        "xout out outbuf vdd 0 cestrel_outbuf",
        "cload outbuf 0 20f",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac",
        "xfan_cancel ck0 in_cancel vdd 0 cestrel_fanout",
        "cwire_cancel in_cancel 0 {0.15f*wire_scale*cap_scale}",
        f"xcancel in_cancel {bank} fine vdd 0 cestrel_kickcancel",
    ]
    for name in [f"sel{k}" for k in range(8)] + [f"selb{k}" for k in range(8)] + [f"bank{k}" for k in range(8)] \
            + ["d0", "d1", "d2", "d3", "fvf"]:
        lines += [f"v{name} {name}s 0 0", f"r{name} {name}s {name} 1k"]
    unit = unit_parameters()
    lines += [f"Nother{k} bank{k} vdd bank{k} 0 {unit} m=4" for k in range(8)]
    lines.append(f"Notherfine fine vdd fine 0 {unit} m=4")
    lines += [".options method=trap klu noinit", ".control"]
    for coarse, fine in codes:
        levels = line_levels(coarse, fine)
        units = fine // DAC_CODES
        for k in range(8):
            lines.append(f"alter vsel{k} dc={vdd if k == coarse else 0}")
            lines.append(f"alter vselb{k} dc={0 if k == coarse else vdd}")
            lines.append(f"alter vbank{k} dc={0 if k < units else vdd}")
        for bit in range(4):
            lines.append(f"alter vd{bit} dc={vdd * levels[f'D{bit}']}")
        lines.append(f"alter vfvf dc={vdd}")
        window = 60 + 20 * coarse + 90
        lines.append(f"tran 0.5p {window}p 0 {STEP}")
        lines.append(f"meas tran d_{coarse}_{fine} trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1")
        lines.append(f"meas tran vfine_{coarse}_{fine} find v(fine) at=10p")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_body(netlist_path=None):
    """Lines of cestrel_segment as drawn, with the netlist's includes resolved."""
    text = ""
    for line in pathlib.Path(netlist_path or os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        text += (pathlib.Path(match.group(1)).read_text() if match else line) + "\n"
    body = re.search(r"^\.subckt cestrel_segment .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError("cestrel_segment is not in the netlist")
    return body.group(0).splitlines()[1:-1]


def unit_parameters():
    """Model and instance parameters of the bank unit as drawn in the segment netlist."""
    for line in segment_body():
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "Nn" and tokens[1] == "BANK0" and tokens[3] == "BANK0":
            return " ".join(tokens[5:])
    raise FitError("no bank unit on BANK0 in cestrel_segment")


def coded_figures(text, name):
    """Figures printed as NAME_COARSE_F = number, keyed by (coarse, f); each code once."""
    figures = {}
    for coarse, fine, value in re.findall(rf"^{name}_(\d+)_(\d+)\s*=\s*(\S+)", text, re.M):
        code = (int(coarse), int(fine))
        try:
            figures[code] = float(value) if code not in figures else None
        except ValueError:
            raise FitError(f"unreadable {name} at {code}: {value}")
        if figures[code] is None:
            raise FitError(f"{name} at {code} measured twice")
    return figures


def parse_sweep(text, codes):
    delays = {}
    for code, seconds in coded_figures(text, "d").items():
        if not 0 < seconds < 1e-9:
            raise FitError(f"delay at {code} is {seconds} s")
        delays[code] = seconds * 1e12
    missing = [code for code in codes if code not in delays]
    if missing:
        raise FitError(f"{len(missing)} codes not measured, first {missing[0]}")
    return delays


def parse_fine_levels(text):
    """Fine-line voltage by code at the start of each sweep transient."""
    return coded_figures(text, "vfine")


def run_sweep(work, codes, vdd, tag, parallel=1, levels=None):
    """Segment delays (ps) by code from one ngspice run.

    levels, where given, receives the fine-line voltage of every code. parallel
    stays for the callers and must be 1, because every bench runs one simulator
    process at a time under signoff's own scheduling.
    """
    if parallel != 1:
        raise FitError(f"run_sweep runs one ngspice process, not {parallel}")
    deck = pathlib.Path(work) / f"sweep_{tag}_0.sp"
    deck.write_text(sweep_deck(codes, vdd))
    text = run_ngspice(deck)
    delays = parse_sweep(text, [])
    if levels is not None:
        levels.update(parse_fine_levels(text))
    missing = [code for code in codes if code not in delays or levels is not None and code not in levels]
    if missing:
        raise FitError(f"{len(missing)} codes not measured, first {missing[0]}")
    return delays


# SMALL BLOCK DECKS
LOAD_JUNCTIONS = "asej={4*7.29e-16} adej={4*7.29e-16} psej={4*2.7e-08+5.4e-08} pdej={4*2.7e-08+5.4e-08}"


def inbuf_deck(period_ps):
    return "\n".join(["* input buffer"] + header() + [
        "vdd vdd 0 {vdd}",
        f"vckp srcp 0 sin(0.45 0.1 {1e12 / period_ps:.6g})",
        f"vckn srcn 0 sin(0.45 -0.1 {1e12 / period_ps:.6g})",
        "rckp srcp ckp 50",
        "rckn srcn ckn 50",
        "cwireckp ckp 0 {0.15f*wire_scale*cap_scale}",
        "cwireckn ckn 0 {0.15f*wire_scale*cap_scale}",
        "xbias ckp ckn nbias vdd 0 cestrel_bias",
        "xinbuf ckp ckn nbias ck0 vdd 0 cestrel_inbuf",
        "cwire ck0 0 {0.15f*wire_scale*cap_scale}",
    ] + [f"xfan{k} ck0 branch{k} vdd 0 cestrel_fanout" for k in range(6)] + [
        f"Nload{k}p load{k} branch{k} vdd vdd pmos_lvt l=20n nfin=4 {LOAD_JUNCTIONS}\n"
        f"Nload{k}n load{k} branch{k} 0 0 nmos_lvt l=20n nfin=4 {LOAD_JUNCTIONS}"
        for k in range(6)] + [
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {3000 + 4 * period_ps:.0f}p 0 {STEP}",
        "wrdata inbuf.txt v(ckp) v(ckn) v(ck0)",
        "quit",
        ".endc",
        ".end"]) + "\n"


def inbuf_figures(table, vdd, period_ps, after_ps=3000):
    """Input buffer delay from the CKP-CKN rising crossing to ck0, and ck0 duty cycle."""
    time = [t * 1e12 for t in table["time"]]
    difference = [p - n for p, n in zip(table["v(ckp)"], table["v(ckn)"])]
    inputs = [t for t in crossings(time, difference, 0.0) if t > after_ps]
    rises = [t for t in crossings(time, table["v(ck0)"], vdd / 2) if t > after_ps]
    falls = [t for t in crossings(time, table["v(ck0)"], vdd / 2, False) if t > after_ps]
    delay = settled_mean(edge_delays(inputs, rises, period_ps), 2, 0.2)
    highs = edge_delays(rises, falls, period_ps)
    if len(highs) < 2:
        raise FitError("fewer than two ck0 high phases")
    duty = sum(highs[-2:]) / 2 / period_ps
    if not 0.3 < duty < 0.7:
        raise FitError(f"ck0 duty cycle {duty:.3f} is implausible")
    return delay, duty


def dac_deck(steps):
    """DAC into the fine line of five loaded segment nodes and the idle canceller, one code step a run."""
    unit = unit_parameters()
    lines = ["* dac settling"] + header() + [
        "vdd vdd 0 {vdd}",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac",
        "vfvf fvf 0 {vdd}",
        f"Nunits fine vdd fine 0 {unit} m=5",
        f"Ncancel fine 0 fine 0 {unit}",
        "cwire fine 0 {0.15f*wire_scale*cap_scale}",
    ]
    for bit in range(4):
        lines += [f"vd{bit} d{bit}s 0 pwl(0 0 1 0)", f"rd{bit} d{bit}s d{bit} 1k"]
    lines += [".options method=trap klu", ".control", "let vhi = @vdd[dc]"]
    for index, (start, end) in enumerate(steps):
        a, z = gray(start), gray(end)
        for bit in range(4):
            lines += [f"let level = vhi*{(a >> bit) & 1}", f"let final = vhi*{(z >> bit) & 1}",
                      f"alter @vd{bit}[pwl] = [ 0 $&level 100e-12 $&level 115e-12 $&final ]"]
        lines += ["tran 1p 3n 0 1p", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata dac_{index}.txt v(fine)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_tau(time_ps, values, start_ps):
    """First-order time constant: time after start_ps to cover 1 - 1/e of the final change."""
    before = [v for t, v in zip(time_ps, values) if t <= start_ps]
    if not before:
        raise FitError("no samples before the code step")
    initial, final = before[-1], values[-1]
    change = final - initial
    if abs(change) < 1e-4:
        raise FitError("the code step does not move the line")
    target = initial + change * (1 - math.exp(-1))
    for t, v in zip(time_ps, values):
        if t > start_ps and (v - target) * (1 if change > 0 else -1) >= 0:
            return t - start_ps
    raise FitError("the line never reaches 63% of its step")


def clkdet_deck():
    return "\n".join(["* clock detector time-out"] + header() + [
        "vdd vdd 0 {vdd}",
        "vck src 0 pulse(0 {vdd} 0 30p 30p 0.97n 2n 6)",
        "rck src ckdiv 200",
        "xdut ckdiv clkok vdd 0 cestrel_clkdet",
        "Nloadp load clkok vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}",
        "Nloadn load clkok 0 0 nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}",
        ".options method=trap klu",
        ".control",
        "tran 5p 70n 0 5p",
        "let half = v(vdd)[0]/2",
        "let last = -1",
        "let flag = -1",
        "meas tran last when v(ckdiv)=$&half fall=6",
        "meas tran flag when v(clkok)=$&half fall=last",
        "let timeout = (flag - last)*1e9",
        "if (last > 0) & (flag > last)",
        "  echo clkdet_timeout_ns = $&timeout",
        "end",
        "quit",
        ".endc",
        ".end"]) + "\n"


# PARAMETERS
def grid_codes(coarse):
    return [(coarse, f) for f in range(FINE_MAX + 1) if f % DAC_CODES in GRID_DAC]


def bank_codes(coarse, bank):
    if not 0 <= bank <= FINE_MAX // DAC_CODES:
        raise FitError(f"bank {bank} is out of range")
    return [(coarse, f) for f in range(bank * DAC_CODES, (bank + 1) * DAC_CODES)]


def fine_curve(delays, full_banks=()):
    """fine_ps at every f from segment delays (ps) of one setting measured at some f, keyed by f.

    Every bank needs its first and last code. A code between two measured ones follows
    the mean shape of the sixteen DAC levels in full_banks, which must be measured at
    every f, or a straight line when none is given. Measured codes are kept as measured.
    """
    banks = FINE_MAX // DAC_CODES + 1
    for bank in range(banks):
        for f in (bank * DAC_CODES, bank * DAC_CODES + DAC_CODES - 1):
            if f not in delays:
                raise FitError(f"f = {f} is not measured")
    shape = [k / (DAC_CODES - 1) for k in range(DAC_CODES)]
    if full_banks:
        shapes = []
        for bank in full_banks:
            levels = [delays.get(bank * DAC_CODES + k) for k in range(DAC_CODES)]
            if None in levels:
                raise FitError(f"bank {bank} is not measured at every f")
            if levels[-1] == levels[0]:
                raise FitError(f"bank {bank} adds no delay")
            shapes.append([(level - levels[0]) / (levels[-1] - levels[0]) for level in levels])
        shape = [sum(column) / len(shapes) for column in zip(*shapes)]
    fine = []
    for f in range(FINE_MAX + 1):
        if f in delays:
            fine.append(delays[f] - delays[0])
            continue
        bank, level = divmod(f, DAC_CODES)
        below = max(k for k in range(level) if bank * DAC_CODES + k in delays)
        above = min(k for k in range(level + 1, DAC_CODES) if bank * DAC_CODES + k in delays)
        low, high = delays[bank * DAC_CODES + below], delays[bank * DAC_CODES + above]
        if shape[above] == shape[below]:
            raise FitError(f"the DAC shape is flat between levels {below} and {above}")
        part = (shape[level] - shape[below]) / (shape[above] - shape[below])
        fine.append(low + part * (high - low) - delays[0])
    return fine


def segment_curve(sweep, lock_coarse, full_banks=()):
    """tap_ps at f = 0 and fine_ps of the lock setting from a sweep keyed by (coarse, f), with the
    codes of the lock setting that the sweep lacks filled in by fine_curve."""
    taps = [sweep[(coarse, 0)] for coarse in range(TAPS)]
    fine = fine_curve({f: delay for (coarse, f), delay in sweep.items() if coarse == lock_coarse}, full_banks)
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise FitError("tap delays do not rise with the coarse setting")
    return taps, fine


def crossing_jump(fine):
    """Largest departure of a bank-boundary step from the mean fine step, in ps."""
    mean = (fine[FINE_MAX] - fine[0]) / FINE_MAX
    if mean <= 0:
        raise FitError("the fine range does not add delay")
    worst = 0.0
    for boundary in range(DAC_CODES, FINE_MAX + 1, DAC_CODES):
        worst = max(worst, abs(fine[boundary] - fine[boundary - 1] - mean))
    return worst


def effective_offset(slave_ps, excess_ps, aperture_ps, period_ps):
    """Detector offset that puts the slave's own curve on the master's lock point.

    The model gives every segment the slave's delay. The master settles where its
    ckd excess over the reference edge equals the aperture, so the offset carries
    the master's difference from four slave segments as well as the detector's own.
    """
    return 4 * slave_ps + (aperture_ps - excess_ps) - period_ps


def write_params(path, taps, fine, values, comments=()):
    if len(taps) != TAPS or len(fine) != FINE_MAX + 1:
        raise FitError("tap or fine table has the wrong length")
    if fine[0] != 0:
        raise FitError("fine_ps 0 must be 0")
    missing = [name for name in PARAM_ORDER if name not in values]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    if values["jump_ps"] < 0 or values["pd_window_ps"] < 0 or not 0 < values["duty"] < 1:
        raise FitError("jump, window or duty out of range")
    lines = [f"# {line}" for line in comments]
    lines += [f"tap_ps {c} {value:.4f}" for c, value in enumerate(taps)]
    lines += [f"fine_ps {f} {value:.4f}" for f, value in enumerate(fine)]
    lines += [f"{name} {values[name]:.4f}" for name in PARAM_ORDER]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    taps, fine, values = {}, {}, {}
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        line = raw.split("#")[0].split()
        if not line:
            continue
        try:
            if line[0] in ("tap_ps", "fine_ps") and len(line) == 3:
                table = taps if line[0] == "tap_ps" else fine
                index = int(line[1])
                if index in table:
                    raise FitError(f"{path}:{number} repeats {line[0]} {index}")
                table[index] = float(line[2])
            elif line[0] in PARAM_ORDER and len(line) == 2:
                if line[0] in values:
                    raise FitError(f"{path}:{number} repeats {line[0]}")
                values[line[0]] = float(line[1])
            else:
                raise FitError(f"{path}:{number} is not a parameter line")
        except ValueError:
            raise FitError(f"{path}:{number} is not numeric")
    if sorted(taps) != list(range(TAPS)) or sorted(fine) != list(range(FINE_MAX + 1)):
        raise FitError(f"{path} lacks tap or fine entries")
    missing = [name for name in PARAM_ORDER if name not in values]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    return [taps[c] for c in range(TAPS)], [fine[f] for f in range(FINE_MAX + 1)], values


def worst_lock(times):
    """Worst lock time over the runs, or None when any run did not lock."""
    if not times:
        raise FitError("no lock runs")
    if any(value is None for value in times):
        return None
    if any(value <= 0 for value in times):
        raise FitError("a lock time is not positive")
    return max(times)


# PREDICTION
def predict_lock(taps, fine, pd_offset_ps, period_ps):
    """Lock point of the model: coarse setting, lowest f whose four segments reach T + offset,
    and the quarter-phase error with the code dithering between that f and the one below.

    Settings are scanned from the lowest as the start-up does. Near the lock point
    the master delay rises with f, so the first f that reads 'less' is the upper
    dither code. A point above ROOM_FINE moves to the setting above where that
    leaves more room, as the search does.
    """
    target = (period_ps + pd_offset_ps) / 4

    def upper_in(coarse):
        delays = [taps[coarse] + step for step in fine]
        if delays[-1] < target:
            return None
        if delays[0] >= target:
            raise FitError(f"coarse setting {coarse} starts above the lock point")
        return next(f for f, delay in enumerate(delays) if delay >= target)

    for coarse in range(TAPS):
        upper = upper_in(coarse)
        if upper is None:
            continue
        if upper > ROOM_FINE and coarse + 1 < TAPS and taps[coarse + 1] + fine[0] < target:
            above = upper_in(coarse + 1)
            if room(above) > room(upper):
                coarse, upper = coarse + 1, above
        error = taps[coarse] + (fine[upper] + fine[upper - 1]) / 2 - period_ps / 4
        return coarse, upper, error
    raise FitError("no coarse setting reaches the lock point")


def room(fine_code):
    return min(fine_code, FINE_MAX - fine_code)


# BENCH COST
def bench_cpu_minutes(getrusage=resource.getrusage):
    """User and system time of this process and of every child it has waited for, in minutes."""
    usages = [getrusage(resource.RUSAGE_SELF), getrusage(resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages) / 60


# LEAN FIT FOR THE LOOP BENCH
def loop_prediction(work, coarse, fine, vdd, period_ps=250.0, span=8, parallel=1, sweep=None):
    """Model lock point and quarter-phase error at a code the loop bench has found.

    Measures the fine steps within span codes of (coarse, fine), the detector
    aperture by the staircase and the slave delay in the loop's context at that
    code, and the DAC settling. Needs SIGNOFF_HEADER and SIGNOFF_NETLIST, writes
    only in work, and runs at most parallel ngspice processes at once. A sweep
    already made at those codes can be passed in.
    """
    work = pathlib.Path(work)
    spiceinit(work)
    low, high = max(0, fine - span), min(FINE_MAX, fine + span)
    codes = [(coarse, f) for f in range(low, high + 1)]
    if sweep is None:
        sweep = run_sweep(work, codes, vdd, "loopfit", parallel)
    missing = [code for code in codes if code not in sweep]
    if missing:
        raise FitError(f"the sweep passed in lacks {missing[0]}")
    flip, window, base, runs = aperture_stairs(work, coarse, fine, period_ps, vdd)
    shift = base["slave_ps"] - sweep[(coarse, fine)]
    offset = effective_offset(base["slave_ps"], base["excess_ps"], flip, period_ps)
    delays = {f: sweep[(coarse, f)] + shift for f in range(low, high + 1)}
    target = (period_ps + offset) / 4
    upper = next((f for f in range(low, high + 1) if delays[f] >= target), None)
    if upper is None or upper == low:
        raise FitError(f"the model lock point lies outside f = {low} to {high}")
    steps = [delays[f + 1] - delays[f] for f in range(low, high)]

    deck = work / "loopfit_dac.sp"
    deck.write_text(dac_deck([(7, 8), (8, 7)]).replace("wrdata dac_", "wrdata loopfit_dac_"))
    run_ngspice(deck)
    taus = []
    for index in range(2):
        table = read_table(work / f"loopfit_dac_{index}.txt")
        taus.append(settling_tau([t * 1e12 for t in table["time"]], table["v(fine)"], 115.0))

    return {
        "lock_coarse": coarse,
        "lock_fine": upper,
        "qerr_ps": (delays[upper] + delays[upper - 1]) / 2 - period_ps / 4,
        "pd_offset_ps": offset,
        "pd_window_ps": max(window, 0.1),
        "pd_resolve_ps": max(run["resolve_ps"] for run in runs),
        "slave_ps": base["slave_ps"],
        "replica_ps": base["replica_ps"],
        "fanout_ps": base["fanout_ps"],
        "outbuf_ps": base["outbuf_ps"],
        "fine_steps_ps": steps,
        "dac_tau_ps": max(taus),
        "context_runs": len(runs),
    }
