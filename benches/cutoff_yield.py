#!/usr/bin/env python3
# ==============================================================================
# cutoff_yield.py  Cut-off yield after calibration, through the model
# ==============================================================================
"""Draws Gm, capacitor and offset errors, calibrates each draw through the
model fitted at typical, and prints the share of draws within 4% and 2%, in
the 1 MHz mode and then in the 500 kHz mode (figures ending in _bw).

One bias DAC feeds every OTA of the chip, so its error is drawn once a chip
and applied to the replica and the ladder alike, and each OTA draws its own
local error beside it. The spreads come from two transistor mismatch runs at
typical. The OTA bench (signoff/filter.toml, ota) biases the OTA from a DAC of
its own and prints Gm at code 20, the input offset and a C1-sized capacitor.
The lone-OTA bench (signoff/ota.toml, ota_lone) biases it from an ideal
current through copies of the DAC's output diodes, which leaves the DAC's
unit cells out. The DAC's part is what the first spread holds beyond the
second. The copied diodes draw their own mismatch in every sample, so the
local spread is taken a little large and the DAC's a little small. The model
is fitted in each mode from the model bench's decks at typical, run here.
"""

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from samples import read_samples as sample_figures  # noqa: E402
from litgm import measure, model  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
SAMPLES        = 30
DRAW_SEED      = 2024       # fixed, so that a rerun draws the same errors
MISMATCH_RUNS  = {          # bench: configuration, figures read from each sample
    "ota":      ("signoff/filter.toml", ("gm_code20_us", "offset_mv", "cap_c1_pf")),
    "ota_lone": ("signoff/ota.toml", ("gm_code20_us",)),
}
SC_SQUARES     = 8          # switched-capacitor squares, 24.66 um a side, half A first
SC_SIDE_UM     = 24.66
MODES          = {False: "", True: "_bw"}   # figure suffix of each mode


class YieldError(Exception):
    pass


# ------------------------------------------------------------------------------
# Spreads from the transistor mismatch run
# ------------------------------------------------------------------------------
def sample_folder(bench_name):
    config = pathlib.Path(MISMATCH_RUNS[bench_name][0]).stem
    return ROOT / "build" / "signoff" / f"{config}.sim.{bench_name}" / "spec" / bench_name


def mismatch_run(bench_name, samples, jobs):
    """Runs a bench's mismatch samples at typical. The folder is emptied
    first, because a run that signoff refuses leaves the last run's samples
    in place."""
    config = MISMATCH_RUNS[bench_name][0]
    subprocess.run(["rm", "-rf", str(sample_folder(bench_name).parent.parent)], check=True)
    cores = ["-j", str(jobs)] if jobs else []
    result = subprocess.run(["signoff", "sim", config, bench_name, "--corner", "typical",
                             "--samples", str(samples)] + cores, cwd=ROOT)
    if result.returncode != 0:
        raise YieldError(f"signoff sim of the {bench_name} bench exited {result.returncode}")


def read_samples(bench_name, samples):
    """Each figure of the bench's samples 1 to N, as one array a figure."""
    figures = MISMATCH_RUNS[bench_name][1]
    values, problems = sample_figures(sample_folder(bench_name), "typical", samples, "run.log",
                                      figures)
    if problems:
        raise YieldError(f"{bench_name} mismatch run: " + "; ".join(problems))
    return {name: np.array([values[k][name] for k in sorted(values)]) for name in figures}


def relative_spread(values):
    return float(np.std(values, ddof=1) / np.mean(values))


class Spreads:
    """One-sigma errors: Gm and C1 relative, offset in volts. gm is an OTA
    with its own DAC, local an OTA without the DAC's unit cells, and dac the
    difference of their variances."""

    def __init__(self, with_dac, lone):
        gm, offset, cap = (with_dac[name] for name in MISMATCH_RUNS["ota"][1])
        self.gm = relative_spread(gm)
        self.local = relative_spread(lone["gm_code20_us"])
        if self.local > self.gm:
            raise YieldError(f"the lone OTA spreads {100 * self.local:.3f}% in Gm, more than "
                             f"{100 * self.gm:.3f}% with its DAC, so the DAC's part is undefined")
        self.dac = math.sqrt(self.gm ** 2 - self.local ** 2)
        self.offset = float(np.std(offset, ddof=1) * 1e-3)
        self.c1 = relative_spread(cap)
        self.count = len(gm)

    def capacitor(self, side_um):
        """Relative sigma of a square capacitor: the area law, from C1's."""
        c1_side = model.CAPACITOR_SIDES_UM["c1"]
        return self.c1 * (c1_side + 0.15) / (side_um + 0.15)


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def halves(rng, sigma, count):
    """Errors of count OTAs in each mode, from their two halves.

    The samples' spread is that of a whole OTA, whose error is the mean of
    its two halves'. Each half is drawn with sqrt(2) times that spread, as
    half the devices give, and the 500 kHz mode keeps the first half alone,
    so that one chip carries the same devices into both modes."""
    first, second = rng.normal(0.0, math.sqrt(2) * sigma, (2, count))
    return {False: (first + second) / 2, True: first}


def draw(fitted, spreads, rng):
    """One chip, calibrated in each mode: for each the code and the cut-off
    error, and the cut-off error at the reset code."""
    sides = model.CAPACITOR_SIDES_UM
    dac_error = rng.normal(0.0, spreads.dac)
    gm_local = halves(rng, spreads.local, len(model.OTAS))
    replica_local = halves(rng, spreads.local, model.REPLICA_OTAS)
    offsets = halves(rng, spreads.offset, model.REPLICA_OTAS)

    def pair(side):
        return 1.0 + np.mean(rng.normal(0.0, spreads.capacitor(side), 2))

    scale = {name: pair(side) for name, side in sides.items()}
    squares = rng.normal(0.0, spreads.capacitor(SC_SIDE_UM), SC_SQUARES)
    sc_scale = {False: 1.0 + np.mean(squares), True: 1.0 + np.mean(squares[:SC_SQUARES // 2])}

    results = {}
    for bw, fit in fitted.items():
        gm_errors = (1 + dac_error) * (1 + gm_local[bw]) - 1
        replica_errors = (1 + dac_error) * (1 + replica_local[bw]) - 1

        def current(code, chop):
            return fit.replica_current(code, replica_errors, offsets[bw], chop)

        code, _, _ = model.search(current, fit.hold.g_sc * sc_scale[bw])

        def ladder(at):
            nominal = fit.ladder(at)
            otas = tuple(p._replace(gm=p.gm * (1 + e)) for p, e in zip(nominal.otas, gm_errors))
            p = nominal.passives
            passives = p._replace(c1=p.c1 * scale["c1"], c_l=p.c_l * scale["c_l"],
                                  c_lg=p.c_lg * scale["c_l_ground"], c2=p.c2 * scale["c2"],
                                  c3=p.c3 * scale["c3"])
            return nominal._replace(otas=otas, passives=passives)

        nominal_hz = fit.mode["cutoff_hz"]
        error = 100 * (model.cutoff_hz(ladder(code)) / nominal_hz - 1)
        uncalibrated = 100 * (model.cutoff_hz(ladder(model.RESET_CODE)) / nominal_hz - 1)
        results[bw] = (code, error, uncalibrated)
    return results


def mode_figures(results, suffix):
    codes, errors, uncalibrated = np.array(results).T
    worst = errors[np.argmax(np.abs(errors))]
    figures = [
        ("within_4pct", float(np.mean(np.abs(errors) <= 4) * 100)),
        ("within_2pct", float(np.mean(np.abs(errors) <= 2) * 100)),
        ("worst_pct", float(worst)),
        ("mean_pct", float(np.mean(errors))),
        ("sd_pct", float(np.std(errors, ddof=1))),
        ("rms_pct", float(math.sqrt(np.mean(errors ** 2)))),
        ("uncal_sd_pct", float(np.std(uncalibrated, ddof=1))),
        ("code_min", int(codes.min())),
        ("code_max", int(codes.max())),
    ]
    return [(name + suffix, value) for name, value in figures]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="transistor mismatch samples of the OTA bench")
    parser.add_argument("--jobs", type=int, default=0,
                        help="cores for the mismatch runs; 0 leaves it to signoff")
    args = parser.parse_args()

    for bench_name in MISMATCH_RUNS:
        mismatch_run(bench_name, args.samples, args.jobs)
    spreads = Spreads(*(read_samples(name, args.samples) for name in MISMATCH_RUNS))
    print(f"note: spreads from {spreads.count} samples of each bench at typical: Gm "
          f"{spreads.gm * 100:.3f}% with the OTA's own DAC, {spreads.local * 100:.3f}% without its "
          f"unit cells, so {spreads.dac * 100:.3f}% from the DAC, drawn once a chip; offset "
          f"{spreads.offset * 1e3:.3f} mV, C1 {spreads.c1 * 100:.4f}%; each OTA half at sqrt(2) "
          "times the local spread and offset")

    setup = argparse.Namespace(corner="tt", temp="27", vdd="1.8", rescap="typical")
    fitted = {}
    for bw in MODES:
        bench.BW = bw
        fitted[bw] = bench.fit(*bench.local_setup(setup))
        print(f"note: model fitted at typical in the {'500 kHz' if bw else '1 MHz'} mode, "
              f"nominal code {fitted[bw].code}")

    rng = np.random.default_rng(DRAW_SEED)
    chips = [draw(fitted, spreads, rng) for _ in range(args.draws)]
    figures = [
        ("draws", args.draws),
        ("gm_sd_pct", spreads.gm * 100),
        ("gm_local_sd_pct", spreads.local * 100),
        ("gm_dac_sd_pct", spreads.dac * 100),
    ]
    for bw, suffix in MODES.items():
        figures += mode_figures([results[bw] for results in chips], suffix)
    print("note: every figure is from the model at typical; the share of draws is in percent, "
          "and each chip is drawn once and calibrated in both modes")
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, bench.BenchError, measure.MeasurementError, ValueError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        sys.exit(1)
