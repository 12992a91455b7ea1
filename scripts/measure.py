"""Edge timing and lock figures from ngspice wrdata tables, and the CPU time of simulator runs."""

import bisect
import math
import os
import resource


class MeasureError(Exception):
    pass


# TABLES
def line_fields(path):
    """Fields of every line of a text file that holds any."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return lines


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = line_fields(path)
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in ["time"] + list(names):
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = header.index(key)
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric") from error
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number} holds nan")
        for name, index in columns.items():
            table[name].append(values[index])
    if len(table["time"]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    if any(b < a for a, b in zip(table["time"], table["time"][1:])):
        raise MeasureError(f"{path} time does not increase")
    return table


# EDGES
def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated linearly."""
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def paired_delays(reference_edges, signal_edges, window):
    """Delay from each reference edge to the first signal edge within window after it."""
    delays = []
    position = 0
    for edge in reference_edges:
        while position < len(signal_edges) and signal_edges[position] < edge:
            position += 1
        if position == len(signal_edges):
            break
        delay = signal_edges[position] - edge
        if delay <= window:
            delays.append(delay)
    return delays


# LOCK
def sample_code(time, bits, at, level):
    """Unsigned code of bit traces (most significant first) sampled at one time."""
    index = bisect.bisect_left(time, at)
    if index == len(time):
        raise MeasureError(f"no sample at or after {at}")
    code = 0
    for trace in bits:
        code = 2 * code + (1 if trace[index] > level else 0)
    return code


def lock_start(time, lock, level):
    """Time from which lock stays high to the end, or None."""
    if lock[-1] <= level:
        return None
    start = None
    for index in range(len(lock) - 1, -1, -1):
        if lock[index] <= level:
            start = time[index + 1]
            break
    return time[0] if start is None else start


def loop_figures(table, vdd, period, code_names, settle_edges=4):
    """Lock flag, static quarter-phase error and dither codes from a whole-loop table.

    LOCK rises on a reversal, so the dither is taken from the code held as LOCK
    rose to the end of the run. The static error weights each code of the
    dither equally, so it does not depend on where in the dither the run stops.
    Edges within settle_edges after a code change are left out, because vfine
    is still moving.
    """
    level = vdd / 2
    time = table["time"]
    figures = {"locked": 0}
    start = lock_start(time, table["lock"], level)
    if start is None:
        return figures
    bits = [table[name] for name in code_names]
    edges0 = crossings(time, table["out0"], level)
    codes = [sample_code(time, bits, edge, level) for edge in edges0]
    settled = settled_edges(codes, settle_edges)
    locked = [index for index, edge in enumerate(edges0) if edge >= start]
    if len(locked) < 2:
        raise MeasureError("fewer than two OUT0 edges after lock")
    if locked[0] == 0:
        raise MeasureError("no OUT0 edge before lock, so the code held as LOCK rose is not known")
    begin = locked[0] - 1
    while begin > 0 and codes[begin - 1] == codes[locked[0] - 1]:
        begin -= 1
    dither = range(begin, len(edges0))
    edges90 = [t for t in crossings(time, table["out90"], level) if t >= edges0[begin]]
    by_code = {}
    for index in dither:
        delay = paired_delays([edges0[index]], edges90, period)
        if settled[index] and delay:
            by_code.setdefault(codes[index], []).append(delay[0])
    codes = [codes[index] for index in dither]
    figures.update({"code_min": min(codes), "code_max": max(codes), "lock_ns": start * 1e9})
    if max(codes) - min(codes) > 1:
        return figures
    if not by_code:
        raise MeasureError("no settled OUT0 edge with an OUT90 edge within a period in the dither")
    error = sum(sum(delays) / len(delays) for delays in by_code.values()) / len(by_code) - period / 4
    figures.update({
        "locked": 1,
        "qerr_abs_ps": abs(error) * 1e12,
        "qerr_ps": error * 1e12,
        "locked_cycles": sum(len(delays) for delays in by_code.values()),
    })
    return figures


def settled_edges(codes, count):
    """For each edge, whether the code has held for at least count edges before it."""
    settled = []
    held = 0
    for index, code in enumerate(codes):
        held = held + 1 if index and code == codes[index - 1] else 0
        settled.append(held >= count)
    return settled


# STEP RESPONSE
def read_moves(path):
    """Moves logged by the loop monitor: (cycle, up, fine code before the move) a line."""
    lines = line_fields(path)
    moves = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 3 or fields[1] not in ("up", "down"):
            raise MeasureError(f"{path}:{number} is not a move")
        try:
            cycle, fine = int(fields[0]), int(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not a move") from error
        if moves and cycle <= moves[-1][0]:
            raise MeasureError(f"{path}:{number} cycle does not increase")
        moves.append((cycle, fields[1] == "up", fine))
    return moves


def first_reversal(moves):
    """Index of the first move against the one before it."""
    if len(moves) < 2:
        raise MeasureError(f"{len(moves)} moves, the response needs two and a reversal")
    reversal = next((index for index in range(1, len(moves)) if moves[index][1] != moves[index - 1][1]), None)
    if reversal is None:
        raise MeasureError("the code never reverses")
    return reversal


def response_cycles(moves):
    """Cycles from the start to the first move and the second move, the moves made before the first
    reversal (negative where they go down), and the cycles to that reversal."""
    reversal = first_reversal(moves)
    return moves[0][0], moves[1][0], reversal if moves[0][1] else -reversal, moves[reversal][0]


def reversal_cycles(moves):
    """Cycles from the start to every reversal."""
    return [cycle for (cycle, up, _), (_, previous, _) in zip(moves[1:], moves) if up != previous]


def read_decisions(path):
    """Decisions logged by the loop monitor: {cycle: True where the logic reads "more"}, every cycle from 1."""
    lines = line_fields(path)
    decisions = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2 or fields[1] not in ("more", "less") or not fields[0].isdigit():
            raise MeasureError(f"{path}:{number} is not a decision")
        if int(fields[0]) != number:
            raise MeasureError(f"{path}:{number} logs cycle {fields[0]}, expected {number}")
        decisions[number] = fields[1] == "more"
    return decisions


def turn_latency(moves, decisions, index):
    """Cycles from a move to the first decision that reads against it, before the next move or the end of the log.

    The decision that triggered the move must read its way, so a log of the
    wrong sign or of another run fails.
    """
    cycle, up, _ = moves[index]
    if decisions.get(cycle - 1) != up:
        raise MeasureError(f"the decision before the move at cycle {cycle} does not read {'more' if up else 'less'}")
    end = moves[index + 1][0] if index + 1 < len(moves) else max(decisions) + 1
    for later in range(cycle + 1, end):
        if later not in decisions:
            raise MeasureError(f"no decision logged at cycle {later}")
        if decisions[later] != up:
            return later - cycle
    raise MeasureError(f"the decisions do not turn after the move at cycle {cycle} before cycle {end}")


def decision_latencies(moves, decisions):
    """Turn latencies after the move that reaches the first reversal's code and after the reversal,
    and the lesser of the two.

    Only those two moves take the line across the detector threshold, because
    the moves before them walk towards it. The threshold lies somewhere between
    the two dither codes, so one of the two crosses it in at most half a step,
    which the DAC covers well inside half a cycle. The lesser count is then the
    loop's own latency, while the other also depends on where the threshold lies.
    """
    reversal = first_reversal(moves)
    for cycle, up, _ in moves:
        if decisions.get(cycle - 1) != up:
            raise MeasureError(f"the decision before the move at cycle {cycle} does not read {'more' if up else 'less'}")
    arrival = turn_latency(moves, decisions, reversal - 1)
    after_reversal = turn_latency(moves, decisions, reversal)
    return arrival, after_reversal, min(arrival, after_reversal)


def model_error_pct(transistor, model):
    """Largest relative difference of the model's response from the transistor run, in %.

    A response is the cycles to the first move and to the second move, the
    moves before the first reversal, the cycles to that reversal and the
    decision latency. The phase step is the same in time on both runs, so a
    model whose lock point or step differs makes a different number of moves.
    The moves are counted negative where they go down, so a model that sets off
    the other way differs by more than 100%.
    """
    if len(transistor) != 5 or len(model) != 5:
        raise MeasureError("a response is four counts and the decision latency, on both runs")
    if transistor[2] == 0 or min(transistor[:2] + transistor[3:]) <= 0:
        raise MeasureError("a transistor response needs moves and positive cycle counts")
    if min(model[:2] + model[3:]) < 0:
        raise MeasureError("model cycle counts must not be negative")
    return max(abs(m - t) / abs(t) for t, m in zip(transistor, model)) * 100


# CPU TIME
def wait_cpu_minutes(process):
    """Wait for a started process: its exit code, and the CPU minutes (user and system) of it and its children."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except ChildProcessError as error:
        raise MeasureError(f"process {process.pid} is no child left to wait for") from error
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (usage.ru_utime + usage.ru_stime) / 60


def own_cpu_minutes():
    """CPU minutes of this process and of every child it has waited for."""
    usages = [resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages) / 60
