# ==============================================================================
# model.py  Error-and-noise model of the calibrated Gm-C ladder
# ==============================================================================
"""The filter as equations, with parameters fitted from the model bench.

Differential quantities throughout: a node voltage V is v_p - v_n, and a
current is what flows into the p side (the n side carries its negative). An
element from p to ground then loads a node with half its admittance, and a
capacitor from p to n with all of it.
"""

import math
from typing import NamedTuple

import numpy as np

from litgm import ladder, measure

# ------------------------------------------------------------------------------
# The circuit as built
# ------------------------------------------------------------------------------
# Capacitor squares of spice/filter_core.spice (cap_mim_m3_1, side in um). The
# floating capacitors are two halves with opposite bottom plates.
CAPACITOR_SIDES_UM = {"c1": 45.67, "c_l": 36.15, "c_l_ground": 20.02, "c2": 24.52,
                      "c3": 46.12}

HOLD_SIDE_UM      = 49.71      # each quarter of C_h in spice/calibrator.spice
HOLD_WIRE_F       = 30e-15     # estimated wire load a side of the hold nodes

WELL_AREA_UM2     = 188.56     # two halves' drawn pair wells on one input, one ps2nw diode
WELL_PERIMETER_UM = 80.68
WIRE_F            = 20e-15     # estimated wire load a side of each node
LOAD_F            = 0.5e-12    # bench load a side, beside a load OTA and its wells
SOURCE_OHMS       = 1e3        # signal source a side

DAC_BASE_UNITS  = 24           # bias current is (base + code) units
RESET_CODE      = 20
TOP_CODE        = 63
CLOCK_HZ        = 4e6
REFERENCE_V     = 0.25         # differential reference of the replica
REPLICA_DRIVE_V = 0.125        # each replica OTA takes half, against vcm
REPLICA_OTAS    = 2
JUNCTION_LIMIT_V = 0.25
MARGIN_LIMIT_V   = 0.05        # pair Vsd - Vdsat kept in saturation

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# The OTAs of the ladder: input node, input gain and output node. The gain is
# -1 where the inputs are crossed, and 0.5 for each of the two input OTAs,
# which take one side of the input each against vcm. Node 0 is the filter's
# input, then V1, VL and V3.
INPUT, V1, VL, V3 = range(4)
OTAS = (
    (INPUT, 0.5, V1),  # input, positive side against vcm
    (INPUT, 0.5, V1),  # input, vcm against the negative side
    (V1,    -1,  V1),  # V1 termination
    (VL,    -1,  V1),  # gyrator, VL to V1
    (V1,    +1,  VL),  # gyrator, V1 to VL
    (V3,    -1,  VL),  # V3 to VL
    (VL,    +1,  V3),  # VL to V3
    (V3,    -1,  V3),  # V3 termination
)
# gneg cells of each node, and those on in the 1 MHz mode: one for each OTA
# output on the terminated nodes.
GNEG_CELLS   = {V1: 4, VL: 1, V3: 2}
GNEG_ON_FULL = {V1: 4, VL: 0, V3: 2}

# The 500 kHz mode (full low) runs one half of every OTA, which halves Gm and
# the output conductance, so half the terminated nodes' cells go off. The
# OTAs' excess phase is then half as large against the cut-off, and VL's own
# cell comes on to take the loss that the phase offsets at 1 MHz. An off cell
# still loads its node with its own admittance.
GNEG_ON_HALF = {V1: 2, VL: 1, V3: 1}


# ------------------------------------------------------------------------------
# Gain-factor law
# ------------------------------------------------------------------------------
# Each pair device carries half the tail, which the DAC sets in proportion to
# (base + code). The gate term is the EKV transconductance at an inversion
# coefficient that scales with that current. The crossed bulk takes off
# (n - 1) of it, n - 1 = gamma / (2 sqrt(phi - v_fwd)), where v_fwd is the
# source's forward bias over its well. The follower's gain is in k. The DAC's
# base is fitted too: its units are drawn as 19, but the mirrors' drain
# voltages make the current's ratio across codes that of a larger base.
#
# The pair's source-to-drain voltage bounds the law. With the current held by
# the tail, a device nearing triode keeps only about Vsd / Vdsat of its gate
# term, and Vdsat grows as the square root of the current. The bound is the
# smooth minimum of 1 and that ratio.

class GainLaw(NamedTuple):
    k:       float   # gate term at the reset code in weak inversion, S
    ic20:    float   # inversion coefficient at the reset code
    gamma:   float   # body factor of the bulk term, sqrt(V)
    base:    float   # DAC base, in units of one code
    vdsat20: float   # pair's saturation voltage at the reset code, V
    phi:     float = 0.85   # surface potential term, held because the fit cannot tell it from gamma


KNEE_SHARPNESS = 8   # order of the smooth minimum


def current_ratio(code, base=DAC_BASE_UNITS):
    """Bias current at a code over that at the reset code."""
    return (base + np.asarray(code, dtype=float)) / (base + RESET_CODE)


def ekv_gm_factor(ic):
    """gm n U_T / I_d of the EKV model at inversion coefficient ic."""
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic))


def gate_term(law, code):
    ratio = current_ratio(code, law.base)
    return law.k * ratio * ekv_gm_factor(law.ic20 * ratio)


def bulk_fraction(law, v_fwd):
    return law.gamma / (2.0 * np.sqrt(law.phi - np.asarray(v_fwd, dtype=float)))


def vdsat(law, code):
    return law.vdsat20 * np.sqrt(current_ratio(code, law.base))


def saturation_bound(law, code, source_to_drain):
    ratio = vdsat(law, code) / np.asarray(source_to_drain, dtype=float)
    return (1.0 + ratio ** KNEE_SHARPNESS) ** (-1.0 / KNEE_SHARPNESS)


def saturation_margin(law, code, source_to_drain):
    """Vsd - Vdsat of the pair."""
    return np.asarray(source_to_drain, dtype=float) - vdsat(law, code)


def gm_law(law, code, v_fwd, source_to_drain):
    """Effective Gm of the OTA: the gate term less the crossed bulk term,
    bounded by the pair's saturation."""
    return (gate_term(law, code) * (1.0 - bulk_fraction(law, v_fwd))
            * saturation_bound(law, code, source_to_drain))


def fit_gain_law(codes, gm, v_fwd, source_to_drain, rounds=3):
    """Least-squares fit of the law to Gm at each code, in relative error.
    k is linear and solved at every point of a grid over ic20, gamma and the
    base, which is then narrowed about its best point; the outer loop steps
    through Vdsat."""
    codes, gm, v_fwd, vsd = (np.asarray(x, dtype=float) for x in (codes, gm, v_fwd, source_to_drain))
    phi = GainLaw._field_defaults["phi"]
    if np.any(v_fwd >= phi):
        raise ValueError(f"forward bias reaches phi = {phi} V")
    if np.any(vsd <= 0):
        raise ValueError("the pair's source-to-drain voltage is not positive")
    best = None
    for saturation in np.linspace(0.05, 0.8, 31):
        ic = np.geomspace(0.01, 100.0, 41)
        gamma = np.linspace(0.0, 1.2, 25)
        base = np.linspace(5.0, 80.0, 31)
        for _ in range(rounds):
            i, g, b = np.meshgrid(ic, gamma, base, indexing="ij")
            law = GainLaw(1.0, i[..., None], g[..., None], b[..., None], saturation)
            shape = gm_law(law, codes, v_fwd, vsd) / gm
            k = np.sum(shape, axis=-1) / np.sum(shape ** 2, axis=-1)
            rms = np.sqrt(np.mean((k[..., None] * shape - 1.0) ** 2, axis=-1))
            at = np.unravel_index(np.argmin(rms), rms.shape)
            result = GainLaw(float(k[at]), float(ic[at[0]]), float(gamma[at[1]]),
                             float(base[at[2]]), saturation)
            ic = np.geomspace(result.ic20 / (ic[1] / ic[0]), result.ic20 * (ic[1] / ic[0]), 21)
            step = gamma[1] - gamma[0]
            gamma = np.linspace(max(result.gamma - step, 0.0), result.gamma + step, 21)
            step = base[1] - base[0]
            base = np.linspace(max(result.base - step, 0.5), result.base + step, 21)
        if best is None or rms[at] < best[0]:
            best = (rms[at], result)
    return best[1]


# ------------------------------------------------------------------------------
# Common mode of the nodes
# ------------------------------------------------------------------------------
# The CMFB's sense triodes degenerate the output mirrors, so Gm rises with the
# output common mode against vcm, and a little with the input's. The ladder's
# nodes sit off vcm by a static error that changes with the code. Each
# sensitivity is a parabola through the steps either side of vcm. The bend
# matters for the replica, whose two OTAs sit half the drive above and below
# vcm at their inputs, so that their slopes cancel and their bends add.
#
# The output conductance follows the output common mode far more steeply,
# by about 3% per mV at hot_low, and bends within a few mV, so it is fitted
# through steps of a few mV. The nodes' few mV off vcm then move the ladder's
# cut-off by more than 1% at hot_low.

class CommonModeGain(NamedTuple):
    output: float                  # relative Gm change per volt of output common mode
    input:  float                  # the same for the input common mode
    output_bend: float = 0.0       # relative Gm change per volt squared
    input_bend:  float = 0.0
    conductance: float = 0.0       # relative g_out change per volt of output common mode
    conductance_bend: float = 0.0  # the same per volt squared


def common_mode_factor(sensitivity, output_shift, input_shift):
    return (1.0 + sensitivity.output * output_shift + sensitivity.output_bend * output_shift ** 2
            + sensitivity.input * input_shift + sensitivity.input_bend * input_shift ** 2)


def slope_and_bend(centre, step, low, high):
    """Relative slope and bend of a parabola through a value at vcm and at
    vcm -+ step."""
    return (high - low) / (2 * step * centre), (high + low - 2 * centre) / (2 * step ** 2 * centre)


def fit_common_mode_gain(gm, step, output_low, output_high, input_low, input_high):
    """Slopes and bends from Gm at vcm and at vcm -+ step on each side."""
    output, output_bend = slope_and_bend(gm, step, output_low, output_high)
    input_slope, input_bend = slope_and_bend(gm, step, input_low, input_high)
    return CommonModeGain(output, input_slope, output_bend, input_bend)


def g_out_at_common_mode(g_out, sensitivity, output_shift):
    return g_out * (1.0 + sensitivity.conductance * output_shift
                    + sensitivity.conductance_bend * output_shift ** 2)


def gm_at_common_mode(gm, sensitivity, output_shift, input_shift):
    return gm * common_mode_factor(sensitivity, output_shift, input_shift)


def ladder_otas(port, sensitivity, node_shift):
    """The ladder's OTAs, each with its Gm at the common mode of its own input
    and output nodes, and its output conductance at that of its output node.
    node_shift gives each node's offset from vcm."""
    return tuple(port._replace(gm=gm_at_common_mode(port.gm, sensitivity, node_shift[b], node_shift[a]),
                               g_out=g_out_at_common_mode(port.g_out, sensitivity, node_shift[b]))
                 for a, _, b in OTAS)


# ------------------------------------------------------------------------------
# Cubic term
# ------------------------------------------------------------------------------
# i(v) = g1 v + g3 v^3 + g5 v^5 for a differential input v. The fifth-order
# term only keeps the cubic honest over the fitted range.

class Odd(NamedTuple):
    g1: float
    g3: float
    g5: float


def fit_odd(v, current):
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    basis = np.column_stack((v, v ** 3, v ** 5))
    (g1, g3, g5), *_ = np.linalg.lstsq(basis, current, rcond=None)
    return Odd(g1, g3, g5)


def odd_current(odd, v):
    v = np.asarray(v, dtype=float)
    return odd.g1 * v + odd.g3 * v ** 3 + odd.g5 * v ** 5


def large_signal_ratio(odd, v):
    """Large-signal Gm at a DC input v over the small-signal Gm."""
    return 1.0 + (odd.g3 * v ** 2 + odd.g5 * v ** 4) / odd.g1


def third_harmonic_current(odd, amplitude):
    """Current at 3f for a sine of amplitude a: g3 a^3 / 4 + 5 g5 a^5 / 16."""
    a = np.asarray(amplitude, dtype=float)
    return odd.g3 * a ** 3 / 4.0 + 5.0 * odd.g5 * a ** 5 / 16.0


def hd3(odd, amplitude):
    """Third harmonic over the fundamental of one OTA's output current."""
    a = np.asarray(amplitude, dtype=float)
    fundamental = odd.g1 * a + 3.0 * odd.g3 * a ** 3 / 4.0 + 5.0 * odd.g5 * a ** 5 / 8.0
    return np.abs(third_harmonic_current(odd, a) / fundamental)


# ------------------------------------------------------------------------------
# Bulk junction margin
# ------------------------------------------------------------------------------
# The larger forward bias of the two pair sources over their wells, against
# the differential input, as v0 + a1 |v| + a2 v^2.

class Junction(NamedTuple):
    v0: float
    a1: float
    a2: float


def fit_junction(v, forward):
    v, forward = np.abs(np.asarray(v, dtype=float)), np.asarray(forward, dtype=float)
    basis = np.column_stack((np.ones_like(v), v, v ** 2))
    (v0, a1, a2), *_ = np.linalg.lstsq(basis, forward, rcond=None)
    return Junction(v0, a1, a2)


def junction_forward(junction, amplitude):
    a = np.abs(np.asarray(amplitude, dtype=float))
    return junction.v0 + junction.a1 * a + junction.a2 * a ** 2


def junction_swing_limit(junction, limit=JUNCTION_LIMIT_V):
    """Largest input amplitude at which the forward bias stays within limit."""
    a0, a1, a2 = junction.v0 - limit, junction.a1, junction.a2
    if a0 >= 0:
        return 0.0
    if abs(a2) < 1e-12:
        return -a0 / a1 if a1 > 0 else math.inf
    disc = a1 ** 2 - 4 * a2 * a0
    roots = [(-a1 + sign * math.sqrt(disc)) / (2 * a2) for sign in (1, -1)] if disc >= 0 else []
    positive = [r for r in roots if r > 0]
    return min(positive) if positive else math.inf


# ------------------------------------------------------------------------------
# OTA small-signal two-port
# ------------------------------------------------------------------------------
# Short-circuit parameters with the sense pins on the outputs, as in the
# ladder: input admittance y_in, reverse y_rev (current drawn at the input per
# volt at the output), Gm with one pole of excess phase, and output
# conductance and capacitance.

class TwoPort(NamedTuple):
    gm:     float   # S, from the gain-factor law
    tau:    float   # s, excess phase of Gm
    g_out:  float   # S
    c_out:  float   # F
    g_in:   float
    c_in:   float
    c_rev:  float   # F, y_rev = -s c_rev


def y_in(port, f):
    return port.g_in + 2j * np.pi * f * port.c_in


def y_rev(port, f):
    return -2j * np.pi * f * port.c_rev


def gm_of(port, f):
    return port.gm / (1.0 + 2j * np.pi * f * port.tau)


def y_out(port, f):
    return port.g_out + 2j * np.pi * f * port.c_out


def dc_gain(port):
    return port.gm / port.g_out


def fit_two_port(f, h11, h12, h21, h22, at_hz=1e6):
    """Parameters from measured short-circuit data: conductances at the lowest
    frequency, capacitances and the phase of Gm at at_hz. h22 is the current
    the OTA drives into its output per volt there, the negative of y_out."""
    low = 0
    at = int(np.argmin(np.abs(np.log(f / at_hz))))
    w = 2 * np.pi * f[at]
    phase = -np.angle(h21[at] / h21[low])
    return TwoPort(gm=float(np.real(h21[low])), tau=float(np.tan(phase) / w),
                   g_out=float(-np.real(h22[low])), c_out=float(-np.imag(h22[at]) / w),
                   g_in=float(np.real(h11[low])), c_in=float(np.imag(h11[at]) / w),
                   c_rev=float(-np.imag(h12[at]) / w))


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

class Passives(NamedTuple):
    c1:        float   # one half of C1, F
    c_l:       float   # one half of the floating C_L
    c_lg:      float   # C_L's grounded part a side
    c2:        float   # bridge a side
    c_well:    float   # one well diode at vcm, F
    g_neg:     float   # one gneg cell, S (negative)
    c_neg:     float   # one gneg cell, F
    c3:        float   # one half of C3, F
    c_wire:    float = WIRE_F
    c_load:    float = LOAD_F
    g_neg_off: float = 0.0   # one gneg cell with its tail off, S
    c_neg_off: float = 0.0   # the same, F


def gneg_on(full):
    """gneg cells on at each node."""
    return GNEG_ON_FULL if full else GNEG_ON_HALF


class Ladder(NamedTuple):
    otas:     tuple     # TwoPort of each of the ladder's OTAs, in OTAS order
    load:     TwoPort   # the next stage's OTA, for its input admittance
    passives: Passives
    full:     bool = True   # both OTA halves on (1 MHz mode)


def node_matrix(lad, f):
    """Nodal admittance matrix Y (4 x 4) at one frequency, with Y V = J."""
    p = lad.passives
    s = 2j * np.pi * f
    y = np.zeros((4, 4), dtype=complex)

    # source
    y[INPUT, INPUT] += 1.0 / (2.0 * SOURCE_OHMS)
    # wire a side
    for node in (V1, VL, V3):
        y[node, node] += s * p.c_wire / 2.0

    # OTAs: input loading, reverse transfer, Gm and output admittance. An OTA
    # whose input gain is g sees g times its node, so it loads the node with
    # g^2 of its input admittance, and it carries a well on |g| of each side.
    for port, (a, gain, b) in zip(lad.otas, OTAS):
        y[a, a] += gain ** 2 * y_in(port, f) + abs(gain) * s * p.c_well / 2.0
        y[a, b] += gain * y_rev(port, f)
        y[b, a] -= gain * gm_of(port, f)
        y[b, b] += y_out(port, f)

    # capacitors, both halves of each floating one
    y[V1, V1] += s * 2 * p.c1
    y[V3, V3] += s * 2 * p.c3
    y[VL, VL] += s * (2 * p.c_l + p.c_lg / 2.0)
    y[V1, V1] += s * p.c2 / 2.0
    y[V3, V3] += s * p.c2 / 2.0
    y[V1, V3] -= s * p.c2 / 2.0
    y[V3, V1] -= s * p.c2 / 2.0

    # negative conductance, cells on and off
    for node, count in GNEG_CELLS.items():
        on = gneg_on(lad.full)[node]
        y[node, node] += on * (p.g_neg + s * p.c_neg) + (count - on) * (p.g_neg_off + s * p.c_neg_off)

    # load: the next OTA, its wells and the bench capacitor
    y[V3, V3] += y_in(lad.load, f) + s * p.c_well / 2.0 + s * p.c_load / 2.0
    return y


def transfer(lad, f):
    """V3 over the differential source voltage."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = np.empty(f.shape, dtype=complex)
    drive = np.zeros(4, dtype=complex)
    drive[INPUT] = 1.0 / (2.0 * SOURCE_OHMS)
    for i, fi in enumerate(f):
        out[i] = np.linalg.solve(node_matrix(lad, fi), drive)[V3]
    return out


def node_voltages(lad, f):
    """All four node voltages per volt of source, at one frequency."""
    drive = np.zeros(4, dtype=complex)
    drive[INPUT] = 1.0 / (2.0 * SOURCE_OHMS)
    return np.linalg.solve(node_matrix(lad, f), drive)


def cutoff_hz(lad, f=None):
    f = np.geomspace(1e3, 3e6, 601) if f is None else f
    return measure.cutoff_hz(f, measure.db(transfer(lad, f)))


def ideal_ladder(gm, fc=1e6):
    """The prototype's ladder with ideal OTAs of Gm and capacitors for fc,
    and none of the circuit's parasitics."""
    caps = ladder.capacitors(gm, fc)
    ideal = TwoPort(gm, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    passives = Passives(c1=caps.c1 / 2, c_l=caps.c_l / 2, c_lg=0.0, c2=2 * caps.c2,
                        c_well=0.0, g_neg=0.0, c_neg=0.0, c3=caps.c3 / 2,
                        c_wire=0.0, c_load=0.0)
    return Ladder((ideal,) * len(OTAS), ideal._replace(gm=0.0), passives)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
# The two replica OTAs each drive REPLICA_DRIVE_V against vcm, one from above
# and one from below, and their current meets the switched capacitors' on the
# hold capacitor. The comparator reads the hold voltage at the strobe, so the
# search ends where that voltage crosses zero. The charge balance then has
# three parts that a DC replica at vcm leaves out. The hold nodes sit at the
# replica's own output common mode. The hold voltage ramps over each period
# from its value at the strobe, and the replica's output conductance takes
# back a current in proportion to its mean. The switched capacitors, loaded
# by the ramping hold capacitor, take a little less charge than from nodes
# held at vcm.

class Hold(NamedTuple):
    g_sc:    float   # switched capacitors against the hold capacitor, S
    mean_vo: float   # mean hold voltage over a period, zero at the strobe, V


def replica_current(gm, odd, sensitivity, hold_cm=0.0, g_out=0.0, mean_vo=0.0,
                    errors=(0.0,) * REPLICA_OTAS, offsets=(0.0,) * REPLICA_OTAS, chop=+1):
    """Current of the replica's OTAs into the hold nodes for a small-signal
    Gm. OTA a takes the drive on its positive input and sits half the drive
    above vcm, and OTA b on its negative input, half the drive below. The
    cubic term sets the large-signal ratio and the output common mode is the
    hold nodes'. Each OTA's output conductance draws on the mean hold voltage.
    errors are the OTAs' relative Gm errors and offsets their input offsets,
    which add to the drive with chop = +1 (pass A) and subtract with chop = -1
    (pass B)."""
    ratio = large_signal_ratio(odd, REPLICA_DRIVE_V)
    total = 0.0
    for side, error, offset in zip((+1, -1), errors, offsets, strict=True):
        factor = common_mode_factor(sensitivity, hold_cm, side * REPLICA_DRIVE_V / 2.0)
        total += gm * factor * (1.0 + error) * (REPLICA_DRIVE_V + chop * offset) * ratio
    return total - REPLICA_OTAS * g_out_at_common_mode(g_out, sensitivity, hold_cm) * mean_vo


def balance_code(current_of_code, g_sc):
    """Code, as a real number, at which the replica's current meets
    G_sc times the reference; clipped to 0 and 63."""
    codes = np.arange(TOP_CODE + 1)
    excess = np.array([current_of_code(c) for c in codes]) - g_sc * REFERENCE_V
    if excess[0] >= 0:
        return 0.0
    if excess[-1] <= 0:
        return float(TOP_CODE)
    i = int(np.flatnonzero(excess > 0)[0])
    return float(i - 1 + -excess[i - 1] / (excess[i] - excess[i - 1]))


def calibrated_code(balance):
    """Each pass keeps a trial bit while the replica's current stays below
    the switched capacitors', so it ends on the largest code below the
    balance. The two chopped passes do so with the comparator's offset of
    opposite sign, and their rounded mean is that code again."""
    return int(min(max(math.floor(balance), 0), TOP_CODE))


def search_pass(excess_of_code):
    """One successive-approximation pass from code 32 down to the LSB. A
    trial bit is kept where the replica's current falls short of the switched
    capacitors' (excess below zero). Returns the code and the trials as
    (trial, excess, kept)."""
    code, trials = 0, []
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        excess = excess_of_code(trial)
        kept = excess < 0
        trials.append((trial, excess, kept))
        if kept:
            code = trial
    return code, trials


def search(current_of_code, g_sc):
    """Both chopped passes and their rounded mean. current_of_code(code, chop)
    gives the replica's current in pass A (chop = +1) or B (chop = -1).
    Returns the code, the two passes' codes and their trials."""
    reference = g_sc * REFERENCE_V
    code_a, trials_a = search_pass(lambda c: current_of_code(c, +1) - reference)
    code_b, trials_b = search_pass(lambda c: current_of_code(c, -1) - reference)
    return (code_a + code_b + 1) // 2, (code_a, code_b), trials_a + trials_b


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def output_noise_density(lad, f, ota_current_density, temp_c):
    """Output noise in V/sqrt(Hz): each OTA's output current noise, and the
    source resistors, through the ladder."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    density = np.atleast_1d(np.asarray(ota_current_density, dtype=float))
    kt4 = 4.0 * BOLTZMANN * (temp_c + 273.15)
    power = np.zeros(f.shape)
    for i, fi in enumerate(f):
        y = node_matrix(lad, fi)
        z = np.linalg.inv(y)
        # source resistors, 2R in series, as a current at the input node
        power[i] += kt4 / (2.0 * SOURCE_OHMS) * abs(z[V3, INPUT]) ** 2
        for _, _, b in OTAS:
            power[i] += density[i] ** 2 * abs(z[V3, b]) ** 2
    return np.sqrt(power)


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def thd_db(lad, odds, tone_hz, amplitude):
    """THD of the output for a differential source sine of amplitude (V),
    from each OTA's third-harmonic current injected at its output and carried
    to the output at 3f. Weakly nonlinear: each OTA's input is the linear
    solution."""
    nodes = node_voltages(lad, tone_hz) * amplitude
    z3 = np.linalg.inv(node_matrix(lad, 3 * tone_hz))
    third = 0j
    for odd, (a, gain, b) in zip(odds, OTAS):
        drive = abs(gain * nodes[a])
        phase = np.exp(3j * np.angle(gain * nodes[a]))
        third += z3[V3, b] * third_harmonic_current(odd, drive) * phase
    return 20 * np.log10(max(abs(third), 1e-300) / abs(nodes[V3]))


def largest_input_amplitude(lad, tone_hz, amplitude):
    """Largest amplitude at any OTA's input for the source sine."""
    nodes = node_voltages(lad, tone_hz) * amplitude
    return max(abs(gain * nodes[a]) for a, gain, _ in OTAS)
