# ==============================================================================
# measure.py  Filter figures from ngspice bench output
# ==============================================================================

import math
import re
import sys
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------------------
# Definitions of the figures
# ------------------------------------------------------------------------------

NOMINAL_CUTOFF_HZ = 1e6
CUTOFF_DROP_DB    = 0.5
CUTOFF_SEARCH_HZ  = 2e6
DC_MAX_HZ         = 1e3
PASS_BAND_HZ      = (1e3, 1e6)
STOP_BAND_HZ      = (3e6, 30e6)
NOISE_BAND_HZ     = (1e4, 1e6)

THD_PERIODS           = 2
THD_HARMONICS         = range(2, 10)
THD_POINTS_PER_PERIOD = 1024

# Linear resampling of a coarse record adds distortion of its own (about
# -45 dB at 20 points a period, -85 dB at 100), so coarser records are refused.
THD_MIN_STEPS_PER_PERIOD = 100

# A window or band edge may miss the record's end by float rounding alone.
EDGE_TOLERANCE = 1e-9


class MeasurementError(Exception):
    """The input cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

SCALE_NAMES = ("time", "frequency")

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class Wrdata(NamedTuple):
    path:    Path
    scale:   np.ndarray
    vectors: list
    names:   list


def read_wrdata(path, kinds="r"):
    """Read a file written by the ngspice wrdata command.

    kinds has one letter per vector in the order given to wrdata: "r" for a
    real vector and "c" for a complex one. ngspice 45 writes one row per
    point, each number as %15.8e followed by a space, and ends every row with
    a line feed. Each vector normally brings its own copy of the scale, so a
    row reads

        scale  value                      real vector (tran, db(), onoise_spectrum)
        scale  real  imaginary            complex vector (ac v(out))

    repeated for each vector. With wr_singlescale set, the scale is written
    once at the start of the row. With wr_vecnames set, the first line holds
    the names, and a complex vector's name appears twice. Both options are
    recognised from the file. Complex vectors are returned as complex arrays.
    A nested sweep writes its blocks one after another, so its scale falls and
    the file is refused.

    The scale must rise strictly. A missing or empty file, a header that is
    not ngspice's, a row with the wrong number of columns, a number that does
    not parse or is not finite, copies of the scale that disagree, a file that
    stops without a line end and fewer than two rows all raise
    MeasurementError with the file and line.
    """
    path = Path(path)
    if not kinds or set(kinds) - {"r", "c"}:
        raise ValueError(f"kinds must be a string of 'r' and 'c', got {kinds!r}")
    widths = [1 if kind == "r" else 2 for kind in kinds]
    columns_paired = sum(widths) + len(widths)
    columns_single = sum(widths) + 1

    # file level checks
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    lines = text.split("\n")
    if lines[-1] != "":
        raise MeasurementError(f"{path}:{len(lines)}: last line has no line end, file is truncated")
    lines.pop()

    # optional name line
    names = None
    first_line = 1
    tokens = lines[0].split()
    if tokens and tokens[0].lower() in SCALE_NAMES:
        names = tokens
        first_line = 2

    # rows
    rows = []
    for number, line in enumerate(lines[first_line - 1:], start=first_line):
        tokens = line.split()
        if not tokens:
            raise MeasurementError(f"{path}:{number}: blank line")
        values = []
        for token in tokens:
            if _NUMBER.fullmatch(token):
                values.append(float(token))
            elif _NOT_FINITE.fullmatch(token):
                raise MeasurementError(f"{path}:{number}: value {token} is not finite")
            else:
                raise MeasurementError(f"{path}:{number}: {token!r} is not a number")
        if rows and len(values) != len(rows[0]):
            raise MeasurementError(
                f"{path}:{number}: {len(values)} columns where the rows above have {len(rows[0])}")
        if not rows and len(values) not in (columns_paired, columns_single):
            raise MeasurementError(
                f"{path}:{number}: {len(values)} columns do not fit vectors {kinds!r} "
                f"({columns_paired}, or {columns_single} with a single scale)")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)

    # names against columns
    if names is not None and len(names) != table.shape[1]:
        raise MeasurementError(
            f"{path}:1: {len(names)} names for {table.shape[1]} columns")

    # split into vectors
    single = table.shape[1] == columns_single and columns_single != columns_paired
    scale = table[:, 0]
    vectors = []
    vector_names = []
    column = 1
    for width in widths:
        if not single and column > 1:
            mismatch = np.flatnonzero(table[:, column - 1] != scale)
            if mismatch.size:
                raise MeasurementError(
                    f"{path}:{mismatch[0] + first_line}: scale of column {column} "
                    f"differs from the first column")
        if width == 1:
            vectors.append(table[:, column])
        else:
            vectors.append(table[:, column] + 1j * table[:, column + 1])
        if names is not None:
            vector_names.append(names[column])
        column += width + (0 if single else 1)

    # scale order
    falling = np.flatnonzero(np.diff(scale) <= 0)
    if falling.size:
        row = falling[0] + 1
        raise MeasurementError(
            f"{path}:{row + first_line}: scale {scale[row]:.8e} "
            f"does not rise from {scale[row - 1]:.8e}")

    return Wrdata(path, scale, vectors, vector_names if names is not None else None)


# ------------------------------------------------------------------------------
# Checks on arrays
# ------------------------------------------------------------------------------

def _curve(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{what}: x and y must be 1-D and of one length")
    if x.size < 2:
        raise MeasurementError(f"{what}: {x.size} points, at least 2 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what}: values are not all finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what}: x does not rise strictly")
    return x, y


def _gain_curve(f, gain_db, what):
    f, gain_db = _curve(f, gain_db, what)
    if np.iscomplexobj(gain_db):
        raise MeasurementError(f"{what}: gain must be real dB, convert with db()")
    if f[0] <= 0:
        raise MeasurementError(f"{what}: frequencies must be positive")
    return f, gain_db.astype(float)


def _require_span(x, low, high, what, unit="Hz"):
    slack = EDGE_TOLERANCE * max(abs(low), abs(high))
    if x[0] > low + slack or x[-1] < high - slack:
        raise MeasurementError(
            f"{what}: data cover {x[0]:.6g} to {x[-1]:.6g} {unit}, "
            f"{low:.6g} to {high:.6g} {unit} needed")


def _pchip_slopes(x, y):
    step = np.diff(x)
    secant = np.diff(y) / step
    slopes = np.zeros_like(y)

    # interior, weighted harmonic mean where the secants agree in sign
    if x.size > 2:
        left, right = secant[:-1], secant[1:]
        weight_left = 2.0 * step[1:] + step[:-1]
        weight_right = step[1:] + 2.0 * step[:-1]
        same_sign = left * right > 0
        denominator = np.where(same_sign, weight_left * right + weight_right * left, 1.0)
        mean = (weight_left + weight_right) * left * right / denominator
        slopes[1:-1] = np.where(same_sign, mean, 0.0)

    # ends, three-point estimate kept monotone
    if x.size == 2:
        slopes[:] = secant[0]
        return slopes
    for end, (h0, h1, d0, d1) in ((0, (step[0], step[1], secant[0], secant[1])),
                                  (-1, (step[-1], step[-2], secant[-1], secant[-2]))):
        slope = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > abs(3.0 * d0):
            slope = 3.0 * d0
        slopes[end] = slope
    return slopes


def _interpolate(f, gain_db, at_hz):
    """Gain at at_hz by a monotone cubic (PCHIP) in log frequency."""
    x = np.log(f)
    slopes = _pchip_slopes(x, gain_db)
    xq = np.log(np.asarray(at_hz, dtype=float))
    i = np.clip(np.searchsorted(x, xq) - 1, 0, x.size - 2)
    step = x[i + 1] - x[i]
    u = (xq - x[i]) / step
    return ((2 * u**3 - 3 * u**2 + 1) * gain_db[i] + (u**3 - 2 * u**2 + u) * step * slopes[i]
            + (-2 * u**3 + 3 * u**2) * gain_db[i + 1] + (u**3 - u**2) * step * slopes[i + 1])


def _band(f, gain_db, low, high):
    """Points of the curve inside [low, high], with both edges interpolated."""
    inside = (f > low) & (f < high)
    edges = _interpolate(f, gain_db, [low, high])
    return (np.concatenate(([low], f[inside], [high])),
            np.concatenate(([edges[0]], gain_db[inside], [edges[1]])))


def db(value):
    """Magnitude in dB of a real or complex voltage ratio."""
    return 20.0 * np.log10(np.abs(value))


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def harmonics(t, v, f0, t_start, count=THD_HARMONICS[-1], periods=THD_PERIODS):
    """Peak amplitudes of harmonics 1 to count of f0 over whole periods from t_start."""
    t, v = _curve(t, v, "transient")
    if np.iscomplexobj(v):
        raise MeasurementError("transient: signal must be real")
    if f0 <= 0:
        raise MeasurementError(f"transient: tone frequency {f0} must be positive")
    period = 1.0 / f0
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"transient: {periods} periods, a whole number of at least 1 needed")
    periods = int(periods)
    t_stop = t_start + periods * period
    _require_span(t, t_start, t_stop, "transient", unit="s")

    # step size inside the window, counting the steps across its edges
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(t, t_stop, side="left"), t.size - 1)
    largest_step = np.max(np.diff(t[first:last + 1]))
    if largest_step > period / THD_MIN_STEPS_PER_PERIOD:
        raise MeasurementError(
            f"transient: step of {largest_step:.3g} s inside the window, at most "
            f"{period / THD_MIN_STEPS_PER_PERIOD:.3g} s allowed for THD")

    # uniform resampling and DFT
    points = periods * THD_POINTS_PER_PERIOD
    uniform = t_start + np.arange(points) * (periods * period / points)
    spectrum = np.fft.rfft(np.interp(uniform, t, v)) * (2.0 / points)

    return np.abs(spectrum[periods:periods * (count + 1):periods])


def fundamental_amplitude(t, v, f0, t_start, periods=THD_PERIODS):
    """Peak amplitude of f0 over whole periods from t_start."""
    return float(harmonics(t, v, f0, t_start, count=1, periods=periods)[0])


def thd_db(t, v, f0, t_start, periods=THD_PERIODS):
    """THD in dB from harmonics 2 to 9 of f0 over whole periods from t_start."""
    amplitudes = harmonics(t, v, f0, t_start, periods=periods)
    fundamental = amplitudes[0]
    if fundamental == 0:
        raise MeasurementError("transient: no fundamental in the window")
    distortion = math.sqrt(float(np.sum(amplitudes[THD_HARMONICS[0] - 1:] ** 2)))
    return 20.0 * math.log10(distortion / fundamental) if distortion > 0 else -math.inf


# ------------------------------------------------------------------------------
# Gain curve
# ------------------------------------------------------------------------------

def dc_gain_db(f, gain_db):
    """Gain at the lowest frequency, which must be at or below 1 kHz."""
    f, gain_db = _gain_curve(f, gain_db, "gain curve")
    if f[0] > DC_MAX_HZ * (1 + EDGE_TOLERANCE):
        raise MeasurementError(
            f"gain curve: lowest frequency {f[0]:.6g} Hz is above {DC_MAX_HZ:.6g} Hz")
    return float(gain_db[0])


def cutoff_hz(f, gain_db):
    """Highest frequency below 2 MHz where the gain is 0.5 dB under its DC value."""
    f, gain_db = _gain_curve(f, gain_db, "gain curve")
    level = dc_gain_db(f, gain_db) - CUTOFF_DROP_DB
    _require_span(f, f[0], CUTOFF_SEARCH_HZ, "gain curve")
    band_f, band_gain = _band(f, gain_db, f[0], CUTOFF_SEARCH_HZ)

    # last crossing of the level
    above = band_gain - level
    crossings = np.flatnonzero(above[:-1] * above[1:] <= 0)
    crossings = crossings[above[crossings + 1] != above[crossings]]
    if not crossings.size:
        raise MeasurementError(
            f"gain curve: never {CUTOFF_DROP_DB} dB under DC below {CUTOFF_SEARCH_HZ:.6g} Hz")
    i = crossings[-1]

    # The interpolant is monotone between two points, so bisection finds the
    # one root. Linear interpolation here reads 2% low at 20 points a decade.
    low, high = band_f[i], band_f[i + 1]
    rising = above[i + 1] > above[i]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if (_interpolate(f, gain_db, middle) - level > 0) == rising:
            high = middle
        else:
            low = middle
    return float(math.sqrt(low * high))


def fc_error_pct(f, gain_db, nominal_hz=NOMINAL_CUTOFF_HZ):
    """Cut-off error in percent of the nominal 1 MHz."""
    return 100.0 * (cutoff_hz(f, gain_db) / nominal_hz - 1.0)


def ripple_db(f, gain_db, low_hz=PASS_BAND_HZ[0], high_hz=PASS_BAND_HZ[1]):
    """Spread (max - min) of the gain from 1 kHz to 1 MHz."""
    f, gain_db = _gain_curve(f, gain_db, "gain curve")
    _require_span(f, low_hz, high_hz, "gain curve")
    _, band = _band(f, gain_db, low_hz, high_hz)
    return float(np.max(band) - np.min(band))


def atten_db(f, gain_db, low_hz=STOP_BAND_HZ[0], high_hz=STOP_BAND_HZ[1]):
    """Least loss from 3 to 30 MHz relative to the DC gain."""
    f, gain_db = _gain_curve(f, gain_db, "gain curve")
    dc = dc_gain_db(f, gain_db)
    _require_span(f, low_hz, high_hz, "gain curve")
    _, band = _band(f, gain_db, low_hz, high_hz)
    return float(dc - np.max(band))


def notch_hz(f, gain_db, above_hz=NOMINAL_CUTOFF_HZ):
    """Frequency of the deepest local minimum of the gain above above_hz.

    The minimum is refined by a parabola through the power gain at the three
    points around it, because near a transmission zero of any depth the power
    gain follows a parabola in frequency.
    """
    f, gain_db = _gain_curve(f, gain_db, "gain curve")
    if f[-1] <= above_hz:
        raise MeasurementError(
            f"gain curve: ends at {f[-1]:.6g} Hz, no data above {above_hz:.6g} Hz")

    # interior local minima above the pass band
    middle = np.arange(1, f.size - 1)
    minima = middle[(gain_db[middle] < gain_db[middle - 1])
                    & (gain_db[middle] <= gain_db[middle + 1])
                    & (f[middle] > above_hz)]
    if not minima.size:
        raise MeasurementError(f"gain curve: no local minimum above {above_hz:.6g} Hz")
    i = minima[np.argmin(gain_db[minima])]

    # vertex of the power parabola
    x0, x1, x2 = f[i - 1:i + 2]
    y0, y1, y2 = 10.0 ** (gain_db[i - 1:i + 2] / 10.0)
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        return float(x1)
    return float(x1 - 0.5 * numerator / denominator)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_uvrms(f, density, low_hz=NOISE_BAND_HZ[0], high_hz=NOISE_BAND_HZ[1]):
    """Integrated noise in uV rms of a density in V/sqrt(Hz), 10 kHz to 1 MHz.

    Each interval is integrated as a power law between its end points, which
    is exact for white and 1/f noise on any grid.
    """
    f, density = _curve(f, density, "noise density")
    if np.iscomplexobj(density):
        raise MeasurementError("noise density: must be real")
    if f[0] <= 0:
        raise MeasurementError("noise density: frequencies must be positive")
    if np.any(density <= 0):
        raise MeasurementError("noise density: values must be positive")
    _require_span(f, low_hz, high_hz, "noise density")

    # power density with the band edges interpolated as power laws
    inside = (f > low_hz) & (f < high_hz)
    edges = np.exp(np.interp(np.log([low_hz, high_hz]), np.log(f), np.log(density)))
    f = np.concatenate(([low_hz], f[inside], [high_hz]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2

    # power law on each interval
    ratio = f[1:] / f[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    exponent = slope + 1.0
    near_inverse = np.abs(exponent) < 1e-9
    safe = np.where(near_inverse, 1.0, exponent)
    area = np.where(near_inverse,
                    power[:-1] * f[:-1] * np.log(ratio),
                    power[:-1] * f[:-1] * (ratio ** safe - 1.0) / safe)

    return float(np.sqrt(np.sum(area)) * 1e6)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

_FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def print_figures(figures, stream=None):
    """Print each figure as a "name = number" line.

    figures is a mapping, or a sequence of (name, value) pairs where a name
    is printed more than once (one phase margin per loop).
    """
    stream = sys.stdout if stream is None else stream
    lines = []
    for name, value in (figures.items() if isinstance(figures, Mapping) else figures):
        if not _FIGURE_NAME.fullmatch(name):
            raise MeasurementError(f"figure name {name!r} is not an identifier")
        number = isinstance(value, (int, float, np.integer, np.floating))
        if isinstance(value, (bool, np.bool_)) or not number:
            raise MeasurementError(f"figure {name}: {value!r} is not a number")
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif not math.isfinite(value):
            raise MeasurementError(f"figure {name}: {value} is not finite")
        else:
            lines.append(f"{name} = {float(value):.6g}")
    stream.write("".join(line + "\n" for line in lines))
    stream.flush()
