# ==============================================================================
# test_model.py  Tests of the error-and-noise model
# ==============================================================================

import math
import sys

import numpy as np
import pytest

from litgm import ladder, measure, model

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gm", [20e-6, 40e-6, 80e-6])
def test_ideal_gm_gives_the_prototype_cutoff(gm):
    assert model.cutoff_hz(model.ideal_ladder(gm)) == pytest.approx(1e6, rel=1e-3)


def test_ideal_ladder_follows_the_prototype():
    f = np.geomspace(1e4, 1e7, 61)
    assert model.transfer(model.ideal_ladder(40e-6), f) == pytest.approx(
        ladder.transfer(f), rel=1e-9, abs=1e-12)


def test_cutoff_scales_with_gm():
    low = model.ideal_ladder(40e-6)
    high = low._replace(otas=tuple(p._replace(gm=p.gm * 1.1) for p in low.otas))
    assert model.cutoff_hz(high) / model.cutoff_hz(low) == pytest.approx(1.1, rel=1e-3)


def test_finite_gain_lowers_the_cutoff():
    ideal = model.ideal_ladder(40e-6)
    lossy = ideal._replace(otas=tuple(p._replace(g_out=p.gm / 100) for p in ideal.otas))
    assert model.cutoff_hz(lossy) < 0.99 * model.cutoff_hz(ideal)


def test_hold_capacitor_is_that_of_the_calibrator():
    sides, quarters, wires = set(), set(), {}
    for line in (ROOT / "spice" / "calibrator.spice").read_text().splitlines():
        words = line.split()
        if words[:1] in (["xcha"], ["xchb"], ["xchc"], ["xchd"]):
            values = dict(w.split("=") for w in words if "=" in w)
            sides |= {float(values["w"]), float(values["l"])}
            quarters.add(words[0])
        if words[:1] in (["cwhp"], ["cwhn"]):
            wires[words[0]] = words[3]
    assert sides == {model.HOLD_SIDE_UM}
    assert quarters == {"xcha", "xchb", "xchc", "xchd"}
    assert wires == {"cwhp": "30f", "cwhn": "30f"}
    assert model.HOLD_WIRE_F == 30e-15


def test_capacitor_sides_are_those_of_the_netlist():
    sides = {}
    for line in (ROOT / "spice" / "filter_core.spice").read_text().splitlines():
        words = line.split()
        if words and "sky130_fd_pr__cap_mim_m3_1" in words:
            values = dict(w.split("=") for w in words if "=" in w)
            sides[words[0]] = float(values["w"])
    assert sides["xc1a"] == sides["xc1b"] == model.CAPACITOR_SIDES_UM["c1"]
    assert sides["xc3a"] == sides["xc3b"] == model.CAPACITOR_SIDES_UM["c3"]
    assert sides["xcla"] == sides["xclb"] == model.CAPACITOR_SIDES_UM["c_l"]
    assert sides["xclgp"] == sides["xclgn"] == model.CAPACITOR_SIDES_UM["c_l_ground"]
    assert sides["xcbp"] == sides["xcbn"] == model.CAPACITOR_SIDES_UM["c2"]


def test_half_mode_moves_the_gneg_cells():
    ideal = model.ideal_ladder(40e-6)
    lossy = ideal._replace(passives=ideal.passives._replace(g_neg=-1e-6, g_neg_off=-1e-9))
    full = model.node_matrix(lossy, 1e3).real
    half = model.node_matrix(lossy._replace(full=False), 1e3).real
    step = -1e-6 + 1e-9
    assert full[model.V1, model.V1] - half[model.V1, model.V1] == pytest.approx(2 * step)
    assert full[model.V3, model.V3] - half[model.V3, model.V3] == pytest.approx(step)
    assert half[model.VL, model.VL] - full[model.VL, model.VL] == pytest.approx(step)


def test_gneg_cells_are_those_of_the_netlist():
    tails = {}
    for line in (ROOT / "spice" / "filter_core.spice").read_text().splitlines():
        words = line.split()
        if words[-1:] == ["gneg"]:
            tails[(words[1], words[2])] = tails.get((words[1], words[2]), []) + [words[3]]
    nodes = {model.V1: ("v1p", "v1n"), model.VL: ("vlp", "vln"), model.V3: ("outp", "outn")}
    for node, pins in nodes.items():
        cells = tails.get(pins, [])
        assert len(cells) == model.GNEG_CELLS[node]
        assert cells.count("nbias") + cells.count("nbh") == model.GNEG_ON_FULL[node]
        assert cells.count("nbias") + cells.count("nbw") == model.GNEG_ON_HALF[node]


def test_half_mode_holds_half_b_of_the_switched_capacitors_off(monkeypatch):
    lines = {}
    for bw in (False, True):
        monkeypatch.setattr(bench, "BW", bw)
        lines[bw] = [line for line in bench.switched_capacitors(1.8, 0, "bp", "bn").splitlines()
                     if line.startswith("xsc ")][0].split()
    assert lines[False][9:13] == lines[False][5:9] == ["phi1", "phi1b", "phi2", "phi2b"]
    assert lines[True][9:13] == ["0", "vdd", "0", "vdd"]


# ------------------------------------------------------------------------------
# Gain-factor law
# ------------------------------------------------------------------------------

def test_gain_law_fit_finds_known_parameters():
    codes = np.arange(64)
    v_fwd = -0.04 + 0.0019 * codes
    source_to_drain = 0.50 - 0.001 * codes
    known = model.GainLaw(80e-6, 1.1, 0.35, 24.6, 0.32)
    gm = model.gm_law(known, codes, v_fwd, source_to_drain)
    fitted = model.fit_gain_law(codes, gm, v_fwd, source_to_drain)
    assert model.gm_law(fitted, codes, v_fwd, source_to_drain) == pytest.approx(gm, rel=2e-3)
    assert fitted.vdsat20 == pytest.approx(known.vdsat20, abs=0.03)


def test_bulk_term_grows_with_forward_bias():
    law = model.GainLaw(80e-6, 1.0, 0.4, 20.0, 0.2)
    assert model.gm_law(law, 20, 0.1, 0.6) < model.gm_law(law, 20, 0.0, 0.6)


def test_saturation_bound_keeps_vsd_over_vdsat_in_triode():
    law = model.GainLaw(80e-6, 1.0, 0.0, 20.0, 0.4)
    assert model.saturation_bound(law, 20, 4.0) == pytest.approx(1.0, abs=1e-6)
    assert model.saturation_bound(law, 20, 0.1) == pytest.approx(0.25, rel=1e-3)
    assert model.saturation_margin(law, 20, 0.45) == pytest.approx(0.05)


def test_common_mode_moves_gm_by_its_sensitivity():
    sensitivity = model.CommonModeGain(output=1.5, input=0.2)
    assert model.gm_at_common_mode(40e-6, sensitivity, 0.02, 0.0) == pytest.approx(40e-6 * 1.03)
    assert model.gm_at_common_mode(40e-6, sensitivity, 0.0, -0.05) == pytest.approx(40e-6 * 0.99)
    bent = sensitivity._replace(output_bend=-0.5, input_bend=-4.0)
    assert model.gm_at_common_mode(40e-6, bent, 0.02, 0.0) == pytest.approx(40e-6 * (1.03 - 0.0002))
    assert model.gm_at_common_mode(40e-6, bent, 0.0, -0.05) == pytest.approx(40e-6 * (0.99 - 0.01))


def test_output_conductance_follows_its_node():
    sensitivity = model.CommonModeGain(1.5, 0.2, conductance=24.0, conductance_bend=1800.0)
    assert model.g_out_at_common_mode(1.6e-6, sensitivity, 0.003) == pytest.approx(1.6e-6 * 1.0882)
    port = model.TwoPort(40e-6, 0.0, 1.6e-6, 0.0, 0.0, 0.0, 0.0)
    shift = {model.INPUT: 0.0, model.V1: 0.003, model.VL: 0.0, model.V3: -0.002}
    for ota, (a, _, b) in zip(model.ladder_otas(port, sensitivity, shift), model.OTAS):
        assert ota.g_out == pytest.approx(model.g_out_at_common_mode(1.6e-6, sensitivity, shift[b]))
        assert ota.gm == pytest.approx(model.gm_at_common_mode(40e-6, sensitivity, shift[b], shift[a]))


def test_common_mode_fit_finds_a_known_parabola():
    gm, step = 40e-6, 0.03
    known = model.CommonModeGain(1.6, 0.9, -0.7, -3.4)
    low = [model.gm_at_common_mode(gm, known, -step, 0.0), model.gm_at_common_mode(gm, known, 0.0, -step)]
    high = [model.gm_at_common_mode(gm, known, step, 0.0), model.gm_at_common_mode(gm, known, 0.0, step)]
    fitted = model.fit_common_mode_gain(gm, step, low[0], high[0], low[1], high[1])
    assert fitted == pytest.approx(known, rel=1e-9)


# ------------------------------------------------------------------------------
# Cubic term
# ------------------------------------------------------------------------------

def test_odd_fit_finds_a_known_cubic():
    v = np.linspace(-0.3, 0.3, 31)
    known = model.Odd(40e-6, -30e-6, 0.0)
    assert model.fit_odd(v, model.odd_current(known, v)) == pytest.approx(known, abs=1e-12)


def test_known_cubic_gives_the_known_third_harmonic():
    g1, g3, amplitude = 40e-6, -30e-6, 0.15
    odd = model.Odd(g1, g3, 0.0)
    t = np.arange(4096) / 4096
    current = model.odd_current(odd, amplitude * np.cos(2 * np.pi * t))
    spectrum = np.abs(np.fft.rfft(current)) / len(t) * 2
    assert model.third_harmonic_current(odd, amplitude) == pytest.approx(-spectrum[3], rel=1e-9)
    assert model.hd3(odd, amplitude) == pytest.approx(spectrum[3] / spectrum[1], rel=1e-9)
    # the textbook small-signal form, g3 a^2 / (4 g1)
    assert model.hd3(odd, 0.01) == pytest.approx(abs(g3) * 0.01 ** 2 / (4 * g1), rel=1e-3)


def test_large_signal_ratio_of_a_known_cubic():
    odd = model.Odd(40e-6, -40e-6, 0.0)
    assert model.large_signal_ratio(odd, 0.25) == pytest.approx(1 - 0.0625)


def test_ladder_thd_of_an_ideal_ladder_with_a_known_cubic_at_the_input():
    lad = model.ideal_ladder(40e-6)
    linear = model.Odd(40e-6, 0.0, 0.0)
    odds = [linear] * len(model.OTAS)
    assert model.thd_db(lad, odds, 1e5, 0.15) < -200
    # Only the two input OTAs, each at half the input, are nonlinear. Their
    # third harmonics add to a quarter of one OTA's at the whole input, and
    # V1 carries it to the output much as it does the fundamental.
    cubic = model.Odd(40e-6, -40e-6, 0.0)
    for k, (node, _, _) in enumerate(model.OTAS):
        if node == model.INPUT:
            odds[k] = cubic
    expected = 20 * math.log10(model.hd3(cubic, 0.15) / 4)
    assert expected - 1.0 < model.thd_db(lad, odds, 1e5, 0.15) < expected + 1.0


def test_split_input_otas_add_to_one():
    lad = model.ideal_ladder(40e-6)
    v = model.node_voltages(lad, 1e3)
    assert abs(v[model.V3]) == pytest.approx(0.5, rel=1e-3)
    assert model.largest_input_amplitude(lad, 1e5, 0.15) == pytest.approx(0.075, rel=0.05)


# ------------------------------------------------------------------------------
# Junction, calibration, noise
# ------------------------------------------------------------------------------

def test_junction_swing_limit_of_a_known_line():
    junction = model.Junction(0.05, 0.5, 0.0)
    assert model.junction_swing_limit(junction, 0.25) == pytest.approx(0.4)
    assert model.junction_forward(junction, -0.4) == pytest.approx(0.25)


def test_replica_input_slopes_cancel_and_bends_add():
    odd = model.Odd(40e-6, 0.0, 0.0)
    flat = model.replica_current(40e-6, odd, model.CommonModeGain(0.0, 0.0))
    assert flat == pytest.approx(2 * 40e-6 * model.REPLICA_DRIVE_V)
    sloped = model.CommonModeGain(0.0, 1.0)
    assert model.replica_current(40e-6, odd, sloped) == pytest.approx(flat)
    bent = sloped._replace(input_bend=-3.0)
    half = model.REPLICA_DRIVE_V / 2
    assert model.replica_current(40e-6, odd, bent) == pytest.approx(flat * (1 - 3.0 * half ** 2))


def test_replica_follows_the_hold_nodes():
    odd = model.Odd(40e-6, 0.0, 0.0)
    sensitivity = model.CommonModeGain(1.5, 0.0)
    flat = model.replica_current(40e-6, odd, sensitivity)
    assert model.replica_current(40e-6, odd, sensitivity, hold_cm=0.004) == pytest.approx(flat * 1.006)
    # 1 uS of output conductance an OTA on a mean hold voltage of 10 mV
    drawn = model.replica_current(40e-6, odd, sensitivity, g_out=1e-6, mean_vo=0.01)
    assert drawn == pytest.approx(flat - 2e-8)


def test_replica_offsets_follow_the_chop():
    odd = model.Odd(40e-6, 0.0, 0.0)
    sensitivity = model.CommonModeGain(0.0, 0.0)
    offsets = (0.005, -0.002)
    pass_a = model.replica_current(40e-6, odd, sensitivity, offsets=offsets, chop=+1)
    pass_b = model.replica_current(40e-6, odd, sensitivity, offsets=offsets, chop=-1)
    assert pass_a - pass_b == pytest.approx(2 * 40e-6 * 0.003)


def test_balance_code_of_a_straight_current():
    g_sc = 40e-6
    balance = model.balance_code(lambda c: g_sc * model.REFERENCE_V * (c + 0.5) / 20.7, g_sc)
    assert balance == pytest.approx(20.2)
    assert model.calibrated_code(balance) == 20
    assert model.balance_code(lambda c: 1.0, g_sc) == 0.0
    assert model.balance_code(lambda c: 0.0, g_sc) == 63.0


def test_noise_of_the_source_resistors_alone():
    lad = model.ideal_ladder(40e-6)
    f = np.array([1e3])
    out = model.output_noise_density(lad, f, np.zeros(1), 27.0)
    kt4 = 4 * model.BOLTZMANN * 300.15
    # 2 kohm of source, halved at DC by the equal termination
    assert out[0] == pytest.approx(math.sqrt(kt4 * 2 * model.SOURCE_OHMS) * 0.5, rel=1e-3)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_garbled_row_fails_with_its_line():
    with pytest.raises(bench.BenchError, match="unparsed op_row line 'op_row 3 1.2 x 0.5'"):
        bench.rows("op_row 3 1.2 x 0.5\n", "op_row", 4)


def test_short_row_fails():
    with pytest.raises(bench.BenchError, match="unparsed gm_row"):
        bench.rows("gm_row 3\n", "gm_row", 2)


def test_missing_codes_fail(tmp_path):
    output = "".join(f"op_row {c} 1.2 0.5 0.5\ngm_row {c} 4e-05\nreplica_row {c} 5e-06 4.8e-06\n"
                     for c in range(10))
    with pytest.raises(bench.BenchError, match="codes 0 to 63"):
        bench.Characterised(tmp_path, output, "")


def test_missing_ac_file_fails(tmp_path):
    output = "".join(f"op_row {c} 1.2 0.5 0.5\ngm_row {c} 4e-05\nreplica_row {c} 5e-06 4.8e-06\n"
                     for c in range(64))
    nodes = "".join(f"node_row {c} 1.2 1.2 1.2\n" for c in range(64))
    output += "".join(f"cm_row {c} {p} {s} 4e-05\n" for c in bench.CHARACTERISED
                      for p in (0, 1) for s in (-0.03, 0.03))
    output += "".join(f"sweep_row {c} {v:g} {4e-5 * v:g} 0.05 0.05\n"
                      for c in bench.CHARACTERISED for v in bench.SWEEP_V)
    output += "".join(f"g_out_row {c} {s:g} 1.6e-06\n" for c in bench.CHARACTERISED
                      for s in (-bench.G_OUT_STEP_V, 0.0, bench.G_OUT_STEP_V))
    with pytest.raises(measure.MeasurementError, match="ac_in_code0: file not found"):
        bench.Characterised(tmp_path, output, nodes)


def test_hold_row_gives_the_loaded_conductance():
    hold = bench.parse_hold("hold_row 1.1e-05 0.0025 0.0125\n")
    assert hold.g_sc == pytest.approx(1.1e-05 / 0.2525)
    assert hold.mean_vo == pytest.approx(0.01)


def test_missing_hold_row_fails():
    with pytest.raises(bench.BenchError, match="0 hold_row lines"):
        bench.parse_hold("hold_row 1.1e-05\n".replace("hold_row", "note"))


# ------------------------------------------------------------------------------
# Yield spreads
# ------------------------------------------------------------------------------

def test_dac_spread_is_what_the_own_dac_adds():
    import cutoff_yield
    rng = np.random.default_rng(3)
    with_dac = {"gm_code20_us": 40 * (1 + rng.normal(0, 0.015, 30)),
                "offset_mv": rng.normal(0, 5, 30), "cap_c1_pf": 4.3 * (1 + rng.normal(0, 1e-4, 30))}
    lone = {"gm_code20_us": 40 * (1 + rng.normal(0, 0.004, 30))}
    spreads = cutoff_yield.Spreads(with_dac, lone)
    assert spreads.dac ** 2 + spreads.local ** 2 == pytest.approx(spreads.gm ** 2)
    with pytest.raises(cutoff_yield.YieldError, match="more than"):
        cutoff_yield.Spreads(with_dac, {"gm_code20_us": 40 * (1 + rng.normal(0, 0.05, 30))})
