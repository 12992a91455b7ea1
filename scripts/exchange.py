import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossing  # noqa: E402
import linefigures as lf  # noqa: E402
import modelfit as mf  # noqa: E402

POWER_UP_PS = 100.0
CLOCK_START_PS = 150.0
PHASE_CYCLES = 15           # room for two settled CKDIV falls after power-up, the first at about 5 cycles
DIVIDE = 8
PHASE_SPREAD_PS = 0.5       # settled when the last two CKDIV falls agree
LOCAL = re.compile(r"^local_ps\s*=\s*(\S+)", re.M)


# DIVIDER AND CODE BUFFER CLOCK
def phase_deck(period_ps, levels):
    """ck0 as the context deck drives it, its divider branch, the divider and every CKDIV load.

    The divider has no operating point, so the supply ramps from zero and the run starts
    there. The code buffer is on transistors because its local clock is the edge that
    the crossing decks are placed by. Its inputs hold the code of levels.
    """
    clock = (f"pulse(0 {{vdd}} {CLOCK_START_PS:g}p 4p 4p {period_ps / 2 - 4:.4f}p {period_ps:.4f}p)")
    lines = ["* update phase"] + mf.header() + [
        f"vvdd VDD 0 pwl(0 0 {POWER_UP_PS:g}p {{vdd}})",
        "vclk clk_src 0 " + clock,
        "rclk clk_src ck0 50",
        "Cwire_ck0 ck0 0 {0.15f*wire_scale*cap_scale}",
        "",
        "* CK0 FANOUT",
        "Xfan_div ck0 ck_div VDD 0 cestrel_fanout",
        "Cwire_ck_div ck_div 0 {0.15f*wire_scale*cap_scale}",
    ]
    lines += [f"Xdummy{k} ck0 dummy{k} VDD 0 cestrel_fanout" for k in range(5)]
    lines += [
        "",
        "* DIVIDER AND CKDIV LOADS",
        "Xdiv ck_div CKDIV VDD 0 cestrel_div8",
        "Xpd 0 0 CKDIV late VDD 0 cestrel_pd",
        "Xclkdet CKDIV clkok VDD 0 cestrel_clkdet",
        f"Nlogicp logic CKDIV VDD VDD pmos_lvt l=20n nfin=4 {mf.LOAD_JUNCTIONS}",
        f"Nlogicn logic CKDIV 0 0 nmos_lvt l=20n nfin=4 {mf.LOAD_JUNCTIONS}",
        f"Nportp port CKDIV VDD VDD pmos_lvt l=20n nfin=4 {mf.LOAD_JUNCTIONS}",
        f"Nportn port CKDIV 0 0 nmos_lvt l=20n nfin=4 {mf.LOAD_JUNCTIONS}",
        "",
        "* CODE BUFFER",
        "Xcodebuf CKDIV " + " ".join(f"C{k}" for k in range(8)) + " " + " ".join(f"B{k}" for k in range(8))
        + " FON FOFF " + " ".join(f"SEL{k}" for k in range(8)) + " " + " ".join(f"SELB{k}" for k in range(8))
        + " " + " ".join(f"BANK{k}" for k in range(8)) + " FINE VDD 0 cestrel_codebuf",
    ]
    lines += [f"Cwire_{name} {name} 0 {{0.15f*wire_scale*cap_scale}}"
              for name in [f"SEL{k}" for k in range(8)] + [f"SELB{k}" for k in range(8)]
              + [f"BANK{k}" for k in range(8)] + ["FINE"]]
    for name in [f"C{k}" for k in range(8)] + [f"B{k}" for k in range(8)] + ["FON", "FOFF"]:
        lines.append(f"v{name.lower()} {name} 0 pwl(0 0 {POWER_UP_PS:g}p {{{levels[name]}*vdd}})")
    saved = "v(ck0) v(CKDIV) v(xcodebuf.ck_local)"
    lines += [
        "",
        ".options method=trap klu rshunt=1e10",
        f".save {saved}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {CLOCK_START_PS + PHASE_CYCLES * period_ps:.0f}p 0 {mf.STEP} uic",
        f"wrdata phase.txt {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wrap(value_ps, period_ps):
    """value_ps moved by whole periods into [-T/2, T/2)."""
    return (value_ps + period_ps / 2) % period_ps - period_ps / 2


def phase_figures(table, vdd, period_ps):
    """Phase of the divider output and of the code buffer's local clock, falling edges, after
    the last rising edge of ck0 ahead of them, from the last two CKDIV periods of the run."""
    for name in ("time", "v(ck0)", "v(ckdiv)", "v(xcodebuf.ck_local)"):
        if name not in table:
            raise mf.FitError(f"phase run lacks {name}")
    half = vdd / 2
    time = [t * 1e12 for t in table["time"]]
    rises = mf.crossings(time, table["v(ck0)"], half)
    divides = mf.crossings(time, table["v(ckdiv)"], half, rising=False)
    locals_ = mf.crossings(time, table["v(xcodebuf.ck_local)"], half, rising=False)
    if len(divides) < 2:
        raise mf.FitError(f"{len(divides)} CKDIV falls in the phase run, two are needed")
    if abs(divides[-1] - divides[-2] - DIVIDE * period_ps) > 1.0:
        raise mf.FitError(f"CKDIV falls {divides[-1] - divides[-2]:.1f} ps apart, not {DIVIDE} input periods")

    figures = []
    for fall in divides[-2:]:
        local = next((t for t in locals_ if fall <= t < fall + period_ps), None)
        if local is None:
            raise mf.FitError(f"no local clock edge after the CKDIV fall at {fall:.1f} ps")
        earlier = [t for t in rises if t <= fall]
        if not earlier:
            raise mf.FitError("no ck0 edge ahead of CKDIV")
        reference = earlier[-1]
        figures.append({"ckdiv_ps": fall - reference, "local_ps": local - reference})
    for name in ("ckdiv_ps", "local_ps"):
        change = wrap(figures[1][name] - figures[0][name], period_ps)
        if abs(change) > PHASE_SPREAD_PS:
            raise mf.FitError(f"{name} moved by {change:.3f} ps between the last two CKDIV falls")
    return figures[-1]


# SLAVE NODE C
def node_c_delay(table, vdd, period_ps):
    """Settled delay from a rising ck0 edge to the falling node C of the slave, in a context run."""
    for name in ("time", "v(ck0)", f"v({mf.SLAVE_NODE_C})"):
        if name not in table:
            raise mf.FitError(f"context run lacks {name}")
    half = vdd / 2
    time = [t * 1e12 for t in table["time"]]
    start = mf.SETTLE_CYCLES * period_ps
    rises = [t for t in mf.crossings(time, table["v(ck0)"], half) if t > start]
    falls = mf.crossings(time, table[f"v({mf.SLAVE_NODE_C})"], half, rising=False)
    return mf.settled_mean(mf.edge_delays(rises, falls, period_ps), 3, 0.05)


# CROSSING DECK FRAME
def parse_local(text):
    lf.check_log(text)
    found = LOCAL.findall(text)
    if len(found) != 1:
        raise mf.FitError(f"local_ps printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise mf.FitError(f"unreadable local_ps {found[0]}")
    if not 0 < value < crossing.CLOCK_PS:
        raise mf.FitError(f"local_ps is {value}")
    return value


def calibrate(folder, header, netlist, unit, vdd, state, step="1p"):
    """The crossing calibration with the code buffer's local clock measured as well."""
    units = bin(state["bank"]).count("1")
    line = min(units, 7)
    toggled = dict(state, bank=state["bank"] ^ (1 << line))
    half = vdd / 2
    measures = crossing.calibration_measures(vdd, f"bank{line}") + [
        f"meas tran cal_local trig v(ckdiv) val={half} fall=2 targ v(xbuf.ck_local) val={half} fall=2",
        "let local_ps = 1e12*cal_local",
        "print local_ps",
    ]
    lines = crossing.crossing_deck(header, netlist, unit, vdd, [state, toggled], 10.0, 40.0, crossing.CLOCK_START_PS,
                                   [0.0, 0.0], 700.0, measures, step, 500.0)
    text = crossing.simulate(folder, "exchange_calibration", lines)
    values = crossing.parse_calibration(text)
    values["local"] = parse_local(text)
    if not values["local"] < values["line"]:
        raise mf.FitError(f"the bank line moves {values['line']:.1f} ps after CKDIV, ahead of the local clock")
    return values


def update_offset(local_ps, line_after_local_ps, node_c_ps, period_ps):
    """Bank line transition against the slave's falling node C, in ps (negative: ahead of it),
    from the local clock and node C after the same ck0 edge and the line after the local clock."""
    for value in (local_ps, line_after_local_ps, node_c_ps):
        if not math.isfinite(value):
            raise mf.FitError("update phase input is not a number")
    if line_after_local_ps <= 0 or node_c_ps <= 0:
        raise mf.FitError("line or node C delay is not positive")
    return wrap(local_ps + line_after_local_ps - node_c_ps, period_ps)


# JUMP
def dither_boundary(point_fine):
    """Bank boundary that the dither run drives the lock point across, as the first f above it."""
    if not 0 < point_fine <= mf.FINE_MAX:
        raise mf.FitError(f"lock point f = {point_fine} is out of range")
    below = point_fine - point_fine % mf.DAC_CODES
    boundary = below if point_fine % mf.DAC_CODES < mf.DAC_CODES // 2 else below + mf.DAC_CODES
    return min(max(boundary, mf.DAC_CODES), 8 * mf.DAC_CODES)


def exchange_jump(jumps, step_ps):
    """Largest jump per edge of the upward and downward exchange, as a size in ps and in fine
    steps, with the exchange and the edge polarity that showed it."""
    if not step_ps > 0:
        raise mf.FitError(f"mean fine step of {step_ps} ps is not positive")
    worst = None
    for direction in ("up", "down"):
        if direction not in jumps:
            raise mf.FitError(f"no {direction} exchange")
        jump = jumps[direction][0]
        if not math.isfinite(jump):
            raise mf.FitError(f"{direction} exchange jump is {jump}")
        if worst is None or abs(jump) > abs(jumps[worst][0]):
            worst = direction
    size = abs(jumps[worst][0])
    return {"jump_ps": size, "steps": size / step_ps, "direction": worst, "polarity": jumps[worst][2]}


def measure(work, header, netlist, vdd, coarse, point_fine, fine, context_table, context_fine, period_ps):
    """Largest jump per slave edge of the bank exchange nearest the lock point, with the exchange
    placed at the product's own update phase. fine is the fine table of the lock setting and
    context_fine the code of context_table. Runs at most one ngspice process at a time."""
    work = pathlib.Path(work)
    folder = work / "exchange"
    folder.mkdir(exist_ok=True)
    # the crossing decks print their calibration with plain ngspice behaviour, as the line bench runs them
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")

    deck = work / "phase.sp"
    deck.write_text(phase_deck(period_ps, mf.line_levels(coarse, point_fine)))
    mf.run_ngspice(deck)
    divider = phase_figures(mf.read_table(work / "phase.txt"), vdd, period_ps)

    # Node C moves with the units on, so it is taken to the code below the boundary.
    boundary = dither_boundary(point_fine)
    node_c = node_c_delay(context_table, vdd, period_ps) + fine[boundary - 1] - fine[context_fine]

    unit = lf.unit_device(lf.cell_text(pathlib.Path(netlist)))
    exchange = crossing.track_states(coarse, boundary - 1, ".u....d....", folder)
    if exchange[-1]["fine"] != boundary - 1 or exchange[6]["fine"] != boundary:
        raise mf.FitError("the logic did not cross the bank boundary and back")
    calibration = calibrate(folder, header, netlist, unit, vdd, exchange[0])
    offset = update_offset(divider["local_ps"], calibration["line"] - calibration["local"], node_c, period_ps)
    timing = crossing.crossing_timing(calibration)
    search = crossing.swap_search(folder, header, netlist, unit, vdd, exchange, timing, [offset])
    # A faulty line can step back at the boundary, so the jump is counted in mean fine steps.
    result = exchange_jump(search[offset], (fine[mf.FINE_MAX] - fine[0]) / mf.FINE_MAX)
    result.update({"offset_ps": offset, "boundary": boundary, "ckdiv_ps": divider["ckdiv_ps"],
                   "local_ps": divider["local_ps"], "line_ps": calibration["line"] - calibration["local"],
                   "node_c_ps": node_c, "up_ps": search[offset]["up"][0], "down_ps": search[offset]["down"][0]})
    return result
