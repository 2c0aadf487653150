# ==============================================================================
# network.py                  Exact third-order loop filter network
# ==============================================================================
# Pump current i enters node 2 (C2 to ground, R1 in series with C1 to ground,
# R3 on to vtune, node 3, which carries C3 with the varactor's load).
import numpy as np


# ------------------------------------------------------------------------------
# Transfer impedance
# ------------------------------------------------------------------------------

def transimpedance(params, s):
    """vtune / pump current (ohm) at complex frequency s (rad/s)."""
    s = np.asarray(s, dtype=complex)
    y_zero = s * params.c1 / (1 + s * params.r1 * params.c1)
    y_pole = s * params.c2
    y_out = s * params.c3 / (1 + s * params.r3 * params.c3)
    return 1 / ((y_zero + y_pole + y_out) * (1 + s * params.r3 * params.c3))


def polynomials(params):
    """Numerator and denominator of Z(s) = (1 + s R1 C1) / (s D(s)), highest power first."""
    r1c1, r3c3 = params.r1 * params.c1, params.r3 * params.c3
    numerator = np.array([r1c1, 1.0])
    denominator = np.array([params.c2 * r3c3 * r1c1,
                            params.c1 * r3c3 + params.c2 * r3c3 + (params.c2 + params.c3) * r1c1,
                            params.c1 + params.c2 + params.c3])
    return numerator, denominator


def charge_response(params, t):
    """vtune integral (V s) t after a unit charge (1 C) into node 2, by partial fractions.

    Z(s)/s = N(s) / (s^2 D(s)): a double pole at zero and the two real poles of D.
    """
    numerator, denominator = polynomials(params)
    t = np.asarray(t, dtype=float)
    d0, d1 = denominator[2], denominator[1]
    slope = 1 / d0
    offset = (numerator[0] * d0 - numerator[1] * d1) / d0 ** 2
    result = slope * t + offset
    derivative = np.polyder(denominator)
    for pole in np.roots(denominator):
        residue = np.polyval(numerator, pole) / (pole ** 2 * np.polyval(derivative, pole))
        result = result + np.real(residue * np.exp(pole * t))
    return result


# ------------------------------------------------------------------------------
# State space
# ------------------------------------------------------------------------------

def state_space(params):
    """Eigen form of dx/dt = A x + b i, x = (v_c1, v_node2, vtune).

    A = C^-1 G is similar to the symmetric C^-1/2 G C^-1/2, so its modes are
    real. Returns (rates, modes, inverse modes, b); the charge mode's rate is
    set to exactly 0.
    """
    g1, g3 = 1 / params.r1, 1 / params.r3
    conductance = np.array([[-g1, g1, 0.0],
                            [g1, -g1 - g3, g3],
                            [0.0, g3, -g3]])
    caps = np.array([params.c1, params.c2, params.c3])
    root = np.sqrt(caps)
    symmetric = conductance / np.outer(root, root)
    rates, vectors = np.linalg.eigh(symmetric)
    rates[np.argmin(np.abs(rates))] = 0.0
    modes = vectors / root[:, None]
    inverse = vectors.T * root[None, :]
    drive = np.array([0.0, 1 / params.c2, 0.0])
    return rates, modes, inverse, drive
