"""Mustep model bench: block runs at this corner, the model built from them, and the regulator's own loop."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# One BLAS thread: the matrices are tiny, and signoff runs benches side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from mustep import model, trim  # noqa: E402
from mustep.loopgain import MeasurementError, crossover, loop_gain  # noqa: E402
from mustep.spice import (  # noqa: E402
    Runner, SimulationError, echoed, environment, read_netlist_capacitors, subckt_lines)

DECKS = ROOT / "benches" / "model"
VOUT = model.VOUT
LOADS = [0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3]
LOOP_LOADS = {"0p1ma": (0.1e-3, "0.1m"), "2ma": (2e-3, "2m"), "20ma": (20e-3, "20m")}
LINE = (1.75, 1.95)

DIVIDER = ROOT / "ip" / "mustep_divider.spice"

# extracted and top-level nets that the model keeps; every other net is AC ground to it
MODEL_NETS = {"g1": "g1", "g2": "g2", "vout": "out", "vsense": "vs", "vfb": "vfb"}

PASS_COLUMNS = ["g1_re", "g1_im", "g2_re", "g2_im", "out_re", "out_im", "vs_re", "vs_im"]
EA_COLUMNS = ["vfb_re", "vfb_im", "vs_re", "vs_im", "g1_re", "g1_im"]


def figure(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.5g}")


def admittances(runner, prefix, ports, columns):
    """Y[row, port] of a block, one table a driven port."""
    table = {}
    freq = None
    for port in ports:
        data = runner.table(f"{prefix}_{port}.txt", ["frequency"] + columns)
        if freq is None:
            freq = data[0]
        elif not np.array_equal(freq, data[0]):
            raise SimulationError(f"{prefix}_{port}.txt has other frequencies")
        for k in range(0, len(columns), 2):
            row = columns[k][: -len("_re")]
            table[row, port] = data[1 + k] + 1j * data[2 + k]
    return freq, table


# Blocks

def divider_block(runner, supply, temperature, tag):
    """The divider at the reset code, its current and noise, and its ratio at the codes around it."""
    log = runner.run(DECKS / "divider.sp", f"divider_{tag}", vout=VOUT, supply=supply,
                     temperature=temperature, tag=tag)
    ratio, current = echoed(log, "divider", ["ratio", "current"])[0]
    codes = echoed(log, "code", ["code", "ratio"])
    ratios = {round(code): value for code, value in codes}
    if len(ratios) != len(codes) or sorted(ratios) != [trim.RESET_CODE + step for step in (-1, 0, 1)]:
        raise SimulationError(f"divider_{tag}: ratios at codes {sorted(codes[:, 0])}")
    freq, ratio_re, ratio_im, vs_re, vs_im = runner.table(
        f"divider_open_{tag}.txt", ["frequency", "ratio_re", "ratio_im", "vs_re", "vs_im"])
    _, z_re, z_im = runner.table(f"divider_source_{tag}.txt", ["frequency", "z_re", "z_im"])
    y_source = 1 / (z_re + 1j * z_im)
    y_open = vs_re + 1j * vs_im
    divider = model.Divider(
        ratio=ratio,
        g_source=model.conductance(freq, y_source),
        c_source=model.capacitance(freq, y_source),
        g_load=model.conductance(freq, y_open),
        c_load=model.capacitance(freq, y_open),
    )
    noise = runner.table(f"divider_noise_{tag}.txt", ["frequency", "density"])
    return divider, current, noise, ratios


def stage_sweeps(runner, supplies, temperature, name):
    lines = []
    for k, supply in enumerate(supplies):
        lines += [
            f"alter vin dc = {supply}",
            f"alter venable dc = {supply}",
            f"dc vgate 0 {supply} 1m",
            "let stage_a = i(vout)",
            "let mp2_a = @m.xmp2.xmp2.msky130_fd_pr__pfet_01v8[id]",
            "let g2_v = v(g2)",
            f"wrdata {name}_{k}.txt stage_a mp2_a g2_v",
            "destroy all",
        ]
    runner.run(DECKS / "pass_dc.sp", name, supply=supplies[0], vout=VOUT, temperature=temperature,
               sweeps="\n".join(lines))
    curves = {}
    for k, supply in enumerate(supplies):
        gate, stage, mp2, g2 = runner.table(f"{name}_{k}.txt", ["v-sweep", "stage_a", "mp2_a", "g2_v"])
        curves[supply] = (gate, stage, mp2, g2)
    return curves


def balances(runner, supply, gates, temperature, name):
    """vfb at which the EA holds g1 at each gate level."""
    text = " ".join(f"{gate:.6f}" for gate in gates)
    log = runner.run(DECKS / "ea_balance.sp", name, supply=supply, vout=VOUT, temperature=temperature,
                     gates=text)
    balance = echoed(log, "balance", ["gate", "vfb"])
    if balance.shape[0] != len(gates):
        raise SimulationError(f"{name}: {balance.shape[0]} balances for {len(gates)} gates")
    return list(balance[:, 1])


def stage_block(runner, supply, gate, g2, tag):
    ports = ["vgate", "vg2", "vout", "vsense", "vreplica", "vin"]
    runner.run(DECKS / "pass_ac.sp", f"pass_ac_{tag}", supply=supply, vout=VOUT,
               gate=f"{gate:.6f}", g2=f"{g2:.6f}", tag=tag)
    freq, y = admittances(runner, f"pass_y_{tag}", ports, PASS_COLUMNS)

    # The replica's gate source stands for vsense, so its column joins vsense's.
    stage = model.OutputStage(
        gm_p1=model.conductance(freq, y["out", "vgate"]),
        c_g1=model.capacitance(freq, y["g1", "vgate"]),
        c_gd1=-model.capacitance(freq, y["g1", "vout"]),
        gm_ni=-model.conductance(freq, y["g2", "vgate"]),
        sense_pole=model.pole_from_phase(freq, y["g2", "vgate"]),
        g_g2=model.conductance(freq, y["g2", "vg2"]),
        c_g2=model.capacitance(freq, y["g2", "vg2"]),
        c_gd2=-model.capacitance(freq, y["g2", "vout"]),
        cm=-model.capacitance(freq, y["g2", "vsense"]),
        g_cascode=-model.conductance(freq, y["g2", "vreplica"]),
        gm_p2=model.conductance(freq, y["out", "vg2"]),
        g_o=model.conductance(freq, y["out", "vout"]),
        c_o=model.capacitance(freq, y["out", "vout"]),
    )
    supply_columns = {node: y[node, "vin"] for node in ("g1", "g2", "out")}
    return stage, freq, supply_columns


KINDS = {"xm1": "pfet", "xm2": "pfet", "xm3": "nfet", "xm4": "nfet", "xm7": "pfet", "xm8": "pfet"}


def held_reference(log, name):
    """Amplifier reference (A) of an EA run, once the bias hold is seen at the filter's level.

    A hold that missed the filter's node would leave the dynamic bias free in the sweep, so its
    level must match the filter's to a millivolt.
    """
    rows = echoed(log, "bias", ["held", "filter", "reference"])
    if rows.shape[0] != 1:
        raise SimulationError(f"{name}: {rows.shape[0]} bias lines")
    held, level, reference = rows[0]
    if abs(held - level) > 1e-3:
        raise SimulationError(f"{name}: the bias hold sits at {held:.4f} V, the filter at {level:.4f} V")
    if reference <= 0:
        raise SimulationError(f"{name}: amplifier reference is {reference:.3g} A")
    return float(reference)


def ea_block(runner, supply, gate, vfb, tag, sources):
    """EA parameters at the bias that the load sets, its reference current, and each offset
    device's gm, drain current and source voltage at the balance."""
    ports = ["vfeedback", "vsense", "vgate", "vin"]
    probes = {}
    for name, kind in KINDS.items():
        probes[name, "gm"] = f"@m.xea.{name}.msky130_fd_pr__{kind}_01v8[gm]"
        probes[name, "id"] = f"@m.xea.{name}.msky130_fd_pr__{kind}_01v8[id]"
        if sources[name] not in ("vss", "vin", "tail"):
            probes[name, "source"] = f"v(xea.{sources[name]})"
    prints = "\n".join(f"print {probe}" for probe in probes.values())
    log = runner.run(DECKS / "ea_ac.sp", f"ea_ac_{tag}", supply=supply, vout=VOUT,
                     gate=f"{gate:.6f}", vfb=f"{vfb:.9f}", devices=prints, tag=tag)
    freq, y = admittances(runner, f"ea_y_{tag}", ports, EA_COLUMNS)

    s = 2j * math.pi * freq
    gm = -model.conductance(freq, y["g1", "vfeedback"])
    buffer_pole = model.pole_from_phase(freq, y["g1", "vsense"] / s)
    mirror = y["g1", "vfeedback"] / (-gm * model.one_pole(s, buffer_pole))
    ea = model.ErrorAmplifier(
        gm=gm,
        mirror_pole=model.mirror_pole(freq, mirror, fmax=3e7),
        buffer_pole=buffer_pole,
        cb=-model.capacitance(freq, y["g1", "vsense"]),
        g_out=model.conductance(freq, y["g1", "vgate"]),
        c_out=model.capacitance(freq, y["g1", "vgate"]),
        c_in=model.capacitance(freq, y["vfb", "vfeedback"]),
        g_vsense=model.conductance(freq, y["vs", "vsense"]),
    )

    values = {}
    for key, probe in probes.items():
        found = [line.split("=")[-1] for line in log.splitlines() if line.startswith(probe + " ")]
        if len(found) != 1:
            raise SimulationError(f"ea_ac_{tag}: {probe} printed {len(found)} times")
        values[key] = float(found[0])
    return ea, held_reference(log, f"ea_ac_{tag}"), values, y["g1", "vin"]


# Netlist reading

def instance_sizes(fields):
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    return float(params["w"]), float(params["l"])


def ea_sizes(netlist):
    """Width, length (um) and source net of the EA's offset devices, and any resistor under a source.

    A resistor counts as degeneration when it runs from a device's own source net to vss.
    """
    lines = list(subckt_lines(netlist, "mustep_ea"))
    devices = {fields[0]: (*instance_sizes(fields), fields[3]) for fields in lines if fields[0] in KINDS}
    if len(devices) != len(KINDS):
        raise SimulationError(f"{netlist}: EA devices found: {sorted(devices)}")
    resistors = {}
    for fields in lines:
        if fields[0].startswith("xr") and "vss" in fields[1:3]:
            node = fields[2] if fields[1] == "vss" else fields[1]
            resistors[node] = instance_sizes(fields)
    return devices, resistors


def kit_constants(header):
    """Matching constants of the kit, from the model files that the run's header includes."""
    wanted = {
        "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
        "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
        "resistor": "sw_mm_sky130_fd_pr__res_high_po",
    }
    found = {}
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".include":
            continue
        path = Path(fields[1])
        if path.name != "models_global.spice":
            continue
        for text in path.read_text().splitlines():
            parts = text.replace("+", " ").split()
            if len(parts) >= 3 and parts[1] == "=":
                for key, name in wanted.items():
                    if parts[0] == name:
                        found[key] = float(parts[2])
    if set(found) != set(wanted):
        raise SimulationError(f"{header}: matching constants found: {sorted(found)}")
    return found


def selected_tap(lines, code, name):
    """Resistor node that the divider's switch tree joins to vfb at a code."""
    resistor_nodes = {node for fields in lines if fields[0].startswith("xr") for node in fields[1:3]}
    complements, switches = {}, []
    for fields in lines:
        if not fields[0].startswith("xm"):
            continue
        drain, gate, source = fields[1:4]
        bit = re.fullmatch(r"trim(\d)", gate)
        if bit and source in ("vin", "vss"):
            complements[drain] = int(bit.group(1))
        else:
            switches.append((fields[0], gate, drain, source))

    def closed(gate):
        bit = re.fullmatch(r"trim(\d)", gate)
        if bit:
            return bool(code >> int(bit.group(1)) & 1)
        if gate in complements:
            return not code >> complements[gate] & 1
        raise SimulationError(f"{name}: switch gate {gate} is neither a trim pin nor its complement")

    node, used = "vfb", set()
    while node not in resistor_nodes:
        step = [switch for switch in switches
                if node in switch[2:] and switch[0] not in used and closed(switch[1])]
        if len(step) != 1:
            raise SimulationError(f"{name}: {len(step)} closed switches lead on from {node} at code {code}")
        used.add(step[0][0])
        node = step[0][3] if step[0][2] == node else step[0][2]
    return node


def divider_units(schematic, code=trim.RESET_CODE):
    """The divider's units above and below the window, the window, the fine string across it, and
    the string's segments below the tap that the code selects."""
    name = Path(schematic).name
    lines = list(subckt_lines(schematic, "mustep_divider"))
    resistors = {fields[0]: (fields[1], fields[2], instance_sizes(fields))
                 for fields in lines if fields[0].startswith("xr")}

    def at(node, names):
        return [key for key in names if node in resistors[key][:2]]

    def chain(start, names):
        """Resistors in a row from start up to the first node that does not join two, and that node."""
        row, node = [], start
        while True:
            onward = [key for key in at(node, names) if key not in row]
            if row and len(at(node, names)) != 2:
                return row, node
            if len(onward) != 1:
                raise SimulationError(f"{name}: divider branches or ends at {node}")
            row.append(onward[0])
            a, b, _ = resistors[onward[0]]
            node = b if a == node else a

    # units, and the window's top and bottom where they stop
    upper, top = chain("vsense", resistors)
    lower, bottom = chain("vss", resistors)
    if top == bottom or {top, bottom} & {"vsense", "vss"}:
        raise SimulationError(f"{name}: divider has no window between its units")
    rest = [key for key in resistors if key not in upper + lower]
    window = [key for key in rest if set(resistors[key][:2]) == {top, bottom}]
    if len(window) != 1:
        raise SimulationError(f"{name}: {len(window)} windows from {top} to {bottom}")

    # fine string from the window's bottom to its top, every resistor used once
    string = [key for key in rest if key != window[0]]
    segments, end = chain(bottom, string)
    if end != top or len(segments) != len(string):
        raise SimulationError(f"{name}: fine string runs from {bottom} to {end}, over "
                              f"{len(segments)} of {len(string)} resistors")
    taps = [bottom]
    for key in segments:
        a, b, _ = resistors[key]
        taps.append(b if a == taps[-1] else a)
    tap = selected_tap(lines, code, name)
    if tap not in taps[1:-1]:
        raise SimulationError(f"{name}: code {code} selects {tap}, not a tap inside the fine string")

    unit_sizes = {resistors[key][2] for key in upper + lower}
    segment_sizes = {resistors[key][2] for key in segments}
    if len(unit_sizes) != 1 or len(segment_sizes) != 1:
        raise SimulationError(f"{name}: unit sizes {sorted(unit_sizes)}, "
                              f"segment sizes {sorted(segment_sizes)}")
    return model.DividerUnits(upper=len(upper), lower=len(lower), segments=len(segments),
                              tap=taps.index(tap), unit=unit_sizes.pop(), window=resistors[window[0]][2],
                              segment=segment_sizes.pop())


def wiring(netlist, top):
    """Extracted core wiring and the top level's wire-load estimates, on the model's nodes."""
    capacitors = model.Capacitors()
    for a, b, value in read_netlist_capacitors(netlist, "mustep_core") + \
            read_netlist_capacitors(top, "mustep_analog", prefix="cw_"):
        a, b = MODEL_NETS.get(a), MODEL_NETS.get(b)
        if a and b and a != b:
            key = tuple(sorted((a, b)))
            capacitors.coupling[key] = capacitors.coupling.get(key, 0) + value
        elif a or b:
            node = a or b
            capacitors.to_ground[node] = capacitors.to_ground.get(node, 0) + value
    return capacitors


# Regulator

def regulator(runner, supply):
    loads = " ".join(text for _, text in LOOP_LOADS.values())
    log = runner.run(DECKS / "regulator.sp", "regulator", root=ROOT, supply=supply, loads=loads)
    operating = echoed(log, "operating", ["load", "vout", "g1", "g2"])
    line = echoed(log, "line", ["load", "supply", "vout"])
    loops = {}
    for tag, (_, text) in LOOP_LOADS.items():
        freq, tv_re, tv_im, ti_re, ti_im = runner.table(
            f"regulator_loop_{text}.txt", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        loops[tag] = (freq, loop_gain(tv_re + 1j * tv_im, ti_re + 1j * ti_im))
    freq, re, im = runner.table("regulator_rejection.txt", ["frequency", "rejection_re", "rejection_im"])
    rejection = (freq, re + 1j * im)
    noise = runner.table("regulator_noise.txt", ["frequency", "density"])
    return operating, line, loops, rejection, noise


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    try:
        settings = environment(names)
        folder = Path(settings["SIGNOFF_DIR"])
        header = settings["SIGNOFF_HEADER"]
        netlist = settings["SIGNOFF_NETLIST"]
        vdd = float(settings["SIGNOFF_VDD"])
        temperature = float(settings["SIGNOFF_TEMP"])
        runner = Runner(folder, header, netlist, spiceinit=ROOT / ".spiceinit")
        report(runner, vdd, temperature, header, netlist, folder)
    except (SimulationError, MeasurementError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def trim_point(runner):
    """Untrimmed output at the trim point, and the divider's ratios there around the reset code."""
    divider, current, _, ratios = divider_block(runner, trim.TRIM_SUPPLY, trim.TRIM_TEMP, "trim")
    curves = stage_sweeps(runner, [trim.TRIM_SUPPLY], trim.TRIM_TEMP, "pass_dc_trim")
    gate_axis, stage, _, _ = curves[trim.TRIM_SUPPLY]
    gate = model.gate_for_current(gate_axis, stage, trim.TRIM_LOAD + current)
    vfb = balances(runner, trim.TRIM_SUPPLY, [gate], trim.TRIM_TEMP, "ea_balance_trim")[0]
    return model.output_voltage(vfb, divider.ratio), ratios


def report(runner, vdd, temperature, header, netlist, folder):
    supplies = sorted({LINE[0], vdd, LINE[1]})

    # divider and the stage's DC curves
    divider, divider_current, divider_noise, ratios = divider_block(runner, vdd, temperature, "corner")
    curves = stage_sweeps(runner, supplies, temperature, "pass_dc")

    # gate and g2 for every load at every supply, then the EA's balance there
    operating = {}
    for supply in supplies:
        gate_axis, stage, mp2, g2 = curves[supply]
        gates = [model.gate_for_current(gate_axis, stage, load + divider_current) for load in LOADS]
        levels = balances(runner, supply, gates, temperature, f"ea_balance_{supply:g}")
        for load, gate, vfb in zip(LOADS, gates, levels):
            operating[supply, load] = (gate, float(np.interp(gate, gate_axis, g2)), vfb)

    # DC figures
    vout = {key: model.output_voltage(value[2], divider.ratio) for key, value in operating.items()}
    systematic = model.worst_error([vout[vdd, load] for load in LOADS])
    load_regulation = (vout[vdd, LOADS[-1]] - vout[vdd, LOADS[0]]) * 1e3
    line_light = (vout[LINE[1], LOADS[0]] - vout[LINE[0], LOADS[0]]) / (LINE[1] - LINE[0]) * 1e3
    line_full = (vout[LINE[1], LOADS[-1]] - vout[LINE[0], LOADS[-1]]) / (LINE[1] - LINE[0]) * 1e3

    gate_axis, stage, mp2, _ = curves[vdd]
    switch = model.switchover(stage - divider_current, mp2)

    # small-signal blocks at each loop load
    capacitors = wiring(netlist, ROOT / "ip" / "mustep_analog.spice")
    runner.run(DECKS / "cout.sp", "cout", vout=VOUT)
    freq, out_re, out_im = runner.table("cout_y.txt", ["frequency", "out_re", "out_im"])
    capacitors.to_ground["out"] = capacitors.to_ground.get("out", 0) + \
        model.capacitance(freq, out_re + 1j * out_im)
    capacitors.g_out = model.conductance(freq, out_re + 1j * out_im)

    sizes, resistors = ea_sizes(netlist)
    sources = {name: source for name, (_, _, source) in sizes.items()}
    loops = {}
    references = {}
    for tag, (load, _) in LOOP_LOADS.items():
        gate, g2, vfb = operating[vdd, load]
        stage_params, stage_freq, stage_supply = stage_block(runner, vdd, gate, g2, tag)
        ea, references[tag], values, ea_supply = ea_block(runner, vdd, gate, vfb, tag, sources)
        loops[tag] = model.Loop(ea=ea, stage=stage_params, divider=divider, capacitors=capacitors)
        if tag == "20ma":
            supply_columns = dict(stage_supply, g1=stage_supply["g1"] + ea_supply)
            ea_values = values

    # transistors
    measured_operating, measured_line, measured_loops, rejection, regulator_noise = regulator(runner, vdd)

    # loop figures
    for tag in LOOP_LOADS:
        freq, response = measured_loops[tag]
        ugf_measured, pm_measured = crossover(freq, response)
        ugf_model, pm_model = model.unity_gain(loops[tag], freq)
        ugf_textbook, pm_textbook = model.textbook_crossover(loops[tag], freq)
        response = model.loop_response(loops[tag], freq)
        np.savetxt(folder / f"model_loop_{tag}.txt", np.column_stack([freq, response.real, response.imag]),
                   header="frequency t_re t_im", comments="")
        figure(f"ugf_model_{tag}_mhz", ugf_model / 1e6)
        figure(f"ugf_transistors_{tag}_mhz", ugf_measured / 1e6)
        figure(f"ugf_textbook_{tag}_mhz", ugf_textbook / 1e6)
        figure(f"pm_model_{tag}_deg", pm_model)
        figure(f"pm_transistors_{tag}_deg", pm_measured)
        figure(f"pm_textbook_{tag}_deg", pm_textbook)
        if tag in ("0p1ma", "20ma"):
            figure(f"ugf_error_{tag}_pct", 100 * abs(ugf_model - ugf_measured) / ugf_measured)
        figure(f"ea_reference_{tag}_ua", references[tag] * 1e6)

    # DC error shares
    constants = kit_constants(header)
    devices = {}
    for name, kind in KINDS.items():
        width, length, source = sizes[name]
        device = model.Device(name, kind, width, length, ea_values[name, "gm"], current=abs(ea_values[name, "id"]))
        if source in resistors:
            device.degeneration = abs(ea_values[name, "source"] / ea_values[name, "id"])
            device.resistor_sigma = model.sigma_vth(constants["resistor"], *resistors[source])
        devices[name] = device
    offset = model.ea_offset_sigma(
        (devices["xm1"], devices["xm2"]), (devices["xm3"], devices["xm4"]), (devices["xm7"], devices["xm8"]),
        {"nfet": constants["nfet"], "pfet": constants["pfet"]})
    units = divider_units(DIVIDER)
    share = model.window_share(ratios, units.segments)
    ratio_sigma = model.divider_ratio_sigma(divider.ratio, units, share, constants["resistor"])
    shares = model.error_shares(offset, ratio_sigma["total"], systematic)
    figure("offset_sigma_mv", offset * 1e3)
    figure("error_ea_3sigma_pct", shares["ea"])
    figure("error_divider_3sigma_pct", shares["divider"])
    figure("error_divider_string_3sigma_pct", 300 * ratio_sigma["string"])
    figure("error_random_3sigma_pct", shares["random"])
    figure("error_systematic_pct", systematic)
    figure("error_model_pct", shares["total"])

    # regulation, model and transistors
    figure("load_regulation_model_mv", load_regulation)
    figure("line_regulation_model_0p1ma_mv_per_v", line_light)
    figure("line_regulation_model_20ma_mv_per_v", line_full)
    by_load = {round(row[0] * 1e6): row[1] for row in measured_operating}
    figure("load_regulation_transistors_mv", (by_load[20000] - by_load[100]) * 1e3)
    for text, tag in ((100, "0p1ma"), (20000, "20ma")):
        rows = [row for row in measured_line if round(row[0] * 1e6) == text]
        by_supply = {round(row[1], 3): row[2] for row in rows}
        figure(f"line_regulation_transistors_{tag}_mv_per_v",
               (by_supply[LINE[1]] - by_supply[LINE[0]]) / (LINE[1] - LINE[0]) * 1e3)
    figure("switchover_model_ma", switch * 1e3)

    # production trim, from the trim point to this corner
    if temperature == trim.TRIM_TEMP and vdd == trim.TRIM_SUPPLY:
        trimmed, trim_ratios = vout[trim.TRIM_SUPPLY, trim.TRIM_LOAD], ratios
    else:
        trimmed, trim_ratios = trim_point(runner)
    step = max(model.trim_steps(trim_ratios))
    at_trim_load = [vout[supply, trim.TRIM_LOAD] for supply in supplies]
    at_trim_supply = model.output_at_supply(supplies, at_trim_load, trim.TRIM_SUPPLY)
    drift, line, loads = model.trim_shifts(trimmed, at_trim_supply, vout[vdd, trim.TRIM_LOAD],
                                           [vout[vdd, load] for load in LOADS])
    residual = model.trim_residual(step, drift, line, loads)
    figure("trim_step_model_pct", step)
    figure("trim_half_step_pct", residual["half_step"])
    figure("trim_drift_pct", residual["drift"])
    figure("trim_line_pct", residual["line"])
    figure("trim_load_pct", residual["load"])
    figure("trim_residual_model_pct", residual["total"])

    # supply rejection at full load
    loop = loops["20ma"]
    supply = model.Supply(stage_freq, supply_columns)
    freq, measured = rejection
    modelled = model.supply_gain(loop, freq, supply)
    np.savetxt(folder / "model_rejection.txt",
               np.column_stack([freq, -20 * np.log10(np.abs(modelled)), -20 * np.log10(np.abs(measured))]),
               header="frequency model_db transistors_db", comments="")
    for at, tag in ((1e4, "10k"), (1e6, "1m")):
        figure(f"psr_model_{tag}_db", float(np.interp(at, freq, -20 * np.log10(np.abs(modelled)))))
        figure(f"psr_transistors_{tag}_db", float(np.interp(at, freq, -20 * np.log10(np.abs(measured)))))

    # output noise at full load
    freq, measured_density = regulator_noise
    ea_freq, ea_density = ea_noise(runner, vdd, operating[vdd, LOADS[-1]])
    reference = reference_noise(runner, vdd)
    input_gain = np.abs(model.input_noise_gain(loop, freq))
    divider_gain = np.abs(model.divider_noise_gain(loop, freq))
    shares = {
        "ea": input_gain * np.interp(freq, ea_freq, ea_density),
        "reference": input_gain * np.interp(freq, reference[0], reference[1]),
        "divider": divider_gain * np.interp(freq, divider_noise[0], divider_noise[1]),
    }
    density = np.sqrt(sum(value**2 for value in shares.values()))
    np.savetxt(folder / "model_noise.txt", np.column_stack([freq, density, measured_density]),
               header="frequency model transistors", comments="")
    figure("noise_model_uvrms", model.integrated(freq, density) * 1e6)
    figure("noise_transistors_uvrms", model.integrated(freq, measured_density) * 1e6)
    for name, value in shares.items():
        figure(f"noise_{name}_uvrms", model.integrated(freq, value) * 1e6)


def ea_noise(runner, supply, point):
    gate, _, vfb = point
    log = runner.run(DECKS / "ea_noise.sp", "ea_noise", supply=supply, vout=VOUT, vfb=f"{vfb:.9f}")
    free = echoed(log, "free", ["gate"])[0, 0]
    if abs(free - gate) > 0.1:
        raise SimulationError(f"ea_noise: g1 settles at {free:.3f} V, not at {gate:.3f} V")
    return runner.table("ea_noise.txt", ["frequency", "density"])


def reference_noise(runner, supply):
    runner.run(DECKS / "reference.sp", "reference", supply=supply, vout=VOUT)
    return runner.table("reference_noise.txt", ["frequency", "density"])


if __name__ == "__main__":
    sys.exit(main())
