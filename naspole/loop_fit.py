"""The loop bench's second pole and zero, from a rational fit of the loop gain that it computes.

The loop bench writes its loop gain T over frequency into loop_gain.txt. We fit T with the relaxed
vector fitting of Gustavsen ("Improving the pole relocating properties of vector fitting", IEEE
Transactions on Power Delivery, 2006), at the least order that holds the whole sweep within 0.1
percent, and name p2 and the zero from the fit's poles and zeros by the rules of naspole.poles. A
figure that the fit of one order more does not name alike is left out with a note, so that
naspole report refuses the run. doc/loop_poles.md gives the reasons. Run after the bench, it
prints the figures:

    python -m naspole.loop_fit [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, the run folder that signoff gives a bench's post script.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from naspole.poles import PoleError, drop_pairs, lowest_zero, roots_of_pencil, second_pole, without_doublets

RESPONSE = "loop_gain.txt"
COLUMNS = ("frequency", "re(t)", "im(t)")
TOLERANCE = 1e-3
LEAST_ORDER = 2
MOST_ORDER = 20
ITERATIONS = 30
CANCELLED = 1e-3
AGREEMENT = 0.01


class FitError(Exception):
    """A loop response that can't be read or fitted."""


def read_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies in Hz and the complex loop gain from the bench's wrdata file."""
    if not path.is_file():
        raise FitError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise FitError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path} line {number} is not three numbers: {line.strip()}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path} line {number} is not three numbers: {line.strip()}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 20:
        raise FitError(f"{path} holds {len(data)} frequencies, too few to fit")
    frequencies = data[:, 0]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise FitError(f"{path} has frequencies that do not rise from above zero")
    return frequencies, data[:, 1] + 1j * data[:, 2]


def starting_poles(frequencies: np.ndarray, order: int) -> np.ndarray:
    """Lightly damped pairs spread evenly in log frequency over the sweep, and one real pole for an odd order."""
    low, high = 2 * math.pi * frequencies[0], 2 * math.pi * frequencies[-1]
    pairs = np.geomspace(low, high, order // 2) if order >= 2 else np.array([])
    poles = [complex(-w / 100, sign * w) for w in pairs for sign in (1, -1)]
    if order % 2:
        poles.append(complex(-math.sqrt(low * high), 0))
    return np.array(poles)


def blocks(poles: np.ndarray) -> list[complex]:
    """One entry for each real pole and for each pair, the pair by its member with positive imaginary part."""
    found = []
    for pole in poles:
        if abs(pole.imag) <= 1e-12 * abs(pole):
            found.append(complex(pole.real, 0))
        elif pole.imag > 0:
            found.append(pole)
    return found


def basis(s: np.ndarray, poles: list[complex]) -> np.ndarray:
    """Real partial fractions: 1/(s-p) for a real pole, and the two real combinations of a pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def state_space(poles: list[complex]) -> tuple[np.ndarray, np.ndarray]:
    """A real A and b whose transfer to the basis' coefficients c is c (sI - A)^-1 b."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a, b = np.zeros((size, size)), np.zeros(size)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            a[k, k], b[k] = pole.real, 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return a, b


def least_squares(matrix: np.ndarray, right: np.ndarray) -> np.ndarray:
    """Real least squares with each column scaled to unit length first."""
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(matrix / scale, right, rcond=None)
    return solution / scale


def solve(matrix: np.ndarray, right: np.ndarray) -> np.ndarray:
    """Complex least squares, on the real and imaginary parts."""
    return least_squares(np.vstack([matrix.real, matrix.imag]), np.concatenate([right.real, right.imag]))


class Fit:
    """A rational function d + sum of residues over (s - p), in rad/s, as vector fitting leaves it."""

    def __init__(self, poles: list[complex], coefficients: np.ndarray):
        self.poles, self.coefficients = poles, coefficients

    def __call__(self, s: np.ndarray) -> np.ndarray:
        return basis(s, self.poles) @ self.coefficients[:-1] + self.coefficients[-1]

    def all_poles(self) -> np.ndarray:
        return np.linalg.eigvals(state_space(self.poles)[0])

    def zeros(self) -> np.ndarray:
        """The finite s where the system matrix [[A - sI, b], [c, d]] is singular, which holds for d = 0 too."""
        a, b = state_space(self.poles)
        size = len(b)
        system = np.zeros((size + 1, size + 1))
        system[:size, :size], system[:size, size] = a, b
        system[size, :size], system[size, size] = self.coefficients[:-1], self.coefficients[-1]
        step = np.zeros((size + 1, size + 1))
        step[:size, :size] = -np.eye(size)
        try:
            return roots_of_pencil(system, step)
        except PoleError:
            raise FitError("the fit has no gain at DC, so its zeros can't be found") from None


def relocate(s: np.ndarray, response: np.ndarray, weight: np.ndarray, poles: list[complex]) -> np.ndarray:
    """One pole relocation: the zeros of the scaling function sigma = d + sum of c over (s - p).

    sigma T and sigma share one set of poles, so fitting both gives sigma, whose zeros are the next
    poles. The relaxation leaves d free and asks only that the real part of sigma sum to the count of
    frequencies, which keeps the solution away from sigma = 0.
    """
    terms = basis(s, poles)
    size = terms.shape[1]
    matrix = np.hstack([terms, np.ones((s.size, 1)), -response[:, None] * terms, -response[:, None]]) * weight[:, None]
    real = np.vstack([matrix.real, matrix.imag])
    right = np.zeros(2 * s.size)
    relaxation = np.zeros(real.shape[1])
    relaxation[size + 1:2 * size + 1] = np.sum(terms.real, axis=0)
    relaxation[-1] = s.size
    row_scale = np.linalg.norm(weight * response) / s.size
    solution = least_squares(np.vstack([real, relaxation * row_scale]), np.append(right, s.size * row_scale))
    c, d = solution[size + 1:2 * size + 1], solution[-1]
    if abs(d) < 1e-8:
        d = math.copysign(1e-8, d)
    a, b = state_space(poles)
    relocated = np.linalg.eigvals(a - np.outer(b, c) / d)
    # Unstable poles are mirrored into the left half plane, as vector fitting does.
    return np.where(relocated.real > 0, -relocated.conjugate(), relocated)


def vector_fit(frequencies: np.ndarray, response: np.ndarray, order: int, iterations: int = ITERATIONS) -> Fit:
    """The fit of the given order after a fixed count of pole relocations, each error weighted by 1/|T|."""
    s = 2j * np.pi * frequencies
    weight = 1 / np.abs(response)
    poles = blocks(starting_poles(frequencies, order))
    for _ in range(iterations):
        poles = blocks(relocate(s, response, weight, poles))
    terms = np.hstack([basis(s, poles), np.ones((s.size, 1))])
    return Fit(poles, solve(terms * weight[:, None], response * weight))


def relative_error(fit: Fit, frequencies: np.ndarray, response: np.ndarray) -> float:
    return float(np.max(np.abs(fit(2j * np.pi * frequencies) - response) / np.abs(response)))


def least_fit(frequencies: np.ndarray, response: np.ndarray) -> tuple[Fit, int, float]:
    """The fit of least order whose relative error stays within TOLERANCE at every frequency."""
    best = math.inf
    for order in range(LEAST_ORDER, MOST_ORDER + 1):
        fit = vector_fit(frequencies, response, order)
        error = relative_error(fit, frequencies, response)
        if error <= TOLERANCE:
            return fit, order, error
        best = min(best, error)
    raise FitError(f"no fit up to order {MOST_ORDER} holds the loop gain within {TOLERANCE:.1%} "
                   f"(best {best:.2%})")


def unity_crossing(frequencies: np.ndarray, response: np.ndarray) -> float:
    """The first falling unity crossing in Hz, interpolated linearly in dB and frequency as ngspice's meas does."""
    db = 20 * np.log10(np.abs(response))
    below = np.flatnonzero((db[:-1] >= 0) & (db[1:] < 0))
    if db[0] < 0 or below.size == 0:
        raise FitError("the loop gain never falls through unity")
    k = below[0]
    share = db[k] / (db[k] - db[k + 1])
    return float(frequencies[k] + share * (frequencies[k + 1] - frequencies[k]))


def named(fit: Fit, band: float, order: int) -> tuple[float, float | None, float]:
    """p2 in Hz with its damping, and the zero in Hz, of one fit."""
    poles = [pole for pole in fit.all_poles() if abs(pole) <= band]
    zeros = [zero for zero in fit.zeros() if np.isfinite(zero) and abs(zero) <= band]
    try:
        # A pair within CANCELLED carries no weight in the fit, so it can stand anywhere.
        poles, zeros = without_doublets(*map(np.array, drop_pairs(poles, zeros, CANCELLED)))
        p2, damping = second_pole(poles)
        return p2, damping, lowest_zero(zeros)
    except PoleError as problem:
        raise FitError(f"the fit of order {order}: {problem}") from None


def figures(frequencies: np.ndarray, response: np.ndarray) -> tuple[dict[str, float], list[str]]:
    """p2 and the zero of the loop gain where the fit settles on them, and a note on each figure left out.

    The fit of one order more must name the same p2 and zero within 1 percent, else the figure is
    left out, because a fit that has not settled on it can name a doublet or a spurious pair.
    """
    band = 2 * math.pi * frequencies[-1]
    try:
        fit, order, error = least_fit(frequencies, response)
        least = named(fit, band, order)
        more = vector_fit(frequencies, response, order + 1)
        if relative_error(more, frequencies, response) > TOLERANCE:
            raise FitError(f"the fit of order {order + 1} leaves the loop gain, which order {order} held")
        check = named(more, band, order + 1)
    except FitError as problem:
        return {}, [f"no p2 and no zero: {problem}"]
    (p2, damping, zero), (p2_more, damping_more, zero_more) = least, check
    found, notes = {"fit_order": order, "fit_error": error}, []
    if (damping is None) == (damping_more is None) and abs(p2_more - p2) <= AGREEMENT * p2:
        found["p2_mhz"], found["p2_pair"] = p2 / 1e6, 0 if damping is None else 1
        if damping is not None:
            found["p2_damping"] = damping
    else:
        notes.append(f"no p2: the fits of order {order} and {order + 1} name {p2 / 1e6:.4g} and "
                     f"{p2_more / 1e6:.4g} MHz")
    if abs(zero_more - zero) <= AGREEMENT * abs(zero):
        found["zero_mhz"] = zero / 1e6
        found["zero_lead_deg"] = math.degrees(math.atan(unity_crossing(frequencies, response) / -zero))
    else:
        notes.append(f"no zero: the fits of order {order} and {order + 1} name {zero / 1e6:.4g} and "
                     f"{zero_more / 1e6:.4g} MHz")
    return found, notes


def lines(found: dict[str, float], notes: list[str]) -> list[str]:
    """The figures as the bench prints them, each note and a word on what p2 is."""
    printed = [f"* {note}" for note in notes]
    if found.get("p2_pair") == 1:
        printed.append("* p2 is the natural frequency of the complex pair of the second and third poles")
    elif found.get("p2_pair") == 0:
        printed.append("* p2 is the real second pole")
    return printed + [f"{name} = {value:.6g}" for name, value in found.items()]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        response = read_response(folder / RESPONSE)
    except FitError as error:
        print(f"naspole.loop_fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(*figures(*response))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
