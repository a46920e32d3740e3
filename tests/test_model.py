import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import model  # noqa: E402
from mustep.spice import SimulationError, echoed, environment, fill, read_netlist_capacitors  # noqa: E402

FREQ = np.logspace(1, 9, 161)

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# a two-pole loop in the model's own blocks: no Cb, no Mp2 path, ideal divider

BETA, GM_EA, G1, C1, GM_P1, G_LOAD, C_LOAD = 0.4, 1e-4, 1e-8, 1e-12, 1e-2, 1e-4, 1e-10


def two_pole_loop():
    ea = model.ErrorAmplifier(gm=GM_EA, mirror_pole=math.inf, buffer_pole=math.inf, cb=0.0,
                              g_out=G1, c_out=C1, c_in=0.0, g_vsense=0.0)
    stage = model.OutputStage(gm_p1=GM_P1, c_g1=0.0, c_gd1=0.0, gm_ni=0.0, sense_pole=math.inf,
                              g_g2=1e-6, c_g2=0.0, c_gd2=0.0, cm=0.0, g_cascode=0.0, gm_p2=0.0,
                              g_o=G_LOAD, c_o=C_LOAD)
    # a faint load on the vsense side, so the current injection has somewhere to go
    divider = model.Divider(ratio=BETA, g_source=1e-5, c_source=0.0, g_load=1e-9, c_load=0.0)
    return model.Loop(ea=ea, stage=stage, divider=divider, capacitors=model.Capacitors())


def exact_two_pole():
    gain = BETA * GM_EA * GM_P1 / (G1 * G_LOAD)
    p1, p2 = G1 / C1, G_LOAD / C_LOAD

    def magnitude(w):
        return gain / math.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2)) - 1

    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 0 else (low, middle)
    w = math.sqrt(low * high)
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def test_two_pole_loop_crossover_and_margin():
    ugf, pm = model.unity_gain(two_pole_loop(), FREQ)
    ugf_exact, pm_exact = exact_two_pole()
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_textbook_loop_agrees_on_two_poles():
    ugf, pm = model.textbook_crossover(two_pole_loop(), FREQ)
    ugf_exact, pm_exact = exact_two_pole()
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_closed_loop_gain_is_one_over_beta():
    gain = model.input_noise_gain(two_pole_loop(), np.array([10.0, 100.0, 1e3]))
    assert abs(gain[0]) == pytest.approx(1 / BETA, rel=1e-3)


def test_miller_capacitor_moves_the_crossover():
    # Cb from vsense into g1 through the buffer adds the Miller path, so the loop crosses later.
    loop = two_pole_loop()
    base, _ = model.unity_gain(loop, FREQ)
    loop.ea.cb = 1e-12
    with_cb, _ = model.unity_gain(loop, FREQ)
    assert with_cb > 1.5 * base


# reading admittances

def test_conductance_and_capacitance():
    y = 2e-6 + 2j * math.pi * FREQ * 3e-12
    assert model.conductance(FREQ, y) == pytest.approx(2e-6)
    assert model.capacitance(FREQ, y) == pytest.approx(3e-12)


def test_pole_from_phase_one_pole():
    h = 1 / (1 + 1j * FREQ / 2e6)
    assert model.pole_from_phase(FREQ, h) == pytest.approx(2 * math.pi * 2e6, rel=0.01)


def test_pole_from_phase_ignores_gain_and_sign():
    h = -5e-5 / (1 + 1j * FREQ / 7e5)
    assert model.pole_from_phase(FREQ, h) == pytest.approx(2 * math.pi * 7e5, rel=0.01)


def test_pole_from_phase_flat_response_has_no_pole():
    assert model.pole_from_phase(FREQ, np.ones_like(FREQ, dtype=complex)) == math.inf


def test_pole_from_phase_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.pole_from_phase(FREQ, np.ones(10))
    bad = np.ones_like(FREQ, dtype=complex)
    bad[5] = np.nan
    with pytest.raises(model.ModelError):
        model.pole_from_phase(FREQ, bad)


def test_mirror_pole_fit():
    s = 2j * math.pi * FREQ
    pole = 2 * math.pi * 6e6
    h = model.mirror_doublet(s, pole)
    assert model.mirror_pole(FREQ, h, fmax=3e7) == pytest.approx(pole, rel=0.02)


# DC

def test_gate_for_current_on_a_falling_curve():
    gate = np.linspace(0, 1.8, 1801)
    current = 20e-3 * np.clip(1 - gate / 1.2, 0, None)
    assert model.gate_for_current(gate, current, 10e-3) == pytest.approx(0.6, abs=1e-6)
    assert model.gate_for_current(gate, current, 5e-3) == pytest.approx(0.9, abs=1e-6)


def test_gate_for_current_rejects_bad_records():
    gate = np.linspace(0, 1.8, 100)
    with pytest.raises(model.ModelError):
        model.gate_for_current(gate[::-1], 1e-3 * (1.8 - gate), 1e-4)
    with pytest.raises(model.ModelError):
        model.gate_for_current(gate, 1e-3 * np.ones_like(gate), 1e-2)
    bumpy = 1e-3 * np.abs(np.sin(6 * gate))
    with pytest.raises(model.ModelError):
        model.gate_for_current(gate, bumpy, 0.5e-3)


def test_worst_error_takes_the_larger_in_either_order():
    assert model.worst_error([1.5015, 1.4955]) == pytest.approx(-0.3)
    assert model.worst_error([1.4955, 1.5015]) == pytest.approx(-0.3)
    assert model.worst_error([1.5045, 1.4985]) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.worst_error([])


def test_switchover_in_either_order():
    load = np.linspace(0.2e-3, 4e-3, 200)
    mp2 = np.clip(load - 0.4e-3, 0, None) * 0.5
    # share 0.1 where 0.5 (I - 0.4m) = 0.1 I
    expected = 0.5e-3
    assert model.switchover(load, mp2) == pytest.approx(expected, rel=1e-3)
    assert model.switchover(load[::-1], mp2[::-1]) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.switchover(load, np.zeros_like(load))


def test_offset_sigma_known_shares():
    slopes = {"nfet": 4e-3, "pfet": 6e-3}
    pair = (model.Device("m1", "pfet", 4, 1, 1e-5), model.Device("m2", "pfet", 4, 1, 1e-5))
    sinks = (model.Device("m3", "nfet", 1, 1, 2e-5), model.Device("m4", "nfet", 1, 1, 2e-5))
    loads = (model.Device("m7", "pfet", 9, 1, 0.0), model.Device("m8", "pfet", 9, 1, 0.0))
    # pair 3 mV each; sinks 4 mV each, doubled by their gm
    expected = math.sqrt(2 * 3e-3**2 + 2 * (2 * 4e-3) ** 2)
    assert model.ea_offset_sigma(pair, sinks, loads, slopes) == pytest.approx(expected)
    with pytest.raises(model.ModelError):
        dead = (model.Device("m1", "pfet", 4, 1, 0.0), model.Device("m2", "pfet", 4, 1, 0.0))
        model.ea_offset_sigma(dead, sinks, loads, slopes)


def test_offset_sigma_with_degenerated_sinks():
    slopes = {"nfet": 4e-3, "pfet": 6e-3}
    pair = (model.Device("m1", "pfet", 4, 1, 1e-5), model.Device("m2", "pfet", 4, 1, 1e-5))
    loads = (model.Device("m7", "pfet", 9, 1, 0.0), model.Device("m8", "pfet", 9, 1, 0.0))
    # gm R = 1 halves the threshold share; 1% of resistor sigma at 10 uA adds 10 uA * 1% / 2 = 50 nA
    sink = model.Device("m3", "nfet", 1, 1, 2e-5, current=10e-6, degeneration=5e4, resistor_sigma=0.01)
    per_sink = math.hypot(2e-5 / 2 * 4e-3, 10e-6 * 0.01 / 2) / 1e-5
    expected = math.sqrt(2 * 3e-3**2 + 2 * per_sink**2)
    assert model.ea_offset_sigma(pair, (sink, sink), loads, slopes) == pytest.approx(expected)
    bare = model.Device("m3", "nfet", 1, 1, 2e-5)
    assert model.ea_offset_sigma(pair, (bare, bare), loads, slopes) > model.ea_offset_sigma(
        pair, (sink, sink), loads, slopes)


# divider ratio at the reset code

DIVIDER = model.DividerUnits(upper=3, lower=2, segments=40, tap=16, unit=(1.0, 100.0), window=(1.0, 20.0),
                             segment=(1.0, 4.0))


def network_ratio(upper, lower, window, segments, tap):
    """Exact ratio of the divider at a tap, from every resistor's value."""
    string = sum(segments)
    across = window * string / (window + string)
    total = sum(upper) + sum(lower) + across
    return (sum(lower) + across * sum(segments[:tap]) / string) / total


def test_divider_ratio_sigma_without_a_window_is_the_plain_chain():
    # slope 0.01 um on 1 x 100 um units is 1e-3 a unit
    sigma = model.divider_ratio_sigma(0.4, DIVIDER, 0.0, 0.01)
    assert sigma["total"] == pytest.approx(0.6e-3 * math.sqrt(1 / 3 + 1 / 2))
    assert sigma["string"] == 0


def test_divider_ratio_sigma_against_the_network():
    # first-order spread of the exact network, one resistor at a time
    unit, window, segment = 36e3, 7e3, 1.8e3
    slope = 0.02
    values = [unit] * 5 + [window] + [segment] * 40
    sigmas = [slope / 10] * 5 + [slope / math.sqrt(20)] + [slope / 2] * 40

    def ratio(scaled):
        return network_ratio(scaled[:3], scaled[3:5], scaled[5], scaled[6:], 16)

    nominal = ratio(values)
    parts = {"units": 0.0, "window": 0.0, "string": 0.0}
    for k, sigma in enumerate(sigmas):
        moved = list(values)
        moved[k] *= 1 + 1e-6
        sensitivity = (ratio(moved) / nominal - 1) / 1e-6
        part = "units" if k < 5 else "window" if k == 5 else "string"
        parts[part] += (sensitivity * sigma) ** 2
    string = 40 * segment
    across = window * string / (window + string)
    share = across / (5 * unit + across)

    sigma = model.divider_ratio_sigma(nominal, DIVIDER, share, slope)
    assert nominal == pytest.approx(0.4, abs=1e-12)
    assert parts["window"] < 1e-20
    assert sigma["units"] == pytest.approx(math.sqrt(parts["units"]), rel=1e-4)
    assert sigma["string"] == pytest.approx(math.sqrt(parts["string"]), rel=1e-4)
    assert sigma["total"] == pytest.approx(math.sqrt(parts["units"] + parts["string"]), rel=1e-4)


def test_divider_ratio_sigma_refuses_a_tap_off_the_window_bottom():
    off = model.DividerUnits(upper=3, lower=2, segments=40, tap=17, unit=(1.0, 100.0), window=(1.0, 20.0),
                             segment=(1.0, 4.0))
    with pytest.raises(model.ModelError):
        model.divider_ratio_sigma(0.4, off, 0.03, 0.01)


def test_window_share_from_the_step_in_either_order():
    ratios = {15: 0.4 + 0.05 / 40, 16: 0.4, 17: 0.4 - 0.05 / 40}
    assert model.window_share(ratios, 40) == pytest.approx(0.05)
    assert model.window_share(dict(reversed(list(ratios.items()))), 40) == pytest.approx(0.05)


def test_window_share_refuses_gaps_and_a_rising_ratio():
    with pytest.raises(model.ModelError):
        model.window_share({15: 0.401, 17: 0.399}, 40)
    with pytest.raises(model.ModelError):
        model.window_share({15: 0.399, 16: 0.4, 17: 0.401}, 40)
    with pytest.raises(model.ModelError):
        model.window_share({16: 0.4}, 40)


# production trim

def test_trim_steps_from_the_ratios():
    ratios = {15: 0.402, 16: 0.4, 17: 0.398}
    expected = [0.5, 100 * (0.4 / 0.398 - 1)]
    assert model.trim_steps(ratios) == pytest.approx(expected)
    assert model.trim_steps(dict(reversed(list(ratios.items())))) == pytest.approx(expected)


def test_trim_steps_refuse_a_falling_output_and_gaps():
    with pytest.raises(model.ModelError):
        model.trim_steps({15: 0.398, 16: 0.4, 17: 0.402})
    with pytest.raises(model.ModelError):
        model.trim_steps({15: 0.402, 16: 0.4, 17: 0.4})
    with pytest.raises(model.ModelError):
        model.trim_steps({15: 0.402, 17: 0.398})
    with pytest.raises(model.ModelError):
        model.trim_steps({15: 0.402, 16: float("nan"), 17: 0.398})


def test_output_at_supply():
    assert model.output_at_supply([1.75, 1.95], [1.499, 1.503], 1.8) == pytest.approx(1.5)
    assert model.output_at_supply([1.75, 1.8, 1.95], [1.499, 1.5007, 1.503], 1.8) == pytest.approx(1.5007)
    with pytest.raises(model.ModelError):
        model.output_at_supply([1.95, 1.75], [1.503, 1.499], 1.8)
    with pytest.raises(model.ModelError):
        model.output_at_supply([1.75, 1.95], [1.499, 1.503], 1.6)
    with pytest.raises(model.ModelError):
        model.output_at_supply([1.75, 1.95], [1.499], 1.8)


def test_trim_shifts_keep_their_signs_and_add_up():
    drift, line, loads = model.trim_shifts(1.5, 1.503, 1.5015, [1.503, 1.5])
    assert drift == pytest.approx(0.2)
    assert line == pytest.approx(-0.1)
    assert loads == pytest.approx([0.1, -0.1])
    assert drift + line + loads[0] == pytest.approx(100 * (1.503 - 1.5) / 1.5)
    with pytest.raises(model.ModelError):
        model.trim_shifts(0.0, 1.503, 1.5015, [1.503])


def test_trim_residual_picks_the_worst_load_in_either_order():
    # drift 0.1: loads -0.3 and 0.25 sum to -0.2 and 0.35, so 0.25 is the worst
    for loads in ([-0.3, 0.25], [0.25, -0.3]):
        residual = model.trim_residual(0.2, 0.1, 0.0, loads)
        assert residual["load"] == pytest.approx(0.25)
        assert residual["half_step"] == pytest.approx(0.1)
        assert residual["total"] == pytest.approx(0.45)
    # with the drift's sign turned, -0.3 is the worst
    for loads in ([-0.3, 0.25], [0.25, -0.3]):
        residual = model.trim_residual(0.2, -0.1, 0.05, loads)
        assert residual["load"] == pytest.approx(-0.3)
        assert residual["total"] == pytest.approx(0.1 + 0.35)


def test_trim_residual_refuses_garbled_input():
    with pytest.raises(model.ModelError):
        model.trim_residual(0.0, 0.1, 0.0, [0.1])
    with pytest.raises(model.ModelError):
        model.trim_residual(float("nan"), 0.1, 0.0, [0.1])
    with pytest.raises(model.ModelError):
        model.trim_residual(0.2, 0.1, 0.0, [])


def test_error_shares():
    shares = model.error_shares(2e-3, 1e-3, -0.1)
    assert shares["ea"] == pytest.approx(1.0)
    assert shares["divider"] == pytest.approx(0.3)
    assert shares["total"] == pytest.approx(0.1 + math.hypot(1.0, 0.3))


def test_integrated_white_noise():
    freq = np.logspace(3, 8, 501)
    density = np.full_like(freq, 1e-7)
    assert model.integrated(freq, density) == pytest.approx(1e-7 * math.sqrt(1e7 - 1e4), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.integrated(freq[freq < 1e6], density[freq < 1e6])


# deck and netlist reading

def test_fill_replaces_and_refuses_leftovers():
    assert fill("V1 a 0 @supply@", {"supply": 1.8}) == "V1 a 0 1.8"
    with pytest.raises(SimulationError):
        fill("V1 a 0 @supply@ @vout@", {"supply": 1.8})


def test_environment_gives_every_setting_or_names_the_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert environment(["SIGNOFF_VDD"]) == {"SIGNOFF_VDD": "1.8"}
    with pytest.raises(SimulationError, match="SIGNOFF_TEMP, SIGNOFF_DIR not set"):
        environment(["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"])


def test_echoed_lines():
    log = "noise\nbalance gate = 0.8 vfb = 0.6002\nbalance gate = 700m vfb = 0.6001\n"
    rows = echoed(log, "balance", ["gate", "vfb"])
    assert rows[1, 0] == pytest.approx(0.7)
    assert rows[0, 1] == pytest.approx(0.6002)
    with pytest.raises(SimulationError):
        echoed(log, "balance", ["gate", "g2"])
    with pytest.raises(SimulationError):
        echoed("balance gate = 0.8 vfb = nan\n", "balance", ["gate", "vfb"])
    with pytest.raises(SimulationError):
        echoed(log, "operating", ["vout"])


def test_netlist_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mustep_core vin vss g2\nCw0 g1 g2 2f\nCw1 g1 vss 1e-15\nX0 a b c d nfet\n.ends\n")
    assert read_netlist_capacitors(netlist, "mustep_core") == [("g1", "g2", 2e-15), ("g1", "vss", 1e-15)]


# divider schematic: units, window, fine string and a two-bit tree over its taps f1 to f4

SMALL_DIVIDER = """.subckt mustep_divider vsense vfb vss vin trim1 trim0
XRu1 vsense u1 vss res w=1 l=10
XRu2 u1 u2 vss res w=1 l=10
XRu3 u2 f5 vss res w=1 l=10
XRw f5 f0 vss res w=1 l=3
XRu4 f0 u4 vss res w=1 l=10
XRu5 u4 vss vss res w=1 l=10
XRf1 f0 f1 vss res w=1 l=2
XRf2 f1 f2 vss res w=1 l=2
XRf3 f2 f3 vss res w=1 l=2
XRf4 f3 f4 vss res w=1 l=2
XRf5 f4 f5 vss res w=1 l=2
XMi0p t0b trim0 vin vin pfet w=1 l=1
XMi0n t0b trim0 vss vss nfet w=1 l=1
XMi1p t1b trim1 vin vin pfet w=1 l=1
XMi1n t1b trim1 vss vss nfet w=1 l=1
XMs0_0 a0 t0b f4 vss nfet w=1 l=1
XMs0_1 a0 trim0 f3 vss nfet w=1 l=1
XMs0_2 a1 t0b f2 vss nfet w=1 l=1
XMs0_3 a1 trim0 f1 vss nfet w=1 l=1
XMs1_0 vfb t1b a0 vss nfet w=1 l=1
XMs1_1 vfb trim1 a1 vss nfet w=1 l=1
.ends
"""


def test_divider_units_of_a_small_divider(tmp_path):
    schematic = tmp_path / "divider.spice"
    schematic.write_text(SMALL_DIVIDER)
    units = bench.divider_units(schematic, code=0)
    assert units == model.DividerUnits(upper=3, lower=2, segments=5, tap=4, unit=(1.0, 10.0),
                                       window=(1.0, 3.0), segment=(1.0, 2.0))
    # code c takes tap 4 - c, so trim0 is the low bit
    assert [bench.divider_units(schematic, code=code).tap for code in range(4)] == [4, 3, 2, 1]


@pytest.mark.parametrize("old, new", [
    ("XRf3 f2 f3 vss res w=1 l=2\n", ""),                                 # fine string broken
    ("XRw f5 f0 vss res w=1 l=3\n", ""),                                  # no window
    ("XRu2 u1 u2 vss res w=1 l=10", "XRu2 u1 u2 vss res w=1 l=11"),        # a unit of another size
    ("XRf2 f1 f2 vss res w=1 l=2", "XRf2 f1 f2 vss res w=2 l=2"),          # a segment of another size
    ("XMs1_1 vfb trim1 a1", "XMs1_1 vfb t1b a1"),                          # two paths closed at once
    ("XMs1_0 vfb t1b a0", "XMs1_0 vfb en a0"),                             # a gate on no trim pin
    ("XMs0_0 a0 t0b f4", "XMs0_0 a0 t0b u1"),                              # a path onto a unit
    ("XRu3 u2 f5 vss", "XRu3 u2 vfb vss"),                                 # the old chain's vfb
    (".subckt mustep_divider", ".subckt mustep_divider_old"),              # no divider at all
])
def test_divider_units_refuse_a_garbled_divider(tmp_path, old, new):
    assert old in SMALL_DIVIDER
    schematic = tmp_path / "divider.spice"
    schematic.write_text(SMALL_DIVIDER.replace(old, new))
    with pytest.raises(SimulationError):
        bench.divider_units(schematic, code=0)


def test_divider_units_of_the_schematic():
    units = bench.divider_units(bench.DIVIDER)
    assert (units.upper, units.lower, units.segments, units.tap) == (3, 2, 40, 16)
    assert units.tap / units.segments == pytest.approx(units.lower / (units.upper + units.lower))
    # code c takes tap 32 - c
    assert [bench.divider_units(bench.DIVIDER, code=code).tap for code in (0, 15, 17, 31)] == [32, 17, 15, 1]


class DividerRunner:
    """Stands in for the runner with a divider log and flat tables."""

    def __init__(self, log):
        self.log = log

    def run(self, template, name, **values):
        return self.log

    def table(self, name, columns):
        freq = np.logspace(1, 9, 161)
        return [freq] + [np.full_like(freq, 1e-6) for _ in columns[1:]]


def test_divider_block_reads_the_codes_and_refuses_missing_ones():
    lines = ["divider ratio = 0.4 current = 8e-06", "code code = 16 ratio = 0.4",
             "code code = 15 ratio = 0.40088", "code code = 17 ratio = 0.39912"]
    _, current, _, ratios = bench.divider_block(DividerRunner("\n".join(lines)), 1.8, 27, "corner")
    assert current == pytest.approx(8e-6)
    assert ratios == {15: pytest.approx(0.40088), 16: pytest.approx(0.4), 17: pytest.approx(0.39912)}
    for missing in lines[1:]:
        with pytest.raises(SimulationError):
            bench.divider_block(DividerRunner("\n".join(line for line in lines if line != missing)),
                                1.8, 27, "corner")
    with pytest.raises(SimulationError):
        bench.divider_block(DividerRunner("\n".join(lines + [lines[1]])), 1.8, 27, "corner")


def test_held_reference_reads_the_amplifier_reference():
    log = "op done\nbias held = 0.913162 filter = 0.913162 reference = 1.04287E-06\n"
    assert bench.held_reference(log, "ea_ac_2ma") == pytest.approx(1.04287e-6, rel=1e-6)


def test_held_reference_refuses_a_missed_hold_and_garbled_logs():
    with pytest.raises(SimulationError):
        bench.held_reference("bias held = 0 filter = 0.913162 reference = 1.04287E-06\n", "ea_ac_2ma")
    with pytest.raises(SimulationError):
        bench.held_reference("op done\n", "ea_ac_2ma")
    with pytest.raises(SimulationError):
        bench.held_reference("bias held = 0.9 filter = 0.9\n", "ea_ac_2ma")
    with pytest.raises(SimulationError):
        bench.held_reference("bias held = 0.9 filter = 0.9 reference = nan\n", "ea_ac_2ma")
    with pytest.raises(SimulationError):
        bench.held_reference("bias held = 0.9 filter = 0.9 reference = -1u\n", "ea_ac_2ma")
    twice = "bias held = 0.9 filter = 0.9 reference = 1u\n" * 2
    with pytest.raises(SimulationError):
        bench.held_reference(twice, "ea_ac_2ma")


def test_ea_decks_carry_the_dynamic_bias_and_pass_decks_do_not():
    for name in ("ea_ac.sp", "ea_balance.sp", "ea_noise.sp"):
        lines = [line.split() for line in (bench.DECKS / name).read_text().splitlines()]
        ea = next(fields for fields in lines if fields and fields[-1] == "mustep_ea")
        dyn = next(fields for fields in lines if fields and fields[-1] == "mustep_dynbias")
        # replica on the EA's g1 and vcas, its current into the EA's pbias
        assert (dyn[3], dyn[4], dyn[6]) == (ea[7], ea[10], ea[13])
    for name in ("pass_ac.sp", "pass_dc.sp"):
        assert "mustep_dynbias" not in (bench.DECKS / name).read_text()


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1.8")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_TEMP not set" in capsys.readouterr().err
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_supply_columns_interpolate_and_refuse_outside():
    freq = np.array([1e3, 1e4, 1e5])
    supply = model.Supply(freq, {"out": np.array([1e-3, 2e-3, 3e-3]) + 1j * np.array([0.0, 1e-4, 2e-4])})
    value = supply.columns(2j * math.pi * 5.5e3)["out"]
    assert value == pytest.approx(1.5e-3 + 0.5e-4j)
    with pytest.raises(model.ModelError):
        supply.columns(2j * math.pi * 1e6)


def test_failure_accepts_a_point_that_gmin_or_source_stepping_finds():
    from mustep.spice import FAILURE
    assert not FAILURE.search("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    assert not FAILURE.search("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert FAILURE.search("Warning: source stepping failed\n")
    assert FAILURE.search("Note: Transient op started\n")
