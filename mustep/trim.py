"""Production trim of the output: the code search, its steps and the errors it leaves."""

import numbers

from mustep import checks

TARGET = 1.5
BITS = 5
CODES = 2**BITS
RESET_CODE = 16

# where a production tester trims: temperature (C), supply (V) and load (A)
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
TRIM_LOAD = 1e-3


class TrimError(ValueError):
    pass


# input checks

def _number(value, name):
    return checks.real(value, name, TrimError)


def _series(values, name, length=None):
    if isinstance(values, (str, bytes)):
        raise TrimError(f"{name} is text, not a series of numbers")
    try:
        values = list(values)
    except TypeError:
        raise TrimError(f"{name} is not a series: {values!r}") from None
    if length is not None and len(values) != length:
        raise TrimError(f"{name} has {len(values)} values, expected {length}")
    if not values:
        raise TrimError(f"{name} is empty")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"code is not an integer: {code!r}")
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return int(code)


# code and pins

def code_bits(code):
    """Levels (0 or 1) of trim4 down to trim0 for one code."""
    code = _code(code)
    return tuple((code >> bit) & 1 for bit in reversed(range(BITS)))


def pins_code(levels, supply, margin=0.05):
    """Code that pin voltages trim4 down to trim0 carry.

    Each pin must sit within margin (a fraction of the supply) of ground or of the supply, so a
    pin left halfway, or a supply that does not match, fails here rather than reading as a bit.
    """
    supply = _number(supply, "supply")
    if supply <= 0:
        raise TrimError(f"supply is {supply} V")
    levels = _series(levels, "pin voltages", BITS)
    code = 0
    for pin, level in zip(reversed(range(BITS)), levels):
        if abs(level) <= margin * supply:
            bit = 0
        elif abs(level - supply) <= margin * supply:
            bit = 1
        else:
            raise TrimError(f"trim{pin} sits at {level:.4g} V, neither 0 nor {supply:.4g} V")
        code |= bit << pin
    return code


def outputs_by_code(codes, outputs):
    """Outputs ordered by code, when every code from 0 to 31 was measured exactly once."""
    codes = [_code(code) for code in codes]
    outputs = _series(outputs, "outputs", len(codes))
    if sorted(codes) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes))
        doubled = sorted({code for code in codes if codes.count(code) > 1})
        raise TrimError(f"codes missing {missing}, measured twice {doubled}")
    ordered = [0.0] * CODES
    for code, value in zip(codes, outputs):
        ordered[code] = value
    return ordered


# search, steps and errors

def error_pct(output, target=TARGET):
    """Distance of one output from the target, in % of the target."""
    output = _number(output, "output")
    target = _number(target, "target")
    if target <= 0:
        raise TrimError(f"target is {target} V")
    return 100 * abs(output - target) / target


def worst_error_pct(outputs, target=TARGET):
    """Largest error (%) over a set of outputs, above or below the target."""
    return max(error_pct(value, target) for value in _series(outputs, "outputs"))


def nearest_code(outputs, target=TARGET):
    """Code whose output is nearest the target; of two codes equally near, the lower one."""
    outputs = _series(outputs, "outputs", CODES)
    target = _number(target, "target")
    distances = [abs(value - target) for value in outputs]
    return distances.index(min(distances))


def steps_pct(outputs, target=TARGET):
    """Output step from each code to the next, in % of the target; negative where the output falls."""
    outputs = _series(outputs, "outputs", CODES)
    target = _number(target, "target")
    if target <= 0:
        raise TrimError(f"target is {target} V")
    return [100 * (high - low) / target for low, high in zip(outputs, outputs[1:])]


def step_extremes_pct(outputs, target=TARGET):
    """Largest and least step between adjacent codes (%)."""
    steps = steps_pct(outputs, target)
    return max(steps), min(steps)


# code walk of a transient

def walk_order(start=RESET_CODE):
    """Codes from start down to 0, then from start + 1 up to 31, one code a step but for one jump."""
    start = _code(start)
    return list(range(start, -1, -1)) + list(range(start + 1, CODES))


def dwell_ends(order, dwell, jump_dwell, edge):
    """End time (s) of each code's dwell, edges between them; a step of more than one code dwells longer."""
    for name, value in (("dwell", dwell), ("jump dwell", jump_dwell), ("edge", edge)):
        if _number(value, name) <= 0:
            raise TrimError(f"{name} is {value} s")
    order = [_code(code) for code in order]
    ends = []
    time = 0.0
    for index, code in enumerate(order):
        jump = index > 0 and abs(code - order[index - 1]) > 1
        time += jump_dwell if jump else dwell
        ends.append(time)
        time += edge
    return ends


def samples_at(times, values, wanted, tolerance=1e-12):
    """Values at the simulated time points that fall on the wanted times; a missing point is an error."""
    times = _series(times, "times")
    values = _series(values, "values", len(times))
    found = []
    for when in _series(wanted, "wanted times"):
        index = min(range(len(times)), key=lambda k: abs(times[k] - when))
        if abs(times[index] - when) > tolerance:
            raise TrimError(f"no time point at {when:.9g} s, nearest {times[index]:.9g} s")
        found.append(values[index])
    return found


def unsettled(times, values, ends, span):
    """Largest change (V) over the last span (s) of each dwell, by linear interpolation."""
    times = _series(times, "times")
    values = _series(values, "values", len(times))
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TrimError("times do not rise")
    worst = 0.0
    for end, final in zip(ends, samples_at(times, values, ends)):
        before = end - span
        if before < times[0]:
            raise TrimError(f"dwell ending at {end:.9g} s starts before the record")
        index = next(k for k, time in enumerate(times) if time >= before)
        if times[index] == before or index == 0:
            earlier = values[index]
        else:
            fraction = (before - times[index - 1]) / (times[index] - times[index - 1])
            earlier = values[index - 1] + fraction * (values[index] - values[index - 1])
        worst = max(worst, abs(final - earlier))
    return worst
