#!/usr/bin/env python3
import collections
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logicresults as lr  # noqa: E402

TOP = "cestrel_ctrl"
LOCK_CASE = ("lock_4g0_typical", "tests/cases/model_tt.params", 5)

# Threshold flavours of the kit that have no Verilog models. Their function is
# that of the RVT cell of the same name, and the RVT models carry no delay.
KIT_SUFFIX = "_ASAP7_75t_R"
OTHER_SUFFIXES = ("_ASAP7_75t_L", "_ASAP7_75t_SL")

KIT_NOTE = re.compile(r"^(\S+\.v):\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
LOCK_TIME = re.compile(r"^case (\S+): lock from reset: lock after (-?[0-9.]+) ns at \d+/\d+$", re.MULTILINE)
GATE_SUMMARY = re.compile(r"^case (\S+): (\d+) CKDIV edges with unknown outputs, settling ([0-9.]+) ps$", re.MULTILINE)

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bB][01])|(\d+)|([()\[\]:;,.=])", re.S)


class GateLevelError(Exception):
    pass


# VERILOG TEXT
def tokens(text, where="netlist"):
    """Tokens of Verilog text as (kind, value), comments dropped and escaped names without their backslash."""
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GateLevelError(f"{where}: cannot read from {text[position:position + 40]!r}")
        position = match.end()
        escaped, word, constant, number, mark = match.groups()
        if escaped is not None:
            found.append(("name", escaped))
        elif word is not None:
            found.append(("name", word))
        elif constant is not None:
            found.append(("constant", constant[-1]))
        elif number is not None:
            found.append(("number", int(number)))
        elif mark is not None:
            found.append(("mark", mark))
    return found


class _Reader:
    def __init__(self, items, where):
        self.items = items
        self.where = where
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", None)

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value is not None and item[1] != value):
            raise GateLevelError(f"{self.where}: expected {value or kind}, found {item[1]!r} at token {self.index}")
        self.index += 1
        return item[1]

    def accept(self, value):
        if self.peek() == ("mark", value):
            self.index += 1
            return True
        return False


# CELL MODELS
def cell_models():
    """Files and ports of the kit's Verilog cell models (RVT, TT).

    The tap, filler and decap cells are modelled only in the flow's empty.v,
    which may hold cells without ports alone. The flow's dff.v is left out,
    because it declares DFFHQNx1 again.
    """
    if "FLOW_HOME" not in os.environ:
        raise GateLevelError("FLOW_HOME is not set, so the kit's cell models cannot be found")
    folder = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell"
    files = sorted(folder.glob("asap7sc7p5t_*.v"))
    if not files:
        raise GateLevelError(f"no cell models asap7sc7p5t_*.v in {folder}")
    physical = folder / "empty.v"
    if not physical.is_file():
        raise GateLevelError(f"no {physical}")
    for name, (inputs, outputs) in read_models([physical]).items():
        if inputs or outputs:
            raise GateLevelError(f"{physical} models {name} with ports, as an empty cell")
    files.append(physical)
    return files, read_models(files)


def statements(text, where):
    """Statements of Verilog text as lists of (kind, value) tokens, with endmodule standing alone."""
    found, current = [], []
    for token in tokens(text, where):
        if token == ("mark", ";"):
            found.append(current)
            current = []
        elif token == ("name", "endmodule") and not current:
            found.append([token])
        else:
            current.append(token)
    if current:
        raise GateLevelError(f"{where}: text ends inside a statement "
                             f"({' '.join(str(value) for _, value in current[:6])} ...)")
    return found


def read_models(files):
    """Ports of every cell model: name -> (inputs, outputs)."""
    models = {}
    for path in files:
        text = path.read_text()
        text = re.sub(r"^\s*`.*$", "", text, flags=re.MULTILINE)
        text = re.sub(r"\bprimitive\b.*?\bendprimitive\b", "", text, flags=re.DOTALL)
        text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)
        name = None
        for statement in statements(text, path.name):
            if not statement:
                continue
            keyword = statement[0][1]
            if keyword == "endmodule":
                name = None
            elif keyword == "module":
                if len(statement) < 2 or statement[1][0] != "name":
                    raise GateLevelError(f"{path.name}: module without a name")
                name = statement[1][1]
                if name in models:
                    raise GateLevelError(f"{path.name}: cell {name} is declared twice")
                models[name] = (set(), set())
            elif name and keyword in ("input", "output"):
                ports = {value for kind, value in statement[1:] if kind == "name"}
                models[name][0 if keyword == "input" else 1].update(ports)
    return models


# NETLIST
@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict        # pin: net, None where left open


@dataclasses.dataclass
class Netlist:
    module: str
    ports: dict       # bit name: "input" or "output"
    instances: list
    aliases: dict     # net: net it is assigned from

    def net(self, name):
        while name in self.aliases:
            name = self.aliases[name]
        return name


def read_netlist(text, where="netlist"):
    """The flat module of a routed gate netlist: its ports by bit, its cell instances and its assigns."""
    reader = _Reader(tokens(text, where), where)
    reader.take("name", "module")
    module = reader.take("name")
    reader.take("mark", "(")
    while not reader.accept(")"):
        reader.take("name")
        reader.accept(",")
    reader.take("mark", ";")

    widths, ports, instances, aliases = {}, {}, [], {}

    def declared(kind):
        bits = None
        if reader.accept("["):
            high = reader.take("number")
            reader.take("mark", ":")
            low = reader.take("number")
            reader.take("mark", "]")
            bits = list(range(high, low - 1, -1) if high >= low else range(high, low + 1))
        while True:
            name = reader.take("name")
            if name in widths:
                raise GateLevelError(f"{where}: {name} declared twice")
            widths[name] = bits
            if kind in ("input", "output"):
                for bit in ([name] if bits is None else [f"{name}[{index}]" for index in bits]):
                    ports[bit] = kind
            if reader.accept(";"):
                return
            reader.take("mark", ",")

    def reference():
        kind, value = reader.peek()
        if kind == "constant":
            reader.take()
            return "1'b" + value
        name = reader.take("name")
        if reader.accept("["):
            index = reader.take("number")
            reader.take("mark", "]")
            if widths.get(name) is None or index not in widths[name]:
                raise GateLevelError(f"{where}: {name}[{index}] is no bit of a declared bus")
            return f"{name}[{index}]"
        if widths.get(name, None) is not None:
            raise GateLevelError(f"{where}: bus {name} connected whole")
        return name

    while True:
        word = reader.take("name")
        if word == "endmodule":
            break
        if word in ("input", "output", "wire"):
            declared(word)
        elif word == "inout":
            raise GateLevelError(f"{where}: inout ports are not read")
        elif word == "assign":
            target = reference()
            reader.take("mark", "=")
            source = reference()
            reader.take("mark", ";")
            if target in aliases:
                raise GateLevelError(f"{where}: {target} assigned twice")
            aliases[target] = source
        else:
            name = reader.take("name")
            reader.take("mark", "(")
            pins = {}
            while not reader.accept(")"):
                reader.take("mark", ".")
                pin = reader.take("name")
                reader.take("mark", "(")
                if reader.accept(")"):
                    pins[pin] = None
                else:
                    pins[pin] = reference()
                    reader.take("mark", ")")
                reader.accept(",")
            reader.take("mark", ";")
            instances.append(Instance(word, name, pins))
    if reader.peek()[0] != "end":
        raise GateLevelError(f"{where}: text after endmodule")
    return Netlist(module, ports, instances, aliases)


def model_name(cell):
    for suffix in OTHER_SUFFIXES:
        if cell.endswith(suffix):
            return cell[: -len(suffix)] + KIT_SUFFIX
    return cell


def clock_depths(netlist, models, where="netlist"):
    """Cells between an input port and the CLK pin of every flop: {instance: (port, depth)}."""
    inputs = {bit for bit, kind in netlist.ports.items() if kind == "input"}
    drivers = {}
    for instance in netlist.instances:
        for pin in models[model_name(instance.cell)][1]:
            if instance.pins.get(pin):
                drivers[netlist.net(instance.pins[pin])] = instance
    depths = {}
    for instance in netlist.instances:
        if "CLK" not in models[model_name(instance.cell)][0]:
            continue
        net = netlist.net(instance.pins.get("CLK"))
        depth = 0
        while net not in inputs:
            if net not in drivers or depth > len(netlist.instances):
                raise GateLevelError(f"{where}: the clock of {instance.name} ({net or 'open'}) "
                                     "comes from no input port")
            driver = drivers[net]
            cell_inputs = models[model_name(driver.cell)][0]
            if len(cell_inputs) != 1:
                raise GateLevelError(f"{where}: the clock of {instance.name} passes through {driver.name} "
                                     f"({driver.cell}), not a buffer")
            net = netlist.net(driver.pins.get(next(iter(cell_inputs))))
            depth += 1
        depths[instance.name] = (net, depth)
    return depths


def check_netlist(text, models, where="netlist"):
    """Facts of a netlist that every cell of it has a model for, with a balanced clock tree."""
    netlist = read_netlist(text, where)
    if netlist.module != TOP:
        raise GateLevelError(f"{where}: module {netlist.module}, not {TOP}")
    instances = netlist.instances
    cells = collections.Counter(instance.cell for instance in instances)
    missing = sorted(cell for cell in cells if model_name(cell) not in models)
    if missing:
        raise GateLevelError(f"{where}: no cell model for {', '.join(missing)}")
    for instance in instances:
        unknown = set(instance.pins) - set().union(*models[model_name(instance.cell)])
        if unknown:
            raise GateLevelError(f"{where}: {instance.name} ({instance.cell}) has no pin "
                                 f"{', '.join(sorted(unknown))}")

    # With zero delay, a flop one clock buffer behind another takes the other's
    # new output on the same edge, so every flop must be equally deep.
    depths = clock_depths(netlist, models, where)
    if not depths:
        raise GateLevelError(f"{where}: no flops")
    roots = {root for root, _ in depths.values()}
    levels = {depth for _, depth in depths.values()}
    if len(roots) != 1 or len(levels) != 1:
        raise GateLevelError(f"{where}: flops clocked from {', '.join(sorted(roots))} through "
                             f"{min(levels)} to {max(levels)} cells")

    ties = {netlist.net(instance.pins.get("H")) for instance in instances
            if model_name(instance.cell).startswith("TIEHI")}
    ties.add("1'b1")
    no_reset = [instance.name for instance in instances if instance.name in depths
                and all(netlist.net(instance.pins.get(pin, "1'b1")) in ties for pin in ("RESETN", "SETN"))]
    return {
        "cells": len(instances),
        "cell_types": len(cells),
        "flops": len(depths),
        "flops_without_reset": len(no_reset),
        "other_flavour_cells": sum(count for cell, count in cells.items() if model_name(cell) != cell),
        "clock_depth": levels.pop(),
    }


# COMPILE AND RUN
def run(command, log):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    return result.returncode, text


def compile_notes(text, model_files):
    """Fails on every line of a compile log other than the kit's known notes."""
    known = {str(path) for path in model_files}
    for line in text.splitlines():
        match = KIT_NOTE.match(line)
        if not match or match.group(1) not in known:
            raise GateLevelError(f"compile: {line}")


def compile_bench(netlist, target, top, sources, defines=(), includes=()):
    """Compiles a testbench around a gate-level netlist of cestrel_ctrl with the kit's cell models.

    sources are passed to iverilog as they are, from the project's root, so that
    "-f" lists may be among them; the testbench instantiates cestrel_ctrl. Cells
    of other threshold flavours are compiled as their RVT models, from a copy of
    the netlist beside target. Returns the facts of the netlist.
    """
    netlist = pathlib.Path(netlist).resolve()
    target = pathlib.Path(target).resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    model_files, models = cell_models()
    text = netlist.read_text()
    facts = check_netlist(text, models, netlist.name)
    if facts["other_flavour_cells"]:
        netlist = target.with_name(target.stem + "_netlist.v")
        netlist.write_text(re.sub(r"_ASAP7_75t_S?L\b", KIT_SUFFIX, text))

    # Zero delay: every path and timing check in the kit's models is 0, and
    # Icarus runs no timing checks, so the specify blocks are left out.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", target]
    command += [f"-D{define}" for define in defines]
    command += [f"-I{include}" for include in includes]
    command += list(sources) + [netlist] + model_files
    code, log = run(command, target.with_suffix(".compile.log"))
    if code != 0:
        raise GateLevelError(f"compiling {target.name} failed:\n{log}")
    compile_notes(log, model_files)
    return facts


def lock_figures(name, text):
    """Lock time in ns (-1 without lock), CKDIV edges with unknown outputs and output settling in ps."""
    found = [match for match in LOCK_TIME.findall(text) if match[0] == name]
    if len(found) != 1:
        raise GateLevelError(f"case {name}: {len(found)} lock time lines in its log")
    summary = GATE_SUMMARY.findall(text)
    if len(summary) != 1 or summary[0][0] != name:
        raise GateLevelError(f"case {name}: no single gate-level summary line in its log")
    return float(found[0][1]), int(summary[0][1]), float(summary[0][2])


# FIGURES
def figures(netlist, folder):
    """Reset test and lock from reset (lock_4g0_typical) on a gate-level netlist of cestrel_ctrl.

    Returns the figures by name. gate_lock_ns is -1 when the case does not lock.
    Raises GateLevelError when a step cannot run or its log cannot be read.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # RESET TEST
    reset = folder / "tb_reset.vvp"
    facts = compile_bench(netlist, reset, "tb_reset", ["tests/rtl/tb_reset.sv"], defines=["GATE_LEVEL"],
                          includes=["tests/rtl"])
    print(f"gatelevel: {facts['cells']} cells of {facts['cell_types']} types, {facts['flops']} flops "
          f"({facts['flops_without_reset']} without reset), clock tree {facts['clock_depth']} cells deep, "
          f"{facts['other_flavour_cells']} cells of other threshold flavours", file=sys.stderr)
    code, text = run(["vvp", "-n", reset], folder / "tb_reset.log")
    try:
        unknown, other = lr.reset_figures(text)
    except lr.LogicError as error:
        raise GateLevelError(str(error)) from error
    if code != 0 and unknown + other == 0:
        raise GateLevelError(f"tb_reset stopped with code {code} and no failed check")

    # LOCK FROM RESET
    name, params, seed = LOCK_CASE
    bench = folder / "tb_logic.vvp"
    compile_bench(netlist, bench, "tb_logic", ["-f", "model/cestrel_model.f", "tests/logic/tb_logic.sv"],
                  defines=["GATE_LEVEL"])
    log = folder / f"{name}.log"
    code, text = run(["vvp", "-n", bench, f"+case={name}", f"+cestrel_params={params}", f"+cestrel_seed={seed}"], log)
    try:
        failures = lr.case_failures(name, text)
    except lr.LogicError as error:
        raise GateLevelError(str(error)) from error
    if code != 0:
        raise GateLevelError(f"case {name} stopped with code {code}, log in {log}")
    lock_ns, unknown_edges, settle_ps = lock_figures(name, text)
    print(f"gatelevel: {name}: {failures} failed checks, lock after {lock_ns} ns", file=sys.stderr)

    return {
        "gate_reset_unknown_outputs": unknown,
        "gate_reset_failures": other,
        "gate_lock_failures": failures,
        "gate_lock_unknown_edges": unknown_edges,
        "gate_lock_ns": lock_ns,
        "gate_lock_settle_ps": settle_ps,
        "gate_cases": 2,
    }


def main(argv):
    if len(argv) != 3:
        print("usage: gatelevel.py NETLIST FOLDER", file=sys.stderr)
        return 2
    try:
        results = figures(argv[1], argv[2])
    except (GateLevelError, OSError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
