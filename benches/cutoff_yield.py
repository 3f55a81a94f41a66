#!/usr/bin/env python3
# ==============================================================================
# cutoff_yield.py  Cut-off yield after calibration, through the model
# ==============================================================================
"""Draws per-OTA Gm, capacitor and offset errors, calibrates each draw through
the model fitted at typical, and prints the share of draws within 4% and 2%.

The spreads come from a transistor mismatch run of the OTA bench at typical
(signoff sim signoff/filter.toml ota --samples N), which prints each sample's
Gm at code 20, input offset and a C1-sized capacitor. The model is fitted from
the model bench's decks at typical, run here.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from litgm import measure, model  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
SAMPLES        = 30
DRAW_SEED      = 2024       # fixed, so that a rerun draws the same errors
SAMPLE_FOLDER  = ROOT / "build" / "signoff" / "filter.sim.ota" / "spec" / "ota"
FIGURES        = ("gm_code20_us", "offset_mv", "cap_c1_pf")
SC_SQUARES     = 8          # switched-capacitor squares, 24.66 um a side
SC_SIDE_UM     = 24.66


class YieldError(Exception):
    pass


# ------------------------------------------------------------------------------
# Spreads from the transistor mismatch run
# ------------------------------------------------------------------------------
def mismatch_run(samples):
    """Runs the OTA bench's mismatch samples at typical. The folder is
    emptied first, because a run that signoff refuses leaves the last run's
    samples in place."""
    subprocess.run(["rm", "-rf", str(SAMPLE_FOLDER.parent.parent)], check=True)
    result = subprocess.run(["signoff", "sim", "signoff/filter.toml", "ota", "--corner", "typical",
                             "--samples", str(samples)], cwd=ROOT)
    if result.returncode != 0:
        raise YieldError(f"signoff sim of the OTA bench exited {result.returncode}")


def read_samples(samples):
    values = {name: [] for name in FIGURES}
    for k in range(1, samples + 1):
        log = SAMPLE_FOLDER / f"typical_sample_{k}" / "run.log"
        if not log.exists():
            raise YieldError(f"{log} is missing")
        text = log.read_text()
        for name in FIGURES:
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise YieldError(f"{log}: {len(found)} lines of {name}, one expected")
            values[name].append(float(found[0]))
    return {name: np.array(v) for name, v in values.items()}


class Spreads:
    """One-sigma errors: Gm and C1 relative, offset in volts."""

    def __init__(self, samples):
        gm, offset, cap = (samples[name] for name in FIGURES)
        self.gm = float(np.std(gm, ddof=1) / np.mean(gm))
        self.offset = float(np.std(offset, ddof=1) * 1e-3)
        self.c1 = float(np.std(cap, ddof=1) / np.mean(cap))
        self.count = len(gm)

    def capacitor(self, side_um):
        """Relative sigma of a square capacitor: the area law, from C1's."""
        c1_side = model.CAPACITOR_SIDES_UM["c1"]
        return self.c1 * (c1_side + 0.15) / (side_um + 0.15)


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def draw(fitted, spreads, rng):
    """One draw: the calibrated code and cut-off error, and the cut-off error
    at the reset code."""
    sides = model.CAPACITOR_SIDES_UM
    gm_errors = rng.normal(0.0, spreads.gm, len(model.OTAS))
    replica_errors = rng.normal(0.0, spreads.gm, model.REPLICA_OTAS)
    offsets = rng.normal(0.0, spreads.offset, model.REPLICA_OTAS)

    def pair(side):
        return 1.0 + np.mean(rng.normal(0.0, spreads.capacitor(side), 2))

    scale = {name: pair(side) for name, side in sides.items()}
    sc_scale = 1.0 + np.mean(rng.normal(0.0, spreads.capacitor(SC_SIDE_UM), SC_SQUARES))

    def current(code, chop):
        return fitted.replica_current(code, replica_errors, offsets, chop)

    code, _, _ = model.search(current, fitted.g_sc * sc_scale)

    def ladder(at):
        nominal = fitted.ladder(at)
        otas = tuple(p._replace(gm=p.gm * (1 + e)) for p, e in zip(nominal.otas, gm_errors))
        p = nominal.passives
        passives = p._replace(c1=p.c1 * scale["c1"], c_l=p.c_l * scale["c_l"],
                              c_lg=p.c_lg * scale["c_l_ground"], c2=p.c2 * scale["c2"])
        return nominal._replace(otas=otas, passives=passives)

    error = 100 * (model.cutoff_hz(ladder(code)) / 1e6 - 1)
    uncalibrated = 100 * (model.cutoff_hz(ladder(model.RESET_CODE)) / 1e6 - 1)
    return code, error, uncalibrated


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="transistor mismatch samples of the OTA bench")
    args = parser.parse_args()

    mismatch_run(args.samples)
    spreads = Spreads(read_samples(args.samples))
    print(f"note: spreads from {spreads.count} samples of the OTA bench at typical: Gm "
          f"{spreads.gm * 100:.3f}%, offset {spreads.offset * 1e3:.3f} mV, C1 {spreads.c1 * 100:.4f}%")

    setup = argparse.Namespace(corner="tt", temp="27", vdd="1.8", rescap="typical")
    fitted = bench.fit(*bench.local_setup(setup))
    print(f"note: model fitted at typical, nominal code {fitted.code}")

    rng = np.random.default_rng(DRAW_SEED)
    results = np.array([draw(fitted, spreads, rng) for _ in range(args.draws)])
    codes, errors, uncalibrated = results.T
    worst = errors[np.argmax(np.abs(errors))]
    figures = [
        ("draws", args.draws),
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
    print("note: every figure is from the model at typical; the share of draws is in percent")
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, bench.BenchError, measure.MeasurementError, ValueError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        sys.exit(1)
