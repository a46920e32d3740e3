import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import trim  # noqa: E402
from mustep.spice import SimulationError  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STEP = 3.3e-3


def linear(first=1.45, step=STEP):
    return [first + step * code for code in range(trim.CODES)]


# code and pins

def test_bits_of_known_codes():
    assert trim.code_bits(0) == (0, 0, 0, 0, 0)
    assert trim.code_bits(16) == (1, 0, 0, 0, 0)
    assert trim.code_bits(5) == (0, 0, 1, 0, 1)
    assert trim.code_bits(31) == (1, 1, 1, 1, 1)
    assert trim.code_bits(np.int64(3)) == (0, 0, 0, 1, 1)


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "3", None])
def test_bits_refuse_a_code_out_of_range_or_not_an_integer(code):
    with pytest.raises(trim.TrimError):
        trim.code_bits(code)


@pytest.mark.parametrize("supply", [1.8, 1.95])
def test_pins_read_back_every_code(supply):
    for code in range(trim.CODES):
        levels = [bit * supply for bit in trim.code_bits(code)]
        assert trim.pins_code(levels, supply) == code
        near = [level + (0.01 if bit == 0 else -0.01) for bit, level in zip(trim.code_bits(code), levels)]
        assert trim.pins_code(near, supply) == code


def test_pins_refuse_a_pin_halfway_or_a_wrong_supply():
    with pytest.raises(trim.TrimError, match="trim2"):
        trim.pins_code([1.8, 0, 0.9, 0, 0], 1.8)
    with pytest.raises(trim.TrimError):
        trim.pins_code([1.8, 0, 0, 0, 0], 1.95)
    with pytest.raises(trim.TrimError):
        trim.pins_code([1.8, 0, 0, 0, 0], 0)


@pytest.mark.parametrize("levels", [[1.8, 0, 0, 0], [1.8, 0, 0, 0, 0, 0], [1.8, 0, math.nan, 0, 0],
                                    [1.8, 0, "0", 0, 0], "18000", None])
def test_pins_refuse_garbled_levels(levels):
    with pytest.raises(trim.TrimError):
        trim.pins_code(levels, 1.8)


def test_outputs_are_put_in_code_order():
    codes = list(range(16, 32)) + list(range(15, -1, -1))
    outputs = [1.4 + 0.01 * code for code in codes]
    ordered = trim.outputs_by_code(codes, outputs)
    assert ordered == pytest.approx([1.4 + 0.01 * code for code in range(trim.CODES)])


def test_outputs_refuse_a_missing_or_doubled_code():
    codes = list(range(trim.CODES))
    codes[7] = 8
    with pytest.raises(trim.TrimError, match="missing \\[7\\], measured twice \\[8\\]"):
        trim.outputs_by_code(codes, linear())
    with pytest.raises(trim.TrimError):
        trim.outputs_by_code(list(range(trim.CODES)), linear()[:-1])
    with pytest.raises(trim.TrimError):
        trim.outputs_by_code(list(range(trim.CODES)) + [0], linear() + [1.5])
    with pytest.raises(trim.TrimError):
        trim.outputs_by_code([float(code) for code in range(trim.CODES)], linear())


# search

def test_nearest_code_of_a_linear_trim():
    # 1.45 V + 3.3 mV a code: 1.5 V falls between codes 15 (1.4995) and 16 (1.5028)
    assert trim.nearest_code(linear()) == 15
    assert trim.nearest_code(linear(first=1.45 + 2e-3)) == 15
    assert trim.nearest_code(linear(first=1.45 - 1.2e-3)) == 16


def test_nearest_code_at_either_end_and_in_either_direction():
    rising = linear(first=1.5)
    assert trim.nearest_code(rising) == 0
    assert trim.nearest_code(rising[::-1]) == 31
    falling = linear(first=1.5 - 31 * STEP)
    assert trim.nearest_code(falling) == 31
    assert trim.nearest_code(falling[::-1]) == 0


def test_nearest_code_takes_the_lower_of_a_tie():
    outputs = [1.0] * trim.CODES
    outputs[9] = 1.5 + 0.25
    outputs[22] = 1.5 - 0.25
    assert trim.nearest_code(outputs) == 9
    assert trim.nearest_code(outputs[::-1]) == 9


def with_fifth(value):
    outputs = linear()
    outputs[5] = value
    return outputs


@pytest.mark.parametrize("outputs", [linear()[:-1], linear() + [1.5], with_fifth(math.nan), with_fifth("1.5"),
                                     with_fifth(None), "1.5", 1.5, None, []])
def test_search_refuses_garbled_outputs(outputs):
    with pytest.raises(trim.TrimError):
        trim.nearest_code(outputs)
    with pytest.raises(trim.TrimError):
        trim.step_extremes_pct(outputs)


# steps

def test_steps_of_a_linear_trim():
    steps = trim.steps_pct(linear())
    assert len(steps) == trim.CODES - 1
    assert steps == pytest.approx([0.22] * 31)
    assert trim.step_extremes_pct(linear()) == pytest.approx((0.22, 0.22))


def test_largest_and_least_step_wherever_they_fall():
    outputs = linear()
    outputs[1] += 1.5e-3
    outputs[30] -= 1.5e-3
    largest, least = trim.step_extremes_pct(outputs)
    assert largest == pytest.approx(0.32)
    assert least == pytest.approx(0.12)
    mirrored = [3.0 - value for value in outputs[::-1]]
    largest, least = trim.step_extremes_pct(mirrored)
    assert largest == pytest.approx(0.32)
    assert least == pytest.approx(0.12)


def test_a_falling_step_shows_as_negative():
    outputs = linear()
    outputs[20], outputs[21] = outputs[21], outputs[20]
    largest, least = trim.step_extremes_pct(outputs)
    assert least == pytest.approx(-0.22)
    assert largest == pytest.approx(0.44)
    assert trim.step_extremes_pct(linear()[::-1]) == pytest.approx((-0.22, -0.22))


# errors

def test_error_above_and_below_the_target():
    assert trim.error_pct(1.503) == pytest.approx(0.2)
    assert trim.error_pct(1.497) == pytest.approx(0.2)
    assert trim.error_pct(1.5) == 0


def test_worst_error_in_either_order_and_on_either_side():
    assert trim.worst_error_pct([1.5, 1.501, 1.494]) == pytest.approx(0.4)
    assert trim.worst_error_pct([1.494, 1.501, 1.5]) == pytest.approx(0.4)
    assert trim.worst_error_pct([1.506, 1.499, 1.5]) == pytest.approx(0.4)
    assert trim.worst_error_pct([1.5, 1.499, 1.506]) == pytest.approx(0.4)


@pytest.mark.parametrize("outputs", [[], [1.5, math.nan], [1.5, math.inf], [1.5, "1.5"], [1.5, True],
                                     "1.5", None])
def test_worst_error_refuses_garbled_outputs(outputs):
    with pytest.raises(trim.TrimError):
        trim.worst_error_pct(outputs)


# code walk

def test_walk_visits_every_code_once_with_one_jump():
    order = trim.walk_order()
    assert order[:3] == [16, 15, 14]
    assert order[16:18] == [0, 17]
    assert order[-1] == 31
    assert sorted(order) == list(range(trim.CODES))
    jumps = [k for k in range(1, len(order)) if abs(order[k] - order[k - 1]) > 1]
    assert jumps == [17]
    assert trim.walk_order(0) == list(range(trim.CODES))
    with pytest.raises(trim.TrimError):
        trim.walk_order(32)


def test_dwell_ends_with_a_longer_dwell_after_the_jump():
    ends = trim.dwell_ends([16, 15, 0, 1], 3e-6, 12e-6, 0.5e-6)
    assert ends == pytest.approx([3e-6, 6.5e-6, 19e-6, 22.5e-6])
    ends = trim.dwell_ends([1, 0, 15, 16], 3e-6, 12e-6, 0.5e-6)
    assert ends == pytest.approx([3e-6, 6.5e-6, 19e-6, 22.5e-6])
    with pytest.raises(trim.TrimError):
        trim.dwell_ends([16, 15], 0, 12e-6, 0.5e-6)
    with pytest.raises(trim.TrimError):
        trim.dwell_ends([16, 15], 3e-6, math.nan, 0.5e-6)
    with pytest.raises(trim.TrimError):
        trim.dwell_ends([16, 15.0], 3e-6, 12e-6, 0.5e-6)


def test_samples_fall_on_simulated_points():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [1.0, 1.1, 1.2, 1.3, 1.4]
    assert trim.samples_at(times, values, [3e-6, 1e-6]) == [1.3, 1.1]
    assert trim.samples_at(times, values, [3e-6 + 1e-18]) == [1.3]
    with pytest.raises(trim.TrimError, match="no time point"):
        trim.samples_at(times, values, [2.5e-6])
    with pytest.raises(trim.TrimError):
        trim.samples_at(times, values[:-1], [1e-6])
    with pytest.raises(trim.TrimError):
        trim.samples_at(times, [1.0, 1.1, math.nan, 1.3, 1.4], [1e-6])


def test_unsettled_reads_the_last_part_of_each_dwell():
    times = [0.0, 1e-6, 2e-6, 3e-6, 3.5e-6, 4.5e-6, 5.5e-6, 6.5e-6]
    flat = [1.5, 1.5, 1.5, 1.5, 1.6, 1.6, 1.6, 1.6]
    assert trim.unsettled(times, flat, [3e-6, 6.5e-6], 0.9e-6) == 0
    creeping = [1.5, 1.5, 1.5, 1.5, 1.6, 1.6, 1.6, 1.6001]
    assert trim.unsettled(times, creeping, [3e-6, 6.5e-6], 0.9e-6) == pytest.approx(0.9e-4)
    early = [1.5, 1.5, 1.4998, 1.5, 1.6, 1.6, 1.6, 1.6]
    assert trim.unsettled(times, early, [3e-6, 6.5e-6], 0.9e-6) == pytest.approx(1.8e-4)
    with pytest.raises(trim.TrimError):
        trim.unsettled(times, flat, [3e-6, 6.5e-6], 4e-6)
    with pytest.raises(trim.TrimError):
        trim.unsettled(times[::-1], flat, [3e-6], 0.9e-6)


# bench helpers

def pwl_levels(deck_bits, when):
    """Level of each pin's PWL source at a time, trim4 first, and each source's DC value."""
    sources = {}
    for line in deck_bits.splitlines():
        if line.startswith("Vbit"):
            name = line.split()[0]
            sources[name] = {"dc": float(line.split()[4]), "points": []}
        elif line.startswith("+") and line.strip() != "+ )":
            numbers = [float(field) for field in line[1:].split()]
            sources[name]["points"] += list(zip(numbers[::2], numbers[1::2]))
    levels, dc = [], []
    for pin in reversed(range(trim.BITS)):
        points = sources[f"Vbit{pin}"]["points"]
        times, values = zip(*points)
        levels.append(float(np.interp(when, times, values)))
        dc.append(sources[f"Vbit{pin}"]["dc"])
    return levels, dc


def test_deck_pins_carry_each_code_of_the_walk():
    order = trim.walk_order()
    ends = trim.dwell_ends(order, bench.DWELL, bench.JUMP_DWELL, bench.EDGE)
    deck_bits = bench.bit_sources(order, ends)
    for code, end in zip(order, ends):
        levels, dc = pwl_levels(deck_bits, end)
        assert levels == pytest.approx([1.8 * bit for bit in trim.code_bits(code)])
        levels, _ = pwl_levels(deck_bits, end - bench.DWELL / 2)
        assert levels == pytest.approx([1.8 * bit for bit in trim.code_bits(code)])
    assert dc == pytest.approx([1.8, 0, 0, 0, 0])
    levels, _ = pwl_levels(deck_bits, ends[0] + bench.EDGE / 2)
    assert levels == pytest.approx([0.9, 0.9, 0.9, 0.9, 0.9])


def test_temperature_check_in_both_directions():
    bench.check_temperature("run", [27.0, 27.0], 27.0)
    with pytest.raises(SimulationError):
        bench.check_temperature("run", [27.0, -40.0], 27.0)
    with pytest.raises(SimulationError):
        bench.check_temperature("run", [105.0, 27.0], 27.0)


def test_failures_in_the_log():
    failing = ["Error: unknown subckt: xdut.xdiv", "doAnalyses: iteration limit reached",
               "Error: no such vector vout_v", "ERROR: fatal error in ngspice, exit(1)",
               "Warning: source stepping failed", "Note: Transient op started",
               "doAnalyses: TRAN:  Timestep too small"]
    for line in failing:
        assert bench.FAILURE.search(f"Note: Starting dynamic gmin stepping\n{line}\n"), line
    passing = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" \
              "Note: Source stepping completed\nNo. of Data Rows : 32\n"
    assert not bench.FAILURE.search(passing)


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert re.search(r"SIGNOFF_DIR", result.stderr)
    assert result.stdout == ""


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cells.spice does not exist" in result.stderr
    assert result.stdout == ""


class FakeSession:
    """Stands in for ngspice: the tables it would write are written beforehand."""

    def __init__(self, folder):
        self.folder = folder
        self.commands = []

    def send(self, commands):
        self.commands += commands


def write_walk(folder, outputs, order=None, supply=1.8, temp=27.0, creep=0.0):
    """A transient table with a point at each dwell end and one 0.3 dwell before it."""
    order = trim.walk_order() if order is None else order
    ends = trim.dwell_ends(order, bench.DWELL, bench.JUMP_DWELL, bench.EDGE)
    rows = [" time vout_v trim4_v trim3_v trim2_v trim1_v trim0_v temp_c"]
    for code, end in zip(order, ends):
        pins = [supply * bit for bit in trim.code_bits(code)]
        for when, drift in ((end - bench.SETTLE_SPAN, -creep), (end, 0.0)):
            rows.append(" ".join(f"{value:.12e}" for value in [when, outputs[code] + drift, *pins, temp]))
    (folder / "trim_walk.txt").write_text("\n".join(rows) + "\n")
    return ends


def test_search_puts_the_walk_in_code_order(tmp_path):
    order = trim.walk_order()
    ends = write_walk(tmp_path, linear())
    session = FakeSession(tmp_path)
    assert bench.search(session, order, ends) == pytest.approx(linear())
    assert "option temp=27.0" in session.commands


def test_search_refuses_pins_that_do_not_follow_the_walk(tmp_path):
    order = trim.walk_order()
    ends = write_walk(tmp_path, linear(), order=trim.walk_order(0))
    with pytest.raises(SimulationError, match="pins carried"):
        bench.search(FakeSession(tmp_path), order, ends)


def test_search_refuses_an_output_still_moving(tmp_path):
    order = trim.walk_order()
    ends = write_walk(tmp_path, linear(), creep=40e-6)
    with pytest.raises(SimulationError, match="40.0 uV"):
        bench.search(FakeSession(tmp_path), order, ends)
    ends = write_walk(tmp_path, linear(), creep=20e-6)
    assert bench.search(FakeSession(tmp_path), order, ends) == pytest.approx(linear())


def test_search_refuses_the_wrong_temperature(tmp_path):
    order = trim.walk_order()
    ends = write_walk(tmp_path, linear(), temp=-40.0)
    with pytest.raises(SimulationError, match="-40"):
        bench.search(FakeSession(tmp_path), order, ends)


def test_search_refuses_a_walk_cut_short(tmp_path):
    order = trim.walk_order()
    ends = write_walk(tmp_path, linear())
    text = (tmp_path / "trim_walk.txt").read_text().splitlines()
    (tmp_path / "trim_walk.txt").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(trim.TrimError, match="no time point"):
        bench.search(FakeSession(tmp_path), order, ends)


def write_loads(folder, outputs, temp):
    rows = [" i-sweep vout_v temp_c"]
    for index, value in enumerate(outputs):
        rows.append(f"{(index + 1) * 1e-4:.12e} {value:.12e} {temp:.12e}")
    (folder / "trim_load.txt").write_text("\n".join(rows) + "\n")


def test_load_sweep_is_read_at_the_corner(tmp_path):
    outputs = list(np.linspace(1.505, 1.497, bench.LOAD_POINTS))
    write_loads(tmp_path, outputs, 105.0)
    session = FakeSession(tmp_path)
    assert bench.over_load(session, 12, 105.0, 1.95) == pytest.approx(outputs)
    for pin, level in zip((4, 3, 2, 1, 0), (0, 1.95, 1.95, 0, 0)):
        assert f"alter vbit{pin} dc = {level:g}" in session.commands
    assert "option temp=105.0" in session.commands
    with pytest.raises(SimulationError):
        bench.over_load(session, 12, -40.0, 1.75)
    write_loads(tmp_path, outputs[:-1], 105.0)
    with pytest.raises(SimulationError, match="199 loads"):
        bench.over_load(session, 12, 105.0, 1.95)
