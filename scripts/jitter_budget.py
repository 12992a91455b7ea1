#!/usr/bin/env python3
"""Added random jitter on OUT90 from device noise and impulse sensitivities (an estimate)."""

import argparse
import json
import math
import pathlib
import sys

import numpy

BAND_HZ = (1e6, 2e9)
EDGE_RATE_HZ = 4e9
FOLD_TOP_HZ = 1e11          # noise of slow nodes above half the edge rate folds into the band
FIT_TOLERANCE = 0.1         # white floor of a device spectrum at its top frequency against below
DENSITY_FLOOR = 1e-27       # A^2/Hz, the thermal noise of 16 Mohm, under which an off device's spectrum is not judged

# Sources as the budget lists them, in the order printed
SOURCES = {
    "pair": "input buffer CML pair, tail and loads",
    "bias": "bias block through the tail gate",
    "coupling": "input buffer coupling node (C1, R3) and trip replica",
    "taper": "input buffer inverter taper",
    "fanout": "slave fanout buffer",
    "segment": "slave segment",
    "outbuf": "OUT90 output buffer",
    "select": "code buffer's held select lines (bound)",
    "bank": "code buffer's held bank lines (bound)",
    "fine": "FINE from the DAC string and switch (bound)",
}
INBUF = ("pair", "bias", "coupling", "taper")
SHARED = ("select", "bank", "fine")  # every segment hangs on the same lines


class BudgetError(Exception):
    pass


# INTEGRALS
def white_variance(times, gamma, density):
    """Edge variance (s^2) from white current noise of one-sided density (A^2/Hz) through an ISF (s/C)."""
    times, gamma, density = arrays(times, gamma, density)
    if numpy.any(density < 0):
        raise BudgetError("negative noise density")
    return 0.5 * numpy.trapezoid(gamma ** 2 * density, times)


def flicker_variance(times, gamma, coefficient, band=BAND_HZ, weight=None):
    """Edge variance (s^2) in band from 1/f noise, density coefficient/f (A^2), through the ISF's d.c. value.
    weight is the integral of |H|^2/f over the band for a node behind a high-pass, ln(high/low) without."""
    times, gamma, coefficient = arrays(times, gamma, coefficient)
    if numpy.any(coefficient < 0):
        raise BudgetError("negative flicker coefficient")
    direct = numpy.trapezoid(gamma * numpy.sqrt(coefficient), times)
    return direct ** 2 * (math.log(band[1] / band[0]) if weight is None else weight)


def highpass_weight(frequencies, gain, band=BAND_HZ, points=400):
    """Integral of |gain|^2/f over the band, gain sampled against frequency."""
    frequencies, gain = arrays(frequencies, gain)
    if frequencies[0] > band[0] or frequencies[-1] < band[1]:
        raise BudgetError("high-pass gain does not cover the band")
    grid = numpy.geomspace(band[0], band[1], points)
    values = numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.abs(gain))
    return numpy.trapezoid(values ** 2 / grid, grid)


def stationary_variance(frequencies, density, times, gamma, band=BAND_HZ, top=FOLD_TOP_HZ):
    """Edge variance (s^2) from a stationary current source of one-sided density (A^2/Hz) at a node of
    ISF gamma, integrated from the band's low end to top, so that what lies above half the edge rate
    folds into the band."""
    times, gamma = arrays(times, gamma)
    grid = transform_grid(band[0], top, times[-1] - times[0])
    _, values = resample(frequencies, density, band[0], top, grid=grid)
    return numpy.trapezoid(values * numpy.abs(transform(times, gamma, grid)) ** 2, grid)


def transform_grid(low, top, duration):
    """Frequencies from low to top, logarithmic up to 1/duration and then fine enough to follow
    the ripple of a transform of that duration."""
    knee = min(top, 1 / duration)
    step = 1 / (8 * duration)
    return numpy.unique(numpy.concatenate([numpy.geomspace(low, knee, 200), numpy.arange(knee, top, step), [top]]))


def transform(times, gamma, frequencies, points=2001):
    """Fourier transform of the ISF drawn straight between its samples. The samples are spread onto a
    fine even grid first, because the transform of the bare samples repeats above their own rate."""
    fine = numpy.linspace(times[0], times[-1], points)
    values = numpy.interp(fine, times, gamma)
    return numpy.trapezoid(values[None, :] * numpy.exp(-2j * math.pi * numpy.outer(frequencies, fine)), fine, axis=1)


def sampled_variance(frequencies, density, band=BAND_HZ, top=FOLD_TOP_HZ):
    """Edge variance (s^2) of a slow node read through its slope: density is already in s^2/Hz."""
    grid, values = resample(frequencies, density, band[0], top)
    return numpy.trapezoid(values, grid)


def resample(frequencies, density, low, top, points=400, grid=None):
    frequencies, density = arrays(frequencies, density)
    if frequencies[0] > low * 1.0001 or frequencies[-1] < top * 0.9999:
        raise BudgetError(f"spectrum covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                          f"{low:.3g} to {top:.3g} Hz needed")
    if numpy.any(density <= 0):
        raise BudgetError("spectrum not positive")
    grid = numpy.geomspace(low, top, points) if grid is None else grid
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.log(density)))
    return grid, values


def arrays(*values):
    found = [numpy.asarray(value, dtype=float) for value in values]
    length = len(found[0])
    if length < 2 or any(len(value) != length for value in found):
        raise BudgetError("samples missing or of unequal length")
    if any(not numpy.all(numpy.isfinite(value)) for value in found):
        raise BudgetError("a sample is not a number")
    if numpy.any(numpy.diff(found[0]) <= 0):
        raise BudgetError("samples not in ascending order")
    return found


def folded(frequencies, density, top=FOLD_TOP_HZ, rate=EDGE_RATE_HZ):
    """Density seen by the edges at each frequency of the band: the continuous density there and at
    every image about a multiple of the edge rate up to top. density is a function of frequency."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    total = density(frequencies)
    for multiple in range(1, int(top / rate) + 1):
        for image in (multiple * rate - frequencies, multiple * rate + frequencies):
            inside = image <= top
            total[inside] += density(image[inside])
    return total


# DEVICE SPECTRA
def fit_white_flicker(frequencies, density):
    """White density (A^2/Hz) and flicker coefficient (A^2) of a device spectrum, density = white + flicker/f,
    read at three frequencies: low and middle give the 1/f part, and the top must show the white floor."""
    frequencies, density = arrays(frequencies, density)
    if len(frequencies) != 3 or numpy.any(density <= 0):
        raise BudgetError("device noise needs three positive densities")
    low, middle, high = frequencies
    flicker = max(density[0] - density[1], 0.0) / (1 / low - 1 / middle)
    white = density[1] - flicker / middle
    if white <= 0 or abs(density[2] - white) > FIT_TOLERANCE * white + DENSITY_FLOOR:
        raise BudgetError(f"device spectrum is not white plus 1/f ({density[2]:.3g} at {high:.3g} Hz, "
                          f"{white:.3g} expected)")
    return float(max(white, density[2])), float(flicker)


# SENSITIVITY
def sensitivity(shifts, charge):
    """ISF samples (s/C) from edge shifts (s) of kicks of one charge (C)."""
    if charge == 0:
        raise BudgetError("kick charge is zero")
    shifts = numpy.asarray(shifts, dtype=float)
    if not numpy.all(numpy.isfinite(shifts)):
        raise BudgetError("an edge shift is not a number")
    return shifts / charge


def check_linear(single, double, floor, tolerance=0.15):
    """A kick of twice the charge must move the edge twice as far, within tolerance and four times the
    bench's own floor (s). Returns double over twice single."""
    if not all(math.isfinite(value) for value in (single, double, floor)) or floor < 0:
        raise BudgetError("linearity kick not measured")
    if abs(double - 2 * single) > tolerance * abs(2 * single) + 4 * floor:
        raise BudgetError(f"twice the charge moved the edge by {double:.3g} s against {single:.3g} s")
    return double / (2 * single) if single else float("nan")


def device_gamma(times_by_node, gamma_by_node, drain, source):
    """ISF of a current between drain and source, on the union of both nodes' kick offsets.
    A node without kicks (a rail) has none, and a node's ISF is zero outside its kicks."""
    grids = [numpy.asarray(times_by_node[node]) for node in (drain, source) if node in times_by_node]
    if not grids:
        raise BudgetError(f"neither {drain} nor {source} was kicked")
    times = numpy.unique(numpy.concatenate(grids))
    total = numpy.zeros_like(times)
    for node, sign in ((drain, 1.0), (source, -1.0)):
        if node in times_by_node:
            total += sign * numpy.interp(times, times_by_node[node], gamma_by_node[node], left=0.0, right=0.0)
    return times, total


# HELD LINES
# A line held at a static level by a driver reaches the edge only through the devices that hang on it.
# To first order a line voltage v(t) moves the charge of a node n of such a device by c(t) v(t), with c
# the device's transcapacitance from the line to n, so the edge moves by the integral of
# ISF_n'(t) c(t) v(t). A gate on the line also moves the drain current by its transconductance g(t),
# which the edge sees through the difference of the drain and source ISFs. Each term is an impulse
# response h(t) of the edge to the line voltage, and the terms of one line are added by magnitude
# at every frequency, so their signs and any correlation between them can only raise the bound.
def isf_slope(times, gamma):
    """Derivative (s/C/s) of an ISF on its own samples, taken to zero one sample spacing outside its
    window, where the kicks found it small."""
    times, gamma = arrays(times, gamma)
    first, last = times[1] - times[0], times[-1] - times[-2]
    padded = numpy.concatenate([[times[0] - first], times, [times[-1] + last]])
    values = numpy.concatenate([[0.0], gamma, [0.0]])
    return padded, numpy.gradient(values, padded)


def capacitive_term(times, gamma, instants, capacitance):
    """Response (1/s per V) of the edge to a line coupled into a node of ISF gamma through a
    transcapacitance sampled at instants."""
    instants, capacitance = arrays(instants, capacitance)
    padded, slope = isf_slope(times, gamma)
    return padded, slope * numpy.interp(padded, instants, capacitance)


def conductance_term(instants, gamma_difference, conductance):
    """Response (1/s per V) of the edge to a line that moves a drain current by conductance (A/V),
    with gamma_difference the drain ISF minus the source ISF at the same instants."""
    instants, gamma_difference, conductance = arrays(instants, gamma_difference, conductance)
    return instants, gamma_difference * conductance


def line_variance(frequencies, density, terms, band=BAND_HZ, top=FOLD_TOP_HZ):
    """Bound on the edge variance (s^2) from a line of one-sided voltage density (V^2/Hz), from the
    low end of the band to top, with every term's response added by magnitude."""
    if not terms:
        raise BudgetError("a held line with no coupling term")
    duration = max(times[-1] - times[0] for times, _ in terms)
    grid = transform_grid(band[0], top, duration)
    _, values = resample(frequencies, density, band[0], top, grid=grid)
    magnitude = numpy.zeros_like(grid)
    for times, response in terms:
        times, response = arrays(times, response)
        magnitude += numpy.abs(transform(times, response, grid))
    return float(numpy.trapezoid(values * magnitude ** 2, grid))


# SUPPLY
def supply_sensitivity(nominal_ps, raised_ps, step_volts):
    """Edge shift (ps) per mV of supply from the edge times of each path at the nominal supply and at
    the supply raised by step_volts. The paths are in series, so their shifts add."""
    if step_volts <= 0 or len(nominal_ps) != len(raised_ps) or not nominal_ps:
        raise BudgetError("supply step not measured")
    values = list(nominal_ps) + list(raised_ps)
    if not all(math.isfinite(value) for value in values):
        raise BudgetError("a supply step edge is not a number")
    return sum(raised - nominal for nominal, raised in zip(nominal_ps, raised_ps)) / (step_volts * 1e3)


# BUDGET
def combine(variances):
    """Total rms (s) and each source's share of the variance, sources given as name: (white, flicker)."""
    if not variances:
        raise BudgetError("no source")
    for name, parts in variances.items():
        if len(parts) != 2 or any(not math.isfinite(part) or part < 0 for part in parts):
            raise BudgetError(f"source {name} has no valid variance")
    total = sum(sum(parts) for parts in variances.values())
    if total <= 0:
        raise BudgetError("no noise at all")
    return math.sqrt(total), {name: sum(parts) / total for name, parts in variances.items()}


def largest(shares):
    """Name of the source with the largest share."""
    if not shares:
        raise BudgetError("no source")
    return max(sorted(shares), key=lambda name: shares[name])


def detector_variance(inbuf_white, inbuf_pairs, fanout, segment, replica, shared=0.0):
    """Timing noise (s^2) between the detector's inputs at one decision.

    The two compared edges leave the input buffer one period apart, so its white part
    counts twice. inbuf_pairs holds its flicker and slow parts already weighted by the
    difference of two samples one period apart. The master path holds a fanout, the
    replica and four segments, and the reference path its own fanout. shared is the
    bound of one segment from the lines that all four master segments hang on, taken
    as fully correlated between them.
    """
    parts = (inbuf_white, inbuf_pairs, fanout, segment, replica, shared)
    if any(not math.isfinite(part) or part < 0 for part in parts):
        raise BudgetError("detector source without a valid variance")
    return 2 * inbuf_white + inbuf_pairs + 2 * fanout + 4 * segment + replica + 16 * shared


def period_difference(frequencies, density, period=1 / EDGE_RATE_HZ, band=BAND_HZ, top=FOLD_TOP_HZ):
    """Variance (s^2) of the difference of two samples one period apart, from a one-sided density (s^2/Hz)."""
    grid, values = resample(frequencies, density, band[0], top)
    return numpy.trapezoid(values * 4 * numpy.sin(math.pi * grid * period) ** 2, grid)


# PHASE NOISE
def phase_noise(density, carrier=EDGE_RATE_HZ):
    """Single-sideband phase noise (dBc/Hz) of an edge sequence from its one-sided timing density (s^2/Hz)."""
    density = numpy.asarray(density, dtype=float)
    return 10 * numpy.log10((2 * math.pi * carrier) ** 2 * density / 2)


# REPORT
def report(results):
    """Figures (name: value) from the bench's results: each source's white and flicker variance in s^2,
    and the detector's own parts."""
    variances = {name: tuple(results["sources"][name]) for name in SOURCES if name in results["sources"]}
    missing = [name for name in SOURCES if name not in variances]
    if missing:
        raise BudgetError(f"no result for {', '.join(missing)}")
    total, shares = combine(variances)
    figures = {"rj_rms_ps": total * 1e12}
    for name in SOURCES:
        figures[f"rj_{name}_ps"] = math.sqrt(sum(variances[name])) * 1e12
        figures[f"rj_{name}_share_pct"] = 100 * shares[name]
    figures["rj_inbuf_ps"] = math.sqrt(sum(sum(variances[name]) for name in INBUF)) * 1e12
    figures["rj_white_ps"] = math.sqrt(sum(parts[0] for parts in variances.values())) * 1e12
    figures["rj_slow_ps"] = math.sqrt(sum(parts[1] for parts in variances.values())) * 1e12
    detector = results["detector"]
    figures["rj_path_ps"] = math.sqrt(sum(sum(variances[name]) for name in SOURCES if name not in SHARED)) * 1e12
    parts = (detector["inbuf_white"], detector["inbuf_pairs"], sum(variances["fanout"]), sum(variances["segment"]),
             sum(variances["fanout"]))
    figures["pd_sigma_ps"] = math.sqrt(detector_variance(*parts)) * 1e12
    figures["pd_sigma_bound_ps"] = math.sqrt(detector_variance(
        *parts, shared=sum(sum(variances[name]) for name in SHARED))) * 1e12
    return figures, largest(shares)


def larger_estimate(reports):
    """The report (figures, largest source) of the kick charge whose rj_rms_ps is larger, with
    every charge's rj_rms_ps, keyed by its label, for the record."""
    if len(reports) < 2:
        raise BudgetError("the estimate needs kicks at two charges")
    for label, (figures, _) in reports.items():
        if not math.isfinite(figures.get("rj_rms_ps", float("nan"))):
            raise BudgetError(f"no rj_rms_ps for the {label} kicks")
    label = max(sorted(reports), key=lambda name: reports[name][0]["rj_rms_ps"])
    figures, top = reports[label]
    return label, dict(figures), top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", help="jitter_results.json written by the jitter bench")
    args = parser.parse_args()
    try:
        results = json.loads(pathlib.Path(args.results).read_text())
        figures, top = report(results)
    except (OSError, ValueError, KeyError, TypeError, BudgetError) as error:
        print(f"jitter budget failed: {error}", file=sys.stderr)
        return 1
    print("Added random jitter on OUT90, 1 MHz to 2 GHz (estimate from .noise and kick sensitivities)")
    for name, about in SOURCES.items():
        print(f"  {about:56s} {figures[f'rj_{name}_ps']:.4f} ps  {figures[f'rj_{name}_share_pct']:5.1f} %")
    print(f"largest source: {SOURCES[top]}")
    print("pd_sigma_ps: detector inputs at one decision, without the sense amplifier's own input noise")
    print("pd_sigma_bound_ps: the same with the held lines' bounds, correlated over the four master segments")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
