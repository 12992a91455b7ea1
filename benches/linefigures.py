import pathlib
import re

TAPS = 8
BANK_UNITS = 8
DAC_CODES = 16
BANK_TOP = BANK_UNITS * DAC_CODES      # f = 128: every bank unit on, fine line off
RAIL = BANK_TOP + DAC_CODES            # f = 144: fine line on the on rail, the highest code
SWEPT_TAPS = (0, TAPS - 1)

FAILURE = re.compile(r"error|fail|abort|too small|converge|\bnan\b", re.IGNORECASE)
# ngspice goes on to its next operating-point method after these, and a point it cannot find
# stops the run with an error that FAILURE catches.
STEPPING = re.compile(r"^warning: (dynamic|true) gmin stepping failed$", re.IGNORECASE)


class LineError(Exception):
    pass


def cell_text(netlist):
    text = ""
    for line in netlist.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        text += (pathlib.Path(match.group(1)).read_text() if match else line) + "\n"
    return text


def unit_device(cells):
    """Model and instance parameters of the bank unit, as drawn in the segment."""
    body = re.search(r"^\.subckt cestrel_segment .*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise LineError("cestrel_segment is not in the netlist")
    for line in body.group(0).splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "Nn" and tokens[1] == "BANK0" and tokens[3] == "BANK0":
            return " ".join(tokens[5:])
    raise LineError("no bank unit on BANK0 in cestrel_segment")


def junctions(nfin):
    """Junction areas and perimeters of a device of nfin fins, as the netlisted cells carry them."""
    area = f"{{{nfin}*7.29e-16}}"
    perimeter = f"{{{nfin}*2.7e-08+5.4e-08}}"
    return f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"


def gray(code):
    return code ^ (code >> 1)


def sweep_codes():
    codes = []
    for tap in range(TAPS):
        if tap in SWEPT_TAPS:
            codes += [(tap, f) for f in range(RAIL + 1)]
        else:
            codes += [(tap, f) for f in (0, BANK_TOP, RAIL)]
    return codes


def line_state(tap, f):
    """Control-line state of one code: tap, bank units on, DAC code and fine-line mode."""
    if not 0 <= tap < TAPS or not 0 <= f <= RAIL:
        raise LineError(f"code {tap}/{f} is out of range")
    if f == RAIL:
        return {"tap": tap, "units": BANK_UNITS, "dac": DAC_CODES - 1, "fine": "on"}
    return {"tap": tap, "units": f // DAC_CODES, "dac": f % DAC_CODES, "fine": "vfine"}


def check_log(text):
    for line in text.splitlines():
        if FAILURE.search(line) and not STEPPING.match(line.strip()):
            raise LineError(f"simulation reported: {line.strip()}")


def parse_delays(text, codes, name="d"):
    """Delays in ps, keyed by (tap, f), from the ngspice output of the line decks, measured as
    NAME_TAP_F."""
    check_log(text)
    delays = {}
    for match in re.finditer(rf"^{name}_(\d+)_(\d+)\s*=\s*(\S+)", text, re.MULTILINE):
        code = (int(match.group(1)), int(match.group(2)))
        try:
            value = float(match.group(3))
        except ValueError:
            raise LineError(f"unreadable delay for code {code}: {match.group(3)}")
        if code in delays:
            raise LineError(f"code {code} measured twice")
        if not 0 < value < 1e-9:
            raise LineError(f"delay of code {code} is {value} s, outside 0 to 1 ns")
        delays[code] = value * 1e12
    missing = [code for code in codes if code not in delays]
    if missing:
        raise LineError(f"{len(missing)} codes not measured, first {missing[0]}")
    return delays


def figures(delays):
    """The five line figures."""
    def delay(tap, f):
        if (tap, f) not in delays:
            raise LineError(f"code {tap}/{f} not measured")
        return delays[(tap, f)]

    # coarse steps against the bank range at the setting below
    ratios = []
    for tap in range(TAPS - 1):
        step = delay(tap + 1, 0) - delay(tap, 0)
        if step <= 0:
            raise LineError(f"coarse step {tap} to {tap + 1} is not positive ({step:.3f} ps)")
        ratios.append((delay(tap, BANK_TOP) - delay(tap, 0)) / step)

    # single-code steps of the full sweeps
    lsb = 0.0
    for tap in SWEPT_TAPS:
        for f in range(RAIL):
            lsb = max(lsb, abs(delay(tap, f + 1) - delay(tap, f)))

    # every measured pair of neighbouring codes within one coarse setting
    falls = 0
    for tap in range(TAPS):
        measured = sorted(f for (t, f) in delays if t == tap)
        for low, high in zip(measured, measured[1:]):
            if delays[(tap, high)] < delays[(tap, low)]:
                falls += 1

    return {
        "seg_delay_min_ps": delay(0, 0),
        "seg_delay_max_ps": delay(TAPS - 1, RAIL),
        "bank_over_coarse": min(ratios),
        "lsb_max_ps": lsb,
        "nonmonotonic_steps": falls,
    }


def context_figures(context, static):
    """Figures of the sweep in context: context holds the delays of each segment read there,
    {segment: {(tap, f): ps}}, and static the delays of the sweep. Steps are taken between
    neighbouring codes of one setting that were both read in context."""
    if not context:
        raise LineError("no segment read in context")
    lsb, falls, shift = 0.0, 0, None
    for segment, delays in sorted(context.items()):
        if len(delays) < 2:
            raise LineError(f"{segment}: fewer than two codes read in context")
        for (tap, f), delay in sorted(delays.items()):
            if (tap, f) not in static:
                raise LineError(f"code {tap}/{f} read in context but not in the sweep")
            difference = delay - static[(tap, f)]
            if shift is None or abs(difference) > abs(shift):
                shift = difference
            if (tap, f + 1) in delays:
                step = delays[(tap, f + 1)] - delay
                lsb = max(lsb, abs(step))
                falls += step < 0
    return {"lsb_max_context_ps": lsb, "nonmonotonic_context_steps": falls, "context_shift_ps": shift}


def worst_figures(static, context):
    """LSB and monotonicity of the rows: the worse of the static sweep and the sweep in context."""
    return {"lsb_max_ps": max(static["lsb_max_ps"], context["lsb_max_context_ps"]),
            "nonmonotonic_steps": max(static["nonmonotonic_steps"], context["nonmonotonic_context_steps"])}


def format_figures(values):
    digits = {"seg_delay_min_ps": 3, "seg_delay_max_ps": 3, "bank_over_coarse": 3, "lsb_max_ps": 4, "nonmonotonic_steps": 0}
    return [f"{name} = {values[name]:.{digits[name]}f}" for name in digits]
