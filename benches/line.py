#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linefigures as lf  # noqa: E402

EDGE_PS = 20            # drive edge after the operating point
BUFFER_EDGE_PS = 300    # drive edge when the code buffer loads its code first
OTHER_SEGMENTS = 4
STAND_IN = "1k"
SETTLED = 0.02          # line within 2% of its rail at the drive edge
NODE_SETTLED = 0.002    # loaded node within 0.2% of VDD at the drive edge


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
        raise lf.LineError("cestrel_segment is not in the netlist")
    for line in body.group(0).splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "Nn" and tokens[1] == "BANK0" and tokens[3] == "BANK0":
            return " ".join(tokens[5:])
    raise lf.LineError("no bank unit on BANK0 in cestrel_segment")


def bus(name):
    return " ".join(f"{name}{k}" for k in range(8))


def netlist_part(cells, with_buffer):
    edge = BUFFER_EDGE_PS if with_buffer else EDGE_PS
    lines = [
        "line bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".options klu noinit",
        "",
        "* SUPPLY AND DRIVE",
        "vdd vdd 0 {vdd}",
        f"vck ck 0 pulse(0 {{vdd}} {edge}p 15p 15p 1n 2n)",
        "rck ck ckr 50",
        "xdrive ckr in vdd 0 cestrel_fanout",
        "",
        "* SEGMENT AND THE NEXT SEGMENT INPUT",
        f"xdut in out {bus('sel')} {bus('selb')}",
        f"+ {bus('bank')} fine vdd 0 cestrel_segment",
        "Nnextp nexta out vdd vdd pmos_lvt l=20n nfin=4",
        "Nnextn nexta out 0 0 nmos_lvt l=20n nfin=4",
        "Nnext2p nextb nexta vdd vdd pmos_lvt l=20n nfin=4",
        "Nnext2n nextb nexta 0 0 nmos_lvt l=20n nfin=4",
        "cnexta nexta 0 {0.15f*wire_scale*cap_scale}",
        "cnextb nextb 0 {0.15f*wire_scale*cap_scale}",
        "* In the master the segment's input and output nets also carry the wire estimates of",
        "* the line level and of the neighbouring segment's own port, 0.15 fF each.",
        "cwirein in 0 {0.15f*wire_scale*cap_scale}",
        "cwireout out 0 {0.3f*wire_scale*cap_scale}",
        "",
        "* DAC",
        "xdac d0 d1 d2 d3 fvf fine vdd 0 cestrel_dac",
    ]
    for bit in range(4):
        lines += [f"vd{bit} d{bit}s 0 0", f"rd{bit} d{bit}s d{bit} {STAND_IN}"]
    lines += ["vfvf fvfs 0 0", f"rfvf fvfs fvf {STAND_IN}"]

    if with_buffer:
        # The buffer's flops are dynamic and have no DC state, so each run starts with CKDIV
        # high and loads the code on a falling edge well ahead of the drive edge.
        lines += ["", "* CODE BUFFER",
                  "vckdiv ckdivs 0 pwl(0 {vdd} 2p {vdd} 17p 0)", "rckdiv ckdivs ckdiv 50",
                  f"xbuf ckdiv {bus('c')} {bus('b')} fon foff",
                  f"+ {bus('sel')} {bus('selb')} {bus('bank')} fine vdd 0 cestrel_codebuf"]
        for name in [f"c{k}" for k in range(8)] + [f"b{k}" for k in range(8)] + ["fon", "foff"]:
            lines += [f"v{name} {name}s 0 0", f"r{name} {name}s {name} {STAND_IN}"]
    else:
        # Sources behind 1 kohm stand in for the code buffer. The fine line's rail driver is
        # opened by raising its resistor, in place of the buffer's high-impedance state.
        lines += ["", "* CODE BUFFER STAND-IN"]
        for k in range(8):
            lines += [f"vsel{k} sel{k}s 0 0", f"rsel{k} sel{k}s sel{k} {STAND_IN}",
                      f"vselb{k} selb{k}s 0 0", f"rselb{k} selb{k}s selb{k} {STAND_IN}",
                      f"vbank{k} bank{k}s 0 0", f"rbank{k} bank{k}s bank{k} {STAND_IN}"]
        lines += ["vfon fons 0 0", "rfon fons fine 1e12"]

    # The other four segments hang their units on the same lines. Their delay nodes are held
    # high, the state ahead of the measured edge, so the lines carry the full inverted load.
    unit = unit_device(cells)
    lines += ["", "* OTHER SEGMENTS"]
    lines += [f"Nother{k} bank{k} vdd bank{k} 0 {unit} m={OTHER_SEGMENTS}" for k in range(8)]
    lines.append(f"Notherfine fine vdd fine 0 {unit} m={OTHER_SEGMENTS}")
    return lines


def control_part(codes, vdd, with_buffer, step, windows):
    half = vdd / 2
    lines = [".control"]
    for tap, f in codes:
        state = lf.line_state(tap, f)
        on_rail = state["fine"] == "on"
        if with_buffer:
            # rails only: the fine line sits on the off rail below the top code
            for k in range(8):
                lines.append(f"alter vc{k} dc={vdd if k == tap else 0}")
                lines.append(f"alter vb{k} dc={vdd if k < state['units'] else 0}")
            lines.append(f"alter vfon dc={vdd if on_rail else 0}")
            lines.append(f"alter vfoff dc={0 if on_rail else vdd}")
            if state["dac"] and not on_rail:
                raise lf.LineError(f"code {tap}/{f} needs the DAC, which the buffer pass leaves open")
        else:
            word = lf.gray(state["dac"])
            for bit in range(4):
                lines.append(f"alter vd{bit} dc={vdd if word >> bit & 1 else 0}")
            lines.append(f"alter vfvf dc={0 if on_rail else vdd}")
            for k in range(8):
                lines.append(f"alter vsel{k} dc={vdd if k == tap else 0}")
                lines.append(f"alter vselb{k} dc={0 if k == tap else vdd}")
                lines.append(f"alter vbank{k} dc={0 if k < state['units'] else vdd}")
            lines.append(f"alter rfon {STAND_IN if on_rail else '1e12'}")
        lines.append(f"tran {step} {windows[tap]:.0f}p")
        lines.append(f"meas tran d_{tap}_{f} trig v(in) val={half} rise=1 targ v(out) val={half} rise=1")
        if with_buffer:
            # Units turned on while C is high pull C down through their channels, and its slow
            # return would shorten the delay, so C is checked as well as the lines.
            for k in range(8):
                lines.append(f"meas tran l_{tap}_{f}_{k} find v(bank{k}) at={BUFFER_EDGE_PS}p")
            lines.append(f"meas tran l_{tap}_{f}_8 find v(fine) at={BUFFER_EDGE_PS}p")
            lines.append(f"meas tran l_{tap}_{f}_9 find v(xdut.c) at={BUFFER_EDGE_PS}p")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return lines


def check_settled(text, codes, vdd):
    levels = {}
    for match in re.finditer(r"^l_(\d+)_(\d+)_(\d)\s*=\s*(\S+)", text, re.MULTILINE):
        levels[tuple(int(match.group(k)) for k in (1, 2, 3))] = float(match.group(4))
    for tap, f in codes:
        state = lf.line_state(tap, f)
        targets = [0.0 if k < state["units"] else vdd for k in range(8)]
        targets.append(0.0 if state["fine"] == "on" else vdd)
        targets.append(vdd)
        for line, target in enumerate(targets):
            level = levels.get((tap, f, line))
            limit = (NODE_SETTLED if line == 9 else SETTLED) * vdd
            if level is None or abs(level - target) > limit:
                raise lf.LineError(f"code {tap}/{f}: net {line} at {level} V, not settled to {target} V")


def simulate(name, head, codes, vdd, with_buffer, step, windows, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(head + control_part(codes, vdd, with_buffer, step, windows)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise lf.LineError(f"ngspice exited with {result.returncode}, see {log}")
    delays = lf.parse_delays(text, codes)
    if with_buffer:
        check_settled(text, codes, vdd)
    return delays


def write_table(path, delays):
    with open(path, "w") as table:
        table.write("tap,f,delay_ps\n")
        for tap, f in sorted(delays):
            table.write(f"{tap},{f},{delays[(tap, f)]:.4f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="0.5p", help="transient step")
    parser.add_argument("--tap", type=int, default=0, help="coarse setting for --codes")
    parser.add_argument("--codes", help="fine codes F1-F2 at --tap only, delays to stderr")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = cell_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    with_buffer = re.search(r"^\.subckt\s+cestrel_codebuf\s", cells, re.MULTILINE | re.IGNORECASE) is not None
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    start = time.time()

    codes = lf.sweep_codes()
    if args.codes:
        low, high = (int(x) for x in args.codes.split("-"))
        codes = [(args.tap, f) for f in range(low, high + 1)]

    # ENDS OF EVERY COARSE SETTING
    # Each run stops shortly after the output edge. The ends are measured first in a long
    # window and bound the window of every code in between.
    head = netlist_part(cells, False)
    ends = sorted({(tap, f) for tap, _ in codes for f in (0, lf.RAIL)})
    wide = {tap: EDGE_PS + 600 for tap in range(lf.TAPS)}
    delays = simulate("ends", head, ends, vdd, False, args.step, wide, folder)

    # FINE SWEEP
    # The sweep drives the lines from the stand-in even when the code buffer is present. At the
    # operating point the buffer's fine-line driver is in no defined state and fights the DAC,
    # so vfine would need about a nanosecond to recover in every run.
    windows = {tap: EDGE_PS + 40 + 1.1 * delays[(tap, lf.RAIL)] for tap, _ in ends}
    rest = [code for code in codes if code not in delays]
    if rest:
        delays.update(simulate("sweep", head, rest, vdd, False, args.step, windows, folder))
    write_table(folder / "line_delays.csv", delays)
    if args.codes:
        for tap, f in sorted(delays):
            print(f"line: tap {tap} f {f} delay {delays[(tap, f)]:.4f} ps", file=sys.stderr)
        return 0

    # CODE BUFFER ON EVERY LINE
    # Rail codes only (f = 0, 128 and 144 at every tap). These give the delay range and the
    # bank over coarse ratio, the sweep gives the steps.
    driven = None
    if with_buffer:
        head = netlist_part(cells, True)
        windows = {tap: BUFFER_EDGE_PS + 40 + 1.1 * delays[(tap, lf.RAIL)] for tap in range(lf.TAPS)}
        driven = simulate("buffer", head, lf.buffer_codes(), vdd, True, args.step, windows, folder)
        write_table(folder / "line_buffer_delays.csv", driven)
    else:
        print("line: no cestrel_codebuf in the netlist, every figure from lines driven by sources behind 1 kohm",
              file=sys.stderr)

    print(f"line: {len(delays) + len(driven or {})} codes in {time.time() - start:.0f} s", file=sys.stderr)
    for text in lf.format_figures(lf.figures(delays, driven)):
        print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lf.LineError, OSError, KeyError, ValueError) as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
