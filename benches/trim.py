"""Mustep trim bench: a tester's code search at 27 C, 1.8 V and 1 mA, then the trimmed part over load."""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep import trim  # noqa: E402
from mustep.loopgain import MeasurementError, read_wrdata  # noqa: E402
from mustep.spice import FAILURE, SimulationError, environment  # noqa: E402


LOAD_POINTS = 200

# The search walks the codes in one transient, because a DC sweep over the codes solved a third of
# its points afresh, and some of those only the transient fallback found (note on the trim search).
# A code settles within 3 us of a 0.5 us edge, and the one jump of 17 codes gets 12 us.
DWELL = 3e-6
JUMP_DWELL = 12e-6
EDGE = 0.5e-6

# Largest change of the output over the last 30% of a dwell, 1% of a code step
SETTLE_SPAN = 0.3 * DWELL
SETTLE_LIMIT = 33e-6

# With these dwells, the walk at reltol 5e-5 ended each dwell within 7 uV of a DC sweep over the
# codes (ff_hot sample 8), a fifth of 1% of a step. 1e-4 gave 11 uV, and 3e-5 gave 3 uV in half
# as much time again. The load sweep's points start from their neighbour and stop within reltol
# of it, so that sweep runs at 1e-5.
WALK_RELTOL = 5e-5
SWEEP_RELTOL = 1e-5

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/ip/mustep_analog.spice

* Plain Newton from the junction defaults never converges on the regulator, so noopiter goes
* straight to gmin stepping. KLU takes a quarter off the walk; it only breaks .noise runs.
.option noopiter klu

* supplies and references
Vsup sup 0 {supply}
Rsup sup vin 0.2
Vref refsrc 0 0.6
Rref refsrc vref 10k
Ven ensrc 0 {supply}
Ren ensrc en 1k
Iib 0 ibias 1u
Rib ibias 0 100meg

* trim pins through 1 kOhm, each at 0 or the supply, walking the codes
{bits}

* regulator without its register, vsense tied at the load
XDUT vin 0 en vref ibias vout vout trim4 trim3 trim2 trim1 trim0 mustep_analog
Iload vout 0 dc {load}

* temperature as the devices see it
Btemp celsius 0 v = temper

* warm start of the DC sweep (note on bench traps)
Awarm [sup] [warm] warm_bridge
.model warm_bridge adc_bridge
.end
"""


def bit_sources(order, ends):
    """A PWL source a pin, at the walk's first code for DC and stepping at the end of each dwell."""
    lines = []
    for pin in reversed(range(trim.BITS)):
        def level(code):
            return trim.TRIM_SUPPLY * ((code >> pin) & 1)

        points = [(0.0, level(order[0]))]
        for index in range(1, len(order)):
            if level(order[index]) != level(order[index - 1]):
                edge = ends[index - 1]
                points += [(edge, level(order[index - 1])), (edge + EDGE, level(order[index]))]
        pairs = [f"{time:.9g} {value:g}" for time, value in points]
        rows = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append(f"Vbit{pin} bit{pin} 0 dc {level(order[0]):g} pwl(")
        lines += [f"+ {row}" for row in rows]
        lines.append("+ )")
        lines.append(f"Rt{pin} bit{pin} trim{pin} 1k")
    return "\n".join(lines)


def circuit(header, netlist, order, ends):
    return CIRCUIT.format(header=header, netlist=netlist, root=ROOT, supply=trim.TRIM_SUPPLY,
                          bits=bit_sources(order, ends), load=trim.TRIM_LOAD)


class Session:
    """One ngspice in pipe mode, so that the code found in the search is simulated in the same circuit.

    Each batch of commands ends with an echoed marker, and its output is read up to that line.
    """

    def __init__(self, folder, name, deck):
        self.folder = folder
        self.log_path = folder / f"{name}.log"
        self.stderr_path = folder / f"{name}.stderr"
        self.batches = 0
        self.stdout = []
        self.stderr_read = 0
        (folder / f"{name}.sp").write_text(deck)
        self.stderr = open(self.stderr_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.stderr)

    def send(self, commands):
        self.batches += 1
        marker = f"trim_batch_{self.batches}_done"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.close()
            raise SimulationError(f"ngspice stopped before {marker}, see {self.log_path}")
        self.stdout.append("".join(lines))
        self.scan(self.stdout[-1])
        notes = self.stderr_path.read_text()[self.stderr_read:]
        self.stderr_read += len(notes)
        self.scan(notes)

    def scan(self, text):
        failure = FAILURE.search(text)
        if failure:
            self.close()
            raise SimulationError(f"'{line_of(text, failure)}', see {self.log_path}")

    def close(self):
        if self.stderr.closed:
            return self.process.returncode
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.stdout.append(self.process.stdout.read())
            self.process.wait()
        self.stderr.close()
        self.log_path.write_text("".join(self.stdout) + "\n* stderr\n" + self.stderr_path.read_text())
        return self.process.returncode

    def finish(self):
        code = self.close()
        if code != 0:
            raise SimulationError(f"ngspice exited {code}, see {self.log_path}")


def line_of(text, match):
    start = text.rfind("\n", 0, match.start()) + 1
    end = text.find("\n", match.end())
    return (text[start:] if end < 0 else text[start:end]).strip()


def table(folder, name, columns):
    try:
        return read_wrdata(folder / name, columns)
    except (OSError, MeasurementError) as error:
        raise SimulationError(str(error)) from None


def check_temperature(name, values, expected):
    worst = max(abs(value - expected) for value in values)
    if worst > 1e-6:
        raise SimulationError(f"{name}: devices at {values[0]:.4g} C, not {expected:.4g} C")


def search(session, order, ends):
    """Output (V) at every code in code order at the trim conditions, at the end of each dwell."""
    session.send([
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        # The bridge lowers trtol to 1 for every transient; the settling check covers the default 7.
        "set xtrtol=7",
        f"option temp={trim.TRIM_TEMP}",
        f"option reltol={WALK_RELTOL:g}",
        "save v(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(celsius)",
        f"tran {DWELL / 2:g} {ends[-1]:.9g}",
        "let vout_v = v(vout)",
        "let trim4_v = v(trim4)",
        "let trim3_v = v(trim3)",
        "let trim2_v = v(trim2)",
        "let trim1_v = v(trim1)",
        "let trim0_v = v(trim0)",
        "let temp_c = v(celsius)",
        "wrdata trim_walk.txt vout_v trim4_v trim3_v trim2_v trim1_v trim0_v temp_c",
        "destroy all",
    ])
    names = ["time", "vout_v", "trim4_v", "trim3_v", "trim2_v", "trim1_v", "trim0_v", "temp_c"]
    time, vout, *pins, temp = table(session.folder, "trim_walk.txt", names)
    check_temperature("trim_walk", temp, trim.TRIM_TEMP)

    levels = zip(*(trim.samples_at(time, pin, ends) for pin in pins))
    codes = [trim.pins_code(level, trim.TRIM_SUPPLY) for level in levels]
    if codes != order:
        raise SimulationError(f"trim_walk: the pins carried codes {codes}, not {order}")
    drift = trim.unsettled(time, vout, ends, SETTLE_SPAN)
    if drift > SETTLE_LIMIT:
        raise SimulationError(f"trim_walk: the output still moved {drift * 1e6:.1f} uV at the end of a dwell")
    return trim.outputs_by_code(codes, trim.samples_at(time, vout, ends))


def over_load(session, code, temp, vdd):
    """Outputs (V) from 0.1 to 20 mA at the corner's temperature and supply."""
    pins = zip(reversed(range(trim.BITS)), trim.code_bits(code))
    session.send([f"alter vbit{pin} dc = {vdd * bit:g}" for pin, bit in pins] + [
        f"option temp={temp}",
        f"option reltol={SWEEP_RELTOL:g}",
        f"alter vsup dc = {vdd}",
        f"alter ven dc = {vdd}",
        "save v(vout) v(celsius)",
        "dc iload 0.1m 20m 0.1m",
        "let vout_v = v(vout)",
        "let temp_c = v(celsius)",
        "wrdata trim_load.txt vout_v temp_c",
    ])

    load, vout, temp_c = table(session.folder, "trim_load.txt", ["i-sweep", "vout_v", "temp_c"])
    check_temperature("trim_load", temp_c, temp)
    if len(load) != LOAD_POINTS or abs(load[0] - 0.1e-3) > 1e-9 or abs(load[-1] - 20e-3) > 1e-9:
        raise SimulationError(f"trim_load: {len(load)} loads from {load[0]:g} to {load[-1]:g} A")
    return vout


def figure(name, value, digits=5):
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}")


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    try:
        settings = environment(names)
        folder = Path(settings["SIGNOFF_DIR"])
        header = Path(settings["SIGNOFF_HEADER"])
        netlist = Path(settings["SIGNOFF_NETLIST"])
        temp = float(settings["SIGNOFF_TEMP"])
        vdd = float(settings["SIGNOFF_VDD"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())

        order = trim.walk_order()
        ends = trim.dwell_ends(order, DWELL, JUMP_DWELL, EDGE)
        session = Session(folder, "trim", "Mustep trim: code search and the trimmed output over load\n"
                          + circuit(header, netlist, order, ends))
        try:
            outputs = search(session, order, ends)
            code = trim.nearest_code(outputs)
            loaded = over_load(session, code, temp, vdd)
            session.finish()
        finally:
            session.close()
        step_max, step_min = trim.step_extremes_pct(outputs)
        trimmed = trim.worst_error_pct(loaded)
    except (SimulationError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    figure("trimmed_error_pct", trimmed)
    figure("trim_step_max_pct", step_max)
    figure("trim_step_min_pct", step_min)
    figure("untrimmed_error_pct", trim.error_pct(outputs[trim.RESET_CODE]))
    figure("trimmed_error_27c_pct", trim.error_pct(outputs[code]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
