"""Ringing of a step response against a second-order loop with the same phase margin and unity-gain frequency.

The second view of the loop bench's least point (doc/rectifier/stability_study.py step) reads the
step response with read_step and its ringing with ringing.
"""

import math
from pathlib import Path

import numpy as np
from scipy import optimize


class RingingError(Exception):
    pass


def read_step(path):
    """Time and one vector of a wrdata file with a header row."""
    path = Path(path)
    if not path.is_file():
        raise RingingError(f"no step response at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or len(rows[0]) != 2 or not rows[0][0].lower().startswith("time"):
        raise RingingError(f"{path} does not begin with a header of time and one vector")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise RingingError(f"{path} holds a row that is not two numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 5:
        raise RingingError(f"{path} holds {len(table)} rows of two numbers, and a step needs at least 5")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise RingingError(f"{path}: not finite, or time does not rise from row to row")
    return table[:, 0], table[:, 1]


def ringing(time, values, start, periods=6, guesses=16):
    """Frequency and damping of the ringing after a step at start.

    The response is fitted, over `periods` periods from the step, by a final value, one slow
    exponential and one damped cosine: the loop rings while the cell settles slowly along the
    hand-over. The fit starts from `guesses` frequencies spread evenly in log from 20 periods in the
    record to 20 samples a period, and the one that fits best, as a share of the response in its
    window, counts."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    after = time > start
    if after.sum() < 40:
        raise RingingError(f"{after.sum()} samples after the step, and a fit needs 40")
    time, response = time[after] - start, values[after] - values[after][0]
    if not np.abs(response).max() > 0:
        raise RingingError("the response does not move")

    def model(t, final, slow, rate, ring, decay, omega, phase):
        return final + slow * np.exp(-rate * t) + ring * np.exp(-decay * t) * np.cos(omega * t + phase)

    best = None
    for guess_hz in np.geomspace(20 / time[-1], 1 / (20 * np.median(np.diff(time))), guesses):
        omega = 2 * math.pi * guess_hz
        window = time <= periods / guess_hz
        scale = np.abs(response[window]).max()
        if window.sum() < 40 or scale == 0:
            continue
        try:
            with np.errstate(over="ignore", invalid="ignore"):
                fitted, _ = optimize.curve_fit(model, time[window] * omega, response[window] / scale,
                                               p0=(0.0, 0.0, 0.05, 1.0, 0.5, 1.0, 0.0), maxfev=5000)
        except (RuntimeError, optimize.OptimizeWarning):
            continue
        _, _, _, ring, decay, rate, _ = fitted
        miss = float(np.sqrt(np.mean((model(time[window] * omega, *fitted) - response[window] / scale) ** 2)))
        if ring != 0 and decay > 0 and rate > 0 and math.isfinite(miss) and (best is None or miss < best[0]):
            best = (miss, rate * guess_hz, decay / math.hypot(decay, rate))
    if best is None:
        raise RingingError("no fit of a decaying ringing converged")
    return best[1], best[2]


def vertex(time, values, k):
    """Time and value of the extremum of the parabola through three samples about k."""
    t, y = time[k - 1:k + 2], values[k - 1:k + 2]
    a, b, c = np.polyfit(t - t[1], y, 2)
    if a == 0:
        return float(t[1]), float(y[1])
    shift = float(np.clip(-b / (2 * a), t[0] - t[1], t[2] - t[1]))
    return float(t[1] + shift), float(a * shift ** 2 + b * shift + c)


def second_order(phase_margin_deg, unity_hz):
    """Ringing frequency and damping of the closed loop of T = wn^2 / (s (s + 2 zeta wn)) that has
    this phase margin and unity-gain frequency."""
    def shape(zeta):
        return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)

    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / shape(zeta)))

    if not 0 < phase_margin_deg < margin(0.9999):
        raise RingingError(f"a phase margin of {phase_margin_deg:g} degrees has no underdamped second-order loop")
    low, high = 1e-6, 0.9999
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < phase_margin_deg else (low, middle)
    zeta = (low + high) / 2
    natural = unity_hz / shape(zeta)
    return natural * math.sqrt(1 - zeta ** 2), zeta
