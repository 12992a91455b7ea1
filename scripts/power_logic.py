import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gatelevel  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
CDL_FILES = [KIT / "netlist" / f"asap7sc7p5t_28_{flavour}.cdl" for flavour in ("R", "L", "SL")]
LIBERTY = PLATFORM / "lib" / "NLDM"
TESTBENCH = ROOT / "benches" / "power" / "tb_power_logic.sv"
MODEL_FILES = ROOT / "model" / "cestrel_model.f"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
SCOPE = "tb_power_logic.model.u_ctrl"

SEED = 1
CKDIV_NS = 2.0            # 4.0 GHz divided by 8
WINDOW_CYCLES = 4
SETTLE_CYCLES = 32        # lock cycles left out before the move rate and the window are read
RECORD_CYCLES = 1300      # the 2000 ns lock limit is 1000 cycles
K = 4                     # filter threshold after reset
STALE_AFTER_MOVE = 2      # decisions the filter drops after a move
EDGE_PS = 15.0            # source edge into the CKDIV driver, as in the div8 bench
LATE_DELAY_PS = 30.0      # retiming flop of the detector after the falling CKDIV edge
LATE_EDGE_PS = 20.0
STEP_MAX_PS = 5.0         # 10 ps aborted on the time step within 2 ns
PREAMBLE_PS = 200.0       # settling of the cells' inner nodes before the window
JUNCTION_AREA = 7.29e-16          # per fin, m^2
JUNCTION_PERIMETER = 2.7e-08      # per fin, m
JUNCTION_EDGE = 5.4e-08           # m
HIGH, LOW = 0.8, 0.2      # logic levels of a deck node as fractions of the supply
WIRE = "{0.15f*wire_scale*cap_scale}"

# Code outputs of the logic and the block inputs they drive.
CODE_PINS = ({f"coarse_sel[{bit}]": ("cestrel_codebuf", f"C{bit}") for bit in range(8)}
             | {f"bank[{bit}]": ("cestrel_codebuf", f"B{bit}") for bit in range(8)}
             | {"fine_on": ("cestrel_codebuf", "FON"), "fine_off": ("cestrel_codebuf", "FOFF"),
                "fine_vfine": ("cestrel_dac", "FVF")}
             | {f"dac_gray[{bit}]": ("cestrel_dac", f"D{bit}") for bit in range(4)})

# Inputs that lock holds still: reset released, clock present, register port idle.
HELD_INPUTS = ({"rst_n": "1", "clk_ok": "1", "reg_we": "0"} | {f"reg_addr[{bit}]": "0" for bit in range(4)}
               | {f"reg_wdata[{bit}]": "0" for bit in range(8)})

# Storage nodes of the kit's flops as functions of the stored bit, with the
# clock high: the master holds the bit it took and the slave passes it on.
FLOP_NODES = {
    "DFFHQNx1": {"MH": 0, "MS": 1, "SH": 1, "SS": 0},
    "DFFASRHQNx1": {"MH": 0, "MS": 1, "SH": 1, "SS": 0},
}
SEQUENTIAL = re.compile(r"^(DFF|SDF|DHL|DLL|ICG)")

ERROR = re.compile(r"^(error|fatal)|FATAL:|simulations? aborted|doAnalyses: (?!pause requested)|timestep too small",
                   re.I | re.M)


class PowerError(Exception):
    pass


# RUNS
def run_tool(command, log_path, cwd):
    """Run one process to its end: exit code, log text and CPU minutes of it and its children."""
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    try:
        code, minutes = measure.wait_cpu_minutes(process)
    except BaseException:
        if process.returncode is None:
            process.kill()
        raise
    return code, pathlib.Path(log_path).read_text(errors="replace"), minutes


# KIT CELLS
@dataclasses.dataclass
class Subcircuit:
    pins: list
    devices: list


def read_cdl(paths):
    """Subcircuits of CDL files by cell name, continuation lines joined."""
    cells = {}
    for path in paths:
        lines = []
        for raw in pathlib.Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
        name = None
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if name is not None:
                    raise PowerError(f"{path}: .SUBCKT {fields[1]} inside {name}")
                if len(fields) < 2:
                    raise PowerError(f"{path}: .SUBCKT without a name")
                name = fields[1]
                if name in cells:
                    raise PowerError(f"{path}: {name} defined twice")
                cells[name] = Subcircuit(fields[2:], [])
            elif keyword == ".ends":
                if name is None:
                    raise PowerError(f"{path}: .ENDS outside a subcircuit")
                name = None
            elif name is not None:
                cells[name].devices.append(device_line(line, f"{path}:{number}"))
            else:
                raise PowerError(f"{path}:{number}: line outside a subcircuit: {line}")
        if name is not None:
            raise PowerError(f"{path}: {name} has no .ENDS")
    return cells


def device_line(line, where="device"):
    """A kit transistor for BSIM-CMG: the name starts with N and w= is dropped, since the model takes nfin.

    The CDL gives no junctions, so every device gets those that the project's
    device symbols give per fin (xschem/devices/nfet.sym). Without them the
    cells' inner nodes carry no diffusion capacitance, and the transient
    aborted on its time step within the first 20 ps.
    """
    fields = line.split()
    if len(fields) < 7 or not fields[0].upper().startswith("M"):
        raise PowerError(f"{where}: not a transistor: {line}")
    fins = [field for field in fields[6:] if field.lower().startswith("nfin=")]
    if len(fins) != 1 or not fins[0][5:].isdigit() or int(fins[0][5:]) < 1:
        raise PowerError(f"{where}: transistor without a fin count: {line}")
    if any(field.lower().startswith(("asej=", "adej=", "psej=", "pdej=")) for field in fields[6:]):
        raise PowerError(f"{where}: transistor with junctions of its own: {line}")
    count = int(fins[0][5:])
    area, perimeter = count * JUNCTION_AREA, count * JUNCTION_PERIMETER + JUNCTION_EDGE
    kept = [field for field in fields[6:] if not field.lower().startswith("w=")]
    junctions = [f"asej={area:.4g}", f"adej={area:.4g}", f"psej={perimeter:.4g}", f"pdej={perimeter:.4g}"]
    return " ".join(["N" + fields[0]] + fields[1:6] + kept + junctions)


def subcircuit_text(name, cell):
    return "\n".join([f".subckt {name} {' '.join(cell.pins)}"] + cell.devices + [".ends"])


def pin_order(cell, connections, where, outputs=()):
    """Nets of an instance in the order of the subcircuit's pins. Pins match without case, because
    the netlist's RESETN is the CDL's RESETn. The supplies are named VDD and VSS, and an output
    that the netlist leaves out (a clock tree's dummy load) is None."""
    by_pin = {}
    for pin, net in connections.items():
        if pin.upper() in by_pin:
            raise PowerError(f"{where}: pin {pin} given twice")
        by_pin[pin.upper()] = net
    order = []
    for pin in cell.pins:
        if pin.upper() in ("VDD", "VSS"):
            order.append(pin.upper())
        elif pin.upper() in by_pin:
            order.append(by_pin.pop(pin.upper()))
        elif pin.upper() in {output.upper() for output in outputs}:
            order.append(None)
        else:
            raise PowerError(f"{where}: pin {pin} of the subcircuit is not connected")
    if by_pin:
        raise PowerError(f"{where}: pins {', '.join(sorted(by_pin))} are not in the subcircuit")
    return order


# EXTRACTED CAPACITANCE
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


@dataclasses.dataclass
class Extraction:
    capacitance: dict   # net: total in F
    pins: dict          # net: [(cell, pin, direction)], the cell None where the SPEF names none


def read_spef(text):
    """Total capacitance of every net, its ground and coupling parts lumped to ground, and the cell pins on it."""
    unit, names = None, {}
    extraction = Extraction({}, {})
    section, net = None, None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("//"):
            continue
        keyword = fields[0]
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise PowerError(f"spef:{number}: unreadable *C_UNIT: {line}")
            unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif keyword in ("*NAME_MAP", "*PORTS", "*D_NET", "*CONN", "*CAP", "*RES", "*END"):
            section = keyword
            if keyword == "*D_NET":
                if net is not None:
                    raise PowerError(f"spef:{number}: net {net} has no *END")
                if unit is None:
                    raise PowerError(f"spef:{number}: *D_NET before *C_UNIT")
                if len(fields) != 3:
                    raise PowerError(f"spef:{number}: unreadable *D_NET: {line}")
                name = names.get(fields[1], fields[1]) if fields[1].startswith("*") else spef_name(fields[1])
                if name.startswith("*"):
                    raise PowerError(f"spef:{number}: {fields[1]} is not in the name map")
                try:
                    value = float(fields[2])
                except ValueError:
                    raise PowerError(f"spef:{number}: capacitance {fields[2]} is not a number") from None
                if value < 0.0 or math.isnan(value):
                    raise PowerError(f"spef:{number}: capacitance {fields[2]}")
                if name in extraction.capacitance:
                    raise PowerError(f"spef:{number}: net {name} given twice")
                extraction.capacitance[name] = value * unit
                extraction.pins[name] = []
                net = name
            elif keyword == "*END":
                net = None
        elif section == "*NAME_MAP" and keyword.startswith("*") and keyword[1:].isdigit():
            if len(fields) != 2:
                raise PowerError(f"spef:{number}: unreadable name map line: {line}")
            names[keyword] = spef_name(fields[1])
        elif section == "*CONN" and keyword == "*I":
            instance, _, pin = fields[1].partition(":") if len(fields) > 2 else ("", "", "")
            if net is None or not instance or not pin or fields[2] not in ("I", "O", "B"):
                raise PowerError(f"spef:{number}: unreadable *I line: {line}")
            cell = fields[fields.index("*D") + 1] if "*D" in fields[3:-1] else None
            extraction.pins[net].append((cell, spef_name(pin), fields[2]))
    if net is not None:
        raise PowerError(f"spef: net {net} has no *END")
    if not extraction.capacitance:
        raise PowerError("spef: no *D_NET")
    return extraction


# VALUE CHANGE DUMP
def read_vcd(text, scope):
    """Changes of every one-bit signal directly inside scope (dotted), as {bit name: [(time_ps, value)]}."""
    scale, path, codes = None, [], {}
    lines = iter(text.split("\n"))
    body = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$timescale":
            words = fields[1:]
            while "$end" not in words:
                words += next(lines).split()
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words[:words.index("$end")]))
            if not match:
                raise PowerError(f"vcd: unreadable timescale {' '.join(words)}")
            scale = int(match.group(1)) * {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0,
                                           "fs": 1e-3}[match.group(2)]
        elif fields[0] == "$scope":
            path.append(fields[2])
        elif fields[0] == "$upscope":
            path.pop()
        elif fields[0] == "$var":
            if fields[-1] != "$end" or len(fields) < 6:
                raise PowerError(f"vcd: unreadable $var: {line}")
            if ".".join(path) != scope:
                continue
            width, code, name = int(fields[2]), fields[3], fields[4].lstrip("\\")
            if len(fields) == 7:
                match = re.fullmatch(r"\[(\d+):(\d+)\]", fields[5])
                if not match:
                    raise PowerError(f"vcd: unreadable range: {line}")
                high, low = int(match.group(1)), int(match.group(2))
                step = -1 if high >= low else 1
                bits = [f"{name}[{index}]" for index in range(high, low + step, step)]
            elif width == 1:
                bits = [name]
            else:
                raise PowerError(f"vcd: vector without a range: {line}")
            if len(bits) != width:
                raise PowerError(f"vcd: width {width} and range disagree: {line}")
            codes.setdefault(code, []).append(bits)
        elif fields[0] == "$enddefinitions":
            body = list(lines)
            break
    if scale is None:
        raise PowerError("vcd: no $timescale")
    if not codes:
        raise PowerError(f"vcd: no signal in scope {scope}")

    changes = {bit: [] for groups in codes.values() for bits in groups for bit in bits}
    words = " ".join(body).split()
    now, index = None, 0
    while index < len(words):
        word = words[index]
        index += 1
        if word == "$comment":
            while index < len(words) and words[index] != "$end":
                index += 1
            index += 1
        elif word.startswith("$"):
            continue
        elif word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError:
                raise PowerError(f"vcd: unreadable time {word}") from None
        elif now is None:
            raise PowerError(f"vcd: value {word} before the first time")
        elif word[0] in "bBrR":
            if index >= len(words):
                raise PowerError(f"vcd: value {word} without a signal")
            code = words[index]
            index += 1
            if code not in codes:
                continue
            if word[0] in "rR" or not re.fullmatch(r"[01xzXZ]+", word[1:]):
                raise PowerError(f"vcd: unreadable value {word} of a logic signal")
            record(changes, codes[code], word[1:].lower(), now)
        elif word[0] in "01xzXZ" and len(word) > 1:
            if word[1:] in codes:
                record(changes, codes[word[1:]], word[0].lower(), now)
        else:
            raise PowerError(f"vcd: unreadable value {word}")
    return changes


def record(changes, groups, value, now):
    for bits in groups:
        if len(value) < len(bits):
            value = (value[0] if value[0] in "xz" else "0") * (len(bits) - len(value)) + value
        if len(value) != len(bits):
            raise PowerError(f"vcd: value {value} is wider than {bits[0]}")
        for bit, level in zip(bits, value):
            history = changes[bit]
            if history and history[-1][0] > now:
                raise PowerError("vcd: time runs back")
            if not history or history[-1][1] != level:
                history.append((now, level))


def value_at(history, at_ps):
    """Level of a signal at a time from its changes; a change at that very time counts."""
    level = None
    for when, value in history:
        if when > at_ps:
            break
        level = value
    if level is None:
        raise PowerError(f"vcd: no value at {at_ps} ps")
    return level


# CYCLE RECORD
CYCLE = re.compile(r"^cycle (\d+) time_ps (\S+) late ([01xz]) lock ([01xz]) cal_fail ([01xz]) clk_ok ([01xz]) "
                   r"coarse_sel ([01xz]{8}) bank ([01xz]{8}) fine_on ([01xz]) fine_off ([01xz]) "
                   r"fine_vfine ([01xz]) dac_gray ([01xz]{4})$")


@dataclasses.dataclass
class Cycle:
    time_ps: float
    late: str
    lock: str
    cal_fail: str
    clk_ok: str
    code: tuple


def read_cycles(text):
    """The testbench's cycle lines, numbered from 0 without a gap."""
    cycles = []
    for line in text.splitlines():
        if not line.startswith("cycle "):
            continue
        match = CYCLE.match(line.strip())
        if not match:
            raise PowerError(f"unreadable cycle line: {line}")
        if int(match.group(1)) != len(cycles):
            raise PowerError(f"cycle {match.group(1)} follows cycle {len(cycles) - 1}")
        cycles.append(Cycle(float(match.group(2)), match.group(3), match.group(4), match.group(5), match.group(6),
                            match.groups()[6:]))
    if not cycles:
        raise PowerError("no cycle lines")
    return cycles


def moves(cycles, start=0):
    """Cycles whose sample shows a code other than the sample before."""
    return [index for index in range(max(start, 1), len(cycles)) if cycles[index].code != cycles[index - 1].code]


# WINDOW
def choose_window(cycles, window=WINDOW_CYCLES, settle=SETTLE_CYCLES, threshold=K):
    """First window in lock that holds exactly one filter move and the dither around it.

    A move that the filter registers at one rising CKDIV edge reaches the code at
    the next, so a code change seen at sample m was registered just before sample
    m - 1. The window starts at sample m - 2, and its four rising edges register
    the move, apply it, and drop the two stale decisions after it, with LATE at
    both levels. Moves in lock fall at least threshold + 2 cycles apart (6 with
    K = 4), so the window cannot hold a second one.

    The window's energy per cycle is that of lock with one move every four
    cycles. Lock moves less often (0.09 a cycle in the RTL run at 4.0 GHz on the
    tt parameters), so the figure is high by the extra energy of a move times the
    difference of the two rates. lock_energy weights the window's cycles by the
    move rate of the run instead.
    """
    locked = [index for index, cycle in enumerate(cycles) if cycle.lock == "1"]
    if not locked:
        raise PowerError("the run never locks")
    lock_cycle = locked[0]
    if any(cycle.lock != "1" for cycle in cycles[lock_cycle:]):
        raise PowerError(f"LOCK drops after cycle {lock_cycle}")
    first = lock_cycle + settle
    if len(cycles) - first < 8 * (threshold + STALE_AFTER_MOVE):
        raise PowerError(f"{len(cycles) - first} cycles of lock are too few to read the move rate")
    found = moves(cycles, first)
    if len(found) < 2:
        raise PowerError(f"{len(found)} moves in {len(cycles) - first} cycles of lock")
    spacing = min(b - a for a, b in zip(found, found[1:]))
    if spacing < threshold + STALE_AFTER_MOVE:
        raise PowerError(f"moves {spacing} cycles apart in lock, fewer than the filter allows")
    for move in found:
        start = move - 2
        if start < first or start + window >= len(cycles):
            continue
        inside = [index for index in found if start < index <= start + window]
        levels = {cycles[index].late for index in range(start + 1, start + window + 1)}
        if inside == [move] and levels == {"0", "1"}:
            rate = len(found) / (len(cycles) - first)
            return {"start": start, "lock_cycle": lock_cycle, "move": move, "move_rate": rate,
                    "spacing": spacing, "moves": len(found)}
    raise PowerError("no window in lock holds one move with LATE at both levels")


def lock_energy(energies, rate):
    """Energy per cycle of lock from the window's cycles: the first two register and apply the move,
    the rest stand for the cycles without one."""
    if len(energies) < 3 or not 0.0 < rate <= 0.5:
        raise PowerError(f"no lock energy from {len(energies)} cycles at a move rate of {rate}")
    quiet = sum(energies[2:]) / (len(energies) - 2)
    return quiet + rate * (energies[0] + energies[1] - 2 * quiet)


def compare_cycles(reference, other, last):
    """The first cycle up to last where LATE or the code differs, or None."""
    if len(reference) <= last or len(other) <= last:
        raise PowerError(f"a run ends before cycle {last}")
    for index in range(last + 1):
        one, two = reference[index], other[index]
        if (one.late, one.code, one.lock) != (two.late, two.code, two.lock) or abs(one.time_ps - two.time_ps) > 0.01:
            return index
    return None


# BLOCK INPUTS
def block_loads(lines, block, pins):
    """Devices and capacitors of a block netlist on the given input pins, as
    {pin: [(kind, model or value, rest of line)]}. A pin on any terminal but a
    gate or a capacitor to VSS is not an input load, and fails."""
    inside, found, seen = False, {pin: [] for pin in pins}, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == block
            seen = seen or inside
            if inside:
                missing = [pin for pin in pins if pin not in fields[2:]]
                if missing:
                    raise PowerError(f"{block} has no pins {', '.join(missing)}")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or line.startswith("*"):
            continue
        kind = keyword[0]
        if kind == "n":
            match = re.match(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", line)
            if not match:
                raise PowerError(f"{block}: unreadable device {line}")
            drain, gate, source, bulk, model = match.group(2, 3, 4, 5, 6)
            for pin in pins:
                if pin in (drain, source, bulk):
                    raise PowerError(f"{block}: {pin} reaches a drain, source or bulk: {line}")
            if gate in found:
                if model[0].lower() not in "np":
                    raise PowerError(f"{block}: device of unknown polarity: {line}")
                found[gate].append(("device", model, match.group(7).strip()))
        elif kind == "c":
            if len(fields) < 4:
                raise PowerError(f"{block}: unreadable capacitor {line}")
            ends = {fields[1], fields[2]}
            for pin in pins:
                if pin in ends:
                    if ends != {pin, "VSS"}:
                        raise PowerError(f"{block}: {pin} has a capacitor to a node other than VSS: {line}")
                    found[pin].append(("capacitor", " ".join(fields[3:]), ""))
        else:
            for pin in pins:
                if pin in fields[1:]:
                    raise PowerError(f"{block}: {pin} reaches an element that is not read: {line}")
    if not seen:
        raise PowerError(f"no subcircuit {block} in the cell netlists")
    empty = [pin for pin, loads in found.items() if not loads]
    if empty:
        raise PowerError(f"{block}: nothing on pins {', '.join(empty)}")
    return found


# DECK
@dataclasses.dataclass
class Window:
    start_ps: float
    samples_ps: list          # ends of the window's cycles
    changes: dict             # VCD changes of the logic's nets


def node_names(nets, ports):
    """SPICE node of every net: the ports by name, the rest numbered."""
    names, used = {}, set()
    for port in sorted(ports):
        name = re.sub(r"[^A-Za-z0-9_]", "_", port).strip("_").lower()
        if re.fullmatch(r"n\d+|vdd_\w+|ckdiv_in|marks|0", name):
            raise PowerError(f"port {port} takes the name of a node of the deck")
        if name in used:
            raise PowerError(f"ports {port} and another map to node {name}")
        names[port] = name
        used.add(name)
    for index, net in enumerate(sorted(set(nets) - set(ports)), start=1):
        names[net] = f"n{index}"
    return names


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}p {value}" for time, value in points) + ")"


def edges(history, start_ps, stop_ps):
    return [(when - start_ps, level) for when, level in history if start_ps < when <= stop_ps]


def flop_states(netlist, flops, changes, at_ps):
    """Stored bit of every flop at a time, from the level of its QN net."""
    states = {}
    for instance in flops:
        net = netlist.net(instance.pins["QN"])
        if net not in changes:
            raise PowerError(f"flop {instance.name}: QN net {net} is not in the dump")
        level = value_at(changes[net], at_ps)
        if level not in "01":
            raise PowerError(f"flop {instance.name}: QN is {level} at {at_ps} ps")
        states[instance.name] = 1 - int(level)
    return states


# SWITCHING AND STATIC PARTS
CONSTANTS = {"1'b0": 0, "1'b1": 1}


@dataclasses.dataclass
class Partition:
    switching: list     # instances of the transient
    static: list        # instances of the leakage deck
    levels: dict        # net: level at the start of the window, 0 or 1
    changing: set       # nets that change in the window
    driven: set         # nets of the transient that a switching cell or the testbench drives
    tied: dict          # other nets of the transient: level


def net_levels(nets, window):
    """Level of every net at the start of the window, 0 or 1."""
    levels = {}
    for net in sorted(nets):
        if net not in window.changes:
            raise PowerError(f"net {net} is not in the dump")
        level = value_at(window.changes[net], window.start_ps)
        if level not in ("0", "1"):
            raise PowerError(f"net {net} is {level} at the start of the window")
        levels[net] = int(level)
    return levels


def changing_nets(nets, window):
    """Nets that change in the window of the netlist run. The deck holds the levels of the window's start
    through the preamble, so nothing changes there."""
    stop = window.samples_ps[-1]
    return {net for net in nets
            if any(window.start_ps < when <= stop for when, _ in window.changes.get(net, []))}


def is_sequential(instance):
    base = instance.cell.rsplit("_ASAP7", 1)[0]
    return base in FLOP_NODES or bool(SEQUENTIAL.match(base))


def partition(netlist, models, window, sources):
    """Split of the logic into the part that switches over the window and the part that holds its state.

    The switching part holds every cell with a pin on a net that changes, and
    every cell that loads a quiet output of a combinational cell with two or
    more changing inputs, so that a glitch that the zero-delay run cannot show
    meets its real loads. A quiet output with one changing input, or of a flop,
    cannot glitch but only bump through the cell's coupling, and its loads hold
    still. sources are the input ports that the testbench drives.
    """
    outputs, drivers, nets = {}, {}, set()
    inputs = {netlist.net(port) for port in sources}
    for instance in netlist.instances:
        outputs[instance.name] = models[gatelevel.model_name(instance.cell)][1]
        for pin, net in instance.pins.items():
            if net is None:
                raise PowerError(f"{instance.name}: pin {pin} is left open")
            net = netlist.net(net)
            nets.add(net)
            if pin in outputs[instance.name]:
                if net in drivers or net in inputs or net in CONSTANTS:
                    raise PowerError(f"net {net} has a second driver in {instance.name}")
                drivers[net] = instance.name
    levels = net_levels(nets - set(CONSTANTS), window) | CONSTANTS
    changing = changing_nets(nets, window)

    def nets_of(instance, inputs_only=False):
        return {netlist.net(net) for pin, net in instance.pins.items()
                if not inputs_only or pin not in outputs[instance.name]}

    first = {instance.name for instance in netlist.instances if nets_of(instance) & changing}
    hazards = {net for instance in netlist.instances if instance.name in first and not is_sequential(instance)
               and len(nets_of(instance, True) & changing) > 1
               for net in nets_of(instance) - nets_of(instance, True) if net not in changing}
    chosen = first | {instance.name for instance in netlist.instances if nets_of(instance, True) & hazards}
    switching = [instance for instance in netlist.instances if instance.name in chosen]
    static = [instance for instance in netlist.instances if instance.name not in chosen]

    for instance in static:
        if is_sequential(instance):
            raise PowerError(f"{instance.name} ({instance.cell}) is outside the switching part")
        if nets_of(instance) & changing:
            raise PowerError(f"{instance.name} has a pin on a changing net and is in the static part")

    driven, tied = set(), {}
    for net in set().union(*(nets_of(instance) for instance in switching)):
        if drivers.get(net) in chosen or net in inputs:
            driven.add(net)
        elif net in CONSTANTS or net in drivers:
            if net in changing:
                raise PowerError(f"net {net} changes, but no cell of the switching part drives it")
            tied[net] = levels[net]
        else:
            raise PowerError(f"net {net} has no driver")
    for net in set().union(*(nets_of(instance) for instance in static)):
        if net not in drivers and net not in CONSTANTS and net not in inputs:
            raise PowerError(f"net {net} has no driver")
    return Partition(switching, static, levels, changing, driven, tied)


# DECK LINES
def logic_nets(netlist, caps):
    """Nets of the netlist without the constants, each checked against the extraction."""
    pins = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is None:
                raise PowerError(f"{instance.name}: pin {pin} is left open")
            pins[netlist.net(net)] = pins.get(netlist.net(net), 0) + 1
    for port in netlist.ports:
        pins[netlist.net(port)] = pins.get(netlist.net(port), 0) + 1
    nets = set(pins) - set(CONSTANTS)

    # An output that drives nothing is not routed and has no extracted net.
    missing = sorted(net for net in nets if net not in caps and pins[net] > 1)
    if missing:
        raise PowerError(f"{len(missing)} nets have no extracted capacitance, first {missing[:5]}")
    unknown = sorted(set(caps) - nets - set(netlist.aliases))
    if unknown:
        raise PowerError(f"{len(unknown)} extracted nets are not in the netlist, first {unknown[:5]}")
    return nets


def cell_lines(instances, cells, models, node, index_of):
    """Subcircuits and instance lines of cells with devices, the count of their devices and of cells without."""
    used = {}
    for instance in instances:
        if instance.cell not in cells:
            raise PowerError(f"{instance.name}: cell {instance.cell} has no subcircuit in the kit's CDL")
        if cells[instance.cell].devices:
            used[instance.cell] = cells[instance.cell]
    lines = [subcircuit_text(name, used[name]) for name in sorted(used)]
    devices, skipped, open_outputs = 0, 0, 0
    for instance in instances:
        cell = cells[instance.cell]
        if not cell.devices:
            skipped += 1
            continue
        index = index_of[instance.name]
        outputs = models[gatelevel.model_name(instance.cell)][1] if instance.pins else ()
        terminals = []
        for pin, net in zip(cell.pins, pin_order(cell, instance.pins, instance.name, outputs)):
            if net is None:
                terminals.append(f"x{index}_{pin.lower()}")
                open_outputs += 1
            else:
                terminals.append("vdd_logic" if net == "VDD" else "0" if net == "VSS" else node(net))
        lines.append(f"x{index} {' '.join(terminals)} {instance.cell}")
        devices += len(cell.devices)
    return lines, devices, skipped, open_outputs


def output_loads(ports, node, loads, code_pins):
    """Loads of output ports: each code output drives copies of the gates that it reaches in the code
    buffer or the DAC, with the wire load that the block's netlist gives that pin, and the status and
    register outputs carry the local wire load alone. Returns the lines and the count of devices."""
    lines, devices = [], 0
    for port in sorted(ports):
        if port not in code_pins:
            lines.append(f"c_load_{node(port)} {node(port)} 0 {WIRE}")
            continue
        block, pin = code_pins[port]
        for number, (kind, model, rest) in enumerate(loads[block][pin], start=1):
            if kind == "capacitor":
                lines.append(f"c_load_{node(port)}_{number} {node(port)} 0 {model}")
            else:
                rail = "vdd_drive" if model[0].lower() == "p" else "0"
                lines.append(f"Nload_{node(port)}_{number} {rail} {node(port)} {rail} {rail} {model} {rest}")
                devices += 1
    return lines, devices


def logic_deck(netlist, cells, models, caps, loads, window, vdd, header, held=None, code_pins=None, part=None):
    """The ngspice deck of the switching part of the routed logic over the window, the figures it prints and
    the checks of its nodes."""
    held = HELD_INPUTS if held is None else held
    code_pins = CODE_PINS if code_pins is None else code_pins
    for port in held:
        if port not in netlist.ports:
            raise PowerError(f"the netlist has no input {port}")
    nets = logic_nets(netlist, caps)
    part = part or partition(netlist, models, window, set(held) | {"ckdiv", "late"})
    for port in ("ckdiv", "late"):
        if netlist.net(port) not in part.driven:
            raise PowerError(f"no cell of the switching part loads {port}")
    nodes = node_names(nets, netlist.ports)
    index_of = {instance.name: index for index, instance in enumerate(netlist.instances, start=1)}

    def node(net):
        net = netlist.net(net)
        if net in part.tied:
            return "vdd_logic" if part.tied[net] else "0"
        return nodes[net]

    lines = ["* Cestrel control logic on the kit's cell netlists: the switching part", f".include {header}", ""]
    cells_text, devices, skipped, open_outputs = cell_lines(part.switching, cells, models, node, index_of)
    lines += ["* CELLS"] + cells_text
    flops = [instance for instance in part.switching if is_sequential(instance)]
    for instance in flops:
        if instance.cell.rsplit("_ASAP7", 1)[0] not in FLOP_NODES:
            raise PowerError(f"{instance.name}: no state table for the sequential cell {instance.cell}")

    # Nets that no cell of the switching part drives hold still and are tied
    # to a rail, so their extracted capacitance never charges and is left out.
    driven = sorted(part.driven, key=lambda net: nodes[net])
    lines += ["", "* EXTRACTED CAPACITANCE"]
    for net in driven:
        if caps.get(net, 0.0) > 0.0:
            lines.append(f"c_{nodes[net]} {nodes[net]} 0 {{{caps[net]:.6g}*cap_scale}}")

    lines += ["", "* SUPPLIES", f"vlogic vdd_logic 0 {vdd}", f"vdrive vdd_drive 0 {vdd}"]

    lines += ["", "* INPUTS"]
    shift = PREAMBLE_PS - window.start_ps
    stop_ps = window.samples_ps[-1] + shift
    for port, level in held.items():
        history = window.changes.get(port)
        if not history or {value for when, value in history if when <= window.samples_ps[-1]} != {level}:
            raise PowerError(f"{port} is not held at {level} over the window")
        if netlist.net(port) in part.driven:
            lines.append(f"v_{nodes[port]} {nodes[port]} 0 {vdd if level == '1' else 0}")

    # CKDIV through a copy of the divider's output inverter, from its own supply
    clock = [(0.0, 0 if value_at(window.changes["ckdiv"], window.start_ps) == "1" else vdd)]
    for when, level in edges(window.changes["ckdiv"], window.start_ps, window.samples_ps[-1]):
        before, after = (vdd, 0) if level == "1" else (0, vdd)
        clock += [(when + PREAMBLE_PS - EDGE_PS / 2, before), (when + PREAMBLE_PS + EDGE_PS / 2, after)]
    late = [(0.0, vdd if value_at(window.changes["late"], window.start_ps) == "1" else 0)]
    for when, level in edges(window.changes["late"], window.start_ps, window.samples_ps[-1]):
        before, after = (0, vdd) if level == "1" else (vdd, 0)
        late += [(when + PREAMBLE_PS + LATE_DELAY_PS, before),
                 (when + PREAMBLE_PS + LATE_DELAY_PS + LATE_EDGE_PS, after)]
    junctions = "asej={6*7.29e-16} adej={6*7.29e-16} psej={6*2.7e-08+5.4e-08} pdej={6*2.7e-08+5.4e-08}"
    lines += [f"v_ckdiv_in ckdiv_in 0 {pwl(clock)}",
              f"Nckdiv_p {nodes['ckdiv']} ckdiv_in vdd_drive vdd_drive pmos_lvt l=20n nfin=6 {junctions}",
              f"Nckdiv_n {nodes['ckdiv']} ckdiv_in 0 0 nmos_lvt l=20n nfin=6 {junctions}",
              f"v_late {nodes['late']} 0 {pwl(late)}"]

    # An output that the static part drives holds still, and its loads' gates
    # leak on the blocks' supply, so it carries no load in either deck.
    outputs = [port for port, kind in netlist.ports.items() if kind == "output" and netlist.net(port) in part.driven]
    load_text, load_devices = output_loads(outputs, node, loads, code_pins)
    lines += ["", "* OUTPUT LOADS"] + load_text

    # STATE AT THE START
    # The operating point of the whole logic did not converge, with or without
    # nodesets, so the run starts from the netlist run's level on every net and
    # on the flops' storage nodes (uic). The cells' inner nodes start at 0 V and
    # settle in the preamble, whose supply charge is not counted.
    lines += ["", "* STATE AT THE START"]
    for net in driven:
        lines.append(f".ic v({nodes[net]})={vdd if part.levels[net] else 0}")
    states = flop_states(netlist, flops, window.changes, window.start_ps)
    for instance in flops:
        table = FLOP_NODES[instance.cell.rsplit("_ASAP7", 1)[0]]
        bit = states[instance.name]
        levels = " ".join(f"v(x{index_of[instance.name]}.{name.lower()})={vdd if value == bit else 0}"
                          for name, value in sorted(table.items()))
        lines.append(f".ic {levels}")

    # The supply current rings from step to step under trap, so each cycle's
    # charge is integrated between time points: a source of its own puts a
    # breakpoint on every cycle boundary.
    bounds = [PREAMBLE_PS] + [sample + shift for sample in window.samples_ps]
    marks = [(0.0, 0)] + [(bound, index % 2) for index, bound in enumerate(bounds, start=1)]
    lines += ["", "* RUN", f"v_marks marks 0 {pwl(marks)}", "r_marks marks 0 1k",
              ".options method=trap klu", f".tran 1p {stop_ps:.4f}p 0 {STEP_MAX_PS}p uic"]
    figures = []
    for cycle, (begin, end) in enumerate(zip(bounds, bounds[1:]), start=1):
        lines.append(f".meas tran charge_{cycle} integ i(vlogic) from={begin:.4f}p to={end:.4f}p")
        figures.append(f"charge_{cycle}")
    # The flops and the code outputs of the switching part are checked where
    # the window starts, after the preamble, and at the end of every cycle.
    checks = {}
    watched = {instance.name: netlist.net(instance.pins["QN"]) for instance in flops}
    watched |= {port: netlist.net(port) for port in code_pins if netlist.net(port) in part.driven}
    for cycle, sample in enumerate([window.start_ps] + window.samples_ps):
        for label, net in sorted(watched.items()):
            level = value_at(window.changes[net], sample)
            if level not in ("0", "1"):
                raise PowerError(f"{net} is {level} at {sample} ps")
            name = f"level_{cycle}_{nodes[net]}"
            if name not in checks:
                lines.append(f".meas tran {name} find v({nodes[net]}) at={sample + shift:.4f}p")
                checks[name] = (label, net, int(level))
    saved = ["i(vlogic)"] + sorted({f"v({nodes[net]})" for label, net, level in checks.values()})
    lines += [".save " + " ".join(saved[index:index + 16]) for index in range(0, len(saved), 16)]
    lines += [".end", ""]
    deck = {"devices": devices, "load_devices": load_devices, "skipped": skipped, "flops": len(flops),
            "cells": len(part.switching) - skipped, "open_outputs": open_outputs, "bounds_ps": bounds,
            "tied": len(part.tied), "changing": len(part.changing), "partition": part}
    return "\n".join(lines), figures, checks, deck


def static_deck(netlist, cells, models, part, vdd, header, physical):
    """Control deck of the static part's leakage: one small circuit for each cell at each state of its
    inputs in the window, and one for each kind of physical cell with devices, run one after the other.

    The operating point of the part as wired did not converge within minutes of
    gmin stepping, nor with its inputs tied to the rails cell by cell, and a
    transient from the levels (uic) was still charging the cells' inner nodes
    after 3 ns at four times the leakage. One cell converges alone. Each
    circuit prints its cell's supply current, the gate current of its inputs at
    1 and the level of each output, which is checked against the netlist run.
    An input at 1 from a testbench port sits on the drive supply, whose current
    is not counted, as in the transient.

    Returns the deck, the checks, the states (name, count and cell), the
    circuits of the physical cells by cell and the size of the part.
    """
    def input_node(net):
        net = netlist.net(net)
        if not part.levels[net]:
            return "0"
        return "vdd_drive" if netlist.ports.get(net) == "input" else "vdd_in"

    states, order, skipped, devices = {}, [], 0, 0
    for instance in part.static:
        if instance.cell not in cells:
            raise PowerError(f"{instance.name}: cell {instance.cell} has no subcircuit in the kit's CDL")
        cell = cells[instance.cell]
        if not cell.devices:
            skipped += 1
            continue
        outputs = models[gatelevel.model_name(instance.cell)][1]
        terminals, levels = [], {}
        for pin, net in zip(cell.pins, pin_order(cell, instance.pins, instance.name, outputs)):
            if net in ("VDD", "VSS"):
                terminals.append("vdd_logic" if net == "VDD" else "0")
            elif pin.upper() in {output.upper() for output in outputs}:
                terminals.append(f"out_{pin.lower()}")
                if net is not None:
                    levels[pin.lower()] = part.levels[netlist.net(net)]
            else:
                terminals.append(input_node(net))
        key = (instance.cell, tuple(terminals))
        if key not in states:
            states[key] = {"count": 0, "levels": {}}
            order.append(key)
        state = states[key]
        for pin, level in levels.items():
            if state["levels"].setdefault(pin, level) != level:
                raise PowerError(f"{instance.name}: output {pin} of {instance.cell} differs between cells "
                                 "whose inputs stand at the same levels")
        state["count"] += 1
        devices += len(cell.devices)

    lines = ["* Cestrel control logic: leakage of the static part and of the physical cells", ".control"]

    def circuit(title, name, subcircuit, instance, levels, gate):
        lines.extend(f"circbyline {line}" for line in
                     [f"* {title}", f".include {header}"] + subcircuit.splitlines()
                     + [f"vlogic vdd_logic 0 {vdd}", f"vin vdd_in 0 {vdd}", f"vdrive vdd_drive 0 {vdd}",
                        instance, ".options klu", ".end"])
        lines.extend(["op", "let leak = vlogic#branch", f"echo leak_{name} = $&leak"])
        if gate:
            lines.extend(["let gate = vin#branch", f"echo gate_{name} = $&gate"])
        for pin in sorted(levels):
            lines.extend([f"let level = v(out_{pin})", f"echo level_{name}_{pin} = $&level"])
        lines.extend(["destroy all", "remcirc"])

    checks, listed = {}, []
    for number, key in enumerate(order, start=1):
        cell, terminals = key
        name = f"s{number}"
        state = states[key]
        circuit(f"{cell}, {state['count']} in the part", name, subcircuit_text(cell, cells[cell]),
                f"x1 {' '.join(terminals)} {cell}", state["levels"], True)
        for pin, level in state["levels"].items():
            checks[f"level_{name}_{pin}"] = (f"{cell} state {name}", pin, level)
        listed.append((name, state["count"], cell))
    supplies = {}
    for number, cell in enumerate(sorted({instance.cell for instance in physical if cells[instance.cell].devices}),
                                  start=1):
        terminals = ["vdd_logic" if pin.upper() == "VDD" else "0" for pin in pin_order(cells[cell], {}, cell)]
        circuit(cell, f"p{number}", subcircuit_text(cell, cells[cell]), f"x1 {' '.join(terminals)} {cell}", {},
                False)
        supplies[cell] = f"p{number}"
    lines += [".endc", ".end", ""]
    size = {"cells": len(part.static) - skipped, "devices": devices, "skipped": skipped, "states": len(order)}
    return "\n".join(lines), checks, listed, supplies, size


def supply_current(values, name, what):
    """Current in amperes that a circuit's supply delivers, from its branch current."""
    current = -values[f"leak_{name}"]
    if not 0.0 <= current < 1e-3:
        raise PowerError(f"{what}: the supply delivers {current} A")
    return current


def static_leakage(text, checks, states, vdd):
    """Leakage power in watts of the static part, after its outputs are checked against the netlist run:
    each state's cell and input gate current, as often as the state stands in the part."""
    names = set(checks) | {f"{kind}_{name}" for name, count, cell in states for kind in ("leak", "gate")}
    values = meas_values(text, names)
    failed = level_failures(values, checks, vdd)
    if failed:
        raise PowerError(f"static deck: {len(failed)} outputs leave the netlist run: " + "; ".join(failed[:8]))
    total = 0.0
    for name, count, cell in states:
        gate = -values[f"gate_{name}"]
        if not -1e-6 < gate < 1e-6:
            raise PowerError(f"static deck: the inputs of {cell} ({name}) draw {gate} A")
        total += count * (supply_current(values, name, f"{cell} ({name})") + gate)
    return total * vdd


# LIBERTY CROSS-CHECK
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)


def report_power_total(text):
    """Total power in watts from the table of OpenSTA's report_power."""
    if "Power (Watts)" not in text:
        raise PowerError("report_power: no table in watts")
    found = POWER_TOTAL.findall(text)
    if len(found) != 1:
        raise PowerError(f"report_power: {len(found)} Total lines")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise PowerError(f"report_power: unreadable Total line {' '.join(found[0])}") from None
    if any(math.isnan(value) or value < 0.0 for value in (internal, switching, leakage, total)):
        raise PowerError(f"report_power: Total line {' '.join(found[0])}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise PowerError(f"report_power: the parts do not add up to the total {total}")
    return total


def liberty_script(odb, spef, vcd, scope, instances_path):
    libraries = sorted(LIBERTY.glob("*_RVT_TT_*"))
    if not libraries:
        raise PowerError(f"no TT RVT Liberty in {LIBERTY}")
    lines = [f"read_db {odb}"]
    lines += [f"read_liberty {path}" for path in libraries]
    lines += [f"read_spef {spef}",
              f"create_clock -name ckdiv -period {CKDIV_NS * 1000:g} [get_ports ckdiv]",
              f"read_vcd -scope {scope} {vcd}",
              "report_activity_annotation",
              "report_power -digits 6",
              f"set out [open {instances_path} w]",
              "foreach inst [[ord::get_db_block] getInsts] {",
              "  set master [$inst getMaster]",
              '  puts $out "[$inst getName] [$master getName] [$master getType]"',
              "}",
              "close $out"]
    return "\n".join(lines) + "\n"


def read_instances(text):
    """Instances of the design database: {name: (cell, type)}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise PowerError(f"unreadable instance line: {line}")
        name = spef_name(fields[0])
        if name in found:
            raise PowerError(f"instance {name} given twice")
        found[name] = (fields[1], fields[2])
    if not found:
        raise PowerError("no instances in the design database")
    return found


def physical_cells(netlist, database, cells):
    """Instances that the database holds beside the netlist's (tap, filler and decap cells), and the
    count of fillers.

    A filler has no devices and so no subcircuit in the kit's CDL. Such a spacer
    without one is left out, and any other cell without one fails.
    """
    logical = {instance.name: instance.cell for instance in netlist.instances}
    for name, cell in logical.items():
        if name not in database:
            raise PowerError(f"instance {name} of the netlist is not in the design database")
        if database[name][0] != cell:
            raise PowerError(f"instance {name} is {cell} in the netlist and {database[name][0]} in the database")
    physical, fillers = [], 0
    for name in sorted(set(database) - set(logical)):
        cell, kind = database[name]
        if cell not in cells:
            if kind == "CORE_SPACER" and cell.startswith("FILLER"):
                fillers += 1
                continue
            raise PowerError(f"physical instance {name}: {cell} ({kind}) has no subcircuit in the kit's CDL")
        if any(pin.upper() not in ("VDD", "VSS") for pin in cells[cell].pins):
            raise PowerError(f"physical instance {name}: {cell} has signal pins")
        physical.append(gatelevel.Instance(cell, name, {}))
    return physical, fillers


# PHYSICAL CELLS
# The tap, filler and decap cells of the database connect to the supplies
# alone, so in lock they draw leakage only. One of each kind with devices is
# run in the static deck and counted as often as it is placed, which keeps the
# decaps' 2,600 devices out of the transient.
def spacer_leakage(text, supplies, physical, vdd):
    """Leakage power in watts of every physical cell, from the supply currents of the static deck."""
    values = meas_values(text, {f"leak_{source}" for source in supplies.values()})
    currents = {name: supply_current(values, source, name) for name, source in supplies.items()}
    return sum(currents[instance.cell] * vdd for instance in physical if instance.cell in currents)


# NGSPICE
MEAS = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def meas_values(text, names):
    """Values of .meas results printed once each."""
    found = {}
    for name, value in MEAS.findall(text):
        key = name.lower()
        if key not in names:
            continue
        if key in found:
            raise PowerError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PowerError(f"{name} = {value} is not a number") from None
        if math.isnan(number) or math.isinf(number):
            raise PowerError(f"{name} = {value}")
        found[key] = number
    missing = sorted(set(names) - set(found))
    if missing:
        raise PowerError(f"{len(missing)} measurements missing, first {missing[:5]}")
    return found


def level_failures(values, checks, vdd):
    """Checks whose node is not at the level of the netlist run."""
    failed = []
    for name, (label, net, level) in sorted(checks.items()):
        voltage = values[name]
        if not (voltage >= HIGH * vdd if level else voltage <= LOW * vdd):
            failed.append(f"{name.split('_')[1]}: {label} ({net}) at {voltage:.3f} V, not {level}")
    return failed


# BENCH
def flow_files(flow_dir):
    files = {suffix: pathlib.Path(flow_dir).resolve() / f"6_final.{suffix}" for suffix in ("v", "spef", "odb")}
    for path in files.values():
        if not path.is_file():
            raise PowerError(f"no {path}")
    return files


def activity(files, folder, cpu):
    """RTL and netlist runs around the model from reset into lock: the window, the netlist run's cycles
    and its dump of the window."""
    model = ["-f", str(MODEL_FILES)]
    plusargs = [f"+cestrel_params={PARAMS}", f"+cestrel_seed={SEED}"]

    # RTL RUN
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = folder / "tb_power_rtl.vvp"
    code, text, minutes = run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_power_logic",
                                    "-o", bench] + model + rtl + [TESTBENCH], folder / "rtl_compile.log", ROOT)
    cpu["icarus_rtl"] = minutes
    if code != 0 or text.strip():
        raise PowerError(f"compiling the RTL testbench failed or warned:\n{text}")
    code, text, minutes = run_tool(["vvp", "-n", bench, f"+cycles={RECORD_CYCLES}"] + plusargs,
                                   folder / "rtl_run.log", ROOT)
    cpu["icarus_rtl"] += minutes
    if code != 0 or "$finish called" not in text:
        raise PowerError(f"the RTL run stopped with code {code}, log in {folder / 'rtl_run.log'}")
    reference = read_cycles(text)
    choice = choose_window(reference)
    start, end = choice["start"], choice["start"] + WINDOW_CYCLES
    print(f"power_logic: lock at cycle {choice['lock_cycle']}, {choice['moves']} moves in lock "
          f"({choice['move_rate']:.3f} a cycle, at least {choice['spacing']} cycles apart), "
          f"window from cycle {start} with the code change at {choice['move']}", file=sys.stderr)

    # NETLIST RUN
    bench = folder / "tb_power_netlist.vvp"
    vcd = folder / "window.vcd"
    before = children_minutes()
    try:
        facts = gatelevel.compile_bench(files["v"], bench, "tb_power_logic", model + [str(TESTBENCH)])
    except gatelevel.GateLevelError as error:
        raise PowerError(f"compiling the netlist testbench: {error}") from error
    cpu["icarus_netlist"] = children_minutes() - before
    code, text, minutes = run_tool(["vvp", "-n", bench, f"+cycles={end}", f"+window={start}",
                                    f"+window_cycles={WINDOW_CYCLES}", f"+vcd={vcd}"] + plusargs,
                                   folder / "netlist_run.log", ROOT)
    cpu["icarus_netlist"] += minutes
    if code != 0 or "$finish called" not in text:
        raise PowerError(f"the netlist run stopped with code {code}, log in {folder / 'netlist_run.log'}")
    gate = read_cycles(text)
    if len(gate) != end + 1:
        raise PowerError(f"the netlist run logged {len(gate)} cycles, not {end + 1}")
    differ = compare_cycles(reference, gate, end)
    if differ is not None:
        raise PowerError(f"the netlist run differs from the RTL run at cycle {differ}: "
                         f"{reference[differ]} against {gate[differ]}")
    print(f"power_logic: netlist of {facts['cells']} cells and {facts['flops']} flops matches the RTL in LATE "
          f"and code up to cycle {end}", file=sys.stderr)
    return choice, gate, vcd


def liberty_power(files, vcd, folder, cpu):
    """report_power of the window's dump on the kit's TT Liberty, and the instances of the database."""
    instances_path = folder / "instances.txt"
    script = folder / "liberty.tcl"
    script.write_text(liberty_script(files["odb"], files["spef"], vcd, SCOPE.replace(".", "/"), instances_path))
    code, text, minutes = run_tool(["openroad", "-no_init", "-exit", script], folder / "liberty.log", folder)
    cpu["openroad"] = minutes
    if code != 0 or re.search(r"^\[ERROR", text, re.M) or "STA-1452" in text:
        raise PowerError(f"openroad failed, log in {folder / 'liberty.log'}")
    unannotated = UNANNOTATED.findall(text)
    if len(unannotated) != 1:
        raise PowerError("openroad: no activity annotation summary")
    if int(unannotated[0]):
        raise PowerError(f"openroad: {unannotated[0]} pins have no activity from the dump")
    return report_power_total(text), int(unannotated[0]), read_instances(instances_path.read_text())


def write_decks(files, gate, choice, vcd, database, folder, vdd):
    """The transient deck of the switching part and the leakage deck of the static part, with what each prints."""
    try:
        netlist = gatelevel.read_netlist(files["v"].read_text(), files["v"].name)
        models = gatelevel.cell_models()[1]
    except gatelevel.GateLevelError as error:
        raise PowerError(str(error)) from error
    cells = read_cdl(CDL_FILES)
    physical, fillers = physical_cells(netlist, database, cells)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    caps = read_spef(files["spef"].read_text()).capacitance
    changes = read_vcd(vcd.read_text(), SCOPE)
    start, end = choice["start"], choice["start"] + WINDOW_CYCLES
    window = Window(gate[start].time_ps, [gate[index].time_ps for index in range(start + 1, end + 1)], changes)
    first = min(history[0][0] for history in changes.values() if history)
    if abs(first - window.start_ps) > 0.01:
        raise PowerError(f"the dump starts at {first} ps, not at the window's {window.start_ps} ps")
    lines = modelfit.spice_lines([os.environ["SIGNOFF_NETLIST"]])
    loads = {block: block_loads(lines, block, [pin for owner, pin in CODE_PINS.values() if owner == block])
             for block in ("cestrel_codebuf", "cestrel_dac")}
    part = partition(netlist, models, window, set(HELD_INPUTS) | {"ckdiv", "late"})
    text, figures, checks, deck = logic_deck(netlist, cells, models, caps, loads, window, vdd, header, part=part)
    deck_path = folder / "logic.sp"
    deck_path.write_text(text)
    text, static_checks, states, supplies, size = static_deck(netlist, cells, models, part, vdd, header, physical)
    static_path = folder / "static.sp"
    static_path.write_text(text)
    modelfit.spiceinit(folder)
    deck.update({"static_path": static_path, "static_checks": static_checks, "supplies": supplies,
                 "states": states, "static_states": size["states"],
                 "physical": physical, "static_cells": size["cells"], "static_devices": size["devices"],
                 "all_cells": deck["cells"] + size["cells"], "all_devices": deck["devices"] + size["devices"]})
    spaced = sum(1 for instance in physical if cells[instance.cell].devices)
    print(f"power_logic: {len(part.changing)} nets change in the window; {deck['cells']} cells with "
          f"{deck['devices']} devices and {deck['flops']} flops in the transient, {len(part.tied)} nets tied; "
          f"{size['cells']} cells with {size['devices']} devices at {size['states']} input states and {spaced} "
          f"physical cells in the leakage deck, "
          f"{len(physical) - spaced} without devices and {fillers} fillers left out", file=sys.stderr)
    return deck_path, figures, checks, deck


def transistor_run(deck_path, figures, checks, vdd, cpu):
    """Energy of every cycle of the window in joules, after the levels are checked."""
    code, text, minutes = run_tool(["ngspice", "-b", deck_path.name], deck_path.with_suffix(".log"),
                                   deck_path.parent)
    cpu["ngspice"] = minutes
    if code != 0 or ERROR.search(text):
        raise PowerError(f"ngspice failed on {deck_path.name}, log in {deck_path.with_suffix('.log')}")
    values = meas_values(text, set(figures) | set(checks))
    failed = level_failures(values, checks, vdd)
    if failed:
        raise PowerError(f"{len(failed)} nodes of the transistor run leave the netlist run: " + "; ".join(failed[:8]))
    return [-values[name] * vdd for name in figures]


def static_run(deck, vdd, cpu):
    """Leakage power in watts of the static part and of the physical cells."""
    path = deck["static_path"]
    code, text, cpu["static"] = run_tool(["ngspice", "-b", path.name], path.with_suffix(".log"), path.parent)
    if code != 0 or ERROR.search(text):
        raise PowerError(f"ngspice failed on {path.name}, log in {path.with_suffix('.log')}")
    return (static_leakage(text, deck["static_checks"], deck["states"], vdd),
            spacer_leakage(text, deck["supplies"], deck["physical"], vdd))


def logic_power(flow_dir, folder, vdd):
    """Power of the routed logic in lock at 4.0 GHz on the kit's cell transistor netlists, with the
    Liberty figure of the same window beside it."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise PowerError(f"{name} is not set")
    files = flow_files(flow_dir)
    folder = pathlib.Path(folder).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}

    choice, gate, vcd = activity(files, folder, cpu)
    liberty_w, unannotated, database = liberty_power(files, vcd, folder, cpu)
    started = time.process_time()
    deck_path, figures, checks, deck = write_decks(files, gate, choice, vcd, database, folder, vdd)
    cpu["deck"] = (time.process_time() - started) / 60
    static_w, spacer_w = static_run(deck, vdd, cpu)
    switching = transistor_run(deck_path, figures, checks, vdd, cpu)

    # The static part holds still, so it adds its leakage over each cycle.
    bounds = deck["bounds_ps"]
    energies = [energy + static_w * (end - begin) * 1e-12
                for energy, begin, end in zip(switching, bounds, bounds[1:])]
    span_ps = bounds[-1] - bounds[0]
    start = choice["start"]
    result = {
        "logic_mw": (sum(energies) / (span_ps * 1e-12) + spacer_w) * 1e3,
        "logic_lock_mw": (lock_energy(energies, choice["move_rate"]) / (span_ps / WINDOW_CYCLES * 1e-12)
                          + spacer_w) * 1e3,
        "logic_spacer_uw": spacer_w * 1e6,
        "logic_static_uw": static_w * 1e6,
        "logic_liberty_mw": liberty_w * 1e3,
        "window_ns": span_ps / 1e3,
        "window_start_ns": gate[start].time_ps / 1e3,
        "cycles": WINDOW_CYCLES,
        "moves_in_window": len([move for move in moves(gate) if start < move <= start + WINDOW_CYCLES]),
        "lock_move_rate": choice["move_rate"],
        "logic_devices": deck["all_devices"],
        "logic_load_devices": deck["load_devices"],
        "logic_cells": deck["all_cells"],
        "logic_flops": deck["flops"],
        "logic_changing_nets": deck["changing"],
        "logic_tied_nets": deck["tied"],
        "logic_switching_cells": deck["cells"],
        "logic_switching_devices": deck["devices"],
        "logic_static_cells": deck["static_cells"],
        "logic_static_devices": deck["static_devices"],
        "logic_static_states": deck["static_states"],
        "liberty_unannotated_pins": unannotated,
    }
    for cycle, energy in enumerate(energies, start=1):
        result[f"logic_cycle{cycle}_fj"] = energy * 1e15
    for step, minutes in cpu.items():
        result[f"logic_{step}_cpu_minutes"] = minutes
    result["logic_cpu_minutes"] = sum(cpu.values())
    return result


def children_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
