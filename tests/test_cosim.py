import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import cosim, trim  # noqa: E402
from mustep.model import DividerUnits  # noqa: E402
from mustep.spice import SimulationError  # noqa: E402

spec = importlib.util.spec_from_file_location("cosim_bench", ROOT / "benches" / "cosim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


# Liberty file of the corner

NAMES = ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib",
         "sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
         "sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib",
         "sky130_fd_sc_hd__ss_n40C_1v76.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib",
         "sky130_fd_sc_hd__tt_100C_1v80.lib", "README"]


def test_conditions_from_the_names():
    assert cosim.liberty_conditions("sky130_fd_sc_hd__ss_n40C_1v76.lib") == ("ss", -40.0, 1.76)
    assert cosim.liberty_conditions("sky130_fd_sc_hd__tt_025C_1v80.lib") == ("tt", 25.0, 1.8)
    assert cosim.liberty_conditions("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") is None
    assert cosim.liberty_conditions("README") is None


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 27, 1.8, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", -40, 1.75, "sky130_fd_sc_hd__ss_n40C_1v76.lib"),
    ("ff", 105, 1.95, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
    ("ff", 105, 1.75, "sky130_fd_sc_hd__ff_100C_1v65.lib"),
    ("ss", 105, 1.95, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("ff", -40, 1.75, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    ("tt", 80, 1.8, "sky130_fd_sc_hd__tt_100C_1v80.lib"),
])
def test_nearest_liberty_by_process_then_temperature_then_supply(process, temp, vdd, name):
    assert cosim.nearest_liberty(NAMES, process, temp, vdd) == name
    assert cosim.nearest_liberty(list(reversed(NAMES)), process, temp, vdd) == name


def test_nearest_liberty_refuses_a_process_it_does_not_have():
    with pytest.raises(cosim.CosimError, match="sf"):
        cosim.nearest_liberty(NAMES, "sf", 27, 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.nearest_liberty([], "tt", 27, 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.nearest_liberty(NAMES, "tt", math.nan, 1.8)


# Liberty text with known thresholds, which differ from each other

LIBERTY = """library ("small") {
    /* a comment with a brace { */
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("small_dff") {
        area : 20.0;
    }
}
"""


def small_head(text=LIBERTY):
    return cosim.library_head(text)


def test_library_head_gives_thresholds():
    head = small_head()
    assert head.attribute("time_unit") == "1ns"
    thresholds = cosim.library_thresholds(head)
    assert (thresholds.delay_in, thresholds.delay_out) == (0.5, 0.5)
    assert (thresholds.slew_low, thresholds.slew_high) == (0.2, 0.8)
    text = LIBERTY.replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
    thresholds = cosim.library_thresholds(small_head(text.replace("output_threshold_pct_rise : 50",
                                                                  "output_threshold_pct_rise : 40")))
    assert (thresholds.delay_in, thresholds.delay_out) == (0.5, 0.4)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit "1ns";'),
    ("    lu_table_template (\"del_2_2\") {", "    lu_table_template (\"del_2_2\" {"),
    ('    cell ("small_dff") {', '    small_dff {'),
])
def test_garbled_liberty_head_fails(old, new):
    assert old in LIBERTY
    with pytest.raises(cosim.CosimError):
        small_head(LIBERTY.replace(old, new, 1))


def test_thresholds_refuse_what_they_cannot_read():
    with pytest.raises(cosim.CosimError):
        cosim.library_thresholds(small_head(LIBERTY.replace("output_threshold_pct_fall : 50",
                                                            "output_threshold_pct_fall : 40")))
    with pytest.raises(cosim.CosimError):
        cosim.library_thresholds(small_head(LIBERTY.replace("input_threshold_pct_rise : 50.000000000;\n", "")))
    with pytest.raises(cosim.CosimError):
        cosim.library_thresholds(small_head(LIBERTY.replace("slew_upper_threshold_pct_rise : 80",
                                                            "slew_upper_threshold_pct_rise : 1x")))
    with pytest.raises(cosim.CosimError):
        cosim.library_thresholds(small_head(LIBERTY.replace("_pct_fall : 20", "_pct_fall : 90")
                                            .replace("_pct_rise : 20", "_pct_rise : 90")))


def test_thresholds_of_the_kits_typical_library():
    head = cosim.library_head((KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text())
    thresholds = cosim.library_thresholds(head)
    assert (thresholds.delay_in, thresholds.delay_out) == (0.5, 0.5)
    assert (thresholds.slew_low, thresholds.slew_high) == (0.2, 0.8)


# edges of the bridges

def test_edges_of_a_known_output():
    head = small_head()
    rise = cosim.bridge_edge("rise", 0.9e-9, 0.09e-9, head)
    fall = cosim.bridge_edge("fall", 0.8e-9, 0.06e-9, head)
    assert (rise.delay, rise.slew) == (0.9e-9, 0.09e-9)
    assert rise.ramp == pytest.approx(0.15e-9)
    assert rise.event == pytest.approx(0.9e-9 - 0.075e-9)
    assert fall.ramp == pytest.approx(0.1e-9)
    assert fall.event == pytest.approx(0.8e-9 - 0.05e-9)
    for arguments in (("up", 0.9e-9, 0.09e-9), ("rise", -0.9e-9, 0.09e-9), ("rise", 0.9e-9, 0.0),
                      ("fall", math.nan, 0.06e-9)):
        with pytest.raises(cosim.CosimError):
            cosim.bridge_edge(*arguments, head)


def test_edges_start_where_the_output_reaches_the_delay_point():
    # at 40% of the swing, a rising edge reaches it 0.4 of its ramp in and a falling one 0.6
    text = LIBERTY.replace("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40")
    head = small_head(text.replace("output_threshold_pct_rise : 50", "output_threshold_pct_rise : 40"))
    assert cosim.bridge_edge("rise", 0.9e-9, 0.09e-9, head).event == pytest.approx(0.9e-9 - 0.4 * 0.15e-9)
    assert cosim.bridge_edge("fall", 0.8e-9, 0.06e-9, head).event == pytest.approx(0.8e-9 - 0.6 * 0.1e-9)


def test_slew_of_a_linear_edge():
    head = small_head()
    assert cosim.linear_slew(1e-9, head) == pytest.approx(0.6e-9)
    with pytest.raises(cosim.CosimError):
        cosim.linear_slew(0, head)


# the timing session's report

TIMING_INPUTS = ["rst_n", "ld"]
TIMING_OUTPUTS = ["sdo", "trim[0]"]
TIMING_REPORT = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
bridge load sdo 7.3090 fF
bridge delay sdo rise 1.220753 ns
bridge slew sdo rise 0.080755 ns
bridge delay sdo fall 1.070148 ns
bridge slew sdo fall 0.067325 ns
bridge load trim[0] 22.2000 fF
bridge delay trim[0] rise 1.021054 ns
bridge slew trim[0] rise 0.218886 ns
bridge delay trim[0] fall 1.042730 ns
bridge slew trim[0] fall 0.174505 ns
bridge input rst_n 2.3090 fF
bridge input ld 2.2280 fF
bridge done
"""


def test_timing_report_of_known_lines():
    timing = cosim.read_register_timing(TIMING_REPORT, TIMING_INPUTS, TIMING_OUTPUTS)
    assert timing.inputs == pytest.approx({"rst_n": 2.309e-15, "ld": 2.228e-15})
    assert timing.loads == pytest.approx({"sdo": 7.309e-15, "trim[0]": 22.2e-15})
    assert timing.delays["sdo"] == pytest.approx({"rise": 1.220753e-9, "fall": 1.070148e-9})
    assert timing.slews["trim[0]"] == pytest.approx({"rise": 0.218886e-9, "fall": 0.174505e-9})
    lines = TIMING_REPORT.splitlines()
    shuffled = "\n".join(lines[:2] + list(reversed(lines[2:-1])) + lines[-1:])
    assert cosim.read_register_timing(shuffled, TIMING_INPUTS, TIMING_OUTPUTS) == timing


@pytest.mark.parametrize("old, new", [
    ("bridge delay sdo fall 1.070148 ns\n", ""),                                  # a line missing
    ("bridge input ld 2.2280 fF\n", ""),
    ("bridge done\n", ""),
    ("bridge slew sdo rise 0.080755 ns", "bridge slew sdo rise 0.080755 ps"),     # garbled
    ("bridge delay trim[0] rise 1.021054 ns", "bridge delay trim[0] rise 1.0x1054 ns"),
    ("bridge delay trim[0] rise 1.021054 ns", "bridge delay trim[0] up 1.021054 ns"),
    ("bridge load sdo 7.3090 fF", "bridge load sdo -7.3090 fF"),
    ("bridge load sdo 7.3090 fF", "bridge load sdo nan fF"),
    ("bridge input rst_n 2.3090 fF", "bridge input rst_n"),
    ("bridge input rst_n 2.3090 fF", "bridge input sdi 2.3090 fF"),               # another port
    ("bridge input rst_n 2.3090 fF", "bridge input sdo 2.3090 fF"),
    ("bridge input rst_n 2.3090 fF", "bridge input ld 2.3090 fF"),                # twice
    ("bridge done\n", "bridge done\nbridge input ld 2.2280 fF\n"),             # after the end
    ("[INFO ORD-0030]", "[WARNING STA-1653] no net sdo in the SPEF\n[INFO ORD-0030]"),
    ("[INFO ORD-0030]", "[ERROR STA-0100] unsupported object type Port.\n[INFO ORD-0030]"),
])
def test_timing_report_refuses_a_garbled_or_missing_line(old, new):
    assert old in TIMING_REPORT
    with pytest.raises(cosim.CosimError):
        cosim.read_register_timing(TIMING_REPORT.replace(old, new, 1), TIMING_INPUTS, TIMING_OUTPUTS)


def test_timing_report_refuses_an_empty_text():
    with pytest.raises(cosim.CosimError, match="bridge done"):
        cosim.read_register_timing("", TIMING_INPUTS, TIMING_OUTPUTS)


# pin waveforms of the register

def crossings(points, rising):
    """Times at which a pin's PWL passes half way, rising or falling."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and (v1 > v0) == rising:
            found.append((t0 + t1) / 2)
    return found


def level_at(points, when):
    times, levels = zip(*points)
    return float(np.interp(when, times, levels))


def register_loads(timeline, setup):
    """Codes that a register takes at each rising ld, from sdi on the rising sclk edges, MSB first."""
    pins = timeline.pins
    assert crossings(pins["rst_n"], rising=False) == []
    released = crossings(pins["rst_n"], rising=True)
    assert len(released) == 1
    events = [(t, "sclk") for t in crossings(pins["sclk"], True)] + [(t, "ld") for t in crossings(pins["ld"], True)]
    shift, loads, since = trim.RESET_CODE, [], 0
    for when, pin in sorted(events):
        assert when > released[0]
        if pin == "sclk":
            bits = {level_at(pins["sdi"], when + offset) for offset in (-setup, 0.0, setup)}
            assert len(bits) == 1 and bits <= {0.0, 1.0}, f"sdi moves around the sclk edge at {when}"
            shift = ((shift << 1) | int(bits.pop())) & (trim.CODES - 1)
            since += 1
        else:
            assert since == trim.BITS
            assert level_at(pins["sclk"], when) == 0
            loads.append((when, shift))
            since = 0
    return loads


def test_sequence_loads_each_code_after_reset():
    period, edge = 100e-9, 1e-9
    timeline = cosim.load_sequence([0, 31, 16], 1e-6, 8e-6, [8e-6, 6e-6, 4e-6], period, edge)
    loads = register_loads(timeline, setup=period / 4)
    assert [code for _, code in loads] == [0, 31, 16]
    assert timeline.codes == [16, 0, 31, 16]

    # each dwell runs from its ld edge, and the next code starts at its end
    assert timeline.ends[0] == pytest.approx(8e-6)
    for (when, _), end, dwell in zip(loads, timeline.ends[1:], [8e-6, 6e-6, 4e-6]):
        assert end - when == pytest.approx(dwell, abs=edge)
    for pin, points in timeline.pins.items():
        assert points[0] == (0.0, 0)
        assert points[-1][0] <= timeline.ends[-1]
    assert [time for time, _ in timeline.pins["rst_n"]][-4:] == pytest.approx(timeline.ends)


def test_sequence_of_codes_with_single_bits_in_either_order():
    timeline = cosim.load_sequence([1, 2, 8, 4], 1e-6, 4e-6, [3e-6] * 4, 100e-9, 1e-9)
    assert [code for _, code in register_loads(timeline, setup=25e-9)] == [1, 2, 8, 4]
    timeline = cosim.load_sequence([4, 8, 2, 1], 1e-6, 4e-6, [3e-6] * 4, 100e-9, 1e-9)
    assert [code for _, code in register_loads(timeline, setup=25e-9)] == [4, 8, 2, 1]


@pytest.mark.parametrize("arguments", [
    ([0, 31], 1e-6, 8e-6, [8e-6], 100e-9, 1e-9),             # a dwell missing
    ([0, 32], 1e-6, 8e-6, [8e-6, 8e-6], 100e-9, 1e-9),       # a code out of range
    ([0, 31], 8e-6, 8e-6, [8e-6, 8e-6], 100e-9, 1e-9),       # reset released after its dwell
    ([0, 31], 1e-6, 8e-6, [8e-6, 40e-9], 100e-9, 1e-9),      # a dwell that ends before ld falls
    ([0, 31], 1e-6, 8e-6, [8e-6, 8e-6], 100e-9, 30e-9),      # edges too slow for the clock
    ([0, 31], 1e-6, 8e-6, [8e-6, math.nan], 100e-9, 1e-9),
])
def test_sequence_refuses_garbled_timing(arguments):
    with pytest.raises(ValueError):
        cosim.load_sequence(*arguments)


def test_pwl_lines():
    assert cosim.pwl([(0.0, 0), (1e-6, 0), (1.001e-6, 1)], 1.8) == ["0 0 1e-06 0 1.001e-06 1.8"]
    assert len(cosim.pwl([(k * 1e-6, k % 2) for k in range(13)], 1.8)) == 3
    with pytest.raises(cosim.CosimError):
        cosim.pwl([(0.0, 0), (0.0, 1)], 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.pwl([(0.0, 0)], 0)


def test_logic_levels():
    assert cosim.logic_level(0.01, 1.8) == 0
    assert cosim.logic_level(1.79, 1.8) == 1
    assert cosim.logic_level(1.94, 1.95) == 1
    for value in (0.9, 1.5, -0.2, math.nan):
        with pytest.raises(cosim.CosimError):
            cosim.logic_level(value, 1.8)


# shifts of the output

# 3 and 2 units of 10 Ohm, a window of 20 Ohm across a string of 5 segments of 4 Ohm: 10 Ohm in all
SMALL = DividerUnits(upper=3, lower=2, segments=5, tap=2, unit=(1.0, 10.0), window=(1.0, 20.0), segment=(1.0, 4.0))


def test_ratio_of_a_small_divider():
    assert cosim.divider_ratio(SMALL, 10, 20, 4, 2) == pytest.approx(24 / 60)
    assert cosim.divider_ratio(SMALL, 10, 20, 4, 4) == pytest.approx(28 / 60)
    assert cosim.divider_ratio(SMALL, 10, 20, 4, 1) == pytest.approx(22 / 60)
    # the tap at 0.4 of the string, like the window's bottom, gives 0.4 whatever the window
    assert cosim.divider_ratio(SMALL, 10, 7, 3, 2) == pytest.approx(0.4)


def test_shift_of_a_small_divider_in_both_directions():
    reset = cosim.divider_ratio(SMALL, 10, 20, 4, 2)
    assert cosim.predicted_shift_pct(cosim.divider_ratio(SMALL, 10, 20, 4, 4), reset) == pytest.approx(-100 / 7)
    assert cosim.predicted_shift_pct(cosim.divider_ratio(SMALL, 10, 20, 4, 1), reset) == pytest.approx(100 / 11)
    assert cosim.measured_shift_pct(1.45, 1.5) == pytest.approx(-10 / 3)
    assert cosim.measured_shift_pct(1.55, 1.5) == pytest.approx(10 / 3)


def test_shift_of_the_schematic_divider():
    units = {code: bench.model_bench.divider_units(bench.model_bench.DIVIDER, code=code) for code in (0, 16, 31)}
    # resistances in proportion to length, as drawn at one width
    unit, window, segment = units[16].unit[1], units[16].window[1], units[16].segment[1]
    ratios = {code: cosim.divider_ratio(units[16], unit, window, segment, units[code].tap) for code in units}
    assert ratios[16] == pytest.approx(0.4)
    string = 40 * segment
    step = window * string / (window + string) / 40 / (5 * unit + window * string / (window + string))
    assert ratios[0] == pytest.approx(0.4 + 16 * step)
    assert ratios[31] == pytest.approx(0.4 - 15 * step)
    assert cosim.predicted_shift_pct(ratios[0], ratios[16]) == pytest.approx(-3.265, abs=0.005)
    assert cosim.predicted_shift_pct(ratios[31], ratios[16]) == pytest.approx(3.267, abs=0.005)


@pytest.mark.parametrize("arguments", [
    (SMALL, 10, 20, 4, 0), (SMALL, 10, 20, 4, 5), (SMALL, 10, 20, 4, 2.0), (SMALL, 10, 20, 4, True),
    (SMALL, 0, 20, 4, 2), (SMALL, 10, -20, 4, 2), (SMALL, 10, 20, math.nan, 2),
    (DividerUnits(0, 2, 5, 2, (1, 1), (1, 1), (1, 1)), 10, 20, 4, 2),
])
def test_ratio_refuses_a_garbled_divider(arguments):
    with pytest.raises(cosim.CosimError):
        cosim.divider_ratio(*arguments)


def test_worst_difference_in_either_order():
    assert cosim.worst_difference({0: -3.40, 31: 3.41}, {0: -3.39, 31: 3.43}) == pytest.approx(0.02)
    assert cosim.worst_difference({0: -3.38, 31: 3.41}, {0: -3.40, 31: 3.41}) == pytest.approx(0.02)
    assert cosim.worst_difference({31: 3.41, 0: -3.38}, {0: -3.40, 31: 3.42}) == pytest.approx(0.02)
    with pytest.raises(cosim.CosimError):
        cosim.worst_difference({0: -3.4}, {0: -3.4, 31: 3.4})
    with pytest.raises(cosim.CosimError):
        cosim.worst_difference({}, {})
    with pytest.raises(cosim.CosimError):
        cosim.worst_difference({0: math.nan}, {0: -3.4})


def test_return_in_either_direction():
    assert cosim.return_pct(1.5003, 1.5) == pytest.approx(0.02)
    assert cosim.return_pct(1.5, 1.5003) == pytest.approx(0.02)
    with pytest.raises(cosim.CosimError):
        cosim.return_pct(1.5, math.inf)


# bench helpers

def write_table(timeline, outputs, supply=1.8, temp=27.0, creep=0.0, codes=None, sdo=None):
    """Columns as the deck writes them, with a point at each dwell end and one a settling span before it."""
    codes = timeline.codes if codes is None else codes
    spans = [bench.SETTLE_SHARE * dwell for dwell in [bench.RESET_DWELL - bench.RESET_HOLD] + bench.DWELLS]
    rows = []
    for index, (code, end, span, output) in enumerate(zip(codes, timeline.ends, spans, outputs)):
        chained = code >> 4 if sdo is None else sdo[index]
        for when, drift in ((end - span, -creep), (end, 0.0)):
            rows.append([when, output + drift, *[supply * bit for bit in trim.code_bits(code)], supply * chained, temp])
    return tuple(np.array(column) for column in zip(*rows))


def bench_timeline():
    return cosim.load_sequence(bench.CODES, bench.RESET_HOLD, bench.RESET_DWELL, bench.DWELLS,
                               bench.CLOCK_PERIOD, bench.EDGE)


OUTPUTS = [1.5034, 1.4523, 1.5546, 1.5034]


def test_dwell_outputs_in_the_bench_order():
    timeline = bench_timeline()
    assert timeline.codes == [16, 0, 31, 16]
    assert bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS), 1.8, 27.0) == pytest.approx(OUTPUTS)
    table = write_table(timeline, OUTPUTS, supply=1.95, temp=105.0, creep=20e-6)
    assert bench.dwell_outputs(timeline, table, 1.95, 105.0) == pytest.approx(OUTPUTS)


def test_dwell_outputs_refuse_a_wrong_code_sdo_temperature_or_drift():
    timeline = bench_timeline()
    with pytest.raises(SimulationError, match="codes"):
        bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS, codes=[16, 0, 30, 16]), 1.8, 27.0)
    with pytest.raises(SimulationError, match="sdo"):
        bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS, sdo=[1, 1, 1, 1]), 1.8, 27.0)
    with pytest.raises(SimulationError, match="-40"):
        bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS, temp=-40.0), 1.8, 27.0)
    with pytest.raises(SimulationError, match="40.0 uV"):
        bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS, creep=40e-6), 1.8, 27.0)
    with pytest.raises(trim.TrimError):
        bench.dwell_outputs(timeline, write_table(timeline, OUTPUTS, supply=1.95), 1.8, 27.0)
    short = tuple(column[:-1] for column in write_table(timeline, OUTPUTS))
    with pytest.raises(trim.TrimError, match="no time point"):
        bench.dwell_outputs(timeline, short, 1.8, 27.0)


def test_output_bridges_start_each_edge_at_its_routed_delay():
    edges = {pin: {"rise": cosim.Edge(0.5e-9, 0.1e-9, 0.2e-9, 0.4e-9),
                   "fall": cosim.Edge(0.4e-9, 0.06e-9, 0.1e-9, 0.35e-9)} for pin in bench.OUTPUTS}
    lines = bench.output_bridges(edges, 1.8).splitlines()
    buffer = next(line for line in lines if line.startswith(".model q_trim0"))
    assert f"rise_delay={0.4e-9 - bench.REGISTER_DELAY:.6g}" in buffer
    assert f"fall_delay={0.35e-9 - bench.REGISTER_DELAY:.6g}" in buffer
    bridge = next(line for line in lines if line.startswith(".model out_trim0"))
    assert "out_high=1.8 t_rise=2e-10 t_fall=1e-10" in bridge
    edges["sdo"]["fall"] = cosim.Edge(0.05e-9, 0.06e-9, 0.1e-9, 0.0)
    with pytest.raises(SimulationError, match="sdo"):
        bench.output_bridges(edges, 1.8)


def test_pin_sources_through_their_resistance_onto_their_cells():
    capacitance = {"rst_n": 2.3e-15, "sclk": 2.2e-15, "sdi": 1.1e-15, "ld": 4.4e-15}
    text = bench.pin_sources(bench_timeline(), 1.8, capacitance)
    assert "Rld ld_src ld 1000" in text.splitlines()
    assert "Cld ld 0 4.4e-15" in text.splitlines()
    assert "Crst_n rst_n 0 2.3e-15" in text.splitlines()
    assert "Csdi sdi 0 1.1e-15" in text.splitlines()
    assert "+ 0 0 5e-12 0 1e-06 0" in text
    with pytest.raises(KeyError):
        bench.pin_sources(bench_timeline(), 1.8, {"rst_n": 2.3e-15})


# the routed block

def views_in(folder, sources_age=-100):
    """Views in folder, and a source file whose time is sources_age seconds from theirs."""
    for name in bench.VIEWS:
        (folder / name).write_text("view\n")
    source = folder / "source.sv"
    source.write_text("source\n")
    when = (folder / bench.VIEWS[0]).stat().st_mtime + sources_age
    os.utime(source, (when, when))
    return source


def test_routed_views_newer_than_their_sources(tmp_path):
    source = views_in(tmp_path)
    views = bench.routed_views(tmp_path, [source])
    assert views == {name: tmp_path / name for name in bench.VIEWS}


def test_routed_views_missing_or_stale_fail(tmp_path):
    source = views_in(tmp_path, sources_age=100)
    with pytest.raises(SimulationError, match="older than source.sv; run make logic"):
        bench.routed_views(tmp_path, [source])
    source = views_in(tmp_path)
    (tmp_path / "6_final.spef").unlink()
    with pytest.raises(SimulationError, match="6_final.spef does not exist"):
        bench.routed_views(tmp_path, [source])


def tt_library():
    return bench.Library("tt", 27.0, 1.8)


def test_register_timing_of_the_routed_block_at_tt(tmp_path):
    library = tt_library()
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    timing = bench.register_timing(tmp_path, library, bench.routed_views())

    # the port buffers' and clock buffers' A pins, by the larger of their rise and fall capacitance
    assert timing.inputs == pytest.approx({"rst_n": 2.309e-15, "sclk": 2.228e-15, "sdi": 2.309e-15,
                                           "ld": 2.228e-15}, rel=1e-3)
    assert timing.loads["sdo"] == pytest.approx(bench.WIRE + timing.inputs["sdi"], rel=1e-3)
    for pin, gates in bench.DIVIDER_GATES.items():
        assert timing.loads[bench.OUTPUTS[pin]] == pytest.approx(bench.WIRE + gates)

    # a clock tree, a flop and a port buffer come to about 1 ns at tt, the flop alone to 0.5 ns
    for port in bench.OUTPUTS.values():
        for sense in ("rise", "fall"):
            assert 0.8e-9 < timing.delays[port][sense] < 1.4e-9, (port, sense)
            assert 0.04e-9 < timing.slews[port][sense] < 0.4e-9, (port, sense)
    # the largest load has the slowest edges
    assert timing.slews["trim[0]"]["rise"] > timing.slews["trim[4]"]["rise"]
    assert "bridge done" in (tmp_path / "register_timing.log").read_text()


def test_register_timing_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="openroad is not on PATH"):
        bench.register_timing(tmp_path, tt_library(), {})


def test_register_timing_of_a_missing_database_fails(tmp_path):
    views = {name: tmp_path / name for name in bench.VIEWS}
    with pytest.raises(SimulationError, match="openroad exited"):
        bench.register_timing(tmp_path, tt_library(), views)


def test_bridge_table_names_its_launch_edges_and_pins():
    lines = []
    for index, port in enumerate(bench.OUTPUTS.values()):
        lines += [f"bridge load {port} {10 + index} fF", f"bridge delay {port} rise {1 + index / 10} ns",
                  f"bridge delay {port} fall {0.9 + index / 10} ns", f"bridge slew {port} rise 0.12 ns",
                  f"bridge slew {port} fall 0.06 ns"]
    lines += [f"bridge input {port} {2 + index} fF" for index, port in enumerate(bench.INPUTS)]
    timing = cosim.read_register_timing("\n".join(lines + ["bridge done"]), bench.INPUTS,
                                        list(bench.OUTPUTS.values()))
    library = tt_library()
    edges = bench.output_edges(timing, library)
    assert edges["trim0"]["rise"].delay == pytest.approx(1.5e-9)
    assert edges["trim0"]["fall"].event == pytest.approx(1.4e-9 - 0.05e-9)

    rows = bench.timing_table(library, timing, edges, bench_timeline(), 1.8).splitlines()
    assert "| sdo | falling sclk | 10.00 | 1.0000 | 0.9000 | 0.1200 | 0.0600 | 0.8900 | 0.8400 |" in rows
    assert "| trim4 | rising ld | 11.00 | 1.1000 | 1.0000 | 0.1200 | 0.0600 | 0.9900 | 0.9400 |" in rows
    assert "| rst_n | 2.000 |" in rows
    assert "| ld | 5.000 |" in rows


def test_failures_in_the_log():
    failing = ["Error: unknown subckt: xdut", "Note: Transient op started", "doAnalyses: TRAN:  Timestep too small",
               "Cannot open shared library ivlng: ivlng: cannot open shared object file",
               "d_cosim failed to load simulation binary.", "Icarus shim failed to load VVP library",
               "Instance: aregister   Message: WARNING: output scheduled with impossible delay (-5e-09)",
               "Error: time reversal (1e-06->9e-07) in Icarus Shim VPI!", "Warning: source stepping failed",
               "missing.vvp: Unable to open input file.", "garbled.vvp:2: syntax error",
               "Instance: aregister   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."]
    for line in failing:
        assert bench.FAILURE.search(f"Note: Starting dynamic gmin stepping\n{line}\n"), line
    passing = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" \
              "Note: Source stepping completed\nOverride trtol to 7 for xspice 'A' devices\nNo. of Data Rows : 32\n"
    assert not bench.FAILURE.search(passing)


def test_register_compiles_and_a_garbled_one_fails(tmp_path, monkeypatch):
    bench.compile_register(tmp_path)
    assert (tmp_path / bench.REGISTER).is_file()
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(bench.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(bench, "RTL", garbled)
    with pytest.raises(SimulationError, match="iverilog exited"):
        bench.compile_register(tmp_path)
    assert not (tmp_path / bench.REGISTER).exists()


def test_register_without_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog"):
        bench.compile_register(tmp_path)


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cosim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cosim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cells.spice does not exist" in result.stderr
    assert result.stdout == ""
