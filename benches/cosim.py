"""Mustep cosim bench: the regulator with its trim register in d_cosim, at the corner and 1 mA."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import cosim, spice, trim  # noqa: E402
from mustep.spice import Runner, SimulationError, echoed, environment  # noqa: E402

DECKS = ROOT / "benches" / "cosim"
WRAPPER = DECKS / "mustep_trim_cosim.sv"
RTL = ROOT / "rtl" / "mustep_trim.sv"
REGISTER = "mustep_trim.vvp"
TIMING = DECKS / "register_timing.tcl"

# The routed register as make logic leaves it, and what it is built from
ROUTED = ROOT / "build" / "trim" / "results" / "sky130hd" / "mustep_trim" / "base"
VIEWS = ["6_final.odb", "6_final.spef", "6_final.v"]
FLOW = ROOT / "flow"

# the model bench's reader of the divider
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

# Deck pins and the routed block's ports
INPUTS = ["rst_n", "sclk", "sdi", "ld"]
OUTPUTS = {"sdo": "sdo", "trim4": "trim[4]", "trim3": "trim[3]", "trim2": "trim[2]", "trim1": "trim[1]",
           "trim0": "trim[0]"}
LAUNCH = {"sdo": "falling sclk", **{pin: "rising ld" for pin in OUTPUTS if pin != "sdo"}}

# Load on each trim pin: the charge that the pin drew in the divider's schematic at tt for a
# 0 to 1.8 V edge, over 1.8 V, and the top cell's 5 fF wire estimate. sdo drives the sdi port of a
# chained register over the same wire.
WIRE = 5e-15
DIVIDER_GATES = {"trim4": 2.6e-15, "trim3": 3.6e-15, "trim2": 5.5e-15, "trim1": 9.4e-15, "trim0": 17.2e-15}

# Pin edges, 10 MHz sclk
EDGE = 1e-9
CLOCK_PERIOD = 100e-9
SOURCE_OHMS = 1e3

# The output delays run from the block's clock ports, so the input bridges take the least delay
# that XSPICE allows.
INPUT_DELAY = 1e-12

# d_cosim's own output delay, taken off each output's
# The register puts out its reset code at time 0, after an operating point at code 0, and a corner
# of rst_n at 5 ps keeps the first time step inside that delay. A first step of 5 ns, or the delay at
# its 1 ps floor, put the code out with an "impossible delay" warning.
REGISTER_DELAY = 10e-12
FIRST_CORNER = 5e-12

# Dwells (s) after reset and after loading codes 0, 31 and 16
# With 40 us dwells at the three corners, the output came within 33 uV (1% of a step) of its final
# value 2.2 to 2.7 us after each load, and within 10 uV by 6 us but for a tail of 10 uV at ss_cold
# that decays over some 15 us. 8 us leaves each reading within 10 uV of the 40 us one.
CODES = [0, 31, 16]
RESET_HOLD = 1e-6
RESET_DWELL = 8e-6
DWELLS = [8e-6, 8e-6, 8e-6]

# Largest change of the output over the last 30% of a dwell, 1% of a code step
SETTLE_SHARE = 0.3
SETTLE_LIMIT = 33e-6

# The trim bench's walk tolerance. At reltol 1e-5 and a 20 ns step, no reading at tt moved by 1 uV.
RELTOL = 5e-5
STEP = 0.5e-6

COLUMNS = ["time", "vout_v", "trim4_v", "trim3_v", "trim2_v", "trim1_v", "trim0_v", "sdo_v", "temp_c"]

# The runner's failures, and d_cosim's and Icarus's, which they report as plain messages
FAILURE = re.compile(
    spice.FAILURE.pattern
    + r"|cannot open|d_cosim failed|icarus shim failed|no entry function|unable to open|time reversal"
    r"|impossible delay|queue overflow|event is in the past|output in the past|mismatched|syntax error",
    spice.FAILURE.flags,
)


def find_ivlng():
    """The Icarus shim that d_cosim loads, beside ngspice's own code models."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(ngspice).resolve().parent.parent / "lib" / "ngspice"
    missing = [name for name in ("ivlng.so", "ivlng.vpi") if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not in {folder}")


def compile_register(folder):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise SimulationError("iverilog is not on PATH")
    output = folder / REGISTER
    output.unlink(missing_ok=True)
    result = subprocess.run([iverilog, "-g2012", "-o", str(output), str(WRAPPER), str(RTL)],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not output.is_file():
        raise SimulationError(f"iverilog exited {result.returncode}, see {folder / 'iverilog.log'}")


# register timing from the routed block

class Library:
    """The kit's Liberty file of the corner, with the head that gives its delay and slew thresholds."""

    def __init__(self, process, temp, vdd):
        folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
        if not folder.is_dir():
            raise SimulationError(f"{folder} does not exist")
        self.name = cosim.nearest_liberty([path.name for path in folder.iterdir()], process, temp, vdd)
        self.path = folder / self.name
        self.head = cosim.library_head(self.path.read_text())


def routed_views(results=ROUTED, sources=None):
    """Paths of the routed block's views, each newer than the RTL and every flow file."""
    sources = sources if sources is not None else [RTL, *sorted(path for path in FLOW.iterdir() if path.is_file())]
    views = []
    for name in VIEWS:
        view = Path(results) / name
        if not view.is_file():
            raise SimulationError(f"{view} does not exist (make logic builds it)")
        stale = [source.name for source in sources if source.stat().st_mtime > view.stat().st_mtime]
        if stale:
            raise SimulationError(f"{view} is older than {', '.join(stale)}; run make logic again")
        views.append(view)
    return dict(zip(VIEWS, views))


def register_timing(folder, library, views):
    """Delays and slews of the routed block's outputs and its input capacitances, at the corner's Liberty."""
    openroad = shutil.which("openroad")
    if not openroad:
        raise SimulationError("openroad is not on PATH")
    loads = " ".join(f"{OUTPUTS[pin]} {(WIRE + gates) * 1e15:g}" for pin, gates in DIVIDER_GATES.items())
    env = dict(os.environ, COSIM_LIBERTY=str(library.path), COSIM_ODB=str(views["6_final.odb"]),
               COSIM_SPEF=str(views["6_final.spef"]), COSIM_PERIOD_NS=f"{CLOCK_PERIOD * 1e9:g}",
               COSIM_INPUT_SLEW_NS=f"{cosim.linear_slew(EDGE, library.head) * 1e9:g}",
               COSIM_LOADS_FF=loads, COSIM_SDO_WIRE_FF=f"{WIRE * 1e15:g}")
    log = folder / "register_timing.log"
    result = subprocess.run([openroad, "-threads", "1", "-no_init", "-exit", str(TIMING)], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"openroad exited {result.returncode}, see {log}")
    return cosim.read_register_timing(result.stdout, INPUTS, list(OUTPUTS.values()))


def output_edges(timing, library):
    return {pin: {sense: cosim.bridge_edge(sense, timing.delays[port][sense], timing.slews[port][sense],
                                           library.head) for sense in ("rise", "fall")}
            for pin, port in OUTPUTS.items()}


def pin_sources(timeline, supply, capacitance):
    lines = []
    for pin, points in timeline.pins.items():
        if pin == "rst_n":
            points = [points[0], (FIRST_CORNER, points[0][1])] + points[1:]
        lines.append(f"V{pin} {pin}_src 0 dc 0 pwl(")
        lines += [f"+ {row}" for row in cosim.pwl(points, supply)]
        lines.append("+ )")
        lines.append(f"R{pin} {pin}_src {pin} {SOURCE_OHMS:g}")
        lines.append(f"C{pin} {pin} 0 {capacitance[pin]:.6g}")
    return "\n".join(lines)


def output_bridges(edges, supply):
    lines = []
    for pin in OUTPUTS:
        rise, fall = edges[pin]["rise"], edges[pin]["fall"]
        delays = [edge.event - REGISTER_DELAY for edge in (rise, fall)]
        if min(delays) < 1e-12:
            raise SimulationError(f"{pin}: its routed delay is shorter than the register's own")
        lines += [
            f"Aq_{pin} {pin}_d {pin}_q q_{pin}",
            f".model q_{pin} d_buffer rise_delay={delays[0]:.6g} fall_delay={delays[1]:.6g}",
            f"Aout_{pin} [{pin}_q] [{pin}] out_{pin}",
            f".model out_{pin} dac_bridge out_low=0 out_high={supply:g} t_rise={rise.ramp:.6g} t_fall={fall.ramp:.6g}",
        ]
    return "\n".join(lines)


def timing_table(library, timing, edges, timeline, supply):
    """What the bridges were given, for the run folder."""
    rows = [f"Liberty {library.name}, routed block {ROUTED.relative_to(ROOT)} with its SPEF", "",
            "| Pin | From | Load (fF) | Delay rise (ns) | Delay fall (ns) | Slew rise (ns) | Slew fall (ns) "
            "| Buffer rise (ns) | Buffer fall (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    for pin, port in OUTPUTS.items():
        rise, fall = edges[pin]["rise"], edges[pin]["fall"]
        rows.append(f"| {pin} | {LAUNCH[pin]} | {timing.loads[port] * 1e15:.2f} | {rise.delay * 1e9:.4f} | "
                    f"{fall.delay * 1e9:.4f} | {rise.slew * 1e9:.4f} | {fall.slew * 1e9:.4f} | "
                    f"{(rise.event - REGISTER_DELAY) * 1e9:.4f} | {(fall.event - REGISTER_DELAY) * 1e9:.4f} |")
    rows += ["", "| Pin | Capacitance (fF) |", "|---|---|"]
    rows += [f"| {pin} | {timing.inputs[pin] * 1e15:.3f} |" for pin in INPUTS]
    rows += ["", f"Supply {supply:g} V, dwell ends (s): " + ", ".join(f"{end:.9g}" for end in timeline.ends)]
    return "\n".join(rows) + "\n"


# predicted shifts from the divider's resistors

def predicted_shifts(decks):
    """Output shift (%) at each loaded code from the reset code, by the divider's tap arithmetic,
    with each resistor's value from the kit at this corner and temperature."""
    units = {code: model_bench.divider_units(model_bench.DIVIDER, code=code)
             for code in [trim.RESET_CODE] + CODES}
    divider = units[trim.RESET_CODE]
    sizes = {"unit": divider.unit, "window": divider.window, "segment": divider.segment}
    values = {f"{name}_{axis}": size[index] for name, size in sizes.items()
              for index, axis in enumerate(("w", "l"))}
    log = decks.run(DECKS / "resistors.sp", "resistors", **values)
    unit, window, segment = echoed(log, "resistors", ["unit", "window", "segment"])[0]

    ratios = {code: cosim.divider_ratio(divider, unit, window, segment, units[code].tap) for code in units}
    return {code: cosim.predicted_shift_pct(ratios[code], ratios[trim.RESET_CODE])
            for code in CODES if code != trim.RESET_CODE}


# the regulator with its register

def run_regulator(decks, supply, library, timing):
    timeline = cosim.load_sequence(CODES, RESET_HOLD, RESET_DWELL, DWELLS, CLOCK_PERIOD, EDGE)
    edges = output_edges(timing, library)
    (decks.folder / "bridges.md").write_text(timing_table(library, timing, edges, timeline, supply))
    threshold = supply * cosim.library_thresholds(library.head).delay_in
    decks.run(DECKS / "regulator.sp", "cosim", root=ROOT, supply=supply,
              pins=pin_sources(timeline, supply, timing.inputs), threshold=f"{threshold:g}",
              input_delay=f"{INPUT_DELAY:g}", register=REGISTER, register_delay=f"{REGISTER_DELAY:g}",
              outputs=output_bridges(edges, supply), load=trim.TRIM_LOAD,
              sdo_load=f"{timing.loads['sdo']:.6g}", reltol=f"{RELTOL:g}",
              step=f"{STEP:g}", stop=f"{timeline.ends[-1]:.12g}")
    return timeline, decks.table("cosim.txt", COLUMNS)


def dwell_outputs(timeline, table, supply, temp):
    time, vout, *pins, sdo, temp_c = table
    worst = max(abs(value - temp) for value in temp_c)
    if worst > 1e-6:
        raise SimulationError(f"devices at {temp_c[0]:.4g} C, not {temp:.4g} C")

    levels = zip(*(trim.samples_at(time, pin, timeline.ends) for pin in pins))
    codes = [trim.pins_code(level, supply) for level in levels]
    if codes != timeline.codes:
        raise SimulationError(f"the trim pins carried codes {codes}, not {timeline.codes}")
    chained = [cosim.logic_level(value, supply) for value in trim.samples_at(time, sdo, timeline.ends)]
    if chained != [code >> (trim.BITS - 1) for code in codes]:
        raise SimulationError(f"sdo read {chained} at the codes {codes}")

    spans = [SETTLE_SHARE * dwell for dwell in [RESET_DWELL - RESET_HOLD] + DWELLS]
    for end, span in zip(timeline.ends, spans):
        drift = trim.unsettled(time, vout, [end], span)
        if drift > SETTLE_LIMIT:
            raise SimulationError(f"the output still moved {drift * 1e6:.1f} uV at the end of the "
                                  f"dwell ending at {end * 1e6:.3f} us")
    return trim.samples_at(time, vout, timeline.ends)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
             "SIGNOFF_VDD", "PDK_ROOT"]
    try:
        settings = environment(names)
        folder = Path(settings["SIGNOFF_DIR"])
        temp = float(settings["SIGNOFF_TEMP"])
        supply = float(settings["SIGNOFF_VDD"])
        find_ivlng()
        views = routed_views()
        compile_register(folder)
        library = Library(settings["SIGNOFF_PROCESS"], temp, supply)
        timing = register_timing(folder, library, views)
        decks = Runner(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], spiceinit=ROOT / ".spiceinit",
                       failure=FAILURE)
        predicted = predicted_shifts(decks)
        timeline, table = run_regulator(decks, supply, library, timing)
        after_reset, *loaded = dwell_outputs(timeline, table, supply, temp)
        outputs = dict(zip(CODES, loaded))
        measured = {code: cosim.measured_shift_pct(outputs[code], outputs[trim.RESET_CODE]) for code in predicted}
        error = cosim.worst_difference(measured, predicted)
        returned = cosim.return_pct(outputs[trim.RESET_CODE], after_reset)

        figures = [("vout_reset_v", after_reset, 7)]
        figures += [(f"vout_code{code}_v", outputs[code], 7) for code in CODES]
        for code in measured:
            figures += [(f"shift_code{code}_pct", measured[code], 5),
                        (f"predicted_shift_code{code}_pct", predicted[code], 5)]
        figures += [("trim_shift_error_pct", error, 4), ("code16_return_pct", returned, 4)]
        for name, value, _ in figures:
            if not math.isfinite(value):
                raise SimulationError(f"{name} is {value}")
    except (SimulationError, cosim.CosimError, trim.TrimError, OSError, ValueError) as failure:
        print(f"cosim: {failure}", file=sys.stderr)
        return 1

    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
