# ==============================================================================
# test_ladder.py  Tests of the elliptic ladder prototype
# ==============================================================================

import numpy as np
import pytest

from litgm import ladder


def chain_transfer(w):
    """V3/Vs of the same ladder from ABCD matrices, as an independent check."""
    s = 1j * w
    z_bridge = 1.0 / (1.0 / (s * ladder.L2) + s * ladder.C2)
    series = lambda z: np.array([[1.0, z], [0.0, 1.0]], dtype=complex)
    shunt = lambda y: np.array([[1.0, 0.0], [y, 1.0]], dtype=complex)
    chain = (series(ladder.R_SOURCE) @ shunt(s * ladder.C1) @ series(z_bridge)
             @ shunt(s * ladder.C3))
    return ladder.R_LOAD / (chain[0, 0] * ladder.R_LOAD + chain[0, 1])


# ------------------------------------------------------------------------------
# Prototype response
# ------------------------------------------------------------------------------

def test_dc_gain_of_equal_terminations():
    assert ladder.transfer(0.0) == pytest.approx(0.5, abs=1e-12)
    assert 20 * np.log10(abs(ladder.transfer(10.0))) == pytest.approx(-6.0206, abs=1e-4)


def test_nodal_matches_chain_matrices():
    for w in (0.3, 0.87, 1.0, 2.71, 5.0):
        assert ladder.transfer(w * 1e6, fc=1e6) == pytest.approx(chain_transfer(w), rel=1e-9)


def test_notch_and_edge_scale_with_fc():
    assert ladder.NOTCH_RAD == pytest.approx(3.103, abs=5e-4)
    assert abs(ladder.transfer(ladder.NOTCH_RAD * 2e6, fc=2e6)) < 1e-9
    assert ladder.transfer(2e6, fc=2e6) == pytest.approx(ladder.transfer(1e6, fc=1e6))

    # 0.5 dB under DC exactly at the edge
    edge = 20 * np.log10(abs(ladder.transfer(1e6)) / 0.5)
    assert edge == pytest.approx(-0.5, abs=2e-3)


def test_pass_band_is_equiripple():
    w = np.linspace(1e-3, 1.0, 20001)
    relative = 20 * np.log10(np.abs(ladder.transfer(w, fc=1.0)) / 0.5)
    assert relative.max() == pytest.approx(0.0, abs=1e-4)
    assert relative.min() == pytest.approx(-0.5, abs=1e-3)


# ------------------------------------------------------------------------------
# Integrator loss
# ------------------------------------------------------------------------------

def test_loss_at_dc_by_hand():
    # conductances 0.1 on V1 and V3, series resistance 0.2 in the L2 branch
    v3_over_v1 = 1.0 / (1.0 + 1.1 * 0.2)
    v1_over_vs = 1.0 / (1.1 + (1.0 - v3_over_v1) / 0.2)
    expected = v1_over_vs * v3_over_v1
    assert ladder.transfer(0.0, loss=(0.1, 0.2, 0.1)) == pytest.approx(expected, rel=1e-12)
    assert ladder.transfer(0.0, loss=(0.1, 0.0, 0.1)) == pytest.approx(1 / 2.2, rel=1e-12)


def test_loss_as_array_over_frequency():
    f = np.array([1e5, 1e6])
    per_point = ladder.transfer(f, loss=(np.array([0.0, 0.05]), 0.0, 0.0))
    assert per_point[0] == pytest.approx(ladder.transfer(1e5))
    assert per_point[1] == pytest.approx(ladder.transfer(1e6, loss=(0.05, 0.0, 0.0)))


def test_loss_needs_one_or_three_values():
    with pytest.raises(ValueError):
        ladder.transfer(1e6, loss=(0.01, 0.02))


# ------------------------------------------------------------------------------
# OTA-C capacitors
# ------------------------------------------------------------------------------

def test_capacitors_at_40_us():
    values = ladder.capacitors(40e-6, 1e6)
    assert values.c1 == pytest.approx(9.659e-12, rel=1e-3)
    assert values.c3 == values.c1
    assert values.c_l == pytest.approx(6.450e-12, rel=1e-3)
    assert values.c2 == pytest.approx(0.6525e-12, rel=1e-3)


def test_capacitors_scale_up_with_gm_and_down_with_fc():
    base = ladder.capacitors(40e-6, 1e6)
    assert ladder.capacitors(80e-6, 1e6).c1 == pytest.approx(2 * base.c1)
    assert ladder.capacitors(40e-6, 2e6).c_l == pytest.approx(base.c_l / 2)
