# ==============================================================================
# ladder.py  Third-order elliptic ladder prototype and its scaling
# ==============================================================================

from typing import NamedTuple

import numpy as np

# ------------------------------------------------------------------------------
# Prototype
# ------------------------------------------------------------------------------
# 0.5 dB ripple, pass-band edge 1 rad/s, 40 dB from 2.71 rad/s, 1 ohm at both
# ends. C2 is placed across L2.

C1       = 1.5172
L2       = 1.0131
C2       = 0.1025
C3       = 1.5172
R_SOURCE = 1.0
R_LOAD   = 1.0

NOTCH_RAD = 1.0 / np.sqrt(L2 * C2)


class LadderCapacitors(NamedTuple):
    c1:  float
    c_l: float
    c2:  float
    c3:  float


# ------------------------------------------------------------------------------
# Transfer function
# ------------------------------------------------------------------------------

def transfer(f, fc=1e6, loss=0.0):
    """Complex voltage transfer V3/Vs of the ladder with its edge at fc (Hz).

    loss is the conductance added to each integrator, in units of the ladder's
    Gm: one value for all three or a tuple for (V1, VL, V3). It is placed in
    parallel with C1 and C3 and in series with L2, so an integrator of DC gain
    A0 whose node carries n OTA outputs has a loss of n / A0. A value may also
    be complex or an array over f, to carry excess phase.
    """
    f = np.asarray(f, dtype=float)
    if not isinstance(loss, (tuple, list)):
        loss_1 = loss_l = loss_3 = loss
    elif len(loss) == 3:
        loss_1, loss_l, loss_3 = loss
    else:
        raise ValueError(f"loss needs one value or three, got {len(loss)}")
    s = 1j * f / fc

    # Nodal equations of V1 and V3, multiplied through by the impedance of
    # the L2 branch so that DC needs no division by zero.
    z_inductor = s * L2 + loss_l
    bridge = 1.0 + s * C2 * z_inductor
    y_1 = 1.0 / R_SOURCE + s * C1 + loss_1
    y_3 = 1.0 / R_LOAD + s * C3 + loss_3
    denominator = y_1 * y_3 * z_inductor + bridge * (y_1 + y_3)

    return bridge / (R_SOURCE * denominator)


# ------------------------------------------------------------------------------
# OTA-C capacitors
# ------------------------------------------------------------------------------

def capacitors(gm, fc=1e6):
    """Single-ended capacitor values (F) of the OTA-C ladder for Gm (S) and fc (Hz).

    L2 is simulated by a gyrator of two Gm, so its capacitor C_L is L2 scaled
    like every capacitor.
    """
    scale = gm / (2.0 * np.pi * fc)
    return LadderCapacitors(c1=C1 * scale, c_l=L2 * scale, c2=C2 * scale, c3=C3 * scale)
