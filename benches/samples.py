#!/usr/bin/env python3
# ==============================================================================
# samples.py  Chip bench over the crossings, mismatch summary, OTA margin
# ==============================================================================
"""Chip bench over the crossings, mismatch summary and OTA margin.

Runs are serial because one chip ngspice takes about 0.5 GB on a shared
machine.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Crossings: process, temperature (C), supply (V), MIM and resistor corner
# ------------------------------------------------------------------------------
CROSSINGS = [
    ("ss", "85", "1.62", "high"),
    ("ff", "-40", "1.98", "low"),
    ("ff", "85", "1.62", "low"),
    ("fs", "-40", "1.62", "typical"),
    ("fs", "-40", "1.98", "typical"),
    ("fs", "85", "1.62", "typical"),
    ("fs", "85", "1.98", "typical"),
    ("sf", "-40", "1.62", "typical"),
    ("sf", "-40", "1.98", "typical"),
    ("sf", "85", "1.62", "typical"),
    ("sf", "85", "1.98", "typical"),
    ("ss", "-40", "1.62", "low"),
    ("ff", "85", "1.98", "high"),
]
CROSSING_FIGURES = ["code", "code_a", "code_b", "cal_fail", "fc_error_pct",
                    "fc_uncal_error_pct", "ripple_db", "atten_db", "gain_db", "thd_db",
                    "junction_fwd_v", "replica_fwd_v", "noise_uvrms", "settle_us"]
CROSSING_DIR = ROOT / "build" / "crossings"
CM_DECKS = {"benches/cm_recover.sp": ["worst_cm_mv", "recover_mv"],
            "benches/cm_static.sp": ["static_cm_mv"]}
CM_FIGURES = [f for figures in CM_DECKS.values() for f in figures]

# The 500 kHz mode (--bw): its own folder, and the decks' figures of that mode
BW_CROSSING_DIR = ROOT / "build" / "crossings_bw"
BW_CM_FIGURES = {"worst_cm_mv": "worst_cm_bw_mv", "recover_mv": "recover_bw_mv",
                 "static_cm_mv": "static_cm_bw_mv"}

# ------------------------------------------------------------------------------
# Mismatch and margin
# ------------------------------------------------------------------------------
MISMATCH_FIGURES = ["fc_error_pct", "fc_uncal_error_pct"]
SAMPLE_FIGURES   = ["code", "code_a", "code_b", "cal_fail"] + MISMATCH_FIGURES
MISMATCH_ROW = ("fc_error_mismatch", "fc_error_pct")   # cross-checked in values.csv
BW_MISMATCH_ROW = ("bw_fc_error", "fc_error_pct")
FC_LIMIT_PCT = 4.0
SIGNOFF_CHIP = ROOT / "build" / "signoff" / "filter.sim.chip" / "spec" / "chip"

LIMITS = ROOT / "signoff" / "filter.limits.toml"
MARGIN_DECK = "benches/ota_margin.sp"
MARGIN_FIGURES = ["margin_code20_mv", "margin_code45_mv", "margin_code63_mv", "margin_min_mv",
                  "margin_50mv_top_code", "forward_code18_mv", "forward_code32_mv",
                  "forward_max_mv"]

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SampleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures and tables
# ------------------------------------------------------------------------------
def read_figures(text, names):
    """name -> float for each name, from "name = number" lines. A name that
    is missing, printed twice or not a finite number is a SampleError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    values, problems = {}, []
    for name in names:
        raw = found.get(name, [])
        if len(raw) != 1:
            problems.append(f"{name} printed {len(raw)} times")
            continue
        try:
            value = float(raw[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{name} = {raw[0]} is not a number")
            continue
        values[name] = value
    if problems:
        raise SampleError(", ".join(problems))
    return values


def cell(value):
    if isinstance(value, str):
        return value
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def print_table(head, rows):
    text = [[cell(v) for v in row] for row in [head] + rows]
    widths = [max(len(row[i]) for row in text) for i in range(len(head))]
    for n, row in enumerate(text):
        print("  ".join(v.rjust(w) if i else v.ljust(w)
                        for i, (v, w) in enumerate(zip(row, widths))).rstrip())
        if n == 0:
            print("  ".join("-" * w for w in widths))


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def crossing_name(process, temp, vdd, rescap):
    """ss_85c_1v62_capHigh, ff_m40c_1v98_capLow"""
    return f"{process}_{temp.replace('-', 'm')}c_{vdd.replace('.', 'v')}_cap{rescap.capitalize()}"


def crossing_command(process, temp, vdd, rescap, bw=False):
    return [sys.executable, "benches/chip.py", "--corner", process, "--temp", temp,
            "--vdd", vdd, "--rescap", rescap] + (["--bw"] if bw else [])


def crossing_row(name, text, returncode):
    """Table row and failure reason (None if the run passed) of one crossing.
    returncode None is a run of unknown exit status (--table-only)."""
    failed = [name, "FAILED"] + [""] * (len(CROSSING_FIGURES) + len(CM_FIGURES))
    if returncode:
        return failed, f"exit {returncode}: {last_line(text)}"
    if "chip bench failed" in text:
        return failed, last_line(text)
    try:
        values = read_figures(text, CROSSING_FIGURES + CM_FIGURES)
    except SampleError as error:
        return failed, str(error)
    return [name, "ok"] + [values[f] for f in CROSSING_FIGURES + CM_FIGURES], None


def cm_decks(process, temp, vdd, rescap, stream):
    """The common-mode decks on the extracted OTA, their figure lines written
    to stream. Returns the first non-zero exit status, or 0."""
    status = 0
    for deck in CM_DECKS:
        command = [str(ROOT / "scripts" / "run_deck.sh"), "--extracted", deck,
                   process, temp, vdd, rescap]
        stream.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        status = status or result.returncode
    return status


def crossings(args):
    global CROSSING_DIR, CM_FIGURES
    if args.bw:
        CROSSING_DIR = BW_CROSSING_DIR
        CM_FIGURES = [BW_CM_FIGURES[f] for f in CM_FIGURES]
    chosen = [c for c in CROSSINGS if not args.only or crossing_name(*c) in args.only]
    unknown = set(args.only or []) - {crossing_name(*c) for c in CROSSINGS}
    if unknown:
        raise SampleError(f"unknown crossings {sorted(unknown)}; known: "
                          + " ".join(crossing_name(*c) for c in CROSSINGS))
    CROSSING_DIR.mkdir(parents=True, exist_ok=True)
    rows, failures = [], []
    for number, crossing in enumerate(chosen, 1):
        name = crossing_name(*crossing)
        out = CROSSING_DIR / f"{name}.txt"
        command = crossing_command(*crossing, args.bw)
        if args.dry_run:
            print("python3", " ".join(command[1:]), ">", shown(out), "2>&1")
            for deck in CM_DECKS:
                print("scripts/run_deck.sh --extracted", deck, " ".join(crossing), ">>", shown(out), "2>&1")
            continue
        if args.table_only:
            if not out.exists():
                rows.append([name, "FAILED"] + [""] * (len(CROSSING_FIGURES) + len(CM_FIGURES)))
                failures.append(f"{name}: not run, no {shown(out)}")
                continue
            text, returncode = out.read_text(), None
        else:
            out.unlink(missing_ok=True)
            print(f"[{number}/{len(chosen)}] {name}: python3 {' '.join(command[1:])}", flush=True)
            start = time.monotonic()
            with open(out, "w") as stream:
                returncode = subprocess.run(command, cwd=ROOT, stdout=stream,
                                            stderr=subprocess.STDOUT).returncode
                returncode = returncode or cm_decks(*crossing, stream)
            text = out.read_text()
            status = "ok" if returncode == 0 else f"exit {returncode}: {last_line(text)}"
            print(f"    {status} after {time.monotonic() - start:.0f} s", flush=True)
        row, reason = crossing_row(name, text, returncode)
        rows.append(row)
        if reason:
            failures.append(f"{name}: {reason}")
    if args.dry_run:
        return 0
    print()
    print_table(["crossing", "run"] + CROSSING_FIGURES + CM_FIGURES, rows)
    for failure in failures:
        print(f"failed {failure}")
    print(f"{len(rows) - len(failures)} of {len(rows)} runs completed with every figure "
          f"(figures are not judged here); output in {shown(CROSSING_DIR)}/")
    return 1 if failures else 0


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def values_csv_check(folder, corner, values, bw=False):
    """The row's values that signoff wrote to values.csv must be those read."""
    csv = folder.parent / "values.csv"
    if not csv.exists():
        return []
    row, figure = BW_MISMATCH_ROW if bw else MISMATCH_ROW
    problems = []
    for line in csv.read_text().splitlines()[1:]:
        words = line.split(",")
        match = re.fullmatch(rf"{corner} sample (\d+)", words[1]) if len(words) > 2 else None
        if words[0] != row or not match:
            continue
        sample = int(match.group(1))
        read = values.get(sample, {}).get(figure)
        if read is not None and not math.isclose(read, float(words[2]), rel_tol=1e-5,
                                                 abs_tol=1e-9):
            problems.append(f"sample {sample}: {figure} = {read} in its log, "
                            f"{words[2]} in {shown(csv)}")
    return problems


def read_samples(folder, corner, samples, log_name, names):
    """Figures of each sample folder CORNER_sample_K/LOG_NAME of a signoff sim
    run, and the problems met: a missing or extra sample, log or figure."""
    present = sorted(int(p.name.rsplit("_", 1)[1]) for p in folder.glob(f"{corner}_sample_*")
                     if p.name.rsplit("_", 1)[1].isdigit())
    problems = []
    if present != list(range(1, samples + 1)):
        problems.append(f"{shown(folder)} holds samples {present or 'none'}, "
                        f"not 1 to {samples}")
    values = {}
    for sample in range(1, samples + 1):
        log = folder / f"{corner}_sample_{sample}" / log_name
        if not log.exists():
            problems.append(f"sample {sample}: no {shown(log)}")
            continue
        text = log.read_text()
        try:
            values[sample] = read_figures(text, names)
        except SampleError as error:
            problems.append(f"sample {sample}: {error}; last line: {last_line(text)}")
    return values, problems


def mismatch(args):
    folder = pathlib.Path(args.folder)
    if not folder.is_absolute():
        folder = ROOT / folder
    values, problems = read_samples(folder, args.corner, args.samples, "command.log",
                                    SAMPLE_FIGURES)
    problems += values_csv_check(folder, args.corner, values, args.bw)

    print(f"mismatch at {args.corner}, {len(values)} of {args.samples} samples with values, "
          f"from {shown(folder)}")
    if values:
        print_table(["sample"] + SAMPLE_FIGURES,
                    [[sample] + [f"{values[sample][f]:g}" for f in SAMPLE_FIGURES]
                     for sample in sorted(values)])
    if len(values) >= 2:
        passes = [values[s]["code_a"] - values[s]["code_b"] for s in sorted(values)]
        mean = sum(passes) / len(passes)
        std = math.sqrt(sum((d - mean) ** 2 for d in passes) / (len(passes) - 1))
        flagged = sum(values[s]["cal_fail"] != 0 for s in values)
        print(f"code_a - code_b: mean {mean:+.2f}, std {std:.2f}, largest apart "
              f"{max(abs(d) for d in passes):g} codes; cal_fail at {flagged} samples")
        rows = []
        for figure in MISMATCH_FIGURES:
            data = [(values[s][figure], s) for s in sorted(values)]
            mean = sum(v for v, _ in data) / len(data)
            std = math.sqrt(sum((v - mean) ** 2 for v, _ in data) / (len(data) - 1))
            worst, where = max(data, key=lambda item: abs(item[0]))
            outside = sum(abs(v) > FC_LIMIT_PCT for v, _ in data)
            rows.append([figure, f"{mean:.3f}", f"{std:.3f}", f"{worst:+.3f}", where, outside])
        print_table(["figure", "mean", "std", "worst", "at sample",
                     f"outside +-{FC_LIMIT_PCT:g}%"], rows)
        print("std is the sample standard deviation (n - 1)")
    for problem in problems:
        print(f"failed {problem}")
    return 1 if problems else 0


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
def locked_corners():
    """(name, process, temp, vdd, rescap, params) of each corner of the limits."""
    corners = []
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        if res != cap or res not in ("typical", "high", "low"):
            raise SampleError(f"corner {corner['name']}: res {res} and cap {cap} "
                              "are not one header.sh corner")
        corners.append((corner["name"], corner["process"], str(corner["temp"]),
                        str(corner["vdd"]), res, corner.get("params", {})))
    return corners


def header_params_check(process, temp, vdd, rescap, params):
    """The limits' corner parameters must be those that header.sh writes."""
    header = subprocess.run([str(ROOT / "scripts" / "header.sh"), process, temp, vdd, rescap],
                            capture_output=True, text=True, check=True).stdout
    written = dict(re.findall(r"^\.param (\S+)=(\S+)$", header, re.M))
    return [f"{key} = {value} in the limits, {written.get(key)} in header.sh"
            for key, value in params.items()
            if key not in written or not math.isclose(float(written[key]), float(value))]


def margin(args):
    rows, failures = [], []
    for name, process, temp, vdd, rescap, params in locked_corners():
        command = [str(ROOT / "scripts" / "run_deck.sh"), MARGIN_DECK, process, temp, vdd, rescap]
        if args.dry_run:
            print(" ".join(command))
            continue
        problems = header_params_check(process, temp, vdd, rescap, params)
        print(f"{name}: {' '.join(command[1:])}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.stderr:
            sys.stderr.write(result.stderr)
        try:
            if result.returncode != 0:
                raise SampleError(f"run_deck.sh exited {result.returncode}")
            values = read_figures(result.stdout, MARGIN_FIGURES)
            row = [values[f] for f in MARGIN_FIGURES]
        except SampleError as error:
            problems.append(str(error))
            row = ["FAILED"] + [""] * (len(MARGIN_FIGURES) - 1)
        rows.append([name, process, temp, vdd, rescap] + row)
        failures += [f"{name}: {problem}" for problem in problems]
    if args.dry_run:
        return 0
    print()
    print_table(["corner", "process", "temp", "vdd", "rescap"] + MARGIN_FIGURES, rows)
    for failure in failures:
        print(f"failed {failure}")
    return 1 if failures else 0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="what", required=True)
    cross = sub.add_parser("crossings", help="chip bench at each crossing, then a table")
    cross.add_argument("--dry-run", action="store_true", help="print the runs only")
    cross.add_argument("--only", nargs="+", metavar="NAME", help="these crossings alone")
    cross.add_argument("--table-only", action="store_true",
                       help="table the files of an earlier run, run nothing")
    cross.add_argument("--bw", action="store_true", help="the 500 kHz mode")
    mis = sub.add_parser("mismatch", help="summary of a signoff sim chip --samples N run")
    mis.add_argument("--samples", type=int, required=True)
    mis.add_argument("--corner", default="typical")
    mis.add_argument("--folder", default=str(SIGNOFF_CHIP),
                     help="bench folder of the signoff sim run, holding CORNER_sample_K")
    mis.add_argument("--bw", action="store_true",
                     help="samples of the chip_bw bench: check its row in values.csv")
    mar = sub.add_parser("margin", help="ota_margin.sp at each locked corner, then a table")
    mar.add_argument("--dry-run", action="store_true", help="print the runs only")
    args = parser.parse_args()
    return {"crossings": crossings, "mismatch": mismatch, "margin": margin}[args.what](args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SampleError, OSError, subprocess.CalledProcessError, tomllib.TOMLDecodeError) as error:
        print(f"samples.py: {error}", file=sys.stderr)
        sys.exit(1)
