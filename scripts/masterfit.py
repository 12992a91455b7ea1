import math
import pathlib
import re

import modelfit
from modelfit import FitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
TIMED = ROOT / "spice" / "behavioural" / "cestrel_segment_timed.sp"
TAPS = 8
DAC_CODES = 16
SEGMENTS = 4
RAMP_VOLTS = 4.0            # end of the timed segment's ramp
RAMP_TAU_PS = 400.0         # and its time constant
STAGE_OFFSET_PS = 12.0      # fixed delay of one timed segment, with a quarter of the output stage, before calibration
LEVEL_SPREAD_V = 0.002      # one DAC code gives one fine-line voltage whatever the bank units
LINE_PORTS = re.compile(r"^(SEL\d|SELB\d|BANK\d|FINE)$")
OUTPUTS = ["seg_in2", "seg_in3", "seg_in4", "tail_m"]      # output of each timed segment


# DAC POSITION
def dac_points(levels):
    """(fine-line voltage, DAC code) pairs in rising voltage, from fine-line voltages keyed by (coarse, f)."""
    by_code = {}
    for (_, fine), volts in levels.items():
        by_code.setdefault(fine % DAC_CODES, []).append(volts)
    missing = [code for code in range(DAC_CODES) if code not in by_code]
    if missing:
        raise FitError(f"no fine-line voltage at DAC code {missing[0]}")
    points = []
    for code, values in sorted(by_code.items()):
        if max(values) - min(values) > LEVEL_SPREAD_V:
            raise FitError(f"DAC code {code} gives fine-line voltages {min(values):.4f} to {max(values):.4f} V")
        points.append((sum(values) / len(values), code))
    points.sort()
    codes = [code for _, code in points]
    if codes != sorted(codes) and codes != sorted(codes, reverse=True):
        raise FitError("the fine-line voltage is not monotonic in the DAC code")
    if any(b[0] - a[0] < 1e-4 for a, b in zip(points, points[1:])):
        raise FitError("two DAC codes give the same fine-line voltage")
    return points


# LINE LOADS
def line_loads(body):
    """Device and wire lines that load the code lines and the input as the four drawn segments do.

    Each segment's units keep their channel on the bank or fine line, with the
    gate on that segment's LOADED node. Each segment's select gates keep their
    gate on the select line, with the channel on that segment's output, because
    the taps and the multiplexer swing there. The input stage is kept whole with
    its output node renamed.
    """
    loads = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*+.":
            continue
        name = tokens[0]
        if name[0] in "Nn" and len(tokens) > 5:
            drain, gate, source, bulk = tokens[1:5]
            rest = " ".join(tokens[5:])
            if LINE_PORTS.match(drain) or LINE_PORTS.match(source):
                loads += [f"{name}_seg{k} {drain} loaded{k} {source} {bulk} {rest}" for k in range(1, SEGMENTS + 1)]
            elif LINE_PORTS.match(gate):
                loads += [f"{name}_seg{k} {node} {gate} {node} {bulk} {rest}" for k, node in enumerate(OUTPUTS, 1)]
            elif gate == "IN":
                local = [node if node in ("IN", "VDD", "VSS") else f"load_{node}" for node in (drain, source)]
                loads.append(f"{name}_input {local[0]} IN {local[1]} {bulk} {rest}")
        elif name[0] in "Cc" and len(tokens) >= 4 and tokens[2] == "VSS":
            node, value = tokens[1], " ".join(tokens[3:])
            if LINE_PORTS.match(node):
                loads.append(f"{name}_lines {node} VSS {{{SEGMENTS}*{value.strip('{}')}}}")
            elif node == "IN":
                loads.append(f"{name}_input IN VSS {value}")
    inputs = [line for line in loads if "_input " in line and line[0] in "Nn"]
    if not inputs or not any(" loaded1 " in line for line in loads):
        raise FitError("no input stage or no units found in cestrel_segment")
    loaded = {node for line in inputs for node in line.split()[1:4] if node.startswith("load_")}
    for line in body:
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "Cc" and f"load_{tokens[1]}" in loaded and tokens[2] == "VSS":
            loads.append(f"{tokens[0]}_input load_{tokens[1]} VSS {' '.join(tokens[3:])}")
    return loads


def output_stage(body):
    """The last segment's two output inverters as drawn, from its tap multiplexer node M to CKD."""
    names = {"M": "tail_m", "MID": "tail_mid", "OUT": "CKD"}
    stage = []
    for line in body:
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "Nn" and tokens[1] in ("MID", "OUT") and tokens[2] in ("M", "MID"):
            stage.append(" ".join([f"{tokens[0]}_out", names[tokens[1]], names[tokens[2]]] + tokens[3:]))
        elif len(tokens) >= 4 and tokens[0][0] in "Cc" and tokens[1] in names and tokens[2] == "VSS":
            stage.append(" ".join([f"{tokens[0]}_out", names[tokens[1]]] + tokens[2:]))
    if sum(1 for line in stage if line[0] in "Nn") != 4:
        raise FitError("cestrel_segment has no output stage of two inverters from M to OUT")
    return stage


# STAND-IN
def level(line, on_low=False):
    """Smooth logic level of a code line, 1 when the line is on.

    The step is 50 mV wide. At 20 mV the settling run at ss_hot stopped on a
    time step too small while the supply ramped up.
    """
    sign = "-" if on_low else "+"
    return f"0.5*(1 {sign} tanh((V({line},VSS) - V(VDD,VSS)/2)/0.05))"


def ramp_level(delay_ps):
    """DEL of a timed segment for a ramp time in ps."""
    if not 0 < delay_ps < RAMP_TAU_PS:
        raise FitError(f"a timed segment cannot give a ramp time of {delay_ps:.2f} ps")
    return RAMP_VOLTS * (1 - math.exp(-delay_ps / RAMP_TAU_PS))


def stage_table(points, stage_offset_ps):
    """pwl arguments of one setting: code position against DEL in volts."""
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise FitError("a delay table needs two or more codes in rising order")
    return ", ".join(f"{fine}, {ramp_level(total / SEGMENTS - stage_offset_ps):.7f}" for fine, total in points)


def master_text(tables, dacs, stage_offset_ps, loads, output, source):
    """cestrel_master with four timed segments whose delay follows the code lines.

    tables maps each coarse setting to (f, four-segment delay in ps) points,
    and dacs gives the DAC code for the fine-line voltage. The last segment
    ends in the drawn output stage, so ckd has the edge and the drive that the
    detector sees on transistors.
    """
    if sorted(tables) != list(range(TAPS)):
        raise FitError("the stand-in needs a delay table for every coarse setting")
    ports = ("IN CKD " + " ".join(f"SEL{k}" for k in range(TAPS)) + " " + " ".join(f"SELB{k}" for k in range(TAPS))
             + " " + " ".join(f"BANK{k}" for k in range(TAPS)) + " FINE VDD VSS")
    units = " + ".join(f"{level(f'BANK{k}', on_low=True)}" for k in range(TAPS))
    dac = ", ".join(f"{volts:.5f}, {code}" for volts, code in dacs)
    lines = [
        f"* Behavioural stand-in: cestrel_master, fitted at the corner by {source}",
        f".include {TIMED}",
        "",
        f".subckt cestrel_master {ports}",
        "Xreplica IN seg_in1 VDD VSS cestrel_pdreplica",
        "Cwire1 seg_in1 VSS {0.15f*wire_scale*cap_scale}",
        "",
        "* LOADS OF FOUR SEGMENTS",
        *[line.replace(" IN ", " seg_in1 ") for line in loads],
        "",
        "* CODE POSITION",
        "* Select and bank lines are read as logic levels, because their ripple would",
        "* otherwise move the delay directly. The DAC code is read back from the fine line.",
        f"Bunits units VSS V = {units}",
        f"Bposition position VSS V = {DAC_CODES}*V(units) + pwl(V(FINE,VSS), {dac})",
        "",
        "* SEGMENT DELAY",
    ]
    terms = [f"{level(f'SEL{k}')}*pwl(V(position), {stage_table(tables[k], stage_offset_ps)})"
             for k in range(TAPS)]
    lines.append(f"Bdelay delay VSS V = {terms[0]}")
    lines += [f"+ + {term}" for term in terms[1:]]
    lines.append("")
    nodes = ["seg_in1"] + OUTPUTS
    lines += [f"Xseg{k + 1} {nodes[k]} {nodes[k + 1]} delay loaded{k + 1} VDD VSS cestrel_segment_timed"
              for k in range(SEGMENTS)]
    lines += ["", "* OUTPUT STAGE", *output, ".ends cestrel_master", ""]
    return "\n".join(lines)


def write_master(path, tables, dacs, stage_offset_ps, netlist=None, source="benches/loop.py"):
    body = modelfit.segment_body(netlist)
    pathlib.Path(path).write_text(master_text(tables, dacs, stage_offset_ps, line_loads(body), output_stage(body),
                                              source))
    return path


def next_offset(history):
    """Stage offset (ps) for the next calibration round from (offset, mean error in ps) pairs.

    The error is the stand-in's four-segment excess less the transistors' at
    the same codes. A larger stage offset shortens each segment by about as
    much, so the first step takes a slope of -4, and later steps the secant of
    the last two rounds.
    """
    if not history:
        raise FitError("no stand-in reading to calibrate against")
    offset, error = history[-1]
    slope = -SEGMENTS
    if len(history) >= 2 and history[-1][0] != history[-2][0]:
        slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
    if slope >= 0:
        raise FitError(f"the stand-in excess does not fall as the stage offset rises (slope {slope:+.3f})")
    return offset - error / slope
