#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import modelfit  # noqa: E402
import loop  # noqa: E402

PERIOD_PS = 250.0
SIGMA_ONE_FIN_V = 0.015     # threshold sigma of a one-fin device, scaled by 1/sqrt(nfin)
SEEDS = {f"seed{index:02d}": 4000 + index for index in range(1, 41)}
MISMATCHED = ("xfan_master", "xfan_slave", "xfan_ref", "xfan_div", "xfan_out0", "xmaster", "xslave", "xpd",
              "xout90", "xout0")
CANCELLER = ("xfan_cancel", "xcancel")
DETECTOR = ("xfan_ref", "xpd")
SPAN = 12                   # codes either side of the nominal code swept for the fine characteristic
STEP_RATIO = (0.4, 2.5)     # every step of the span against its mean, or the span is not taken as linear
CENTRE_TRIES = 3
DETECTOR_WINDOW_PS = (-12.0, 20.0)
DETECTOR_STEPS = 8
SEED_WINDOW_PS = 3.5        # either side of the nominal flip
SEED_STEPS = 5
KNOWN_OFFSET_V = 0.01
EDGE_PS = 10.0              # first ck0 edge
LINES_STOP_PS = EDGE_PS + PERIOD_PS + 60.0
TRIAL_STOP_PS = EDGE_PS + PERIOD_PS / 2 + 70.0

# STOPPED INPUT
PARKED = ("xbias", "xinbuf", "xfan_div", "xdiv", "xclkdet")
# The divider's TSPC stages keep nominal devices. With their clock held they only keep their state, and
# their offsets leave the parked deck without an operating point that ngspice finds.
HELD = ("xbias", "xinbuf", "xfan_div", "xdiv.ninp", "xdiv.ninn", "xclkdet")
COMMON_MODES_V = (0.45, 0.60)
ACIN = "xinbuf.acin"
ALIVE = "xclkdet.alive"
MIN_NODES = 20
NOISE_BAND_HZ = (1e6, 50e9)   # the inverter chain does not follow ACIN above this
NOISE_SIGMAS = 6.0          # a 6 sigma excursion of the noise on ACIN is rare even at tens of GHz
PROBE_A = 0.1e-6            # d.c. probe into ACIN either way, for the resistance it sees
RESISTANCE_OHM = (5e3, 100e3)
PUSH_SIGNS = (-1, 1, -1, 1)
PUSH_NS = 5.0               # five time constants of ACIN
EDGE_NS = 0.1
HOLD_A = 2e-6               # about 50 mV on ACIN
HOLD_NS = (1.0, 3.0)        # held, then released
QUIET_NS = 10.0             # ACIN settled after the release
REST_NS = 45.0
SETTLE_NS = 2.0
FLAG_LIMIT_NS = 40.0
RAIL_SHARE = 0.1
STOPPED_STEP = "250p"

OPTIONS = ".options method=trap rshunt=1e10 klu"
# The default charge tolerance of 1e-14 C is above every charge of these decks, so the time step would
# follow no device and the trapezoidal rule would stall where the chain or the clock detector switches
# from a slow input. At 1e-20 C the wire loads and devices steer the step.
PARKED_OPTIONS = OPTIONS + " chgtol=1e-20 trtol=1"
TRIAL = re.compile(r"^trial (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


# NETLIST
def subcircuits(paths):
    """Subcircuit bodies by lower-case name, continuation lines joined, includes followed."""
    found, current = {}, None
    try:
        lines = modelfit.spice_lines(paths)
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise BenchError("a .subckt line without a name")
            current = tokens[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("*"):
            found[current].append(line)
    return found


def parameters(tokens):
    return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def devices(cells, cell, prefix):
    """(path, fins) of every transistor under an instance of cell, path as ngspice names it."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell}")
    found = []
    for line in cells[cell]:
        tokens = line.split()
        head = tokens[0].lower()
        if head.startswith("n"):
            values = parameters(tokens)
            try:
                fins = float(values["nfin"]) * float(values.get("m", 1))
            except (KeyError, ValueError):
                raise BenchError(f"{prefix}.{head} has no numeric nfin")
            if fins <= 0:
                raise BenchError(f"{prefix}.{head} has {fins} fins")
            found.append((f"{prefix}.{head}", fins))
        elif head.startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            found += devices(cells, names[-1].lower(), f"{prefix}.{head}")
    return found


def mismatched_devices(body, cells, blocks=MISMATCHED):
    """Every transistor of the named top-level instances, sorted by path."""
    found = []
    for line in body:
        tokens = line.split()
        if tokens and tokens[0].lower() in blocks:
            names = [token for token in tokens[1:] if "=" not in token]
            found += devices(cells, names[-1].lower(), tokens[0].lower())
    missing = [block for block in blocks if not any(path.startswith(block + ".") for path, _ in found)]
    if missing:
        raise BenchError(f"no transistors under {', '.join(missing)}")
    return sorted(found)


# MISMATCH
def threshold_offsets(devices_found, normals):
    """Threshold offset of each device in volts, one standard normal draw each, 15 mV / sqrt(nfin)."""
    if len(normals) != len(devices_found):
        raise BenchError(f"{len(normals)} draws for {len(devices_found)} devices")
    return {path: SIGMA_ONE_FIN_V * float(normal) / math.sqrt(fins)
            for (path, fins), normal in zip(devices_found, normals)}


def seed_offsets(devices_found, seed, stream=0):
    """Offsets of one seed. Each later group of blocks draws from a stream of its own, so that adding
    a group leaves the draws of the groups before it as they were."""
    generator = numpy.random.default_rng(seed if stream == 0 else [seed, stream])
    return threshold_offsets(devices_found, generator.standard_normal(len(devices_found)))


def inside(path, blocks):
    """Whether a device path lies under one of blocks, each an instance path or a device path."""
    return any(path == block or path.startswith(block + ".") for block in blocks)


def alter_lines(offsets, blocks=MISMATCHED + CANCELLER):
    """ngspice alter commands for the offsets of the devices under blocks.

    The kit's BSIM-CMG lowers the threshold magnitude of both device types by
    DELVTRAND (the known-answer deck checks it), so a threshold offset is
    written with its sign turned.
    """
    return [f"alter @n.{path}[delvtrand] = {-offset:.6e}" for path, offset in sorted(offsets.items())
            if inside(path, blocks)]


def known_answer_deck():
    lines = ["* delvtrand sign and unit"] + modelfit.header() + [
        "vdd vdd 0 {vdd}",
        "vgate gate 0 {vdd/2}",
        f"vlow low 0 {{vdd/2 - {KNOWN_OFFSET_V}}}",
        f"vhigh high 0 {{vdd/2 + {KNOWN_OFFSET_V}}}"]
    for name, kind, gate_shifted, rail in (("n", "nmos_lvt", "high", "0"), ("p", "pmos_lvt", "low", "vdd")):
        drain = "vdd" if name == "n" else "0"
        for device, gate, extra in (("plain", "gate", ""), ("shifted", gate_shifted, ""),
                                    ("offset", "gate", f" delvtrand={KNOWN_OFFSET_V}")):
            lines.append(f"vi{name}{device} {drain} d{name}{device} 0")
            lines.append(f"N{name}{device} d{name}{device} {gate} {rail} {rail} {kind} l=20n nfin=1{extra}")
    lines += [".control", "op"]
    lines += [f"print i(vi{name}{device})" for name in "np" for device in ("plain", "shifted", "offset")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_known_answer(currents):
    """DELVTRAND must act as the gate drive raised by the same voltage, on both device types."""
    for name in "np":
        plain, shifted, offset = (currents[f"i(vi{name}{device})"] for device in ("plain", "shifted", "offset"))
        if abs(shifted) <= abs(plain) * 1.05:
            raise BenchError(f"{name}: a {KNOWN_OFFSET_V * 1e3:.0f} mV stronger drive barely moves the current")
        if abs(offset - shifted) > 0.02 * abs(shifted - plain):
            raise BenchError(f"{name}: delvtrand={KNOWN_OFFSET_V} gives {offset:.4g} A, "
                             f"the drive raised by {KNOWN_OFFSET_V} V gives {shifted:.4g} A")


# DECKS
def includes():
    return modelfit.header() + [f".include {ROOT / level}" for level in modelfit.LEVELS]


def lines_body():
    """The analog top as the context deck holds it, with the reference branch back on ck0 and no code buffer."""
    body = []
    for line in modelfit.top_body():
        name = line.split()[0].lower()
        if name == "xcodebuf":
            continue
        if name == "xfan_ref":
            line = line.replace(" ck0_ref ", " ck0 ", 1)
        body.append(line)
    return body


def nodeset_lines(nodesets):
    nodes = sorted(nodesets.items())
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodes[index:index + 6])
            for index in range(0, len(nodes), 6)]


def lines_deck(title, coarse, fine, vdd, alters, nodesets=None):
    """One rising ck0 edge through the top at a held code, code lines on their rails.

    A seed's operating point starts from nodesets, the nominal one, because with the
    canceller's offsets too some seeds' operating points were not found at ff_cold. The
    nominal deck, given none, writes every node for the seeds to take.
    """
    levels = modelfit.line_levels(coarse, fine)
    units = fine // modelfit.DAC_CODES
    half = vdd / 2
    lines = [f"* {title}, held code {coarse}/{fine}"] + includes() + [
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vclk clk_src 0 pulse(0 {{vdd}} {EDGE_PS:.4g}p 4p 4p {PERIOD_PS / 2 - 4:.4g}p {PERIOD_PS:.4g}p)",
        "rclk clk_src ck0 50",
        f"Ndivp div_in ck_div VDD VDD pmos_lvt l=20n nfin=4 {modelfit.LOAD_JUNCTIONS}",
        f"Ndivn div_in ck_div VSS VSS nmos_lvt l=20n nfin=4 {modelfit.LOAD_JUNCTIONS}",
        "vckdiv CKDIV 0 0",
        "Cout0 OUT0 0 20f",
        "Cout90 OUT90 0 20f",
        "* ANALOG TOP", *lines_body(),
        "* CODE LINES"]
    for k in range(modelfit.TAPS):
        lines.append(f"vsel{k} SEL{k} 0 {{{int(k == coarse)}*vdd}}")
        lines.append(f"vselb{k} SELB{k} 0 {{{int(k != coarse)}*vdd}}")
        lines.append(f"vbank{k} BANK{k} 0 {{{int(k >= units)}*vdd}}")
    for name in ("D0", "D1", "D2", "D3", "FVF"):
        lines.append(f"v{name.lower()} {name} 0 {{{levels[name]}*vdd}}")
    lines += nodeset_lines(nodesets or {})
    lines += [OPTIONS, ".control", *alters,
              f"tran 0.5p {LINES_STOP_PS:.1f}p 0 {modelfit.STEP}"]
    if nodesets is None:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {title}_lines_nodes.txt all"]
    for name, node, edge in (("ckref1_t", "ck_ref", 1), ("ckref2_t", "ck_ref", 2), ("ckd_t", "ckd", 1),
                             ("out0_t", "OUT0", 1), ("out90_t", "OUT90", 1)):
        lines += [f"let {name} = -1", f"meas tran {name} when v({node})={half:.5g} rise={edge}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lines_figures(text):
    """Excess of ckd over the next reference edge and OUT90 - OUT0 - T/4, in ps."""
    names = ["ckref1_t", "ckref2_t", "ckd_t", "out0_t", "out90_t"]
    times = {name: seconds * 1e12 for name, seconds in modelfit.parse_figures(text, names).items()}
    if any(value <= 0 for value in times.values()):
        raise BenchError("an edge of the lines deck was not measured")
    if not 0.9 * PERIOD_PS < times["ckref2_t"] - times["ckref1_t"] < 1.1 * PERIOD_PS:
        raise BenchError("the reference edges are not one period apart")
    excess = times["ckd_t"] - times["ckref2_t"]
    quarter = times["out90_t"] - times["out0_t"] - PERIOD_PS / 4
    if abs(excess) > PERIOD_PS / 4 or abs(quarter) > PERIOD_PS / 8:
        raise BenchError(f"ckd excess {excess:.2f} ps or quarter-phase error {quarter:.2f} ps is implausible")
    return excess, quarter


def detector_deck(title, vdd, window, steps, alters):
    """Reference branch and detector alone, with ckd from a copy of the segment output stage.

    Both clocks start high, so the operating point holds the detector evaluated
    on "more", and the next rising reference edge is judged after a low phase
    of half a period, as in the running loop. A bisection over the ckd edge
    runs inside ngspice, one short transient a trial.
    """
    half = vdd / 2
    lines = [f"* {title}"] + includes() + [
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vclkref clk_ref 0 pulse({{vdd}} 0 {EDGE_PS:.4g}p 4p 4p {PERIOD_PS / 2 - 4:.4g}p {PERIOD_PS:.4g}p)",
        "rclkref clk_ref ck0_ref 50",
        "* The other five branches of ck0",
        *[f"Xdummy_ref{k} ck0_ref dummy_ref{k} VDD VSS cestrel_fanout" for k in range(5)],
        "Cwire_ck0_ref ck0_ref VSS {0.15f*wire_scale*cap_scale}",
        "Xfan_ref ck0_ref ck_ref VDD VSS cestrel_fanout",
        "Cwire_ck_ref ck_ref VSS {0.15f*wire_scale*cap_scale}",
        "vdat dat_src 0 pwl(0 {vdd} 1 {vdd})",
        "rdat dat_src dat_in 50",
        "Xdata dat_in ckd VDD VSS cestrel_fanout",
        "Cwire_ckd ckd VSS {0.15f*wire_scale*cap_scale}",
        "Xpd ck_ref ckd CKDIV LATE VDD VSS cestrel_pd",
        "vckdiv CKDIV 0 0",
        OPTIONS,
        ".control", *alters,
        f"let low = {window[0] * 1e-12:.4e}",
        f"let high = {window[1] * 1e-12:.4e}",
        "let trial = 0",
        f"while trial < {steps}",
        "  let skew = (low + high)/2",
        f"  let rise = {(EDGE_PS + PERIOD_PS / 2) * 1e-12:.4e} + skew",
        "  let risee = rise + 4e-12",
        f"  let fall = rise - {PERIOD_PS / 2 * 1e-12:.4e}",
        "  let falle = fall + 4e-12",
        "  alter @vdat[pwl] = [ 0 $&vdd_level $&fall $&vdd_level $&falle 0 $&rise 0 $&risee $&vdd_level ]",
        f"  tran 0.5p {TRIAL_STOP_PS:.1f}p 0 {modelfit.STEP}",
        "  let tref = -1",
        "  let tdat = -1",
        f"  meas tran tref when v(ck_ref)={half:.5g} rise=1",
        f"  meas tran tdat when v(ckd)={half:.5g} rise=1",
        "  let q = v(xpd.q)[length(v(xpd.q)) - 1]",
        "  let excess = (tdat - tref)*1e12",
        "  if (tref < 0) | (tdat < 0)",
        "    let excess = 1e6",
        "  end",
        "  let skewps = skew*1e12",
        "  echo trial $&trial $&skewps $&excess $&q",
        f"  if q > {half:.5g}",
        "    let low = skew",
        "  else",
        "    let high = skew",
        "  end",
        "  let trial = trial + 1",
        "end",
        "quit", ".endc", ".end"]
    return "\n".join(lines).replace("$&vdd_level", f"{vdd:.5g}") + "\n"


def detector_samples(text, vdd, steps):
    """(excess_ps, more, skew_ps) of every trial of a detector deck."""
    samples = []
    for index, skew, excess, level in TRIAL.findall(text):
        try:
            skew, excess, level = float(skew), float(excess), float(level)
        except ValueError:
            raise BenchError(f"trial {index} is not numeric")
        if abs(excess) > PERIOD_PS / 4:
            raise BenchError(f"trial {index} measured no ckd or reference edge")
        samples.append((excess, level > vdd / 2, skew))
    if len(samples) != steps:
        raise BenchError(f"{len(samples)} detector trials where {steps} were run")
    return samples


# LOCK POINT
def upper_code(excess, flip, delays, code):
    """Lowest f whose excess reaches the flip, from the excess at code and segment delays by f.

    Four segments carry every fine step to ckd. None where no f of delays reaches it
    or the lowest one already does.
    """
    codes = sorted(delays)
    above = [f for f in codes if excess + 4 * (delays[f] - delays[code]) > flip]
    if not above or above[0] == codes[0]:
        return None
    return above[0]


def check_linear(delays):
    steps = [delays[f + 1] - delays[f] for f in sorted(delays)[:-1]]
    if not steps:
        raise BenchError("no fine steps in the span")
    mean = sum(steps) / len(steps)
    if mean <= 0 or any(not STEP_RATIO[0] * mean <= step <= STEP_RATIO[1] * mean for step in steps):
        raise BenchError(f"fine steps of the span run from {min(steps):.4f} to {max(steps):.4f} ps, not a line")


def dither_error(quarter, delays, code, upper):
    """Quarter-phase error averaged over the two dither codes, from its value at code."""
    if upper - 1 not in delays or upper not in delays:
        raise BenchError(f"the dither codes {upper - 1} and {upper} lie outside the span")
    return quarter + (delays[upper] + delays[upper - 1]) / 2 - delays[code]


# STATISTICS
def spread(errors):
    """Sample standard deviation and mean of the errors by seed, and the seed of the largest error."""
    if len(errors) < 2:
        raise BenchError("fewer than two seeds")
    values = list(errors.values())
    if any(not math.isfinite(value) for value in values):
        raise BenchError("an error is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(sorted(errors), key=lambda name: abs(errors[name]))
    return sigma, mean, worst, errors[worst]


# STOPPED INPUT
def parked_body(path=modelfit.TOP):
    """Bias, input buffer, ck0 fanout, divider and clock detector with their wire loads, as cestrel_top holds them."""
    try:
        lines = modelfit.spice_lines([path])
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    body, within = [], False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            within = len(tokens) > 1 and tokens[1].lower() == "cestrel_top"
        elif head == ".ends":
            within = False
        elif within:
            body.append(line)
    kept = [line for line in body if line.split()[0].lower() in PARKED or line.split()[0].lower().startswith("xfan_")]
    missing = [block for block in PARKED if not any(line.split()[0].lower() == block for line in kept)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not in cestrel_top")
    nets = {token.lower() for line in kept for token in line.split()[1:-1] if "=" not in token}
    return kept + [line for line in body if line.split()[0].lower().startswith("cwire_")
                   and line.split()[1].lower() in nets]


def parked_circuit(detector, path=modelfit.TOP):
    """The input path parked at the first common mode, each output loaded by its next stage.

    Every ck0 fanout but the divider's drives a stand-in segment input. Without the
    detector, as in the noise deck, the divider's fanout drives one too, because the
    divider's dynamic nodes make the operating point hard to find.
    """
    body = parked_body(path)
    if not detector:
        body = [line for line in body if line.split()[0].lower() not in ("xdiv", "xclkdet")]
    inputs = {token.lower() for line in body if line.split()[0].lower() in ("xdiv", "xclkdet")
              for token in line.split()[1:2]}
    outputs = [line.split()[2] for line in body if line.split()[0].lower().startswith("xfan_")
               and line.split()[2].lower() not in inputs]
    lines = ["vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"vckp ckp_source 0 dc {COMMON_MODES_V[0]} ac 1", f"vckn ckn_source 0 dc {COMMON_MODES_V[0]}",
             "rckp ckp_source CKP 50", "rckn ckn_source CKN 50",
             "* INPUT PATH", *body, "* NEXT STAGES"]
    for net in outputs + (["CKDIV"] if detector else []):
        for kind, rail in (("p", "VDD"), ("n", "VSS")):
            lines.append(f"Nload_{net.lower()}_{kind} load_{net.lower()} {net} {rail} {rail} {kind}mos_lvt l=20n "
                         f"nfin=4 {modelfit.LOAD_JUNCTIONS}")
    if detector:
        for kind, rail in (("p", "VDD"), ("n", "VSS")):
            lines.append(f"Nload_clkok_{kind} load_clkok CLKOK {rail} {rail} {kind}mos_lvt l=20n nfin=2 "
                         "asej={2*7.29e-16} adej={2*7.29e-16} psej={2*2.7e-08+5.4e-08} pdej={2*2.7e-08+5.4e-08}")
    return lines


def cm_tag(common_mode):
    return f"cm{round(common_mode * 100):03d}"


def common_mode_lines(common_mode):
    return [f"alter @vckp[dc] = {common_mode}", f"alter @vckn[dc] = {common_mode}"]


def noise_deck():
    """Noise on ACIN and the resistance that a current into ACIN sees, at each common mode, input parked,
    nominal devices."""
    lines = ["* stopped input, noise on ACIN"] + includes() + parked_circuit(detector=False) + [
        f"iprobe VSS {ACIN} dc 0", "* .noise needs the sparse solver", ".options method=trap rshunt=1e10",
        ".control"]
    for common_mode in COMMON_MODES_V:
        tag = cm_tag(common_mode)
        lines += common_mode_lines(common_mode)
        for name, amps in (("plus", PROBE_A), ("minus", -PROBE_A)):
            lines += [f"alter @iprobe[dc] = {amps:.4e}", "op", f"let acin_{name}_{tag} = v({ACIN})",
                      f"print acin_{name}_{tag}"]
        lines += ["alter @iprobe[dc] = 0",
                  f"noise v({ACIN}) vckp dec 20 {NOISE_BAND_HZ[0]:.4g} {NOISE_BAND_HZ[1]:.4g} 0",
                  f"let noise_{tag} = onoise_total", f"print noise_{tag}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_figures(text):
    """rms noise on ACIN (V) and the resistance that a current into ACIN sees (ohm), each the worse of the
    common modes."""
    names = [f"{kind}_{cm_tag(common_mode)}" for common_mode in COMMON_MODES_V
             for kind in ("acin_plus", "acin_minus", "noise")]
    try:
        values = modelfit.parse_figures(text, names)
    except modelfit.FitError as error:
        raise BenchError(f"noise deck: {error}")
    sigma, resistance = 0.0, math.inf
    for common_mode in COMMON_MODES_V:
        tag = cm_tag(common_mode)
        ohms = (values[f"acin_plus_{tag}"] - values[f"acin_minus_{tag}"]) / (2 * PROBE_A)
        if not RESISTANCE_OHM[0] < ohms < RESISTANCE_OHM[1]:
            raise BenchError(f"ACIN shows {ohms:.4g} ohm at {common_mode} V, so the probe moved its state")
        if not 0 < values[f"noise_{tag}"] < 0.1:
            raise BenchError(f"noise on ACIN reads {values[f'noise_{tag}']:.4g} V at {common_mode} V")
        sigma = max(sigma, values[f"noise_{tag}"])
        resistance = min(resistance, ohms)
    return sigma, resistance


def push_points(amps):
    """PWL current into ACIN: a hold toward ck0 low for the operating point, released, nothing while the
    clock detector times out, then pushes either way."""
    points = [f"0 {-HOLD_A:.4e}", f"{HOLD_NS[0]:g}n {-HOLD_A:.4e}", f"{HOLD_NS[1]:g}n 0", f"{REST_NS:g}n 0"]
    for index, sign in enumerate(PUSH_SIGNS):
        start = REST_NS + index * PUSH_NS
        points += [f"{start + EDGE_NS:g}n {sign * amps:.4e}", f"{start + PUSH_NS:g}n {sign * amps:.4e}"]
    points.append(f"{REST_NS + len(PUSH_SIGNS) * PUSH_NS + EDGE_NS:g}n 0")
    return "pwl(" + " ".join(points) + ")"


def parked_deck(title, vdd, common_mode, push_amps, alters, nodesets):
    """The input parked at one common mode, from the operating point with the clock detector's node
    preset to the supply as after a running clock, then pushes on ACIN.

    ngspice names the flattened node xinbuf.acin, so the current reaches ACIN without a
    port. It holds the chain in one state for the operating point, because with hysteresis
    the operating point could otherwise settle between the two rest states. nodesets, the
    nominal operating point, lead each seed's operating point, which neither gmin nor source
    stepping finds at every seed on its own. Without them the deck writes every node for
    the seeds to take.
    """
    stop = REST_NS + len(PUSH_SIGNS) * PUSH_NS + SETTLE_NS
    lines = [f"* {title}, input parked"] + includes() + parked_circuit(detector=True) + [
        f"iprobe VSS {ACIN} {push_points(push_amps)}", f".ic v({ALIVE})={vdd:.4g}"]
    lines += nodeset_lines(nodesets)
    lines += [PARKED_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", *alters,
              *common_mode_lines(common_mode), f"tran 100p {stop:g}n 0 {STOPPED_STEP}",
              f"wrdata {title}.txt v(ck0) v(ckdiv) v(clkok)"]
    if not nodesets:
        lines.append(f"wrdata {title}_nodes.txt all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_nodesets(table):
    """Node voltages at the start of a nominal run, less the devices' inner nodes."""
    found = {name: values[0] for name, values in table.items() if name != "time" and "#" not in name and values}
    if len(found) < MIN_NODES or not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"the nominal run gave {len(found)} node voltages")
    return found


def stopped_faults(table, vdd):
    """Why one run with the input parked fails (an empty list when it passes), and its CLKOK flag in ns
    after the last CKDIV edge.

    Once the released chain has settled, ck0 must sit within a tenth of the supply from a
    rail and neither it nor CKDIV may cross half the supply until the pushes. CLKOK must
    fall within the clock detector's 40 ns. Under the pushes ck0 may change once, from a
    weak rest state to a strong one, but a second change means that neither state holds
    against the push.
    """
    half = vdd / 2
    try:
        time = [t * 1e9 for t in table["time"]]
        ck0, ckdiv, clkok = table["v(ck0)"], table["v(ckdiv)"], table["v(clkok)"]
    except KeyError as error:
        raise BenchError(f"stopped-input table has no {error}")
    if not time or time[-1] < REST_NS + len(PUSH_SIGNS) * PUSH_NS:
        raise BenchError("the stopped-input run ended early")

    def changes(values, start, stop):
        return sorted(t for t in modelfit.crossings(time, values, half) + modelfit.crossings(time, values, half, False)
                      if start <= t <= stop)

    faults = []
    resting = [value for t, value in zip(time, ck0) if QUIET_NS <= t <= REST_NS]
    if not resting:
        raise BenchError("no time point between the release and the pushes")
    if any(RAIL_SHARE * vdd < value < (1 - RAIL_SHARE) * vdd for value in resting):
        faults.append(f"ck0 between the rails at rest ({min(resting):.3f} to {max(resting):.3f} V)")
    for name, values in (("ck0", ck0), ("CKDIV", ckdiv)):
        moves = changes(values, QUIET_NS, REST_NS)
        if moves:
            faults.append(f"{name} crosses half the supply at {moves[0]:.2f} ns with the input parked")
    if clkok[0] < half:
        faults.append("CLKOK starts low")
    falls = modelfit.crossings(time, clkok, half, False)
    flag = math.inf
    if falls:
        flag = falls[0] - max([0.0] + changes(ckdiv, 0.0, falls[0]))
    if flag > FLAG_LIMIT_NS:
        faults.append(f"CLKOK flagged {flag:.2f} ns after CKDIV stopped" if falls else "CLKOK not flagged")
    pushed = changes(ck0, REST_NS, time[-1])
    if len(pushed) > 1:
        faults.append(f"ck0 changes {len(pushed)} times under pushes of {NOISE_SIGMAS:g} sigma on ACIN")
    return faults, flag


# RUNS
class Bench:
    def __init__(self, work, vdd):
        self.work = work
        self.vdd = vdd
        self.cells = subcircuits([os.environ["SIGNOFF_NETLIST"]] + [ROOT / level for level in modelfit.LEVELS])
        self.devices = mismatched_devices(lines_body(), self.cells)
        self.canceller = mismatched_devices(lines_body(), self.cells, CANCELLER)
        self.parked = [device for device in mismatched_devices(parked_body(), self.cells, PARKED)
                       if inside(device[0], HELD)]
        self.retried = 0

    def run(self, name, text):
        """Log of one deck. A transient that aborts on its time step is rerun once with gmin at
        1e-15, which moves the edges of a deck that runs either way by under 0.01 ps."""
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        try:
            return modelfit.run_ngspice(deck)
        except modelfit.FitError as error:
            if "timestep too small" not in deck.with_suffix(".log").read_text(errors="replace").lower():
                raise BenchError(str(error))
        self.retried += 1
        print(f"mismatch bench: {name} aborted on its time step, rerun with gmin=1e-15", file=sys.stderr)
        deck = self.work / f"{name}_gmin.sp"
        deck.write_text(text.replace(OPTIONS, OPTIONS + " gmin=1e-15"))
        try:
            return modelfit.run_ngspice(deck)
        except modelfit.FitError as error:
            raise BenchError(str(error))

    def stopped(self, name, push_amps, alters, nodesets):
        """Faults of one case with the input parked, at every common mode, and its latest CLKOK flag.

        nodesets holds the nominal operating point by common mode, or nothing for the nominal run.
        """
        faults, latest = [], 0.0
        for common_mode in COMMON_MODES_V:
            title = f"{name}_parked_{cm_tag(common_mode)}"
            self.run(title, parked_deck(title, self.vdd, common_mode, push_amps, alters,
                                        nodesets.get(common_mode, {})))
            found, flag = stopped_faults(modelfit.read_table(self.work / f"{title}.txt"), self.vdd)
            faults += [f"{common_mode:.2f} V: {fault}" for fault in found]
            latest = max(latest, flag)
        for fault in faults:
            print(f"mismatch bench: {name} with the input parked: {fault}", file=sys.stderr)
        return faults, latest

    def lines(self, name, coarse, fine, alters, nodesets=None):
        return lines_figures(self.run(f"{name}_lines", lines_deck(name, coarse, fine, self.vdd, alters, nodesets)))

    def flip(self, name, alters, centre=None):
        """Detector flip (ckd excess over the reference edge) in ps, and the excess less the source skew.

        centre, where given, is the skew about which the first bisection runs narrow.
        """
        tries = [] if centre is None else [((centre - SEED_WINDOW_PS, centre + SEED_WINDOW_PS), SEED_STEPS)]
        tries.append((DETECTOR_WINDOW_PS, DETECTOR_STEPS))
        for attempt, (window, steps) in enumerate(tries):
            tag = f"{name}_detector" + ("" if attempt == 0 else "_wide")
            text = self.run(tag, detector_deck(f"{name} detector", self.vdd, window, steps, alters))
            samples = detector_samples(text, self.vdd, steps)
            try:
                last_more, first_less = modelfit.flip_point([sample[:2] for sample in samples])
            except modelfit.FitError as error:
                print(f"mismatch bench: {tag}: {error}", file=sys.stderr)
                continue
            offset = sum(excess - skew for excess, _, skew in samples) / len(samples)
            return (last_more + first_less) / 2, offset
        raise BenchError(f"no detector flip for {name} inside {DETECTOR_WINDOW_PS} ps")


def context_check(bench, name, coarse, code, alters):
    """Excess and quarter-phase error of one seed in the periodic context deck of the whole top."""
    text = modelfit.context_deck(coarse, code, PERIOD_PS, 0.0, modelfit.SETTLE_CYCLES + 3)
    tag = f"{name}_context"
    text = text.replace("context.txt", f"{tag}.txt").replace(".control\n", ".control\n" + "".join(
        line + "\n" for line in alters), 1)
    bench.run(tag, text)
    figures = modelfit.context_figures(modelfit.read_table(bench.work / f"{tag}.txt"), bench.vdd, PERIOD_PS,
                                       modelfit.SETTLE_CYCLES + 3)
    return figures["excess_ps"], figures["quarter_ps"] - PERIOD_PS / 4


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", default="", help="seeds also run in the periodic context deck of the whole top")
    parser.add_argument("--code", default="", help="coarse,f held in place of the nominal lock point's own code")
    args = parser.parse_args()
    checked = [name for name in args.check.split(",") if name]
    unknown = [name for name in checked if name not in SEEDS]
    if unknown:
        raise BenchError(f"no seed {', '.join(unknown)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    modelfit.spiceinit(work)
    bench = Bench(work, vdd)

    # DELVTRAND SIGN AND UNIT
    text = bench.run("known_answer", known_answer_deck())
    currents = {}
    for key, value in re.findall(r"^(i\(\w+\))\s*=\s*(\S+)", text, re.M):
        currents[key.lower()] = float(value)
    if len(currents) != 6:
        raise BenchError(f"the known-answer deck printed {len(currents)} of 6 currents")
    check_known_answer(currents)

    # NOMINAL LOCK POINT
    predictor = loop.Predictor(lambda codes: modelfit.run_sweep(work, codes, vdd,
                                                                f"{len(predictor.delays):03d}"))
    flip, skew_offset = bench.flip("nominal", [])
    coarse, code = predictor.first_code(PERIOD_PS) if not args.code else map(int, args.code.split(","))
    read = set()
    for attempt in range(CENTRE_TRIES):
        read.add((coarse, code))
        span = range(max(0, code - SPAN), min(modelfit.FINE_MAX, code + SPAN) + 1)
        predictor.measure([(coarse, f) for f in span])
        delays = {f: predictor.delays[(coarse, f)] for f in span}
        context = modelfit.run_context(work, coarse, code, PERIOD_PS, 0.0, vdd, f"nominal_{coarse}_{code}")
        upper = upper_code(context["excess_ps"], flip, delays, code)
        if args.code and upper is None:
            raise BenchError(f"the lock point lies outside the span about {args.code}")
        chosen = (coarse, upper) if args.code else nominal_choice(predictor, context["excess_ps"], flip, coarse, code)
        if upper is not None and chosen == (coarse, upper):
            break

        # Near f = 107 the room step's choice can swap with the code it is read from. The lock
        # point inside the setting read is then kept, as the search could keep either.
        if upper is not None and chosen in read:
            print(f"mismatch bench: code {coarse}/{code} and {chosen[0]}/{chosen[1]} each choose the other, "
                  f"so the lock point stays at {coarse}/{upper}", file=sys.stderr)
            break
        print(f"mismatch bench: code {coarse}/{code} puts the lock point at {chosen[0]}/{chosen[1]}", file=sys.stderr)
        coarse, code = chosen
    else:
        raise BenchError(f"the nominal lock point did not settle within {CENTRE_TRIES} context runs")
    check_linear(delays)
    if context["more"] is not None and abs(context["excess_ps"] - flip) > 0.5 \
            and context["more"] != (context["excess_ps"] < flip):
        raise BenchError(f"the context run reads {'more' if context['more'] else 'less'} at an excess of "
                         f"{context['excess_ps']:.2f} ps against a flip of {flip:.2f} ps")
    nominal_excess, nominal_quarter = bench.lines("nominal", coarse, code, [])
    lines_nodesets = operating_nodesets(modelfit.read_table(work / "nominal_lines_nodes.txt"))
    context_quarter = context["quarter_ps"] - PERIOD_PS / 4
    print(f"mismatch: nominal at {coarse}/{code}: context excess {context['excess_ps']:+.3f} ps, flip {flip:+.3f} ps, "
          f"quarter-phase error {context_quarter:+.4f} ps; lines deck excess {nominal_excess:+.3f} ps, "
          f"quarter-phase error {nominal_quarter:+.4f} ps", file=sys.stderr)

    # STOPPED INPUT, NOMINAL
    started = measure.own_cpu_minutes()
    noise_v, acin_ohm = noise_figures(bench.run("stopped_noise", noise_deck()))
    push_amps = NOISE_SIGMAS * noise_v / acin_ohm
    faults, latest_flag = bench.stopped("nominal", push_amps, [], {})
    nodesets = {common_mode: operating_nodesets(modelfit.read_table(
        work / f"nominal_parked_{cm_tag(common_mode)}_nodes.txt")) for common_mode in COMMON_MODES_V}
    stopped_failures = int(bool(faults))
    stopped_minutes = measure.own_cpu_minutes() - started

    # SEEDS
    errors, shifts = {}, {}
    for name, seed in SEEDS.items():
        offsets = seed_offsets(bench.devices, seed)
        offsets.update(seed_offsets(bench.canceller, seed, 1))
        parked = seed_offsets(bench.parked, seed, 2)
        (work / f"{name}.delvtrand").write_text(
            "".join(f"{path} {offset:.6e}\n" for path, offset in sorted({**offsets, **parked}.items())))
        started = measure.own_cpu_minutes()
        faults, flag = bench.stopped(name, push_amps, alter_lines(parked, HELD), nodesets)
        stopped_failures += bool(faults)
        latest_flag = max(latest_flag, flag)
        stopped_minutes += measure.own_cpu_minutes() - started
        excess, quarter = bench.lines(name, coarse, code, alter_lines(offsets), lines_nodesets)
        seed_flip, _ = bench.flip(name, alter_lines(offsets, DETECTOR), centre=flip - skew_offset)
        excess = context["excess_ps"] + excess - nominal_excess
        quarter = context_quarter + quarter - nominal_quarter
        upper = upper_code(excess, seed_flip, delays, code)
        if upper is None:
            raise BenchError(f"{name} locks outside f = {min(delays)} to {max(delays)}")
        errors[name] = dither_error(quarter, delays, code, upper)
        shifts[name] = upper - code
        if name in checked:
            full_excess, full_quarter = context_check(bench, name, coarse, code, alter_lines(offsets))
            print(f"mismatch: {name} in the whole top: excess {full_excess:+.3f} ps against {excess:+.3f}, "
                  f"quarter-phase error at the held code {full_quarter:+.4f} ps against {quarter:+.4f}",
                  file=sys.stderr)
        print(f"mismatch: {name} excess {excess:+.3f} ps flip {seed_flip:+.3f} ps upper code {upper} "
              f"error {errors[name]:+.4f} ps", file=sys.stderr)

    sigma, mean, worst, worst_error = spread(errors)
    nominal_upper = upper_code(context["excess_ps"], flip, delays, code)
    figures = {
        "qphase_sigma_ps": sigma,
        "qphase_mean_ps": mean,
        "qphase_worst_ps": worst_error,
        "qphase_worst_seed": int(worst[len("seed"):]),
        "qphase_nominal_ps": dither_error(context_quarter, delays, code, nominal_upper),
        "lock_coarse": coarse,
        "lock_fine": nominal_upper,
        "code_shift_min": min(shifts.values()),
        "code_shift_max": max(shifts.values()),
        "detector_flip_ps": flip,
        "retried_decks": bench.retried,
        "context_excess_ps": context["excess_ps"],
        "stopped_input_failures": stopped_failures,
        "stopped_flag_max_ns": latest_flag,
        "stopped_noise_mv": noise_v * 1e3,
        "stopped_push_mv": NOISE_SIGMAS * noise_v * 1e3,
        "stopped_cpu_minutes": stopped_minutes,
        "bench_cpu_minutes": measure.own_cpu_minutes(),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"mismatch bench: worst seed {worst} at {worst_error:+.4f} ps")
    return 0


def nominal_choice(predictor, excess, flip, coarse, code):
    """Lock point that the search of the product finds, from the excess read at one code.

    The other codes follow the one-segment sweep, shifted onto the code read.
    """
    def excess_at(setting, fine):
        return excess + 4 * (predictor.segment(setting, fine) - predictor.segment(coarse, code))

    def lowest_less(setting):
        fines = [f for f in range(modelfit.FINE_MAX + 1) if excess_at(setting, f) > flip]
        return fines[0] if fines else None

    for setting in range(modelfit.TAPS):
        if excess_at(setting, modelfit.FINE_MAX) <= flip:
            continue
        fine = lowest_less(setting)
        if fine == 0:
            raise BenchError(f"coarse setting {setting} starts above the lock point")
        if fine > loop.ROOM_FINE and setting < modelfit.TAPS - 1 and excess_at(setting + 1, 0) <= flip:
            above = lowest_less(setting + 1)
            if above and loop.room(above) > loop.room(fine):
                return setting + 1, above
        return setting, fine
    raise BenchError("no coarse setting reaches the lock point")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, modelfit.FitError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
