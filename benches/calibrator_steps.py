#!/usr/bin/env python3
# ==============================================================================
# calibrator_steps.py  Hold-voltage settling per bit and clock duty
# ==============================================================================
"""Steps the calibrator's code as the search does and reads V_o at each strobe.

Each trial code is held for TRIAL_CYCLES clock cycles after a cycle at code 32,
so the hold capacitor starts from the large V_o that the first trial leaves.
V_o at the eighth strobe is compared with its value after the full hold. V_o at the twelfth strobe is read as well. The whole sequence is run with a
50 % clock and with phi2 taking 60 %.
"""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from litgm import measure  # noqa: E402
from chip import write_models  # noqa: E402

PERIOD = 250e-9
VCM = 1.2
VREF = 0.25
RAMP_S = 2e-6
LEAD_CYCLES = 8           # code 32 ahead of each trial, as the first trial leaves it
TRIAL_CYCLES = 48
CODES = [16, 20, 24, 28, 32, 36]
START_S = 6e-6


def code_sources(vdd):
    """PWL sources on the six code pins for the whole sequence."""
    edges = []
    time = START_S
    for code in CODES:
        edges.append((time, 32))
        time += LEAD_CYCLES * PERIOD
        edges.append((time, code))
        time += TRIAL_CYCLES * PERIOD
    lines = []
    for bit in range(6):
        points = [f"0 {vdd if (20 >> bit) & 1 else 0}"]
        for when, code in edges:
            level = vdd if (code >> bit) & 1 else 0
            points.append(f"{when:.4e} {points[-1].split()[-1]} {when + 1e-9:.4e} {level}")
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines), edges, time


def deck(header, cells, vdd, high_fraction, bw=False):
    sources, edges, stop = code_sources(vdd)
    high = high_fraction * PERIOD
    return f"""* calibrator code steps
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'calibrator.spice'}
.include {ROOT / 'spice' / 'ota.spice'}
vfull full 0 {0 if bw else vdd}
xcal refp refn frefp frefn clk 0 strobe_en cmp vcm pbias nbias full vdd 0 calibrator
xdac ibias code0 code1 code2 code3 code4 code5 pbias nbias vdd 0 bias_dac
vdd vdd 0 dc {vdd} pwl(0 0 {RAMP_S} {vdd})
ibias vdd ibias dc 10u pwl(0 0 {RAMP_S} 10u)
vcm vcm 0 dc {VCM} pwl(0 0 {RAMP_S} {VCM})
vrefp refsp 0 dc {VCM + VREF / 2} pwl(0 0 {RAMP_S} {VCM + VREF / 2})
vrefn refsn 0 dc {VCM - VREF / 2} pwl(0 0 {RAMP_S} {VCM - VREF / 2})
rsensep refsp refp 1k
rsensen refsn refn 1k
rforcep refsp frefp 100
rforcen refsn frefn 100
vclk clk 0 pulse(0 {vdd} 0 1n 1n {high - 1e-9} {PERIOD})
vsen strobe_en 0 {vdd}
{sources}
.control
option noinit
save v(xcal.hp) v(xcal.hn) v(clk)
tran 5n {stop:.4e} 0 20n
wrdata steps.dat v(xcal.hp) v(xcal.hn)
.endc
.end
""", edges, high


def hold_voltage_at_strobes(path, edges, high):
    data = measure.read_wrdata(path, kinds="rr")
    t = data.scale
    vo = data.vectors[0] - data.vectors[1]
    results = []
    for when, code in edges:
        if code == 32:
            continue
        # strobe k falls at the end of phi2 (clk high) in the k-th cycle after the step
        strobes = when + high + PERIOD * np.arange(TRIAL_CYCLES) - 2e-9
        samples = np.interp(strobes, t, vo)
        results.append((code, samples[7], samples[11], samples[-1]))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--bw", action="store_true",
                        help="the 500 kHz mode: one half of the replica, C_sc and C_h")
    args = parser.parse_args()
    run = ROOT / "build" / "steps" / f"{args.corner}_{args.temp}_{args.vdd}{'_bw' if args.bw else ''}"
    header, cells = write_models(run, args.corner, args.temp, args.vdd)

    figures = {}
    for label, fraction in (("duty50", 0.5), ("duty60", 0.6)):
        text, edges, high = deck(header, cells, float(args.vdd), fraction, args.bw)
        (run / f"{label}.sp").write_text(text)
        with open(run / f"{label}.log", "w") as log:
            subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=run, stdout=log,
                           stderr=subprocess.STDOUT, check=True, timeout=1800)
        (run / "steps.dat").rename(run / f"{label}.dat")
        rows = hold_voltage_at_strobes(run / f"{label}.dat", edges, high)
        for code, eighth, twelfth, final in rows:
            print(f"{label} code {code}: V_o at strobe 8 = {eighth * 1e3:8.3f} mV, "
                  f"at strobe 12 = {twelfth * 1e3:8.3f} mV, settled = {final * 1e3:8.3f} mV")
        finals = np.array([row[-1] for row in rows])
        lsb = np.polyfit([row[0] for row in rows], finals, 1)[0]
        figures[f"{label}_lsb_mv"] = lsb * 1e3
        for strobe, index in (("8", 1), ("12", 2)):
            residual = max(abs(row[index] - row[-1]) for row in rows)
            figures[f"{label}_residual{strobe}_lsb"] = residual / abs(lsb)
        figures[f"{label}_finals"] = finals
    shift = figures["duty60_finals"] - figures["duty50_finals"]
    figures["duty_shift_lsb"] = float(np.max(np.abs(shift)) / abs(figures["duty50_lsb_mv"] * 1e-3))
    del figures["duty50_finals"], figures["duty60_finals"]
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
