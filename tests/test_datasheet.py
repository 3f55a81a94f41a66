# ==============================================================================
# test_datasheet.py  Tests of the datasheet generator's inputs and tables
# ==============================================================================

import json
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError, Row  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
HEADER  = "row,where,value,unit,netlist\n"


def spec_row(name, low=None, high=None, samples=0):
    return Row(name, f"chip.{name}", low, high, "dB", name, None, samples, False, "locked", "")


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path, capsys):
    run = tmp_path / "absent"
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(run), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(run) in error and "not found" in error
    assert not (out / "datasheet.md").exists()


def test_missing_corner_folder_fails(tmp_path, capsys):
    run = tmp_path / "filter"
    (run / "spec" / "chip" / "typical").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(
        {"version": "test", "name": "filter", "verdict": "OPEN", "checks": {"spec": {"items": []}}}))
    write_values(run / "spec", [])
    assert datasheet.main(["--run", str(run), "--out", str(tmp_path / "out")]) == 1
    assert "chip bench's folder for corner slow_cold" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, words", [
    ("fc_error,typical,abc,%,schematic", "not a finite number"),
    ("fc_error,typical,nan,%,schematic", "not a finite number"),
    ("fc_error,typical,1.5,%", "4 fields"),
    ("fc_error,nowhere,1.5,%,schematic", "neither a corner"),
])
def test_garbled_values_line_fails(tmp_path, line, words):
    path = write_values(tmp_path, ["fc_error,typical,0.2,%,schematic", line])
    with pytest.raises(DatasheetError, match=f":3: .*{words}"):
        datasheet.read_values(path, CORNERS)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nfc_error,typical,0.2\n")
    with pytest.raises(DatasheetError, match=":1: header"):
        datasheet.read_values(path, CORNERS)


def test_sample_names_of_both_forms_are_read(tmp_path):
    path = write_values(tmp_path, ["fc_error_mismatch,typical sample 2,1.0,%,schematic",
                                   "fc_error_mismatch,typical_sample_13,2.0,%,schematic"])
    values = datasheet.read_values(path, CORNERS)
    assert [(v.corner, v.sample, v.folder_name) for v in values] == [
        ("typical", 2, "typical_sample_2"), ("typical", 13, "typical_sample_13")]


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("row, numbers, expected, met", [
    (spec_row("most", high=-40), [-45.0, -42.0, -44.0], -42.0, True),
    (spec_row("least", low=30), [41.0, 39.5, 40.0], 39.5, True),
    (spec_row("both", low=-4, high=4), [-1.5, 3.1, -3.5], -3.5, True),
    (spec_row("beyond", low=-4, high=4), [3.9, -4.2, 1.0], -4.2, False),
    (spec_row("free"), [0.5, -23.9, 4.8], -23.9, None),
])
def test_corner_table_takes_the_worst_value(tmp_path, reverse, row, numbers, expected, met):
    ordered = numbers[::-1] if reverse else numbers
    lines = [f"{row.name},fast_hot,{n},dB,schematic" for n in ordered]
    lines.append(f"{row.name},typical,0.0,dB,schematic")
    values = datasheet.read_values(write_values(tmp_path, lines), CORNERS)
    cells = datasheet.corner_cells(row, values, CORNERS)
    assert cells["fast_hot"].value == expected
    assert cells["fast_hot"].count == 3
    assert cells["slow_cold"].covered and cells["slow_cold"].count == 0
    if met is not None:
        assert cells["fast_hot"].met is met


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_row_takes_the_worst_sample(tmp_path, reverse):
    row = spec_row("spread", low=-4, high=4, samples=3)
    lines = [f"spread,typical sample {k},{n},dB,schematic" for k, n in enumerate([2.8, -0.8, 1.2], 1)]
    values = datasheet.read_values(write_values(tmp_path, lines[::-1] if reverse else lines), CORNERS)
    cells = datasheet.corner_cells(row, values, CORNERS)
    assert (cells["typical"].value, cells["typical"].count) == (2.8, 3)
    assert not cells["fast_hot"].covered


def test_value_at_an_uncovered_corner_fails(tmp_path):
    row = spec_row("alone", high=1.5)._replace(corners=("typical",))
    values = datasheet.read_values(write_values(tmp_path, ["alone,fast_hot,0.9,dB,schematic"]), CORNERS)
    with pytest.raises(DatasheetError, match="does not cover"):
        datasheet.corner_cells(row, values, CORNERS)


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def test_pending_reason_is_cut_at_its_first_sentence():
    text = ("0.262 V at cold_high (Sec. 9; make sim), against 0.25 V. Four attempts "
            "each miss the pair margin")
    assert datasheet.first_clauses(text) == "0.262 V at cold_high (Sec. 9; make sim), against 0.25 V"


# ------------------------------------------------------------------------------
# Modes and pins
# ------------------------------------------------------------------------------

def test_pins_follow_the_chip_ports():
    ports = datasheet.subckt_lines(ROOT / "spice" / "chip.spice", "chip")[0][2:]
    assert [name for name, _, _ in datasheet.PINS] == ports
    assert "bw" in ports


def test_bw_timing_is_read_from_the_constraints():
    setup, hold, stages = datasheet.bw_timing()
    assert (setup, hold, stages) == (125.0, 0.0, 2)


def test_every_row_of_the_500khz_benches_goes_to_its_table():
    _, rows = datasheet.read_specification(ROOT / datasheet.CONFIG)
    for row in rows:
        if row.bench in ("chip_bw", "model_bw"):
            assert datasheet.bw_row(row), row.name
        if row.bench in ("chip", "model"):
            assert not datasheet.bw_row(row), row.name


@pytest.mark.parametrize("hz, text", [(1e6, "1 MHz"), (500e3, "500 kHz"), (1.5e6, "1.5 MHz"),
                                      (50e3, "50 kHz")])
def test_frequency_text(hz, text):
    assert datasheet.frequency(hz) == text


# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

def recorded(run):
    return datasheet.Recorded("crossings", "item", "1", "", "extracted", run)


def test_recorded_run_before_the_halves_is_named():
    first = subprocess.run(["git", "rev-list", "--max-parents=0", "HEAD"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()[0][:7]
    note = datasheet.circuit_note([recorded(f"make crossings on commit {first}"),
                                   recorded(f"make crossings BW=1 on commit {first}")])
    assert f"commit {first} were made on the circuit before" in note


@pytest.mark.parametrize("run", ["interpolated from the runs above",
                                 "make crossings BW=1 on the working tree on top of commit 28c0244"])
def test_recorded_run_without_a_commit_of_its_own_gets_no_note(run):
    assert datasheet.circuit_note([recorded(run)]) == ""


def test_recorded_run_of_an_unknown_commit_fails():
    with pytest.raises(DatasheetError, match="not in this repository"):
        datasheet.circuit_note([recorded("make crossings on commit 0000000")])
