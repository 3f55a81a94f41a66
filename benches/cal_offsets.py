#!/usr/bin/env python3
# ==============================================================================
# cal_offsets.py  Spreads of the calibration's offsets over mismatch samples
# ==============================================================================
"""Summary of a signoff sim cal_offsets run: each sample's offsets, their mean
and standard deviation, and the spread between the two passes in codes."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from samples import ROOT, SampleError, print_table, read_figures, read_samples, shown  # noqa: E402

FIGURES = ["comparator_offset_mv", "comparator_memory_mv", "replica_offset_mv", "hold_offset_mv",
           "comparator_offset_codes", "replica_offset_codes", "hold_offset_codes",
           "pass_spread_codes", "hold_lsb_mv", "dac_step_pct", "replica_gm_us", "hold_cm_mv"]
SUMMARY = ["comparator_offset_mv", "replica_offset_mv", "hold_offset_mv", "comparator_offset_codes",
           "replica_offset_codes", "hold_offset_codes", "pass_spread_codes", "hold_lsb_mv",
           "dac_step_pct"]
FOLDER = ROOT / "build" / "signoff" / "filter.sim.cal_offsets" / "spec" / "cal_offsets"
SAR = ROOT / "rtl" / "sar.sv"

# cal_fail's threshold: the passes' spread at this many standard deviations
# about its mean, plus one code for the quantisation of the two passes. The sd
# is the larger of the spread's own and the one that the two offsets give as
# independent sources, because 30 samples can show a chance correlation
# between them that narrows the spread.
SIGMAS = 4.5
QUANTISATION_CODES = 1


def statistics(data):
    mean = sum(data) / len(data)
    sd = math.sqrt(sum((v - mean) ** 2 for v in data) / (len(data) - 1))
    return mean, sd


def sar_max_spread():
    match = re.search(r"localparam\s+int\s+MAX_SPREAD\s*=\s*(\d+)\s*;", SAR.read_text())
    if not match:
        raise SampleError(f"no MAX_SPREAD in {shown(SAR)}")
    return int(match.group(1))


def single(folder, corner):
    log = folder / corner / "run.log"
    if not log.exists():
        raise SampleError(f"no {shown(log)}")
    values = read_figures(log.read_text(), FIGURES)
    print(f"cal_offsets at {corner}, nominal devices, from {shown(log)}")
    print_table(["figure", "value"], [[name, f"{values[name]:.4g}"] for name in FIGURES])
    return 0


def summary(args):
    folder = pathlib.Path(args.folder)
    if not folder.is_absolute():
        folder = ROOT / folder
    if args.samples == 0:
        return single(folder, args.corner)

    values, problems = read_samples(folder, args.corner, args.samples, "run.log", FIGURES)

    # Samples
    print(f"cal_offsets at {args.corner}, {len(values)} of {args.samples} samples with values, "
          f"from {shown(folder)}")
    rows = [[sample] + [f"{values[sample][name]:.3f}" for name in FIGURES] for sample in sorted(values)]
    print_table(["sample"] + FIGURES, rows)
    print()

    # Spreads
    if len(values) >= 2:
        rows = []
        for name in SUMMARY:
            data = [values[s][name] for s in sorted(values)]
            mean, sd = statistics(data)
            worst, where = max(((values[s][name], s) for s in values), key=lambda item: abs(item[0]))
            rows.append([name, f"{mean:.3f}", f"{sd:.3f}", f"{worst:+.3f}", where])
        print_table(["figure", "mean", "sd", "worst", "at sample"], rows)
        print("sd is the sample standard deviation (n - 1)")

        spread = [values[s]["pass_spread_codes"] for s in sorted(values)]
        mean, sd = statistics(spread)
        comparator = statistics([values[s]["comparator_offset_codes"] for s in values])[1]
        hold = statistics([values[s]["hold_offset_codes"] for s in values])[1]
        independent = 2 * math.hypot(comparator, hold)
        used = max(sd, independent)
        bound = abs(mean) + SIGMAS * used + QUANTISATION_CODES
        print(f"spread sd {sd:.2f} codes, from independent offsets 2 x hypot({comparator:.2f}, "
              f"{hold:.2f}) = {independent:.2f} codes")
        print(f"|code_a - code_b| bound: |{mean:.2f}| + {SIGMAS:g} x {used:.2f} + "
              f"{QUANTISATION_CODES} = {bound:.1f} codes, so MAX_SPREAD >= {math.ceil(bound)}")
        print(f"MAX_SPREAD in {shown(SAR)}: {sar_max_spread()}")
    for problem in problems:
        print(f"failed {problem}")
    return 1 if problems or len(values) < 2 else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="0 reads the one nominal run")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=str(FOLDER),
                        help="bench folder of the signoff sim run, holding CORNER_sample_K")
    return summary(parser.parse_args())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SampleError, OSError) as error:
        print(f"cal_offsets.py: {error}", file=sys.stderr)
        sys.exit(1)
