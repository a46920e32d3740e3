"""Loop gain from a double-injection break, and damping from a load-kick ring-down."""

import math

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
