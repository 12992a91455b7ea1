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
import measure  # noqa: E402
import modelfit  # noqa: E402

FREQUENCY = 4.0e9
PERIOD = 1.0 / FREQUENCY
FINE_MAX = 143
ROOM_FINE = modelfit.ROOM_FINE
# The trusted start lies three codes below the searched lock point, and the model starts from the same code, so
# both answer the same phase step in time. The three moves up to the lock point then stand apart from the
# reversal, and a model whose step or lock point differs makes another number of them. Both start codes and
# the lowest code that the line holds before the load ask for more delay, so the first move does not race the
# settling after the load.
WARM_OFFSET = 3
# LOCK rises on the reversal, and the decisions turn 1 or 2 cycles after it. The decision taken on the edge
# that raises the done flag is logged before ngspice stops, so a hold of 2 shows a turn of 2.
HOLD_CYCLES = 2
MOVE_CYCLES = 6     # K = 4 decisions and the two skipped after a move
LOAD_NS = 15.0      # latest load of the start code, with the supply ramp and the preset
SPARE_MOVES = 2     # a lock point this many codes off still locks inside the run
CKDIV_NS = 8 / FREQUENCY * 1e9
SEED = 1
LEVELS = ["spice/cestrel_master.sp", "spice/cestrel_slave.sp", "spice/cestrel_top.sp"]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
HOST = [ROOT / "benches" / "loop" / name
        for name in ("cestrel_loop_monitor.sv", "cestrel_loop_host.sv")]
MODEL_BENCH = [ROOT / "benches" / "loop" / name
               for name in ("cestrel_loop_writer.sv", "cestrel_loop_monitor.sv", "tb_loop_model.sv")]
MODEL_FILES = ROOT / "model" / "cestrel_model.f"
MODEL_PARAMS = ROOT / "tests" / "cases"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n"
CODE_NAMES = [f"mon_f{bit}" for bit in range(7, -1, -1)]
ERROR = re.compile(r"^(error|fatal)|FATAL:|simulations? aborted|doAnalyses: (?!pause requested)|timestep too small", re.I | re.M)


class BenchError(Exception):
    pass


# CODES
def gray(value):
    return value ^ (value >> 1)


def line_levels(coarse, fine):
    """Logic-level code lines for a static code: {name: 0 or 1}."""
    units, dac = divmod(fine, 16)
    levels = {f"C{i}": int(i == coarse) for i in range(8)}
    levels.update({f"B{i}": int(i < units) for i in range(8)})
    levels.update({"FON": 0, "FOFF": 0, "FVF": 1})
    code = gray(dac)
    levels.update({f"D{i}": (code >> i) & 1 for i in range(4)})
    return levels


# DECKS
def cell_netlist(standins, folder):
    """The cell netlist, less the cells that stand-ins replace."""
    path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if not standins:
        return path
    kept = [line for line in path.read_text().splitlines()
            if not any(f"/{cell}.spice" in line for cell in standins)]
    filtered = pathlib.Path(folder) / "cells_kept.spice"
    filtered.write_text("\n".join(kept) + "\n")
    return filtered


def header_lines(standins):
    """Includes of a deck: the corner, the cells less those that stand-ins replace, and the levels."""
    folder = os.environ["SIGNOFF_DIR"]
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {cell_netlist(standins, folder)}"]
    lines += [f".include {path}" for path in standins.values()]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return lines


def design_aids(cells):
    return {cell: ROOT / "spice" / "behavioural" / f"{cell}.sp" for cell in cells}


def search_deck(coarse, fine, standins, power_up=False):
    """The analog top less its input buffer, bias, divider and clock detector, with the code held.

    Those blocks have no operating point, so ck0 comes from a source with edges
    as sharp as the buffer's and CKDIV is a source. The rest of the top is taken
    as it stands, wire loads included, because without them ckd arrived 0.47 ps
    early at tt. The step is the loop's own, because a 2 ps step lengthened every
    segment by 0.3 to 0.5 ps and put the warm start up to four codes low. Where
    the operating point fails, power_up starts the run from zero with the supply
    ramping, and reads the decision later, once vfine has settled. The codebuf
    flops are dynamic and hold no state at the operating point, where the
    fine-line driver would fight the DAC, so that driver is kept off the fine
    line, which sits at vfine.
    """
    body = modelfit.top_body(reference="ck0")
    supply = "pwl(0 0 0.3n {vdd})" if power_up else "{vdd}"
    ckdiv_delay, stop = ("0.35n", 3.62e-9) if power_up else ("50p", 1.32e-9)
    # The four segments are timed on an edge of the settled line, two periods before the decision is read.
    sample = stop - 0.52e-9
    lines = ["* lock point search"] + header_lines(standins) + [
        f"vdd VDD 0 {supply}",
        "vss VSS 0 0",
        f"vclk clk_src 0 pulse(0 {{vdd}} 50p 4p 4p {PERIOD / 2 - 4e-12:.4g} {PERIOD:.4g})",
        "rclk clk_src ck0 50",
        f"Ndiv_n div_in ck_div VSS VSS nmos_lvt l=20n nfin=4 {modelfit.LOAD_JUNCTIONS}",
        f"Ndiv_p div_in ck_div VDD VDD pmos_lvt l=20n nfin=4 {modelfit.LOAD_JUNCTIONS}",
        "Cout0 OUT0 0 20f",
        "Cout90 OUT90 0 20f",

        "* ANALOG TOP",
        *body,

        "* The first falling CKDIV edge loads the codebuf flops, and the second retimes",
        "* the decision of the settled line.",
        f"vckdiv CKDIV 0 pulse(0 {{vdd}} {ckdiv_delay} 30p 30p 100p 1n)",
    ]
    for name, level in line_levels(coarse, fine).items():
        lines.append(f"v{name.lower()} {name} 0 {{{level}*vdd}}")
    lines += [
        ".options method=trap rshunt=1e10 klu",
        f".tran 1p {stop * 1e9:.2f}n" + (" uic" if power_up else ""),
        f".meas tran late_v find v(LATE) at={(stop - 20e-12) * 1e9:.2f}n",
        f".meas tran seg_t when v(xmaster.seg_in1)={{vdd/2}} rise=1 td={(sample - 1.5 * PERIOD) * 1e9:.3f}n",
        f".meas tran ckd_t when v(ckd)={{vdd/2}} rise=1 td={(sample - PERIOD / 2) * 1e9:.3f}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ns(offset, reversals):
    """Longest run: the load, the moves up to the lock point, the reversals and the hold, with spare moves."""
    moves = offset + 1 + reversals + SPARE_MOVES
    return LOAD_NS + CKDIV_NS * (MOVE_CYCLES * moves + HOLD_CYCLES)


def loop_deck(coarse, fine, standins, vvp, offset=WARM_OFFSET, reversals=0):
    """The whole loop from a trusted start at (coarse, fine), ended HOLD_CYCLES after LOCK, or after
    LOCK has held through the given number of reversals."""
    outputs = ([f"C{i}" for i in range(7, -1, -1)] + [f"B{i}" for i in range(7, -1, -1)]
               + ["FON", "FOFF", "FVF", "D3", "D2", "D1", "D0", "mon_lock", "mon_cal_fail"]
               + CODE_NAMES + ["mon_move", "mon_done"])
    digital = [f"d_{name.lower()}" for name in outputs]
    c = " ".join(f"C{i}" for i in range(8))
    b = " ".join(f"B{i}" for i in range(8))
    saved = ["v(OUT0)", "v(OUT90)", "v(CKDIV)", "v(mon_lock)", "v(mon_done)"] + [f"v({name})" for name in CODE_NAMES]
    arguments = [str(vvp), f"+coarse={coarse}", f"+fine={fine}", f"+hold={HOLD_CYCLES}", f"+reversals={reversals}"]
    lines = ["* Cestrel whole loop"] + header_lines(standins) + [
        "vdd vdd 0 pwl(0 0 0.5n {vdd})",

        "* FORWARDED CLOCK",
        f"vckp ckp_src 0 sin(0.5 0.2 {FREQUENCY:.4g} 0 0 0)",
        f"vckn ckn_src 0 sin(0.5 0.2 {FREQUENCY:.4g} 0 0 180)",
        "rckp ckp_src CKP 50",
        "rckn ckn_src CKN 50",

        "* ANALOG TOP",
        f"Xtop CKP CKN OUT0 OUT90 CKDIV LATE CLKOK {c} {b} FON FOFF FVF D0 D1 D2 D3 vdd 0 cestrel_top",
        "Cout0 OUT0 0 20f",
        "Cout90 OUT90 0 20f",
        "Cckdiv CKDIV 0 2f",

        "* LOGIC",
        "* Reset is released before the first full CKDIV cycle, so the register writes",
        "* start on the third CKDIV edge.",
        "vrst rst_src 0 pwl(0 0 0.6n 0 0.62n {vdd})",
        "Asense [rst_src CKDIV LATE CLKOK] [d_rst_n d_ckdiv d_late d_clk_ok] logic_in",
        f"Alogic [d_rst_n d_ckdiv d_late d_clk_ok] [{' '.join(digital)}] logic_host",
        f"Adrive [{' '.join(digital)}] [{' '.join(outputs)}] logic_out",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        ".model logic_host d_cosim simulation=\"ivlng\" delay=40p "
        "sim_args=[" + " ".join(f'"{argument}"' for argument in arguments) + "]",

        "* No operating point: every stepping method fails on the whole loop, so the run",
        "* starts from zero with the supply ramping up, as at power-up.",
        ".options method=trap rshunt=1e10 klu",
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(mon_done) > {float(os.environ['SIGNOFF_VDD']) / 2:.4g}",
        f"tran 1p {run_ns(offset, reversals):.0f}n uic",
        "wrdata loop.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def run_ngspice(deck_path, log_path):
    """Run one deck to its end: its log, and the CPU minutes of its ngspice process with Icarus inside."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
    try:
        returncode, cpu_minutes = measure.wait_cpu_minutes(process)
    except BaseException:
        if process.returncode is None:
            process.kill()
            process.wait()
        raise
    text = pathlib.Path(log_path).read_text(errors="replace")
    if returncode != 0 or ERROR.search(text):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return text, cpu_minutes


def decision(work, coarse, fine, standins, count):
    """Detector decision at one code (True asks for more delay) and 4 D_seg - T in ps."""
    deck = work / f"search_{count:02d}.sp"
    deck.write_text(search_deck(coarse, fine, standins))
    try:
        text, _ = run_ngspice(deck, work / f"search_{count:02d}.log")
    except BenchError:
        log = (work / f"search_{count:02d}.log").read_text(errors="replace")
        if "operating point could not be simulated" not in log:
            raise
        deck = work / f"search_{count:02d}_power_up.sp"
        deck.write_text(search_deck(coarse, fine, standins, power_up=True))
        text, _ = run_ngspice(deck, work / f"search_{count:02d}_power_up.log")
    values = {}
    for name in ("late_v", "seg_t", "ckd_t"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise BenchError(f"no {name} in {deck.stem}.log")
        values[name] = float(match.group(1))
    vdd = float(os.environ["SIGNOFF_VDD"])
    return values["late_v"] > vdd / 2, (values["ckd_t"] - values["seg_t"] - PERIOD) * 1e12


# SEARCH
MARGIN_PS = 5.0     # a code predicted this far from the detector threshold is not read
SLOPE_TOLERANCE = 0.25  # and further by this share of the delay the sweep adds from the nearest code read


def find_lock_point(read, predict=None, seen=None):
    """Lock point (coarse, f) by the search of the product, the codes read and the codes predicted.

    read(coarse, fine) gives the detector decision (True asks for more delay)
    and the excess 4 D_seg - T in ps. The coarse scan and the room rule are
    those of the logic. Inside a setting the lowest f that reads "less" is
    found from an estimate and confirmed by the decisions on both sides of it.
    predict(coarse, fine, seen), where given, estimates the excess from the
    codes read so far and gives the part of it that the sweep adds to the
    nearest code read. A code whose estimate lies MARGIN_PS, and a quarter of
    that part, or more from the threshold takes its decision unread.
    """
    seen = {} if seen is None else seen
    predicted = {}

    def unread(coarse, fine):
        """Decision at a code from the codes read or from the prediction, else None."""
        if (coarse, fine) in seen:
            return seen[(coarse, fine)]
        if (coarse, fine) in predicted:
            return predicted[(coarse, fine)]
        guess = predict(coarse, fine, seen) if predict else None
        if guess is not None and abs(guess[0]) >= MARGIN_PS + SLOPE_TOLERANCE * abs(guess[1]):
            predicted[(coarse, fine)] = (guess[0] < 0, guess[0])
            return predicted[(coarse, fine)]
        return None

    def at(coarse, fine, exact=False):
        if (coarse, fine) in seen:
            return seen[(coarse, fine)]
        if not exact and unread(coarse, fine) is not None:
            return predicted[(coarse, fine)]
        predicted.pop((coarse, fine), None)
        seen[(coarse, fine)] = read(coarse, fine)
        return seen[(coarse, fine)]

    # COARSE SCAN
    # The lowest code only arms the scan, so it is read only when the first top code reads "less".
    armed = False
    coarse = None
    for setting in range(8):
        if at(setting, FINE_MAX)[0]:
            armed = True
        else:
            if setting == 0:
                armed = at(0, 0)[0]
            if armed:
                coarse = setting
                break
    if coarse is None:
        raise BenchError("the detector never asks for less delay after asking for more, up to the highest code")
    if not at(coarse, 0)[0]:
        raise BenchError(f"no lock point inside coarse setting {coarse}")

    # ROOM DECIDED EARLY
    # A lock point above ROOM_FINE leaves at most FINE_MAX - ROOM_FINE - 1 codes of room. Where the
    # prediction alone places it there and the setting above leaves more room, the exact code in this
    # setting cannot change the choice, so it is not searched.
    top = unread(coarse, ROOM_FINE)
    if coarse < 7 and top is not None and top[0] and at(coarse + 1, 0)[0]:
        fine_above = lowest_less(at, seen, predicted, coarse + 1, coarse, predict)
        if room(fine_above) > FINE_MAX - ROOM_FINE - 1:
            return coarse + 1, fine_above, seen, predicted

    # FINE SEARCH
    fine = lowest_less(at, seen, predicted, coarse, coarse, predict)

    # ROOM
    if fine > ROOM_FINE and coarse < 7 and at(coarse + 1, 0)[0]:
        fine_above = lowest_less(at, seen, predicted, coarse + 1, coarse, predict)
        if room(fine_above) > room(fine):
            coarse, fine = coarse + 1, fine_above
    return coarse, fine, seen, predicted


room = modelfit.room


def lowest_less(at, seen, predicted, coarse, reference, predict=None):
    """Lowest f of a setting that reads "less", with its own f = 0 read as "more".

    The estimate takes the prediction where one is given, else the excess at
    f = 0 of this setting and the fine characteristic measured in the
    reference setting. The top code of a setting above the scan's choice is
    taken as "less" unread, because its delay exceeds that of the chosen
    setting's top code. The two codes that decide the result are always read.
    """
    def known():
        decided = {f: more for (c, f), (more, _) in list(predicted.items()) + list(seen.items()) if c == coarse}
        decided.setdefault(FINE_MAX, False)
        low = max((f for f, more in decided.items() if more), default=None)
        high = min((f for f, more in decided.items() if not more and f > (low or 0)), default=None)
        if low is None or high is None:
            raise BenchError(f"coarse {coarse} holds no code that reads \"more\" below one that reads \"less\"")
        return low, high

    low, high = known()
    while True:
        probe = estimate(seen, coarse, reference, low, high, predict)
        stride = 1
        walking = None
        while high - low > 1:
            probe = min(max(probe, low + 1), high - 1)
            more = at(coarse, probe)[0]
            low, high = known()
            if predict:
                probe = estimate(seen, coarse, reference, low, high, predict)
            elif walking is None or walking == more:
                walking = more
                probe = probe + stride if more else probe - stride
                stride *= 2
            else:
                walking = "bisect"
                probe = (low + high) // 2
        unread = [fine for fine in (low, high) if (coarse, fine) in predicted]
        if not unread:
            break
        for fine in unread:
            at(coarse, fine, exact=True)
        low, high = known()

    read_more = [f for (c, f), (more, _) in seen.items() if c == coarse and more]
    read_less = [f for (c, f), (more, _) in seen.items() if c == coarse and not more]
    for (c, f), (more, excess) in predicted.items():
        if c == coarse and (more and any(f >= g for g in read_less) or not more and any(f <= g for g in read_more)):
            raise BenchError(f"coarse {c} f {f} predicted at {excess:+.2f} ps contradicts the codes read")
    return high


def estimate(seen, coarse, reference, low, high, predict=None):
    """First f in (low, high] whose excess is expected to reach the detector threshold."""
    shape = sorted((f, excess) for (c, f), (_, excess) in seen.items() if c == reference)
    if not predict and (not shape or shape[0][0] != 0 or (coarse, 0) not in seen):
        return (low + high) // 2

    def excess_at(fine):
        if predict:
            guess = predict(coarse, fine, seen)
            return None if guess is None else guess[0]
        for (f0, s0), (f1, s1) in zip(shape, shape[1:]):
            if f0 <= fine <= f1:
                return seen[(coarse, 0)][1] + s0 + (s1 - s0) * (fine - f0) / (f1 - f0) - shape[0][1]
        return None

    # The threshold lies midway between two adjacent codes that read
    # differently, else at no offset after the replica, kept between the
    # excesses read as "more" and those read as "less".
    threshold = 0.0
    window = [(more, excess) for more, excess in seen.values() if abs(excess) < PERIOD * 1e12 / 4]
    above = max((excess for more, excess in window if more), default=None)
    below = min((excess for more, excess in window if not more), default=None)
    if above is not None and threshold <= above:
        threshold = above + 0.01
    if below is not None and threshold >= below:
        threshold = below - 0.01
    for (c, f), (more, excess) in seen.items():
        if more and (c, f + 1) in seen and not seen[(c, f + 1)][0]:
            threshold = (excess + seen[(c, f + 1)][1]) / 2
    # The threshold moves by a few tenths of a ps from one setting to the next,
    # so the codes read in this setting bound it.
    for (c, f), (more, excess) in seen.items():
        if c == coarse and more and threshold <= excess:
            threshold = excess + 0.01
        if c == coarse and not more and threshold >= excess:
            threshold = excess - 0.01
    for fine in range(low + 1, high + 1):
        predicted = excess_at(fine)
        if predicted is not None and predicted >= threshold:
            return fine
    return (low + high) // 2


class Predictor:
    """Excess 4 D_seg - T at any code from one-segment sweeps, shifted onto the nearest code read.

    The sweep has neither the replica nor the other segments switching, so
    its delays are offset from the master's by a few ps, and the offset is
    taken from a code read on the top deck, preferably in the same setting.
    sweep(codes) gives the segment delay in ps of each code.
    """
    GRID = [*range(0, FINE_MAX, 16), FINE_MAX]

    def __init__(self, sweep):
        self.sweep = sweep
        self.delays = {}

    def measure(self, codes):
        codes = [code for code in codes if code not in self.delays]
        if codes:
            measured = self.sweep(codes)
            missing = [code for code in codes if code not in measured]
            if missing:
                raise BenchError(f"the sweep gave no delay at {missing[0]}")
            self.delays.update({code: measured[code] for code in codes})

    def segment(self, coarse, fine):
        if (coarse, fine) in self.delays:
            return self.delays[(coarse, fine)]
        self.measure([(coarse, f) for f in self.GRID])
        for f0, f1 in zip(self.GRID, self.GRID[1:]):
            if f0 <= fine <= f1:
                d0, d1 = self.delays[(coarse, f0)], self.delays[(coarse, f1)]
                return d0 + (d1 - d0) * (fine - f0) / (f1 - f0)
        raise BenchError(f"f = {fine} lies outside 0 to {FINE_MAX}")

    def first_code(self, period_ps):
        """Code at which four segments of the sweep come nearest the period, from the ends of each setting.

        A code above ROOM_FINE gives way to the setting above where that leaves more room, as in the search.
        """
        self.measure([(coarse, fine) for coarse in range(8) for fine in (0, FINE_MAX)])

        def nearest(coarse):
            low, high = self.delays[(coarse, 0)], self.delays[(coarse, FINE_MAX)]
            if 4 * high < period_ps:
                return None
            fine = round(FINE_MAX * (period_ps / 4 - low) / (high - low)) if 4 * low < period_ps else 0
            return min(max(fine, 0), FINE_MAX)

        for coarse in range(8):
            fine = nearest(coarse)
            if fine is None:
                continue
            if fine > ROOM_FINE and coarse < 7:
                above = nearest(coarse + 1)
                if above is not None and above > 0 and room(above) > room(fine):
                    return coarse + 1, above
            return coarse, fine
        return 7, FINE_MAX

    def __call__(self, coarse, fine, seen):
        """Estimated excess at a code, and the part of it that the sweep adds to the nearest code read."""
        anchors = [code for code, (_, excess) in seen.items() if abs(excess) < PERIOD * 1e12 / 4]
        if not anchors:
            return None
        anchors.sort(key=lambda code: (code[0] != coarse, abs(code[0] - coarse), abs(code[1] - fine)))
        offsets = [(code[1], seen[code][1] - 4 * self.segment(*code)) for code in anchors[:2]]
        offset = offsets[0][1]
        # Two codes read in this setting and near f also correct the sweep's slope.
        same = [code for code in anchors[:2] if code[0] == coarse]
        if len(same) == 2 and offsets[0][0] != offsets[1][0] and abs(fine - offsets[0][0]) <= self.GRID[1]:
            (f0, o0), (f1, o1) = offsets
            offset = o0 + (o1 - o0) * (fine - f0) / (f1 - f0)
        return 4 * self.segment(coarse, fine) + offset, 4 * (self.segment(coarse, fine) - self.segment(*anchors[0]))


def compile_host(work):
    vvp = work / "host.vvp"
    compile_logic(vvp, HOST)
    return vvp


def compile_logic(vvp, bench, model=False):
    sources = RTL + [str(path) for path in bench]
    missing = [path for path in sources + ([str(MODEL_FILES)] if model else []) if not pathlib.Path(path).exists()]
    if not RTL or missing:
        raise BenchError(f"logic sources missing: {missing or 'rtl/*.sv'}")
    command = ["iverilog", "-g2012", "-o", str(vvp)]
    if model:
        command += ["-Wno-timescale", "-f", str(MODEL_FILES)]
    result = subprocess.run(command + sources, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


# MODEL RUN
FIT_SPAN = 8         # codes either side of the searched code that the fit sweeps
RESPONSE = ("first_move", "second_move", "moves_to_reversal", "reversal", "decision_latency")
TURNS = ("arrival_turn", "reversal_turn")
FITTED = ("pd_offset_ps", "pd_resolve_ps", "replica_ps", "fanout_ps", "outbuf_ps", "dac_tau_ps")


def fit_sweep(predictor, coarse, fine):
    """Segment delays of the fit span, swept where the search has not swept them already."""
    codes = [(coarse, f) for f in range(max(0, fine - FIT_SPAN), min(FINE_MAX, fine + FIT_SPAN) + 1)]
    predictor.measure(codes)
    return {code: predictor.delays[code] for code in codes}


def model_params(work, corner, fit, coarse, fine):
    """Parameter file of the model run: the corner's committed set with the figures fitted in this run.

    The segment delay at the searched code and the fine steps around it come
    from the fit, so that the model settles where the fit predicts. The tap of
    the searched setting is moved to give that delay, and the fine table takes
    the fitted steps, with the codes above them shifted as a block.
    """
    source = MODEL_PARAMS / f"model_{corner}.params"
    if not source.exists():
        raise BenchError(f"no model parameter set {source}")
    text = source.read_text().splitlines()
    fine_ps = {}
    for line in text:
        fields = line.split()
        if fields[:1] == ["fine_ps"] and len(fields) == 3:
            fine_ps[int(fields[1])] = float(fields[2])
    if sorted(fine_ps) != list(range(FINE_MAX + 1)):
        raise BenchError(f"{source} holds no full fine_ps table")
    steps = fit["fine_steps_ps"]
    low = max(0, fine - FIT_SPAN)
    if low + len(steps) > FINE_MAX or any(step <= 0 for step in steps):
        raise BenchError(f"fitted fine steps around f = {fine} do not fit the table")
    fitted = dict(fine_ps)
    for index, step in enumerate(steps):
        fitted[low + index + 1] = fitted[low + index] + step
    for code in range(low + len(steps) + 1, FINE_MAX + 1):
        fitted[code] = fine_ps[code] + fitted[low + len(steps)] - fine_ps[low + len(steps)]
    tap = fit["slave_ps"] - fitted[fine]

    # The transistor transient has no noise, so the model runs with a noiseless
    # detector and no metastable band. Where the lock code lies within the band,
    # a random decision there would move the reversal by whole moves.
    replaced = {name: f"{name} {fit[name]:.4f}" for name in FITTED}
    replaced.update({"sigma_ps": "sigma_ps 0", "pd_window_ps": "pd_window_ps 0"})
    lines = [f"# {source.name} with {', '.join(FITTED)}, tap {coarse} and the fine steps from {low} "
             f"to {low + len(steps)} from this run's fit, and a noiseless detector"]
    for line in text:
        fields = line.split()
        if fields[:1] == ["fine_ps"] and len(fields) == 3:
            line = f"fine_ps {fields[1]} {fitted[int(fields[1])]:.5f}"
        elif fields[:2] == ["tap_ps", str(coarse)]:
            line = f"tap_ps {coarse} {tap:.5f}"
        elif fields:
            line = replaced.get(fields[0], line)
        lines.append(line)
    path = work / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(work):
    vvp = work / "model.vvp"
    compile_logic(vvp, MODEL_BENCH, model=True)
    return vvp


def run_model(work, params, coarse, fine, reversals=0, name="model", vvp=None):
    """Model run from a trusted start at (coarse, fine), logged to NAME_moves.txt and NAME_decisions.txt."""
    vvp = compile_model(work) if vvp is None else vvp
    moves = work / f"{name}_moves.txt"
    decisions = work / f"{name}_decisions.txt"
    command = ["vvp", "-n", str(vvp), f"+cestrel_params={params}", f"+cestrel_seed={SEED}",
               f"+period_ps={PERIOD * 1e12:.6g}", "+max_cycles=400", f"+hold={HOLD_CYCLES}",
               f"+reversals={reversals}", f"+coarse={coarse}", f"+fine={fine}", f"+moves={moves}",
               f"+decisions={decisions}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or ERROR.search(result.stdout + result.stderr):
        raise BenchError(f"model run failed, see {name}.log")
    figures = {}
    for figure in ("model_lock_coarse", "model_lock_fine", "model_locked", "model_violations"):
        match = re.search(rf"^{figure} = ([-+0-9.eE]+)$", result.stdout, re.M)
        if not match:
            raise BenchError(f"model run printed no {figure}, see {name}.log")
        figures[figure] = float(match.group(1))
    if figures["model_violations"]:
        raise BenchError(f"{figures['model_violations']:.0f} model assertions failed, see {name}.log")
    return figures


def response(moves_path, decisions_path):
    """The response that model_error_pct compares, and the turn latencies after the move onto the
    first reversal's code and after the reversal."""
    moves = measure.read_moves(moves_path)
    arrival, after_reversal, latency = measure.decision_latencies(moves, measure.read_decisions(decisions_path))
    return measure.response_cycles(moves) + (latency,), (arrival, after_reversal)


def code_trace(moves, start, cycles):
    """Fine code held after each CKDIV edge from the load to cycles, from a move log."""
    applied = {cycle: fine + (1 if up else -1) for cycle, up, fine in moves}
    code = start
    trace = []
    for cycle in range(cycles + 1):
        code = applied.get(cycle, code)
        trace.append(code)
    return trace


def write_step_response(path, start, transistor_moves, model_moves):
    """The fine code of both runs after each CKDIV edge from the load, with 1 where a run reverses."""
    last = max(transistor_moves[-1][0], model_moves[-1][0]) + HOLD_CYCLES
    runs = (transistor_moves, model_moves)
    traces = [code_trace(moves, start, last) for moves in runs]
    reversals = [set(measure.reversal_cycles(moves)) for moves in runs]
    lines = ["cycle transistor_f model_f transistor_reversal model_reversal"]
    for cycle in range(last + 1):
        lines.append(f"{cycle} {traces[0][cycle]} {traces[1][cycle]} "
                     f"{int(cycle in reversals[0])} {int(cycle in reversals[1])}")
    path.write_text("\n".join(lines) + "\n")


# TRANSISTOR RUN
def loop_table(folder):
    names = ["v(out0)", "v(out90)", "v(mon_lock)"] + [f"v({name})" for name in CODE_NAMES]
    table = measure.read_table(folder / "loop.txt", names)
    return {"time": table["time"], "out0": table["v(out0)"], "out90": table["v(out90)"],
            "lock": table["v(mon_lock)"], **{name: table[f"v({name})"] for name in CODE_NAMES}}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by design-aid stand-ins")
    parser.add_argument("--start-offset", type=int, default=WARM_OFFSET, help="start codes below the lock point")
    parser.add_argument("--reversals", type=int, default=0, help="reversals that LOCK must hold through")
    args = parser.parse_args()
    if args.start_offset < 1 or args.reversals < 0:
        raise BenchError("the start must lie below the lock point and the reversals must not be negative")
    standins = design_aids([cell for cell in args.behavioural.split(",") if cell])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                 "SIGNOFF_WIRE_SCALE"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)
    started = time.time()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # LOCK POINT
    count = 0

    def read(coarse, fine):
        nonlocal count
        count += 1
        return decision(work, coarse, fine, standins, count)

    def sweep(codes):
        return modelfit.run_sweep(work, codes, vdd, f"search_{len(predictor.delays):03d}", parallel=1)

    predictor = Predictor(sweep)
    first = predictor.first_code(PERIOD * 1e12)
    coarse, lock_fine, seen, predicted = find_lock_point(read, predictor, {first: read(*first)})
    for (setting, fine), (more, excess) in sorted(seen.items()):
        print(f"search: coarse {setting} f {fine} reads {'more' if more else 'less'}, 4 D_seg - T {excess:+.2f} ps",
              file=sys.stderr)
    for (setting, fine), (more, excess) in sorted(predicted.items()):
        print(f"search: coarse {setting} f {fine} predicted {'more' if more else 'less'}, "
              f"4 D_seg - T {excess:+.1f} ps", file=sys.stderr)
    # A lock point low in its setting starts the run from f = 0, and the model from the same code.
    warm = max(0, lock_fine - args.start_offset)
    search_minutes = (time.time() - started) / 60
    search_cpu = measure.own_cpu_minutes()

    # MODEL FIT
    # The rows that set the model beside the loop hold at the nominal wire load
    # alone, so with the wire loads scaled the fit and the model run are left out.
    # The fit reuses the segment delays that the search has swept already.
    compare = float(os.environ["SIGNOFF_WIRE_SCALE"]) == 1.0
    if compare:
        (work / "fit").mkdir(exist_ok=True)
        fit = modelfit.loop_prediction(work / "fit", coarse, lock_fine, vdd, period_ps=PERIOD * 1e12,
                                       span=FIT_SPAN, parallel=1, sweep=fit_sweep(predictor, coarse, lock_fine))
        params = model_params(work, os.environ["SIGNOFF_CORNER"], fit, coarse, lock_fine)
    fit_minutes = (time.time() - started) / 60 - search_minutes
    fit_cpu = measure.own_cpu_minutes() - search_cpu

    # TRANSISTOR LOOP
    deck = work / "loop.sp"
    deck.write_text(loop_deck(coarse, warm, standins, compile_host(work), lock_fine - warm, args.reversals))
    _, loop_cpu = run_ngspice(deck, work / "loop.log")
    table = loop_table(work)
    figures = measure.loop_figures(table, vdd, PERIOD, CODE_NAMES)
    figures.update({"search_runs": len(seen), "search_predicted": len(predicted), "lock_coarse": coarse,
                    "lock_fine": lock_fine, "warm_fine": warm, "start_offset": lock_fine - warm,
                    "run_ns": table["time"][-1] * 1e9})

    problems = []
    if compare:
        problems += compare_model(work, figures, fit, params, coarse, warm, args.reversals)
    else:
        print(f"loop bench: no model fit or model run at wire_scale={os.environ['SIGNOFF_WIRE_SCALE']}, "
              "where no row sets the model beside the loop", file=sys.stderr)

    figures.update({"search_minutes": search_minutes, "fit_minutes": fit_minutes,
                    "run_minutes": (time.time() - started) / 60, "search_cpu": search_cpu, "fit_cpu": fit_cpu,
                    "loop_run_cpu": loop_cpu, "bench_cpu_minutes": measure.own_cpu_minutes()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"loop bench: {problem}", file=sys.stderr)
    return 0


def compare_model(work, figures, fit, params, coarse, warm, reversals=0):
    """Model run from the loop's start code, its response against the loop's and the fit's predictions.

    Gives the figures it could not make, with the reason.
    """
    problems = []
    figures.update(run_model(work, params, coarse, warm, reversals))
    figures.update({"fit_lock_coarse": fit["lock_coarse"], "fit_lock_fine": fit["lock_fine"],
                    "fit_qerr_ps": fit["qerr_ps"], "fit_pd_offset_ps": fit["pd_offset_ps"]})

    # AGREEMENT
    try:
        transistor_cycles, transistor_turns = response(work / "moves.txt", work / "decisions.txt")
        model_cycles, model_turns = response(work / "model_moves.txt", work / "model_decisions.txt")
        figures["model_error_pct"] = measure.model_error_pct(transistor_cycles, model_cycles)
        for prefix, cycles, turns in (("response", transistor_cycles, transistor_turns),
                                      ("model_response", model_cycles, model_turns)):
            figures.update({f"{prefix}_{name}": count for name, count in zip(RESPONSE + TURNS, cycles + turns)})
        if reversals:
            transistor_moves = measure.read_moves(work / "moves.txt")
            model_moves = measure.read_moves(work / "model_moves.txt")
            write_step_response(work / "step_response.txt", warm, transistor_moves, model_moves)
            for prefix, moves in (("response", transistor_moves), ("model_response", model_moves)):
                for index, cycle in enumerate(measure.reversal_cycles(moves)[:reversals + 1], start=1):
                    figures[f"{prefix}_reversal_{index}"] = cycle
    except measure.MeasureError as error:
        problems.append(f"no model_error_pct: {error}")

    # The fit predicts the upper dither code, which the loop shows as code_max.
    if figures["locked"] and fit["lock_coarse"] == coarse:
        figures["model_lock_code_diff"] = abs(fit["lock_fine"] - figures["code_max"])
        figures["model_qerr_diff_ps"] = abs(fit["qerr_ps"] - figures["qerr_ps"])
    else:
        problems.append("no model_lock_code_diff or model_qerr_diff_ps: the loop did not lock in the searched setting")
    return problems


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, modelfit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
