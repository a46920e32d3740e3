"""Small-signal and DC model of Mustep, with every parameter taken from block runs."""

import math
from dataclasses import dataclass, field

import control
import numpy as np
from scipy.optimize import minimize_scalar

from mustep.loopgain import crossover, loop_gain

VOUT = 1.5
VREF = 0.6

# Nodes of the loop. vs is the vsense side of the loop break, out the vout side.
NODES = ("vfb", "g1", "g2", "out", "vs")


class ModelError(ValueError):
    pass


# Reading block admittances

def conductance(freq, y, at=100.0):
    """Real part of an admittance at a low frequency."""
    return float(np.interp(at, freq, np.real(y)))


def capacitance(freq, y, at=1e5):
    """Capacitance seen in an admittance, from its imaginary part."""
    return float(np.interp(at, freq, np.imag(y)) / (2 * math.pi * at))


def pole_from_phase(freq, h, lag_deg=30.0):
    """Pole (rad/s) of a one-pole response h, from where its lag first reaches lag_deg.

    h is normalised to its low-frequency value here. A response that never lags that far
    within the record has no pole in band, and reads as infinite.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.size < 3 or h.shape != freq.shape:
        raise ModelError("response and frequencies differ in shape")
    if h[0] == 0 or not np.all(np.isfinite(h)):
        raise ModelError("response is zero or not finite")
    lag = -np.degrees(np.unwrap(np.angle(h / h[0])))
    past = np.flatnonzero(lag >= lag_deg)
    if past.size == 0:
        return math.inf
    k = past[0]
    if k == 0:
        raise ModelError(f"response lags {lag[0]:.1f} deg at {freq[0]:.3g} Hz")
    u = (lag_deg - lag[k - 1]) / (lag[k] - lag[k - 1])
    f_lag = math.exp(math.log(freq[k - 1]) + u * math.log(freq[k] / freq[k - 1]))
    return 2 * math.pi * f_lag / math.tan(math.radians(lag_deg))


def mirror_doublet(s, pole):
    """Half the signal through a mirror with one pole, half straight through."""
    return (1 + 1 / (1 + s / pole)) / 2


def one_pole(s, pole):
    return 1 / (1 + s / pole)


def mirror_pole(freq, h, fmax):
    """Mirror pole (rad/s) that best fits h = mirror_doublet(s, pole) below fmax."""
    keep = freq <= fmax
    s = 2j * math.pi * freq[keep]

    def misfit(log_pole):
        return float(np.sum(np.abs(mirror_doublet(s, math.exp(log_pole)) - h[keep]) ** 2))

    low, high = math.log(2 * math.pi * 1e4), math.log(2 * math.pi * 1e10)
    best = minimize_scalar(misfit, bounds=(low, high), method="bounded")
    if not best.success:
        raise ModelError("mirror pole fit did not converge")
    return math.exp(best.x)


# Blocks

@dataclass
class ErrorAmplifier:
    """Folded cascode at the bias that its load sets.

    The dynamic bias follows Mp1's current only below a few tens of kHz, so over the loop's band
    its filter holds the amplifier's reference. The amplifier is then a fixed-bias one, with the gm,
    output conductance and buffer pole of the reference at that load, and the block runs read it
    with the filter's output held.
    """

    gm: float            # input pair, vfb to g1 (S)
    mirror_pole: float   # PMOS mirror load (rad/s)
    buffer_pole: float   # NMOS cascode that carries Cb's current (rad/s)
    cb: float            # compensation capacitor, vsense to the folding node (F)
    g_out: float         # at g1 (S)
    c_out: float         # at g1 (F)
    c_in: float          # at vfb (F)
    g_vsense: float      # vcas replica diode on vsense (S)

    def admittance(self, s):
        buffer = one_pole(s, self.buffer_pole)
        return {
            ("g1", "vfb"): -self.gm * mirror_doublet(s, self.mirror_pole) * buffer,
            ("g1", "vs"): -s * self.cb * buffer,
            ("g1", "g1"): self.g_out + s * self.c_out,
            ("vs", "vs"): self.g_vsense + s * self.cb,
            ("vfb", "vfb"): s * self.c_in,
        }


@dataclass
class OutputStage:
    gm_p1: float         # Mp1 (S)
    c_g1: float          # Mp1 and Ms gates, Cgd1 included (F)
    c_gd1: float         # Mp1 gate to vout (F)
    gm_ni: float         # g1 to g2 through Ms, the sense mirror and Mn2 (S)
    sense_pole: float    # sense mirror node (rad/s)
    g_g2: float          # XMd diode, XMt and Mn2 at g2 (S)
    c_g2: float          # at g2, Cm and Cgd2 included (F)
    c_gd2: float         # Mp2 gate to vout (F)
    cm: float            # nested Miller capacitor, g2 to vsense (F)
    g_cascode: float     # vsense to g2 through the vcas replica and the sense cascode (S)
    gm_p2: float         # Mp2 (S)
    g_o: float           # Mp1 and Mp2 output conductance (S)
    c_o: float           # drains at vout, Cgd1 and Cgd2 included (F)

    def admittance(self, s):
        return {
            ("g1", "g1"): s * self.c_g1,
            ("g1", "out"): -s * self.c_gd1,
            ("out", "g1"): self.gm_p1 - s * self.c_gd1,
            ("g2", "g1"): -self.gm_ni * one_pole(s, self.sense_pole),
            ("g2", "g2"): self.g_g2 + s * self.c_g2,
            ("g2", "out"): -s * self.c_gd2,
            ("g2", "vs"): -s * self.cm - self.g_cascode,
            ("out", "g2"): self.gm_p2 - s * self.c_gd2,
            ("out", "out"): self.g_o + s * self.c_o,
            ("vs", "vs"): s * self.cm,
            ("vs", "g2"): -s * self.cm,
        }


@dataclass
class Divider:
    ratio: float         # vfb / vsense, open (beta)
    g_source: float      # 1 / source resistance at vfb (S)
    c_source: float      # at vfb (F)
    g_load: float        # drawn from vsense, vfb open (S)
    c_load: float        # at vsense (F)

    def admittance(self, s):
        # two-port from the open ratio, the source admittance and the open load
        y_source = self.g_source + s * self.c_source
        return {
            ("vfb", "vfb"): y_source,
            ("vfb", "vs"): -self.ratio * y_source,
            ("vs", "vfb"): -self.ratio * y_source,
            ("vs", "vs"): self.g_load + s * self.c_load + self.ratio**2 * y_source,
        }


@dataclass
class Capacitors:
    """Output capacitor and wiring, each node to AC ground, and couplings between nodes."""

    to_ground: dict = field(default_factory=dict)   # node -> F
    coupling: dict = field(default_factory=dict)    # (node, node) -> F
    g_out: float = 0.0                              # output capacitor leakage (S)

    def admittance(self, s):
        entries = {(node, node): s * c for node, c in self.to_ground.items()}
        entries[("out", "out")] = entries.get(("out", "out"), 0) + self.g_out
        for (a, b), c in self.coupling.items():
            for node in (a, b):
                entries[(node, node)] = entries.get((node, node), 0) + s * c
            entries[(a, b)] = entries.get((a, b), 0) - s * c
            entries[(b, a)] = entries.get((b, a), 0) - s * c
        return entries


@dataclass
class Loop:
    ea: ErrorAmplifier
    stage: OutputStage
    divider: Divider
    capacitors: Capacitors

    def matrix(self, s):
        """Nodal admittance matrix at one complex frequency."""
        index = {node: k for k, node in enumerate(NODES)}
        y = np.zeros((len(NODES), len(NODES)), dtype=complex)
        for block in (self.ea, self.stage, self.divider, self.capacitors):
            for (row, column), value in block.admittance(s).items():
                y[index[row], index[column]] += value
        return y


# Loop gain

def break_gains(loop, freq):
    """Voltage and current injection ratios at the vsense break, as the stability bench takes them.

    Unknowns are the node voltages and the current from vout into the vsense side. The break
    source Vx sets v(out) - v(vs); Iinj pushes current into the vsense side.
    """
    n = len(NODES)
    out, vs = NODES.index("out"), NODES.index("vs")
    tv = np.empty(len(freq), dtype=complex)
    ti = np.empty(len(freq), dtype=complex)
    for k, f in enumerate(freq):
        s = 2j * math.pi * f
        a = np.zeros((n + 1, n + 1), dtype=complex)
        a[:n, :n] = loop.matrix(s)
        a[out, n] = 1       # current leaves out through Vx
        a[vs, n] = -1       # and enters the vsense side
        a[n, out], a[n, vs] = 1, -1

        # voltage injection in the first column, current injection in the second
        rhs = np.zeros((n + 1, 2), dtype=complex)
        rhs[n, 0] = 1
        rhs[vs, 1] = 1
        v = np.linalg.solve(a, rhs)
        tv[k] = -v[out, 0] / v[vs, 0]
        ti[k] = -v[n, 1] / (v[n, 1] + 1)
    return tv, ti


def loop_response(loop, freq):
    tv, ti = break_gains(loop, freq)
    return loop_gain(tv, ti)


def unity_gain(loop, freq):
    """Unity-gain frequency (Hz) and phase margin (deg) of the model loop."""
    return crossover(freq, loop_response(loop, freq))


# Closed loop

def closed_loop(loop, freq, injection):
    """Output per unit of a source, with vsense tied to vout.

    injection(s) gives the current that the source drives into each node, as a dict.
    """
    n = len(NODES) - 1
    keep = [k for k, node in enumerate(NODES) if node != "vs"]
    out, vs = NODES.index("out"), NODES.index("vs")
    response = np.empty(len(freq), dtype=complex)
    for k, f in enumerate(freq):
        s = 2j * math.pi * f
        y = loop.matrix(s)
        y[:, out] += y[:, vs]
        y[out, :] += y[vs, :]
        y = y[np.ix_(keep, keep)]
        rhs = np.zeros(n, dtype=complex)
        for node, current in injection(s).items():
            rhs[keep.index(NODES.index(node) if node != "vs" else out)] += current
        response[k] = np.linalg.solve(y, rhs)[keep.index(out)]
    return response


def input_noise_gain(loop, freq):
    """vout per volt in series with the EA input (the EA's own noise and the reference's)."""
    def injection(s):
        return {"g1": loop.ea.admittance(s)[("g1", "vfb")]}
    return closed_loop(loop, freq, injection)


def divider_noise_gain(loop, freq):
    """vout per volt of the divider's open-circuit noise at vfb."""
    def injection(s):
        return {"vfb": loop.divider.admittance(s)[("vfb", "vfb")]}
    return closed_loop(loop, freq, injection)


@dataclass
class Supply:
    """Current drawn from each node per volt on vin, as the block runs give it at each frequency.

    Taken as recorded rather than as a conductance and a capacitance, because a capacitor that
    holds a bias gate (the threshold source's, for one) gives the column a pole of its own.
    """

    freq: np.ndarray     # Hz, ascending
    columns_table: dict  # node -> complex admittance against freq (S)

    def columns(self, s):
        f = s.imag / (2 * math.pi)
        if not self.freq[0] <= f <= self.freq[-1]:
            raise ModelError(f"{f:.3g} Hz is outside the supply record")
        return {node: complex(np.interp(f, self.freq, value.real), np.interp(f, self.freq, value.imag))
                for node, value in self.columns_table.items()}


def supply_gain(loop, freq, supply):
    """vout per volt on vin."""
    def injection(s):
        return {node: -value for node, value in supply.columns(s).items()}
    return closed_loop(loop, freq, injection)


def integrated(freq, density, low=1e4, high=1e7):
    """RMS of a noise density (per root hertz) over a band."""
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 10 or freq[keep][0] > 1.1 * low or freq[keep][-1] < 0.9 * high:
        raise ModelError(f"noise record does not cover {low:g} to {high:g} Hz")
    return math.sqrt(np.trapezoid(density[keep] ** 2, freq[keep]))


# Textbook loop

def textbook_loop(loop):
    """Loop gain of the three nodes g1, g2 and vout as one python-control transfer function.

    The vsense side is driven ideally, and its own load (divider, Cb, Cm) hangs on vout.
    With gm_ni and gm_p2 at zero it is the two-stage loop with Cb and its current buffer.
    """
    ea, stage, divider = loop.ea, loop.stage, loop.divider
    s = control.tf("s")
    c_ground = loop.capacitors.to_ground

    def lag(pole):
        return 1 if math.isinf(pole) else 1 / (1 + s / pole)

    buffer = lag(ea.buffer_pole)
    mirror = (1 + lag(ea.mirror_pole)) / 2
    drive = divider.ratio * ea.gm * mirror * buffer + s * ea.cb * buffer
    y1 = ea.g_out + s * (ea.c_out + stage.c_g1 + c_ground.get("g1", 0))
    y2 = stage.g_g2 + s * (stage.c_g2 + c_ground.get("g2", 0))
    vsense_load = divider.g_load + ea.g_vsense + s * (ea.cb + stage.cm + c_ground.get("vs", 0))
    yo = stage.g_o + loop.capacitors.g_out + vsense_load + s * (stage.c_o + c_ground.get("out", 0))
    p1 = stage.gm_p1 - s * stage.c_gd1
    p2 = stage.gm_p2 - s * stage.c_gd2
    ni = stage.gm_ni * lag(stage.sense_pole)

    # g2 in terms of g1, vout and vsense, then vout against vsense
    a = p1 * y2 + p2 * ni
    b = yo * y2 + p2 * s * stage.c_gd2
    c = p2 * (s * stage.cm + stage.g_cascode)
    return control.minreal((a * drive + c * y1) / (a * s * stage.c_gd1 + b * y1), verbose=False)


def textbook_crossover(loop, freq):
    response = control.frequency_response(textbook_loop(loop), 2 * math.pi * np.asarray(freq))
    return crossover(freq, np.squeeze(response.complex))


# DC

def gate_for_current(gate, current, target):
    """Mp1 gate voltage at which the output stage delivers target (A).

    The stage current falls as the gate rises, and it must cross target exactly once.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.size < 3 or gate.shape != current.shape or np.any(np.diff(gate) <= 0):
        raise ModelError("gate sweep is not ascending")
    above = current >= target
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise ModelError(f"stage current crosses {target * 1e3:.3g} mA {crossings.size} times")
    k = crossings[0]
    u = (current[k] - target) / (current[k] - current[k + 1])
    return float(gate[k] + u * (gate[k + 1] - gate[k]))


def output_voltage(balance_vfb, ratio):
    """Output at which the EA balances: vfb where the EA holds g1, over the divider ratio."""
    return balance_vfb / ratio


def worst_error(outputs, target=VOUT):
    """Error (%) of the output farthest from target, with its sign."""
    errors = [(value - target) / target * 100 for value in outputs]
    if not errors:
        raise ModelError("no output to judge")
    return max(errors, key=abs)


def sigma_vth(slope, width, length):
    """Threshold mismatch of one device (V), Pelgrom's law as the kit writes it (um)."""
    return slope / math.sqrt(width * length)


@dataclass
class Device:
    name: str
    kind: str            # "nfet" or "pfet"
    width: float         # um
    length: float        # um
    gm: float            # S
    current: float = 0.0         # drain current (A)
    degeneration: float = 0.0    # source resistor (Ohm)
    resistor_sigma: float = 0.0  # relative sigma of that resistor


def current_error(device, vth_slope):
    """Sigma of the drain current (A) from the device's threshold and its source resistor.

    A source resistor R divides both by 1 + gm R: the threshold error reaches the current
    through gm / (1 + gm R), and the resistor's own error through I gm R / (1 + gm R).
    """
    loop = 1 + device.gm * device.degeneration
    from_threshold = device.gm / loop * sigma_vth(vth_slope, device.width, device.length)
    from_resistor = device.current * device.gm * device.degeneration / loop * device.resistor_sigma
    return math.hypot(from_threshold, from_resistor)


def ea_offset_sigma(pair, sinks, loads, slopes):
    """Input-referred offset sigma of the folded cascode (V).

    Each device's current error reaches the input through the pair's gm.
    pair, sinks and loads are each two Devices; slopes maps "nfet"/"pfet" to the kit's
    threshold matching constant (V um).
    """
    gm_in = (pair[0].gm + pair[1].gm) / 2
    if gm_in <= 0:
        raise ModelError("input pair has no transconductance")
    variance = 0.0
    for device in (*pair, *sinks, *loads):
        variance += (current_error(device, slopes[device.kind]) / gm_in) ** 2
    return math.sqrt(variance)


@dataclass
class DividerUnits:
    """Resistors of the trimmed divider, as its schematic draws them."""

    upper: int           # units from vsense to the window's top
    lower: int           # units from the window's bottom to vss
    segments: int        # fine string across the window
    tap: int             # segments below the tap that the reset code selects
    unit: tuple          # width, length (um)
    window: tuple        # width, length (um)
    segment: tuple       # width, length (um)


def window_share(ratios, segments):
    """Share W / (U + L + W) of the divider's resistance in the window, from the ratio's step.

    A code step moves the tap by one segment, so the ratio steps by W / (U + L + W) / segments.
    ratios maps three or more adjacent codes to their ratio; the mean step over them is taken.
    """
    codes = sorted(ratios)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError(f"ratios at codes {codes} are not adjacent codes")
    step = (ratios[codes[0]] - ratios[codes[-1]]) / (codes[-1] - codes[0])
    share = segments * step
    if not 0 < share < 1:
        raise ModelError(f"the ratio's step gives the window a share of {share:.3g}")
    return share


def divider_ratio_sigma(ratio, units, share, slope):
    """Relative sigma of the ratio at the reset code: the units' part and the fine string's.

    ratio = (L + k W) / (U + L + W), with U and L the units above and below the window, W the window
    with the fine string across it, and k the tap's place on the string. With k equal to the ratio,
    W drops out, and what is left is each unit and the tap's place k:
        d ratio = ((1 - ratio) dL - ratio dU + W dk) / (U + L + W)
    slope is the kit's resistor matching constant (um); share is W / (U + L + W).
    """
    k = units.tap / units.segments
    if units.tap * (units.upper + units.lower) != units.lower * units.segments:
        raise ModelError(f"the tap sits at {k:.4g} of the string, the window's bottom elsewhere")
    unit_sigma = sigma_vth(slope, *units.unit)
    segment_sigma = sigma_vth(slope, *units.segment)

    # each unit's share of U + L + W
    unit_share = (1 - share) / (units.upper + units.lower)
    from_units = unit_share * unit_sigma * math.hypot((1 - ratio) * math.sqrt(units.lower),
                                                      ratio * math.sqrt(units.upper))

    # k = below / (below + above) on the string
    below, above = units.tap, units.segments - units.tap
    k_sigma = segment_sigma * math.hypot((1 - k) * math.sqrt(below), k * math.sqrt(above)) / units.segments
    from_string = share * k_sigma

    return {"units": from_units / ratio, "string": from_string / ratio,
            "total": math.hypot(from_units, from_string) / ratio}


def error_shares(offset_sigma, ratio_sigma, systematic_pct):
    """Output error in percent: the EA and divider 3-sigma shares, and the worst total."""
    ea = 300 * offset_sigma / VREF
    divider = 300 * ratio_sigma
    random = math.hypot(ea, divider)
    return {"ea": ea, "divider": divider, "random": random, "total": abs(systematic_pct) + random}


# Production trim

def trim_steps(ratios):
    """Output steps (%) from each code to the next, from the divider ratio at each code.

    vout = vfb / ratio, so going from code c to c + 1 moves the output by ratio(c) / ratio(c + 1) - 1.
    A higher code must give a higher output.
    """
    codes = sorted(ratios)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ModelError(f"ratios at codes {codes} are not adjacent codes")
    steps = [100 * (ratios[code] / ratios[code + 1] - 1) for code in codes[:-1]]
    if not all(step > 0 for step in steps):
        raise ModelError(f"trim steps {steps} are not all positive")
    return steps


def output_at_supply(supplies, outputs, supply):
    """Output at a supply, linear between the recorded supplies on either side of it."""
    supplies = np.asarray(supplies, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if supplies.size < 2 or supplies.shape != outputs.shape or np.any(np.diff(supplies) <= 0):
        raise ModelError("supplies are not ascending, or differ from the outputs in number")
    if not supplies[0] <= supply <= supplies[-1]:
        raise ModelError(f"{supply} V is outside the recorded supplies")
    return float(np.interp(supply, supplies, outputs))


def trim_shifts(trimmed, at_trim_supply, at_supply, over_load):
    """Drift, line and load shifts (%) of the output after the trim, of the trimmed output.

    trimmed is the output at the trim point. At the corner's temperature, at_trim_supply is the output
    at the trim's supply and load, at_supply at the corner's supply and the trim's load, and over_load
    at the corner's supply and each load. The three shifts add up to the output's whole move.
    """
    if not trimmed > 0:
        raise ModelError(f"trimmed output is {trimmed}")

    def shift(value, start):
        return 100 * (value - start) / trimmed

    drift = shift(at_trim_supply, trimmed)
    line = shift(at_supply, at_trim_supply)
    loads = [shift(value, at_supply) for value in over_load]
    return drift, line, loads


def trim_residual(step, drift, line, loads):
    """Worst output error (%) after the trim, and its parts.

    The trim leaves the output within half a step of the target at the trim point, of either sign,
    so half a step adds to the size of the shifts that follow, which keep their signs:
        residual = step / 2 + max over loads of |drift + line + load|
    """
    if not step > 0:
        raise ModelError(f"trim step is {step}")
    if not loads:
        raise ModelError("no load shifts")
    load = max(loads, key=lambda value: abs(drift + line + value))
    half_step = step / 2
    return {"half_step": half_step, "drift": drift, "line": line, "load": load,
            "total": half_step + abs(drift + line + load)}


def switchover(load, mp2_current, share=0.1, floor=0.2e-3):
    """Load (A) at which Mp2 carries share of it, as the stability bench defines the switchover.

    The record may come in any order. Loads below floor are left out, as the bench's sweep
    starts there, because Mp2's leakage is a large share of a very light load when hot.
    """
    load = np.asarray(load, dtype=float)
    mp2_current = np.asarray(mp2_current, dtype=float)
    if load.shape != mp2_current.shape:
        raise ModelError("load and Mp2 current differ in shape")
    keep = load > floor
    order = np.argsort(load[keep])
    load = load[keep][order]
    ratio = mp2_current[keep][order] / load
    above = np.flatnonzero(ratio >= share)
    if above.size == 0 or above[0] == 0:
        raise ModelError("Mp2's share does not cross the switchover level in the record")
    k = above[0]
    u = (share - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
    return float(load[k - 1] + u * (load[k] - load[k - 1]))
