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

FREQUENCY = 4.0e9
PERIOD = 1.0 / FREQUENCY
FINE_MAX = 143
WARM_OFFSET = 2
RUN_NS = 85.0
LEVELS = ["spice/cestrel_master.sp", "spice/cestrel_slave.sp", "spice/cestrel_top.sp"]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
HOST = ROOT / "benches" / "loop" / "cestrel_loop_host.sv"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n"
CODE_NAMES = [f"mon_f{bit}" for bit in range(7, -1, -1)]
ERROR = re.compile(r"^(error|fatal)|simulations? aborted|doAnalyses: |timestep too small", re.I | re.M)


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
def cell_netlist(behavioural):
    """The cell netlist, less the cells that design-aid stand-ins replace."""
    path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if not behavioural:
        return path
    kept = [line for line in path.read_text().splitlines()
            if not any(f"/{cell}.spice" in line for cell in behavioural)]
    filtered = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cells_kept.spice"
    filtered.write_text("\n".join(kept) + "\n")
    return filtered


def header_lines(behavioural):
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {cell_netlist(behavioural)}"]
    for cell in behavioural:
        lines.append(f".include {ROOT / 'spice' / 'behavioural' / (cell + '.sp')}")
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return lines


def search_deck(coarse, fine, behavioural, power_up=False):
    """The analog top less its input buffer and divider, with the logic outputs held at one code.

    Neither the whole top nor the input buffer has an operating point, so ck0
    comes from a source with edges as sharp as the buffer's. The slave stays in,
    because its units kick the shared code lines at their own phase. The step is
    the loop's own, because a 2 ps step lengthened every segment by 0.3 to 0.5 ps
    and put the warm start up to four codes low. Where the operating point fails,
    power_up starts the run from zero with the supply ramping, and reads the
    decision later, once vfine has settled.
    """
    sel = " ".join(f"SEL{i}" for i in range(8))
    selb = " ".join(f"SELB{i}" for i in range(8))
    bank = " ".join(f"BANK{i}" for i in range(8))
    c = " ".join(f"C{i}" for i in range(8))
    b = " ".join(f"B{i}" for i in range(8))
    levels = line_levels(coarse, fine)
    supply = "pwl(0 0 0.3n {vdd})" if power_up else "{vdd}"
    ckdiv_delay, stop = ("0.35n", 3.62e-9) if power_up else ("50p", 1.32e-9)
    lines = ["* lock point search"] + header_lines(behavioural) + [
        f"vdd vdd 0 {supply}",
        f"vclk clk_src 0 pulse(0 {{vdd}} 50p 4p 4p {PERIOD / 2 - 4e-12:.4g} {PERIOD:.4g})",
        "rclk clk_src ck0 50",
        "Xfan_master ck0 ck_master vdd 0 cestrel_fanout",
        "Xfan_ref ck0 ck_ref vdd 0 cestrel_fanout",
        "Xfan_slave ck0 ck_slave vdd 0 cestrel_fanout",
        "Xfan_div ck0 ck_div vdd 0 cestrel_fanout",
        "Xfan_out0 ck0 ck_out0 vdd 0 cestrel_fanout",
        "Nload_n ck_div_b ck_div 0 0 nmos_lvt l=20n nfin=4",
        "Nload_p ck_div_b ck_div vdd vdd pmos_lvt l=20n nfin=4",
        "Xout0 ck_out0 out0 vdd 0 cestrel_outbuf",
        "Cout0 out0 0 20f",
        f"Xmaster ck_master ckd {sel} {selb} {bank} FINE vdd 0 cestrel_master",
        f"Xslave ck_slave ck90 {sel} {selb} {bank} FINE vdd 0 cestrel_slave",
        "Xout90 ck90 out90 vdd 0 cestrel_outbuf",
        "Cout90 out90 0 20f",
        "Xpd ck_ref ckd ckdiv late vdd 0 cestrel_pd",
        "Nlate_n late_b late 0 0 nmos_lvt l=20n nfin=2",
        "Nlate_p late_b late vdd vdd pmos_lvt l=20n nfin=2",
        "* The codebuf flops are dynamic and hold no defined state at the operating point,",
        "* where its fine-line driver would fight the DAC for the whole run. The fine line",
        "* sits at vfine here, so that driver is left off it.",
        f"Xcodebuf ckdiv {c} {b} FON FOFF {sel} {selb} {bank} fine_codebuf vdd 0 cestrel_codebuf",
        "Xdac D0 D1 D2 D3 FVF FINE vdd 0 cestrel_dac",

        "* The divider has no operating point, so CKDIV is a source here. Its first falling",
        "* edge loads the codebuf flops, and the second retimes the decision of the settled line.",
        f"vckdiv ckdiv 0 pulse(0 {{vdd}} {ckdiv_delay} 30p 30p 100p 1n)",
    ]
    for name, level in levels.items():
        lines.append(f"v{name.lower()} {name} 0 {{{level}*vdd}}")
    lines += [
        ".options method=trap rshunt=1e10 klu",
        f".tran 1p {stop * 1e9:.2f}n" + (" uic" if power_up else ""),
        f".meas tran late_v find v(late) at={(stop - 20e-12) * 1e9:.2f}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(coarse, fine, behavioural, vvp):
    outputs = ([f"C{i}" for i in range(7, -1, -1)] + [f"B{i}" for i in range(7, -1, -1)]
               + ["FON", "FOFF", "FVF", "D3", "D2", "D1", "D0", "mon_lock", "mon_cal_fail"]
               + CODE_NAMES + ["mon_move"])
    digital = [f"d_{name.lower()}" for name in outputs]
    c = " ".join(f"C{i}" for i in range(8))
    b = " ".join(f"B{i}" for i in range(8))
    saved = ["v(OUT0)", "v(OUT90)", "v(mon_lock)"] + [f"v({name})" for name in CODE_NAMES]
    lines = ["* Cestrel whole loop"] + header_lines(behavioural) + [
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
        "vrst rst_src 0 pwl(0 0 1.5n 0 1.52n {vdd})",
        "Asense [rst_src CKDIV LATE CLKOK] [d_rst_n d_ckdiv d_late d_clk_ok] logic_in",
        f"Alogic [d_rst_n d_ckdiv d_late d_clk_ok] [{' '.join(digital)}] logic_host",
        f"Adrive [{' '.join(digital)}] [{' '.join(outputs)}] logic_out",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        f".model logic_host d_cosim simulation=\"ivlng\" delay=40p "
        f"sim_args=[\"{vvp}\" \"+coarse={coarse}\" \"+fine={fine}\"]",

        "* No operating point: every stepping method fails on the whole loop, so the run",
        "* starts from zero with the supply ramping up, as at power-up.",
        ".options method=trap rshunt=1e10 klu",
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {RUN_NS}n uic",
        "wrdata loop.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = pathlib.Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or ERROR.search(text):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return text


def decision(work, coarse, fine, behavioural, count):
    """Detector decision at one code, True when it asks for more delay."""
    deck = work / f"search_{count:02d}.sp"
    deck.write_text(search_deck(coarse, fine, behavioural))
    try:
        text = run_ngspice(deck, work / f"search_{count:02d}.log")
    except BenchError:
        log = (work / f"search_{count:02d}.log").read_text(errors="replace")
        if "operating point could not be simulated" not in log:
            raise
        deck = work / f"search_{count:02d}_power_up.sp"
        deck.write_text(search_deck(coarse, fine, behavioural, power_up=True))
        text = run_ngspice(deck, work / f"search_{count:02d}_power_up.log")
    match = re.search(r"^late_v\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError(f"no late_v in {deck.stem}.log")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return float(match.group(1)) > vdd / 2


def find_lock_point(work, behavioural):
    """Coarse setting and lowest f at which the detector stops asking for more delay.

    The detector reads the sign right only for master delays between half a
    period and one and a half periods. As the start-up does, the coarse setting
    steps up from the lowest code until the detector has asked for more delay
    and then asks for less.
    """
    count = 0

    def late(coarse, fine):
        nonlocal count
        count += 1
        return decision(work, coarse, fine, behavioural, count)

    asked_more = late(0, 0)
    coarse = None
    for setting in range(8):
        if late(setting, FINE_MAX):
            asked_more = True
        elif asked_more:
            coarse = setting
            break
    if coarse is None:
        raise BenchError("the detector never asks for less delay up to the highest code")
    if coarse > 0 and not late(coarse, 0):
        raise BenchError(f"no lock point inside coarse setting {coarse}")
    low, high = 0, FINE_MAX
    while high - low > 1:
        probe = (low + high) // 2
        if late(coarse, probe):
            low = probe
        else:
            high = probe
    return coarse, high, count


def compile_host(work):
    vvp = work / "host.vvp"
    missing = [path for path in RTL + [str(HOST)] if not pathlib.Path(path).exists()]
    if not RTL or missing:
        raise BenchError(f"logic sources missing: {missing or 'rtl/*.sv'}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + RTL + [str(HOST)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells replaced by design-aid stand-ins")
    args = parser.parse_args()
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(SPICEINIT)
    started = time.time()

    coarse, lock_fine, searches = find_lock_point(work, behavioural)
    warm = max(0, lock_fine - WARM_OFFSET)
    vvp = compile_host(work)
    deck = work / "loop.sp"
    deck.write_text(loop_deck(coarse, warm, behavioural, vvp))
    run_ngspice(deck, work / "loop.log")

    names = ["v(out0)", "v(out90)", "v(mon_lock)"] + [f"v({name})" for name in CODE_NAMES]
    table = measure.read_table(work / "loop.txt", names)
    table = {"time": table["time"], "out0": table["v(out0)"], "out90": table["v(out90)"],
             "lock": table["v(mon_lock)"], **{name: table[f"v({name})"] for name in CODE_NAMES}}
    figures = measure.loop_figures(table, float(os.environ["SIGNOFF_VDD"]), PERIOD, CODE_NAMES)
    figures.update({"search_runs": searches, "lock_coarse": coarse, "lock_fine": lock_fine,
                    "warm_fine": warm, "run_minutes": (time.time() - started) / 60})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
