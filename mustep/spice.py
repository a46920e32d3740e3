"""Writing and running the model's ngspice decks."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from mustep.loopgain import MeasurementError, read_wrdata


class SimulationError(RuntimeError):
    pass


# ngspice exits 0 after most of these, so the log is read as well
# A point that gmin or source stepping finds is a solution like any other (the regulator deck at
# ff_hot needed true gmin stepping with the divider extracted, and source stepping with the trim
# register inside). The transient fallback is not one: in the trim bench at ff_hot it put code 2 of
# samples 2 and 8 0.6 mV off the curve through codes 1 and 3.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|no such vector|singular matrix|timestep too small|iteration limit"
    r"|could not find|unknown subckt|not converge|source stepping failed|transient op",
    re.IGNORECASE | re.MULTILINE,
)
PLACEHOLDER = re.compile(r"@(\w+)@")


def fill(template, values):
    """A deck template with every @name@ replaced; a name left over is an error."""
    def value(match):
        name = match.group(1)
        if name not in values:
            raise SimulationError(f"no value for @{name}@")
        return str(values[name])

    return PLACEHOLDER.sub(value, template)


class Runner:
    """Runs decks in one folder, each with the run's models and cells included."""

    def __init__(self, folder, header, netlist, spiceinit=None, timeout=600, failure=FAILURE):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.timeout = timeout
        self.failure = failure
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        if spiceinit is not None:
            (self.folder / ".spiceinit").write_text(Path(spiceinit).read_text())

    def run(self, template, name, **values):
        text = fill(Path(template).read_text(), values)
        title, _, body = text.partition("\n")
        deck = f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"
        (self.folder / f"{name}.sp").write_text(deck)

        log_path = self.folder / f"{name}.log"
        try:
            result = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"],
                cwd=self.folder,
                stdout=subprocess.PIPE,
                stderr=subprocess.PIPE,
                text=True,
                timeout=self.timeout,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {self.timeout} s") from None
        # stdout and stderr apart, because ngspice's notes would split the echoed lines
        log_path.write_text(result.stdout + "\n* stderr\n" + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
        for text in (result.stdout, result.stderr):
            failure = self.failure.search(text)
            if failure:
                line = text[: failure.end()].splitlines()[-1].strip()
                raise SimulationError(f"{name}: '{line}', see {log_path}")
        return result.stdout

    def table(self, name, columns):
        try:
            return read_wrdata(self.folder / name, columns)
        except (OSError, MeasurementError) as error:
            raise SimulationError(str(error)) from None


def environment(names):
    """The run's settings that signoff passes to a command bench, each one set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def echoed(log, key, names):
    """Values of the lines 'KEY name = value name = value ...' that a deck echoed."""
    rows = []
    pattern = re.compile(r"(\w+) = (\S+)")
    for line in log.splitlines():
        if not line.startswith(key + " "):
            continue
        fields = dict(pattern.findall(line))
        try:
            rows.append([_number(fields[name]) for name in names])
        except KeyError as missing:
            raise SimulationError(f"'{line}' has no {missing}") from None
    if not rows:
        raise SimulationError(f"no '{key}' line in the log")
    return np.array(rows)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SimulationError(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    if not np.isfinite(value):
        raise SimulationError(f"not a number: {text}")
    return value


def subckt_lines(path, subckt):
    """Fields of every line of one subcircuit of a netlist, lower case."""
    inside = False
    for line in Path(path).read_text().lower().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == subckt
        elif fields[0] == ".ends":
            inside = False
        elif inside:
            yield fields


def read_netlist_capacitors(path, subckt, prefix="c"):
    """Capacitors (node, node, farads) of one subcircuit, those whose names start with prefix."""
    found = []
    for fields in subckt_lines(path, subckt):
        if fields[0].startswith(prefix) and fields[0].startswith("c"):
            if len(fields) < 4:
                raise SimulationError(f"{path}: capacitor line '{' '.join(fields)}'")
            found.append((fields[1], fields[2], _number(fields[3])))
    return found
