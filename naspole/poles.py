"""Poles and zeros of the loop: the roots of a network, its doublets, its second pole and its zero.

The prediction model and the loop bench's fit both name p2 and the zero with these rules, so that
the two figures mean the same thing.
"""

import math

import numpy as np


class PoleError(Exception):
    """A network or a fit whose poles and zeros can't be named."""


def roots_of_pencil(G: np.ndarray, C: np.ndarray) -> np.ndarray:
    """The finite s at which G + s C is singular, from the eigenvalues 1/s of -G^-1 C."""
    try:
        eigenvalues = np.linalg.eigvals(-np.linalg.solve(G, C))
    except np.linalg.LinAlgError:
        raise PoleError("the small-signal network has no DC solution") from None
    scale = np.max(np.abs(eigenvalues)) if eigenvalues.size else 0
    finite = eigenvalues[np.abs(eigenvalues) > 1e-9 * scale]
    return 1 / finite


def open_loop(G: np.ndarray, C: np.ndarray, drive: int, out: int, load: float) -> tuple[np.ndarray, np.ndarray]:
    """Poles and zeros in rad/s of node out over node drive, with drive held by a source and out loaded by load.

    G and C are nodal matrices. The zeros are those of the system matrix [[G + s C, -b], [e_out, 0]]
    with b the drive's column.
    """
    kept = [k for k in range(len(G)) if k != drive]
    g, c = G[np.ix_(kept, kept)], C[np.ix_(kept, kept)].copy()
    place = kept.index(out)
    c[place, place] += load
    poles = roots_of_pencil(g, c)
    n = len(kept)
    system_g, system_c = np.zeros((n + 1, n + 1)), np.zeros((n + 1, n + 1))
    system_g[:n, :n], system_c[:n, :n] = g, c
    system_g[:n, n], system_c[:n, n] = G[kept, drive], C[kept, drive]
    system_g[n, place] = 1
    zeros = roots_of_pencil(system_g, system_c)
    return poles, zeros


DOUBLET = 0.05


def drop_pairs(poles, zeros, within: float, real_only: bool = False) -> tuple[list[complex], list[complex]]:
    """The poles and zeros left after each pole with a zero within the given share of it drops out with the nearest.

    With real_only, only real poles drop out.
    """
    poles, zeros = list(poles), list(zeros)
    for pole in sorted(poles, key=abs):
        if real_only and abs(pole.imag) > 1e-6 * abs(pole):
            continue
        near = [zero for zero in zeros if abs(zero - pole) <= within * abs(pole)]
        if near:
            poles.remove(pole)
            zeros.remove(min(near, key=lambda zero: (abs(zero - pole), zero.imag)))
    return poles, zeros


def without_doublets(poles: np.ndarray, zeros: np.ndarray) -> tuple[list[complex], list[complex]]:
    """The poles and zeros left after each real pole with a zero within 5 percent of it drops out with that zero.

    The bias line pbias and the bias cell's node nbias each give such a pair, which barely moves the
    loop gain. Where the zero of nbias meets the zero of Rz, the two can form a complex pair with a
    small imaginary part. The real pole then takes the nearer member, and the other stands for the
    zero of Rz.
    """
    return drop_pairs(poles, zeros, DOUBLET, real_only=True)


def second_pole(poles) -> tuple[float, float | None]:
    """The second pole's frequency in Hz and, where it and the third form a complex pair, their damping."""
    poles = sorted(poles, key=abs)
    if len(poles) < 2:
        raise PoleError("fewer than two poles are left")
    pole = poles[1]
    if abs(pole.imag) > 1e-6 * abs(pole):
        return abs(pole) / (2 * math.pi), -pole.real / abs(pole)
    return abs(pole) / (2 * math.pi), None


def lowest_zero(zeros) -> float:
    """The zero of least magnitude as a root in Hz, negative in the left half plane.

    Where Rz puts its zero near the mirror's own zero the two can join into a complex pair, and
    the pair's natural frequency stands for it, with the sign of its real part.
    """
    zeros = sorted(zeros, key=abs)
    if not zeros:
        raise PoleError("no zero is left")
    zero = zeros[0]
    return math.copysign(abs(zero), zero.real) / (2 * math.pi)
