"""Phase noise of OUT90 by source from the jitter bench's results (an estimate)."""

import json
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import jitter_budget as jb  # noqa: E402


def timing_density(spectrum, frequencies, highpass=None):
    """One-sided timing density (s^2/Hz) of one source: white over the band up to half the edge rate,
    flicker as 1/f, and any tabulated part."""
    weight = 1.0 if highpass is None else highpass
    density = spectrum["white_s2"] / (jb.EDGE_RATE_HZ / 2) + spectrum["flicker_s2"] / frequencies * weight
    if "frequency" in spectrum:
        table = numpy.asarray(spectrum["frequency"])
        values = numpy.asarray(spectrum["density_s2_per_hz"])
        density = density + numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(table), numpy.log(values)))
    return density


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot_phase_noise.py JITTER_RESULTS_JSON OUT_PNG\n")
        return 2
    results = json.loads(pathlib.Path(argv[1]).read_text())
    frequencies = numpy.geomspace(jb.BAND_HZ[0], jb.BAND_HZ[1], 300)
    gain = numpy.interp(numpy.log(frequencies), numpy.log(results["highpass"]["frequency"]),
                        results["highpass"]["gain"])
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    total = numpy.zeros_like(frequencies)
    for name, about in jb.SOURCES.items():
        density = timing_density(results["spectra"][name], frequencies, gain ** 2 if name == "pair" else None)
        total += density
        axis.semilogx(frequencies, jb.phase_noise(density), linewidth=0.9, label=about)
    axis.semilogx(frequencies, jb.phase_noise(total), color="black", linewidth=1.5, label="total")
    axis.set_xlabel("offset from the 4 GHz carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz), estimate")
    axis.set_title(f"OUT90 added phase noise at {results['corner']}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
