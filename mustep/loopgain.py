"""Loop gain from a double-injection break, and damping from a load-kick ring-down."""

import math
from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    pass


# wrdata reader

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    if header != list(names):
        raise MeasurementError(f"{path}: header {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return tuple(table[:, column] for column in range(len(names)))


def _check_scale(name, scale, values, strict=True):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if scale.ndim != 1 or values.shape != scale.shape:
        raise MeasurementError(f"{name} and its values differ in shape")
    if scale.size < 3:
        raise MeasurementError(f"{name} has only {scale.size} points")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"NaN or infinite value against {name}")
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)) or scale[-1] == scale[0]:
        raise MeasurementError(f"{name} is not ascending")
    return scale, values


# loop gain

def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, T):
    """Unity-gain frequency (Hz) and phase margin (deg) of the loop gain T."""
    freq, T = _check_scale("frequency", freq, np.asarray(T, dtype=complex))
    if freq[0] <= 0:
        raise MeasurementError("frequency must be positive")
    if np.any(T == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    # T is positive at DC for negative feedback, so its lag reads as negative
    # phase and the margin is 180 deg plus the phase at crossover.
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) >= 90:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:.3g} Hz, not negative feedback"
        )
    if abs(T[0]) <= 1:
        raise MeasurementError(f"loop gain is {abs(T[0]):.3g} at {freq[0]:.3g} Hz, below unity")

    log_freq = np.log(freq)
    log_mag = np.log(np.abs(T))
    above = log_mag >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if above[-1]:
        raise MeasurementError(f"loop gain is above unity at {freq[-1]:.3g} Hz")

    # every unity crossing
    margins = []
    for k in crossings:
        u = -log_mag[k] / (log_mag[k + 1] - log_mag[k])
        margin = 180 + phase[k] + u * (phase[k + 1] - phase[k])
        # A conditionally stable loop can lag past -180 deg and recover before
        # crossover; the margin is the distance from -180 deg, whichever turn.
        margins.append((margin + 180) % 360 - 180)
        ugf = math.exp(log_freq[k] + u * (log_freq[k + 1] - log_freq[k]))
    return ugf, min(margins)


# ring-down

def decay_ratio(time, v):
    """Ratio of the second to the first deviation peak after a kick."""
    # ngspice can print two time points as one, at tstop for example
    time, v = _check_scale("time", time, np.asarray(v, dtype=float), strict=False)

    # Steps are uneven in a transient record, so the final level is a time average.
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if time[tail][-1] == time[tail][0]:
        raise MeasurementError("no time step inside the last 10% of the record")
    v_final = np.trapezoid(v[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    d = v - v_final

    peak = np.max(np.abs(d))
    if peak == 0:
        raise MeasurementError("no response to the kick")

    # A ring that grows or holds would pull the final level and read as damped.
    kick = np.max(np.abs(v - v[0]))
    if np.ptp(v[tail]) > 0.2 * kick:
        raise MeasurementError("ring has not settled by the end of the record")

    # Take the kick's sign where the deviation first passes 10% of its largest,
    # so the small load-regulation offset at the start does not count as a lobe.
    onset = np.flatnonzero(np.abs(d) >= 0.1 * peak)[0]
    sign = np.sign(d[onset])
    d = sign * d

    # first lobe
    reversed_after = np.flatnonzero(d[onset:] < 0)
    if reversed_after.size == 0:
        return 0.0
    first_end = onset + reversed_after[0]
    first = np.max(d[onset:first_end])

    # Opposite lobe, closed when the deviation is back past 1% of the first peak
    # so that wiggles at the zero crossing do not split it.
    back = np.flatnonzero(d[first_end:] > 0.01 * first)
    second_end = first_end + back[0] if back.size else d.size
    lobe = -d[first_end:second_end]
    second = np.max(lobe)
    if second < 0.01 * first:
        return 0.0
    if second_end == d.size and np.argmax(lobe) == lobe.size - 1:
        raise MeasurementError("record ends before the second peak")
    return second / first


def damping_from_decay(ratio):
    # r = exp(-pi*zeta/sqrt(1 - zeta^2)); a growing ring gives negative zeta
    if not ratio >= 0:
        raise MeasurementError(f"decay ratio {ratio} is not a ratio")
    if ratio == 0:
        return 1.0
    log_ratio = math.log(ratio)
    return -log_ratio / math.sqrt(math.pi**2 + log_ratio**2)


def equivalent_phase_margin(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


# rational fit of the loop gain

# Largest |fit - T| / (1 + |T|) over the band: relative where the loop gain is
# large, a distance in the Nyquist plane where it is small. At crossover it is
# 0.02 dB and 0.12 deg.
FIT_TOLERANCE = 1e-3
MAX_ORDER = 24


@dataclass
class RationalFit:
    """T(s) = c (x I - A)^-1 b + d with x = s/scale, in real block-diagonal form."""

    A: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: float
    scale: float
    error: float

    @property
    def order(self):
        return self.b.size

    def __call__(self, freq):
        x = 2j * np.pi * np.asarray(freq, dtype=float) / self.scale
        eigen, vectors = np.linalg.eig(self.A)
        left = self.c @ vectors
        right = np.linalg.solve(vectors, self.b)
        return (left * right) @ (1 / (x[None, :] - eigen[:, None])) + self.d

    def poles(self):
        return np.linalg.eigvals(self.A) * self.scale

    def closed_loop_poles(self):
        if abs(1 + self.d) < 1e-9:
            raise MeasurementError("loop gain tends to -1 at high frequency")
        return np.linalg.eigvals(self.A - np.outer(self.b, self.c) / (1 + self.d)) * self.scale


def _columns(x, poles):
    # one column for a real pole, two for a complex pair, so the coefficients are real
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (x - pole.real))
        else:
            columns.append(1 / (x - pole) + 1 / (x - pole.conjugate()))
            columns.append(1j / (x - pole) - 1j / (x - pole.conjugate()))
    return np.array(columns).T if columns else np.zeros((x.size, 0))


def _state(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    A = np.zeros((size, size))
    b = np.zeros(size)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            A[k, k] = pole.real
            b[k] = 1
            k += 1
        else:
            A[k : k + 2, k : k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return A, b


def _real_lstsq(matrix, rhs):
    stacked = np.vstack([matrix.real, matrix.imag])
    norms = np.linalg.norm(stacked, axis=0)
    norms[norms == 0] = 1
    solution = np.linalg.lstsq(stacked / norms, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
    return solution / norms


def _upper(eigenvalues):
    return [complex(p) for p in eigenvalues if p.imag >= 0]


def _relocate(x, T, weight, order, iterations=60):
    """Vector fitting of the poles; None when they do not settle."""
    # start from pairs with 1% damping spread over the band, and a real pole for an odd order
    low, high = np.log10(np.abs(x[0])), np.log10(np.abs(x[-1]))
    spread = np.logspace(low, high, order // 2 + 2)[1:-1]
    poles = [complex(-0.01 * w, w) for w in spread]
    if order % 2:
        poles.append(complex(-(10 ** ((low + high) / 2)), 0))

    for _ in range(iterations):
        basis = _columns(x, poles)
        n = basis.shape[1]
        system = np.hstack([basis, np.ones((x.size, 1)), -T[:, None] * basis]) * weight[:, None]
        sigma = _real_lstsq(system, T * weight)[n + 1 :]
        A, b = _state(poles)
        moved = _upper(np.linalg.eigvals(A - np.outer(b, sigma)))
        change = max(min(abs(new - old) for old in poles) / abs(new) for new in moved)
        poles = moved
        if change < 1e-7:
            return poles
    return None


def _residues(x, T, weight, poles):
    basis = np.hstack([_columns(x, poles), np.ones((x.size, 1))])
    coefficients = _real_lstsq(basis * weight[:, None], T * weight)
    error = np.max(np.abs(basis @ coefficients - T) * weight)
    return coefficients, error


def fit_loop(freq, T, tolerance=FIT_TOLERANCE, max_order=MAX_ORDER):
    """Lowest-order rational fit of T that matches every point within tolerance."""
    freq, T = _check_scale("frequency", freq, np.asarray(T, dtype=complex))
    if freq[0] <= 0:
        raise MeasurementError("frequency must be positive")
    if np.any(T == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    scale = 2 * np.pi * math.sqrt(freq[0] * freq[-1])
    x = 2j * np.pi * freq / scale
    weight = 1 / (1 + np.abs(T))

    for order in range(1, max_order + 1):
        poles = _relocate(x, T, weight, order)
        if poles is None:
            continue
        coefficients, error = _residues(x, T, weight, poles)
        if error > tolerance:
            continue

        A, b = _state(poles)
        return RationalFit(A, b, coefficients[:-1], coefficients[-1], scale, error)

    raise MeasurementError(
        f"no rational fit up to order {max_order} settles and matches the loop gain within {tolerance:.2%}"
    )


# Nyquist test

def encirclements(freq, T, fit):
    """Counter-clockwise turns of T around -1 over the whole frequency axis."""
    freq, T = _check_scale("frequency", freq, np.asarray(T, dtype=complex))
    distance = 1 + T

    # A step of more than 45 deg between two points is followed on the fit.
    steps = np.angle(distance[1:] / distance[:-1])
    for k in np.flatnonzero(np.abs(steps) > math.pi / 4):
        inside = fit(np.geomspace(freq[k], freq[k + 1], 1002)[1:-1])
        path = np.concatenate([[distance[k]], 1 + inside, [distance[k + 1]]])
        fine = np.angle(path[1:] / path[:-1])
        if np.max(np.abs(fine)) > math.pi / 4:
            raise MeasurementError(
                f"phase of 1 + T unresolved between {freq[k]:.3g} and {freq[k + 1]:.3g} Hz"
            )
        steps[k] = np.sum(fine)

    # T is real at DC and below unity past the band, so the path starts on a
    # multiple of 180 deg and ends on a multiple of 360 deg.
    start_angle = np.angle(distance[0])
    start = round(start_angle / math.pi) * math.pi
    if abs(start_angle - start) > math.pi / 4:
        raise MeasurementError(
            f"1 + T is {math.degrees(start_angle):.1f} deg at {freq[0]:.3g} Hz, too far from its DC value"
        )
    if abs(T[-1]) >= 1:
        raise MeasurementError(f"loop gain is above unity at {freq[-1]:.3g} Hz")
    end_angle = start_angle + np.sum(steps)
    end = round(end_angle / (2 * math.pi)) * 2 * math.pi

    # conjugate symmetry: the negative frequencies turn by as much again
    return round(2 * (end - start) / (2 * math.pi))


def damping(poles):
    return -poles.real / np.abs(poles)


@dataclass
class Nyquist:
    open_rhp: int
    encirclements: int
    closed_rhp: int
    least_damping: float
    gain_down_db: float
    fit: RationalFit


def nyquist(freq, T, tolerance=FIT_TOLERANCE):
    """Closed-loop stability of the loop gain T by the Nyquist criterion."""
    freq, T = _check_scale("frequency", freq, np.asarray(T, dtype=complex))
    fit = fit_loop(freq, T, tolerance)
    open_poles = fit.poles()
    closed_poles = fit.closed_loop_poles()

    # The fit is checked inside the band only, so a pole above it is a guess. Such
    # poles must come in open-loop and closed-loop pairs, which leave the Nyquist
    # count alone, and are then left out.
    limit = 2 * np.pi * freq[-1]
    outside = (int(np.sum((open_poles.real > 0) & (np.abs(open_poles) > limit))),
               int(np.sum((closed_poles.real > 0) & (np.abs(closed_poles) > limit))))
    if outside[0] != outside[1]:
        raise MeasurementError(
            f"fit has {outside[0]} open-loop and {outside[1]} closed-loop right-half-plane poles "
            "above the band"
        )
    open_poles = open_poles[np.abs(open_poles) <= limit]
    closed_poles = closed_poles[np.abs(closed_poles) <= limit]

    open_rhp = int(np.sum(open_poles.real > 0))
    closed_rhp = int(np.sum(closed_poles.real > 0))
    turns = encirclements(freq, T, fit)
    if closed_rhp != open_rhp - turns:
        raise MeasurementError(
            f"fit has {open_rhp} open-loop and {closed_rhp} closed-loop right-half-plane poles, "
            f"but T encircles -1 {turns} times"
        )
    least = float(np.min(damping(closed_poles), initial=1.0))

    return Nyquist(open_rhp, turns, closed_rhp, least, gain_reduction_margin(fit, freq[0], freq[-1]), fit)


def gain_reduction_margin(fit, low, high):
    """How far (dB) the loop gain can fall before T crosses -1, or inf if never."""
    freq = np.geomspace(low, high, 200 * math.ceil(math.log10(high / low)) + 1)
    T = fit(freq)
    crossing = np.flatnonzero((np.sign(T.imag[:-1]) != np.sign(T.imag[1:])) & (T.real[:-1] < 0))
    magnitudes = [abs(T[k] + T.imag[k] / (T.imag[k] - T.imag[k + 1]) * (T[k + 1] - T[k])) for k in crossing]

    # With an odd count of open-loop poles on the right, T starts below -1 at DC.
    dc = fit.d - fit.c @ np.linalg.solve(fit.A, fit.b)
    magnitudes.append(-dc)

    beyond = [magnitude for magnitude in magnitudes if magnitude > 1]
    return 20 * math.log10(min(beyond)) if beyond else math.inf
