import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import model  # noqa: E402
from mustep.spice import SimulationError, echoed, fill, read_netlist_capacitors  # noqa: E402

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


def test_divider_ratio_sigma():
    assert model.divider_ratio_sigma(0.4, 3, 2, 1e-3) == pytest.approx(0.6e-3 * math.sqrt(1 / 3 + 1 / 2))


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


def test_netlist_capacitors_and_divider_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt mustep_core vin vss g2\nCw0 g1 g2 2f\nCw1 g1 vss 1e-15\nX0 a b c d nfet\n.ends\n"
        ".subckt mustep_divider vsense vfb vss\n"
        "XR1 vsense u1 vss res w=1 l=10\nXR2 u1 u2 vss res w=1 l=10\nXR3 u2 vfb vss res w=1 l=10\n"
        "XR4 vfb l1 vss res w=1 l=10\nXR5 l1 vss vss res w=1 l=10\n.ends\n")
    assert read_netlist_capacitors(netlist, "mustep_core") == [("g1", "g2", 2e-15), ("g1", "vss", 1e-15)]
    assert bench.divider_units(netlist) == (3, 2, (1.0, 10.0))

    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt mustep_divider vsense vfb vss\nXR1 vsense u1 vss res w=1 l=10\n"
                      "XR2 vsense u1 vss res w=1 l=10\nXR3 u1 vfb vss res w=1 l=10\n"
                      "XR4 vfb vss vss res w=1 l=10\n.ends\n")
    with pytest.raises(SimulationError):
        bench.divider_units(broken)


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
