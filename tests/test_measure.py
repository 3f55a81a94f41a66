# ==============================================================================
# test_measure.py  Tests of the filter figures and file reader
# ==============================================================================

import io
import math

import numpy as np
import pytest

from litgm import ladder
from litgm import measure
from litgm.measure import MeasurementError

GRID_SEED = 7
F0        = 100e3
AMPLITUDE = 0.15


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

def uneven_time(stop, mean_step, seed=GRID_SEED):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * mean_step, 1.8 * mean_step, int(1.2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def tone(t, parts):
    """Sum of (harmonic, relative amplitude, phase) parts of F0 at AMPLITUDE."""
    return sum(AMPLITUDE * level * np.sin(2 * np.pi * harmonic * F0 * t + phase)
               for harmonic, level, phase in parts)


def staged_record():
    """110 us record whose harmonics change at 59 us and 81 us.

    The window from 60 us carries 1% second, 0.5% third and 0.2% ninth
    harmonic and 3% of the tenth, which THD leaves out. The part before it has
    5% second and the part after it 3% third. A 2% tone at F0/2 and a DC
    offset run throughout, and both vanish on exactly two periods.
    """
    t = uneven_time(110e-6, 10e-9)
    common = [(1, 1.0, 0.3), (0.5, 0.02, 1.1)]
    before = tone(t, common + [(2, 0.05, 0.7)])
    window = tone(t, common + [(2, 0.01, 0.7), (3, 0.005, -1.2),
                               (9, 0.002, 0.4), (10, 0.03, 0.9)])
    after = tone(t, common + [(3, 0.03, 2.0)])
    v = np.where(t < 59e-6, before, np.where(t < 81e-6, window, after)) + 0.9
    return t, v


def gain_curve(bumps):
    """Flat 0 dB curve, 100 Hz to 100 MHz, with Gaussian bumps in log frequency.

    Each bump is (decade, height in dB), centred on 10**decade Hz, which is a
    grid point when decade is a multiple of 0.005.
    """
    decades = np.arange(2 * 200, 8 * 200 + 1) / 200
    gain = np.zeros_like(decades)
    for centre, height in bumps:
        gain += height * np.exp(-0.5 * ((decades - centre) / 0.02) ** 2)
    return 10.0 ** decades, gain


def prototype_curve(fc=1e6, points_per_decade=100):
    f = np.logspace(3, 8, 5 * points_per_decade + 1)
    return f, measure.db(ladder.transfer(f, fc=fc))


# ------------------------------------------------------------------------------
# THD and amplitude
# ------------------------------------------------------------------------------

def test_thd_of_known_harmonics():
    t, v = staged_record()
    assert measure.thd_db(t, v, F0, 60e-6) == pytest.approx(-38.894, abs=0.01)


def test_thd_follows_its_window():
    t, v = staged_record()
    assert measure.thd_db(t, v, F0, 20e-6) == pytest.approx(-26.021, abs=0.01)
    assert measure.thd_db(t, v, F0, 85e-6) == pytest.approx(-30.458, abs=0.01)


def test_thd_window_outside_record():
    t, v = staged_record()
    with pytest.raises(MeasurementError, match="needed"):
        measure.thd_db(t, v, F0, 95e-6)
    with pytest.raises(MeasurementError, match="needed"):
        measure.thd_db(t, v, F0, -1e-6)


def test_thd_refuses_coarse_step():
    t = uneven_time(40e-6, 200e-9)
    with pytest.raises(MeasurementError, match="step"):
        measure.thd_db(t, tone(t, [(1, 1.0, 0.0)]), F0, 10e-6)


def test_fundamental_amplitude_and_gain_sign():
    t, v = staged_record()
    amplitude_in = measure.fundamental_amplitude(t, v, F0, 60e-6)
    amplitude_out = measure.fundamental_amplitude(t, 0.5 * v, F0, 60e-6)
    assert amplitude_in == pytest.approx(AMPLITUDE, rel=1e-4)
    assert 20 * math.log10(amplitude_out / amplitude_in) == pytest.approx(-6.0206, abs=1e-3)


def test_harmonic_amplitudes_in_order():
    t, v = staged_record()
    amplitudes = measure.harmonics(t, v, F0, 60e-6, count=4) / AMPLITUDE
    assert amplitudes == pytest.approx([1.0, 0.01, 0.005, 0.0], abs=2e-5)


# ------------------------------------------------------------------------------
# Prototype response figures
# ------------------------------------------------------------------------------

def test_prototype_figures():
    f, gain = prototype_curve()
    assert measure.dc_gain_db(f, gain) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.cutoff_hz(f, gain) == pytest.approx(1e6, rel=1e-4)
    assert measure.ripple_db(f, gain) == pytest.approx(0.5, abs=2e-3)
    assert 40.0 <= measure.atten_db(f, gain) < 40.01
    assert measure.notch_hz(f, gain) == pytest.approx(3.103e6, rel=2e-3)


def test_prototype_attenuation_from_stop_band_edge():
    # The rounded element values reach 40 dB at 2.7116 times the edge, which is
    # the 2.71 quoted for the prototype.
    f, gain = prototype_curve()
    assert measure.atten_db(f, gain, low_hz=2.712e6) >= 40.0
    assert measure.atten_db(f, gain, low_hz=2.70e6) < 40.0


@pytest.mark.parametrize("scale, error", [(1.03, 3.0), (0.97, -3.0)])
def test_fc_error_of_scaled_response(scale, error):
    f, gain = prototype_curve(fc=scale * 1e6)
    assert measure.fc_error_pct(f, gain) == pytest.approx(error, abs=0.01)


def test_cutoff_on_coarse_grid():
    f, gain = prototype_curve(points_per_decade=20)
    assert measure.cutoff_hz(f, gain) == pytest.approx(1e6, rel=5e-3)


# ------------------------------------------------------------------------------
# Cut-off search
# ------------------------------------------------------------------------------

def test_cutoff_takes_highest_crossing_below_2_mhz():
    f, gain = gain_curve([(5.5, -1.0), (6.1, -1.0), (6.5, -1.0)])
    upper_half_point = 10 ** (6.1 + 0.02 * math.sqrt(2 * math.log(2)))
    assert measure.cutoff_hz(f, gain) == pytest.approx(upper_half_point, rel=1e-4)


def test_cutoff_ignores_crossing_above_2_mhz():
    f, gain = gain_curve([(6.5, -1.0)])
    with pytest.raises(MeasurementError, match="never"):
        measure.cutoff_hz(f, gain)


def test_cutoff_needs_dc_and_2_mhz():
    f, gain = prototype_curve()
    keep = f >= 2e3
    with pytest.raises(MeasurementError, match="1000 Hz"):
        measure.cutoff_hz(f[keep], gain[keep])
    keep = f <= 1.9e6
    with pytest.raises(MeasurementError, match="needed"):
        measure.cutoff_hz(f[keep], gain[keep])


# ------------------------------------------------------------------------------
# Ripple, attenuation and notch in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bumps", [
    [(4.0, 0.3), (5.5, -0.4)],
    [(4.0, -0.4), (5.5, 0.3)],
])
def test_ripple_spread_either_order(bumps):
    outside = [(2.5, 3.0), (6.5, -5.0)]
    f, gain = gain_curve(bumps + outside)
    assert measure.ripple_db(f, gain) == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("bumps", [
    [(6.7, 5.0), (7.3, -5.0)],
    [(6.7, -5.0), (7.3, 5.0)],
])
def test_attenuation_least_loss_either_order(bumps):
    outside = [(6.2, 20.0), (7.8, 30.0)]
    f, gain = gain_curve(bumps + outside)
    gain = gain - 6.0 - 40.0 * (f > 2.5e6) * (f < 40e6)
    assert measure.atten_db(f, gain) == pytest.approx(35.0, abs=1e-6)


@pytest.mark.parametrize("first, second, deepest", [
    (-60.0, -50.0, 6.5),
    (-50.0, -60.0, 6.9),
])
def test_notch_deepest_either_order(first, second, deepest):
    f, gain = gain_curve([(5.7, -80.0), (6.5, first), (6.9, second)])
    assert measure.notch_hz(f, gain) == pytest.approx(10 ** deepest, rel=1e-3)


def test_notch_between_grid_points():
    f = np.logspace(6, 7, 101)
    notch = 3.2e6
    gain = 10 * np.log10((1e-3 * (f - notch) / notch) ** 2 + 1e-8)
    assert measure.notch_hz(f, gain) == pytest.approx(notch, rel=1e-9)


def test_notch_needs_a_minimum():
    f, gain = gain_curve([(5.7, -20.0)])
    with pytest.raises(MeasurementError, match="no local minimum"):
        measure.notch_hz(f, gain)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_white_and_flicker_on_coarse_grid():
    f = np.logspace(3, 7, 21)
    white = np.full_like(f, 10e-9)
    assert measure.noise_uvrms(f, white) == pytest.approx(10e-3 * math.sqrt(0.99e6), rel=1e-9)
    flicker = np.sqrt(1e-12 / f)
    assert measure.noise_uvrms(f, flicker) == pytest.approx(1e6 * math.sqrt(1e-12 * math.log(100)),
                                                            rel=1e-9)


def test_noise_needs_band_and_positive_density():
    f = np.logspace(3, 7, 21)
    with pytest.raises(MeasurementError, match="needed"):
        measure.noise_uvrms(f[f > 2e4], np.full(np.sum(f > 2e4), 1e-8))
    density = np.full_like(f, 1e-8)
    density[8] = 0.0
    with pytest.raises(MeasurementError, match="positive"):
        measure.noise_uvrms(f, density)


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def test_read_transient(cases):
    data = measure.read_wrdata(cases / "tran_rc.txt", "rr")
    v_in, v_out = data.vectors
    assert data.scale[0] == 0.0 and data.scale[-1] == pytest.approx(20e-6)
    assert v_in == pytest.approx(np.sin(2 * np.pi * 100e3 * data.scale), abs=1e-6)
    assert np.max(np.abs(v_out)) < np.max(np.abs(v_in))


def test_read_ac_real_and_complex_agree(cases):
    gain = measure.read_wrdata(cases / "ac_rc_db.txt", "r")
    response = measure.read_wrdata(cases / "ac_rc_complex.txt", "c")
    pole = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert response.scale == pytest.approx(gain.scale)
    assert response.vectors[0] == pytest.approx(1 / (1 + 1j * response.scale / pole), rel=1e-6)
    assert measure.db(response.vectors[0]) == pytest.approx(gain.vectors[0], abs=1e-6)


def test_read_names_and_single_scale(cases):
    data = measure.read_wrdata(cases / "ac_rc_names.txt", "rc")
    assert data.names == ["db(v(out))", "v(out)"]
    assert measure.db(data.vectors[1]) == pytest.approx(data.vectors[0], abs=1e-6)


def test_read_noise_integrates_to_rc_value(cases):
    data = measure.read_wrdata(cases / "noise_rc.txt", "r")
    pole = 1 / (2 * np.pi * 1e3 * 1e-9)
    four_ktr = 4 * 1.38064852e-23 * 300.15 * 1e3
    expected = 1e6 * math.sqrt(four_ktr * pole * (math.atan(1e6 / pole) - math.atan(1e4 / pole)))
    assert measure.noise_uvrms(data.scale, data.vectors[0]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("truncated_midline.txt", r":10: last line has no line end"),
    ("short_row.txt", r":10: 3 columns"),
    ("garbled.txt", r":10: '1.07x77511e-03' is not a number"),
    ("nan.txt", r":10: value nan is not finite"),
    ("non_monotonic.txt", r":10: scale .* does not rise"),
    ("empty.txt", r"empty"),
    ("absent.txt", r"not found"),
])
def test_bad_files_raise(cases, name, message):
    with pytest.raises(MeasurementError, match=name.replace(".", r"\.") + ".*" + message):
        measure.read_wrdata(cases / name, "rr")


def test_wrong_vector_count_raises(cases):
    with pytest.raises(MeasurementError, match=":1: 4 columns do not fit"):
        measure.read_wrdata(cases / "tran_rc.txt", "r")


def test_disagreeing_scale_copy_raises(cases, tmp_path):
    lines = (cases / "tran_rc.txt").read_text().splitlines(keepends=True)
    tokens = lines[4].split()
    tokens[2] = "9.99999999e-01"
    lines[4] = " " + "  ".join(tokens) + " \n"
    path = tmp_path / "scale.txt"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="scale.txt:5: scale of column 3"):
        measure.read_wrdata(path, "rr")


def test_single_row_raises(cases, tmp_path):
    path = tmp_path / "one.txt"
    path.write_text((cases / "ac_rc_db.txt").read_text().splitlines(keepends=True)[0])
    with pytest.raises(MeasurementError, match="1 data rows"):
        measure.read_wrdata(path, "r")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_print_figures():
    stream = io.StringIO()
    measure.print_figures({"fc_error_pct": 1.2345678, "code": np.int64(20)}, stream)
    assert stream.getvalue() == "fc_error_pct = 1.23457\ncode = 20\n"


def test_print_figures_repeats_a_name():
    stream = io.StringIO()
    measure.print_figures([("pm_deg", 61.5), ("pm_deg", 58.25)], stream)
    assert stream.getvalue() == "pm_deg = 61.5\npm_deg = 58.25\n"


@pytest.mark.parametrize("figures", [
    {"thd_db": float("nan")},
    {"atten db": 40.0},
    {"ripple_db": "0.5"},
])
def test_print_figures_refuses_bad_entries(figures):
    with pytest.raises(MeasurementError):
        measure.print_figures(figures, io.StringIO())
