"""The trim register in d_cosim: its routed timing, its pin waveforms, and the trim's shifts."""

import numbers
import re
from dataclasses import dataclass, field

from mustep import checks, trim


class CosimError(ValueError):
    pass


def _number(value, name):
    return checks.real(value, name, CosimError)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise CosimError(f"{name} is {value}, not positive")
    return value


# Liberty file of the corner

LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib")


def liberty_conditions(name):
    """Process, temperature (C) and supply (V) that a Liberty file's name gives; None for other files."""
    match = LIBERTY_NAME.fullmatch(name)
    if not match:
        return None
    process, minus, degrees, volts, hundredths = match.groups()
    temp = -int(degrees) if minus else int(degrees)
    return process, float(temp), int(volts) + int(hundredths) / 100


def nearest_liberty(names, process, temp, vdd):
    """The file of the same process at the nearest temperature, and of those at the nearest supply."""
    temp = _number(temp, "temperature")
    vdd = _positive(vdd, "supply")
    found = []
    for name in names:
        conditions = liberty_conditions(name)
        if conditions and conditions[0] == process:
            found.append((abs(conditions[1] - temp), abs(conditions[2] - vdd), name))
    if not found:
        raise CosimError(f"no Liberty file of process {process!r} among {sorted(names)}")
    return min(found)[2]


# Liberty groups

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, *args):
        return [group for group in self.groups if group.kind == kind and group.args[:len(args)] == list(args)]

    def one(self, kind, *args):
        found = self.find(kind, *args)
        if len(found) != 1:
            raise CosimError(f"Liberty {self.kind} {self.args}: {len(found)} groups {kind} {list(args)}")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise CosimError(f"Liberty {self.kind} {self.args} has no {name}")
        return self.attributes[name]

    def number(self, name):
        value = self.attribute(name)
        try:
            return _number(float(value), name)
        except (TypeError, ValueError):
            raise CosimError(f"Liberty {self.kind} {self.args}: {name} is {value!r}") from None


TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')
PUNCTUATION = set("(){}:;,")


def _unquote(token):
    return token[1:-1] if len(token) >= 2 and token[0] == token[-1] == '"' else token


def _statements(tokens, index, closed):
    attributes, groups = {}, []
    while index < len(tokens):
        name = tokens[index]
        if name == "}" and closed:
            return attributes, groups, index + 1
        if name in PUNCTUATION:
            raise CosimError(f"Liberty: '{name}' where a name was expected")
        follow = tokens[index + 1] if index + 1 < len(tokens) else None

        # simple attribute
        if follow == ":":
            end = index + 2
            while end < len(tokens) and tokens[end] not in PUNCTUATION:
                end += 1
            if end == len(tokens) or tokens[end] != ";" or end == index + 2:
                raise CosimError(f"Liberty: attribute {name} is not one value and a ';'")
            attributes[name] = _unquote(" ".join(tokens[index + 2:end]))
            index = end + 1
            continue

        # group or complex attribute
        if follow != "(":
            raise CosimError(f"Liberty: {name} is followed by {follow!r}")
        end = index + 2
        args = []
        while end < len(tokens) and tokens[end] != ")":
            if tokens[end] in PUNCTUATION - {","}:
                raise CosimError(f"Liberty: '{tokens[end]}' inside the arguments of {name}")
            if tokens[end] != ",":
                args.append(_unquote(tokens[end]))
            end += 1
        if end == len(tokens):
            raise CosimError(f"Liberty: the arguments of {name} are not closed")
        end += 1
        if end < len(tokens) and tokens[end] == "{":
            inner, subgroups, end = _statements(tokens, end + 1, closed=True)
            groups.append(Group(name, args, inner, subgroups))
        else:
            attributes[name] = args
            if end < len(tokens) and tokens[end] == ";":
                end += 1
        index = end
    if closed:
        raise CosimError("Liberty: a group is not closed")
    return attributes, groups, index


def parse_liberty(text):
    """Groups of a piece of Liberty text, comments and line continuations removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\s*\n", " ", text)
    attributes, groups, _ = _statements(TOKEN.findall(text), 0, closed=False)
    return Group("text", [], attributes, groups)


def library_head(text):
    """The library group's own attributes and templates, which come before its first cell."""
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not first:
        raise CosimError("Liberty text has no cell")
    return parse_liberty(text[:first.start()] + "\n}\n").one("library")


@dataclass
class Thresholds:
    """Points of an edge, as fractions of the swing, at which the library measures delay and slew."""

    delay_in: float
    delay_out: float
    slew_low: float
    slew_high: float


def library_thresholds(head):
    values = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                "slew_upper_threshold_pct"):
        rise, fall = head.number(f"{key}_rise"), head.number(f"{key}_fall")
        if rise != fall:
            raise CosimError(f"Liberty {key} is {rise} rising and {fall} falling")
        values[key] = rise / 100
    thresholds = Thresholds(values["input_threshold_pct"], values["output_threshold_pct"],
                            values["slew_lower_threshold_pct"], values["slew_upper_threshold_pct"])
    if not 0 <= thresholds.slew_low < thresholds.slew_high <= 1:
        raise CosimError(f"Liberty slew thresholds {thresholds.slew_low} and {thresholds.slew_high}")
    return thresholds


# timing of the routed register

@dataclass
class Edge:
    """Timing of one output pin's edge: its delay and slew (s) and what a bridge needs."""

    delay: float      # clock pin's delay point to the output's
    slew: float       # between the slew thresholds
    ramp: float       # full swing of a linear edge with that slew
    event: float      # delay before a bridge starts its ramp


def bridge_edge(sense, delay, slew, head):
    """One edge of an output with the library's delay and slew (s).

    The bridge ramps linearly over the full swing, so it starts its ramp early enough for the output
    to pass the library's delay point at the delay.
    """
    if sense not in ("rise", "fall"):
        raise CosimError(f"edge sense {sense!r}")
    thresholds = library_thresholds(head)
    delay, slew = _positive(delay, "delay"), _positive(slew, "slew")
    ramp = slew / (thresholds.slew_high - thresholds.slew_low)
    reached = thresholds.delay_out if sense == "rise" else 1 - thresholds.delay_out
    return Edge(delay, slew, ramp, delay - reached * ramp)


def linear_slew(ramp, head):
    """Slew that the library reads for a linear edge of `ramp` seconds over the full swing."""
    thresholds = library_thresholds(head)
    return _positive(ramp, "ramp") * (thresholds.slew_high - thresholds.slew_low)


@dataclass
class RegisterTiming:
    """What the timing session printed, in seconds and farads, by the block's port names."""

    inputs: dict      # capacitance of the cells on each input port's net
    loads: dict       # load on each output port
    delays: dict      # output port: {"rise": delay, "fall": delay} from its clock pin's edge
    slews: dict       # output port: {"rise": slew, "fall": slew}


BRIDGE_LINE = re.compile(r"bridge(?: (load|input) (\S+) (\S+) fF| (delay|slew) (\S+) (rise|fall) (\S+) ns| (done))")
TOOL_MESSAGE = re.compile(r"^\[(ERROR|WARNING)\b.*$", re.MULTILINE)


def read_register_timing(text, inputs, outputs):
    """The session's 'bridge' lines, a capacitance for every input, a load and both edges for every
    output, and 'bridge done' last.

    A line missing, given twice, garbled or about another port fails, and so does any error or
    warning of the tool.
    """
    message = TOOL_MESSAGE.search(text)
    if message:
        raise CosimError(f"the timing session printed '{message.group().strip()}'")

    found = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("bridge"):
            continue
        if done:
            raise CosimError(f"timing line {number} comes after 'bridge done'")
        match = BRIDGE_LINE.fullmatch(line.rstrip())
        if not match:
            raise CosimError(f"timing line {number} reads '{line}'")
        if match.group(8):
            done = True
            continue
        if match.group(1):
            kind, port, sense, value = match.group(1), match.group(2), None, match.group(3)
        else:
            kind, port, sense, value = match.group(4), match.group(5), match.group(6), match.group(7)
        if port not in (inputs if kind == "input" else outputs):
            raise CosimError(f"timing line {number} gives the {kind} of port {port}")
        key = (kind, port, sense)
        if key in found:
            raise CosimError(f"timing line {number} gives the {kind} of {port} again")
        try:
            value = float(value)
        except ValueError:
            raise CosimError(f"timing line {number} reads '{line}'") from None
        found[key] = _positive(value, f"{kind} of {port}") * (1e-15 if sense is None else 1e-9)
    if not done:
        raise CosimError("the timing session did not print 'bridge done'")

    expected = [("input", port, None) for port in inputs] + [("load", port, None) for port in outputs]
    expected += [(kind, port, sense) for kind in ("delay", "slew") for port in outputs for sense in ("rise", "fall")]
    missing = [" ".join(part for part in key if part) for key in expected if key not in found]
    if missing:
        raise CosimError(f"the timing session printed no {', '.join(missing)}")
    return RegisterTiming(
        {port: found["input", port, None] for port in inputs},
        {port: found["load", port, None] for port in outputs},
        {port: {sense: found["delay", port, sense] for sense in ("rise", "fall")} for port in outputs},
        {port: {sense: found["slew", port, sense] for sense in ("rise", "fall")} for port in outputs},
    )


# pin waveforms of the register

@dataclass
class Timeline:
    """Pin waveforms as (time, level 0 or 1) corners of a PWL, and the end of each dwell."""

    pins: dict
    ends: list
    codes: list


def load_sequence(codes, reset_hold, reset_dwell, dwells, period, edge_time):
    """Reset held and released, then each code shifted in most significant bit first and loaded.

    sdi changes on the falling sclk edge, half a period from the rising edges on either side, and ld
    rises half a period after the last falling edge. A code's dwell runs from its ld edge, and the
    next code's first sdi or sclk edge comes at its end.
    """
    bits = [trim.code_bits(code) for code in codes]
    dwells = [_positive(value, "dwell") for value in dwells]
    if len(dwells) != len(codes):
        raise CosimError(f"{len(dwells)} dwells for {len(codes)} codes")
    reset_hold = _positive(reset_hold, "reset hold")
    reset_dwell = _positive(reset_dwell, "reset dwell")
    period = _positive(period, "clock period")
    edge_time = _positive(edge_time, "edge")
    if edge_time >= period / 4:
        raise CosimError(f"edges of {edge_time:g} s in a clock period of {period:g} s")
    if reset_hold + edge_time >= reset_dwell:
        raise CosimError("reset is released after its dwell ends")

    pins = {"rst_n": [(0.0, 0), (reset_hold, 0), (reset_hold + edge_time, 1)],
            "sclk": [(0.0, 0)], "sdi": [(0.0, 0)], "ld": [(0.0, 0)]}

    def step(pin, time, level):
        if pins[pin][-1][1] != level:
            pins[pin] += [(time, pins[pin][-1][1]), (time + edge_time, level)]

    ends = [reset_dwell]
    for code_bits, dwell in zip(bits, dwells):
        start = ends[-1]
        pins["rst_n"].append((start, 1))
        for index, bit in enumerate(code_bits):
            step("sdi", start + index * period, bit)
            step("sclk", start + (index + 0.5) * period, 1)
            step("sclk", start + (index + 1) * period, 0)
        loaded = start + (trim.BITS + 0.5) * period
        step("ld", loaded, 1)
        step("ld", loaded + period / 2, 0)
        if loaded + period / 2 + edge_time >= loaded + dwell:
            raise CosimError(f"a dwell of {dwell:g} s ends before ld falls")
        ends.append(loaded + dwell)
    pins["rst_n"].append((ends[-1], 1))
    return Timeline(pins, ends, [trim.RESET_CODE] + [int(code) for code in codes])


def pwl(points, high):
    """PWL pairs of a pin's corners at a logic high of `high` volts, six pairs a line."""
    high = _positive(high, "logic high")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CosimError("PWL times do not rise")
    pairs = [f"{time:.12g} {high * level:g}" for time, level in points]
    return [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]


def logic_level(value, supply, margin=0.05):
    """0 or 1 for a pin within margin (of the supply) of ground or the supply; anything else fails."""
    value, supply = _number(value, "pin voltage"), _positive(supply, "supply")
    if abs(value) <= margin * supply:
        return 0
    if abs(value - supply) <= margin * supply:
        return 1
    raise CosimError(f"a pin at {value:.4g} V is neither 0 nor {supply:.4g} V")


# shifts of the output

def divider_ratio(units, unit_ohms, window_ohms, segment_ohms, tap):
    """vfb / vsense with the fine string's tap `tap` segments above the window's bottom.

    The string lies across the window and the tree carries no current, so the tap divides the
    window's voltage in proportion to the segments below it.
    """
    unit_ohms = _positive(unit_ohms, "unit")
    window_ohms = _positive(window_ohms, "window")
    segment_ohms = _positive(segment_ohms, "segment")
    if units.upper < 1 or units.lower < 1 or units.segments < 2:
        raise CosimError(f"divider of {units.upper} and {units.lower} units, {units.segments} segments")
    if isinstance(tap, bool) or not isinstance(tap, numbers.Integral) or not 0 < tap < units.segments:
        raise CosimError(f"tap {tap!r} is not inside a string of {units.segments} segments")
    string = units.segments * segment_ohms
    window = window_ohms * string / (window_ohms + string)
    below = units.lower * unit_ohms + window * tap / units.segments
    return below / ((units.upper + units.lower) * unit_ohms + window)


def predicted_shift_pct(ratio, reset_ratio):
    """Output shift (%) from the reset code's, as vout is vfb over the ratio."""
    return 100 * (_positive(reset_ratio, "reset ratio") / _positive(ratio, "ratio") - 1)


def measured_shift_pct(output, reset_output):
    return 100 * (_positive(output, "output") / _positive(reset_output, "reset output") - 1)


def worst_difference(measured, predicted):
    """Largest |measured - predicted| over the codes both give; a code in one only is an error."""
    if not measured or set(measured) != set(predicted):
        raise CosimError(f"shifts measured at codes {sorted(measured)}, predicted at {sorted(predicted)}")
    return max(abs(_number(measured[code], "measured shift") - _number(predicted[code], "predicted shift"))
               for code in measured)


def return_pct(reloaded, after_reset, target=trim.TARGET):
    """|reloaded - after_reset| in % of the target."""
    return 100 * abs(_number(reloaded, "reloaded output") - _number(after_reset, "output after reset")) \
        / _positive(target, "target")
