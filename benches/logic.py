"""Trim register benches: the Icarus testbench, the reset test, and the stock flow with its timing."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mustep_trim.sv"
BENCH = ROOT / "tb" / "mustep_trim_tb.sv"
RESET_BENCH = ROOT / "tb" / "mustep_trim_reset_tb.sv"
FLOW = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "mustep_trim.sdc"
STA = ROOT / "benches" / "logic_sta.tcl"
RESULTS = Path("results/sky130hd/mustep_trim/base")
ROUTE_LOG = Path("logs/sky130hd/mustep_trim/base/5_2_route.log")
ROUTE_REPORT = Path("reports/sky130hd/mustep_trim/base/5_route_drc.rpt")

# The sign-off corners, one Liberty each, read in a session of its own
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# The testbench loads 32 codes into each register and checks every output after every edge, so
# a run with far fewer checks has lost its stimulus.
LEAST_CHECKS = 1000
CODES = 32

# Every source of the routed netlist; the reset test refuses a netlist older than any of them.
NETLIST_SOURCES = [RTL, SDC, ROOT / "flow" / "config.mk", ROOT / "flow" / "post_cts.tcl",
                   ROOT / "flow" / "final.tcl", FLOW]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\tsrcs: .*$")
BOX = re.compile(r"^\tbbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# reading

def read_figures(text, names, source):
    """Integer or real figures printed once each as 'name = value'; a missing or garbled one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{source} prints {name} twice")
        try:
            found[name] = int(value) if re.fullmatch(r"-?\d+", value) else float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} reads '{value}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} prints no {', '.join(missing)}")
    return found


def route_violations(report, log):
    """Violations in the router's final report, which must agree with its last count in the log."""
    try:
        lines = Path(report).read_text().splitlines()
        log_text = Path(log).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the router's report: {error}") from None

    count = 0
    boxes = 0
    for number, line in enumerate(lines, 1):
        if VIOLATION.match(line):
            count += 1
        elif BOX.match(line):
            boxes += 1
        elif not (SOURCES.match(line) or not line.strip()):
            raise BenchError(f"{report}:{number} is not a violation record: '{line}'")
    if boxes != count:
        raise BenchError(f"{report} gives {boxes} places for {count} violations")

    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise BenchError(f"{log} has no count of violations from the router")
    if int(counts[-1]) != count:
        raise BenchError(f"{report} lists {count} violations, the router's log {counts[-1]}")
    return count


def antenna_violations(text):
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if len(nets) != 1 or len(pins) != 1 or "check_antennas done" not in text:
        raise BenchError("check_antennas printed no single count of net and pin violations")
    return int(nets[0]), int(pins[0])


def unconstrained_endpoints(text):
    if "check_setup done" not in text:
        raise BenchError("check_setup did not finish")
    counts = UNCONSTRAINED.findall(text)
    if len(counts) > 1:
        raise BenchError("check_setup printed more than one count of unconstrained endpoints")
    return int(counts[0]) if counts else 0


# running

def run(command, log, cwd=None, env=None):
    """One tool run, its output in log; a missing tool or a non-zero exit fails."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")
    return result.stdout


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    return path


def simulate(work, name, sources, defines=()):
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", binary, *sources]
    run(command, work / f"{name}.compile.log")
    return run(["vvp", "-n", binary], work / f"{name}.log")


# benches

def logic_bench(work):
    text = simulate(work, "logic_bench", [BENCH, RTL])
    if "watchdog expired" in text:
        raise BenchError("the testbench's watchdog ended the run")
    figures = read_figures(text, ["checks", "failures", "codes_loaded"], "the testbench")
    if figures["codes_loaded"] > 2 * CODES:
        raise BenchError(f"the testbench counts {figures['codes_loaded']} codes loaded, of {2 * CODES}")
    if figures["checks"] < LEAST_CHECKS:
        raise BenchError(f"the testbench made {figures['checks']} checks, fewer than {LEAST_CHECKS}")
    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    print(f"codes_loaded = {figures['codes_loaded']}")


def reset_run(work, name, sources, defines=()):
    text = simulate(work, name, [RESET_BENCH, *sources], defines)
    figures = read_figures(text, ["unknown_before_reset", "unknown_outputs", "reset_mismatches"],
                           f"the reset test on the {name.split('_')[-1]}")
    # Icarus starts every register unknown; outputs known before reset would make the test empty.
    if figures["unknown_before_reset"] == 0:
        raise BenchError(f"{name}: every output was known before reset, so the test shows nothing")
    return figures


def reset_test(work, netlist):
    netlist = (ROOT / netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} does not exist (make logic builds it)")
    stale = [source.name for source in NETLIST_SOURCES if source.stat().st_mtime > netlist.stat().st_mtime]
    if stale:
        raise BenchError(f"{netlist} is older than {', '.join(stale)}; run make logic again")
    models = [kit_path("verilog", "primitives.v"), kit_path("verilog", "sky130_fd_sc_hd.v")]

    rtl = reset_run(work, "reset_rtl", [RTL])
    gates = reset_run(work, "reset_netlist", [netlist, *models],
                      ["FUNCTIONAL", "UNIT_DELAY=#1", "USE_POWER_PINS"])

    print(f"unknown_outputs_rtl = {rtl['unknown_outputs']}")
    print(f"unknown_outputs_netlist = {gates['unknown_outputs']}")
    print(f"reset_mismatches_rtl = {rtl['reset_mismatches']}")
    print(f"reset_mismatches_netlist = {gates['reset_mismatches']}")


def flow(work):
    flow_folder = work / "flow"
    run(["bash", FLOW, flow_folder], work / "flow.log")
    results = flow_folder / RESULTS

    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, TRIM_CORNER=corner, TRIM_LIBERTY=str(kit_path("lib", liberty)),
                   TRIM_ODB=str(results / "6_final.odb"), TRIM_SPEF=str(results / "6_final.spef"),
                   TRIM_SDC=str(SDC))
        if corner == "slow":
            env["TRIM_ANTENNAS"] = "1"
        text = run(["openroad", "-no_init", "-exit", STA], work / f"sta_{corner}.log", cwd=work, env=env)
        names = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
        figures = read_figures(text, names, f"the {corner} timing")
        for name in names:
            print(f"{name} = {figures[name]:.3f}")
        if corner == "slow":
            nets, pins = antenna_violations(text)
            unconstrained = unconstrained_endpoints(text)

    routing = route_violations(flow_folder / ROUTE_REPORT, flow_folder / ROUTE_LOG)
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {nets}")
    print(f"antenna_pin_violations = {pins}")
    print(f"unconstrained_endpoints = {unconstrained}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["logic_bench", "reset_test", "flow"])
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="routed netlist with supply ports, for the reset test")
    arguments = parser.parse_args()

    try:
        folder = arguments.work or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder: give --work or set SIGNOFF_DIR")
        work = Path(folder).resolve()
        work.mkdir(parents=True, exist_ok=True)
        if arguments.bench == "logic_bench":
            logic_bench(work)
        elif arguments.bench == "reset_test":
            if not arguments.netlist:
                raise BenchError("the reset test needs --netlist")
            reset_test(work, arguments.netlist)
        else:
            flow(work)
    except (BenchError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
