#!/usr/bin/env python3
"""Writes doc/records.md and its plots from the model runs that make records leaves in build/records."""

import argparse
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

# One BLAS thread: the work is tiny, and the import alone would otherwise spin every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep.pages import (  # noqa: E402
    FIGURE_LINE,
    TABLE_COLUMNS,
    PageError,
    number,
    read_status,
    read_table,
    read_text,
    run_counts,
    shown,
    table,
)
CROSSING_CONFIG = Path("crossings/mustep_crossings.toml")
LIMITS = Path("signoff/mustep.limits.toml")
RUNS = Path("build/records")
OUTPUT = Path("doc/records.md")
IMAGES = Path("doc/img")
TEMPERATURES = [-40, 0, 27, 70, 105]

# Figures on the page: label, unit, the model's figure, the transistors' figure
FIGURES = [
    ("Unity-gain frequency at 0.1 mA", "MHz", "ugf_model_0p1ma_mhz", "ugf_transistors_0p1ma_mhz"),
    ("Phase margin at 0.1 mA", "deg", "pm_model_0p1ma_deg", "pm_transistors_0p1ma_deg"),
    ("Unity-gain frequency at 20 mA", "MHz", "ugf_model_20ma_mhz", "ugf_transistors_20ma_mhz"),
    ("Phase margin at 20 mA", "deg", "pm_model_20ma_deg", "pm_transistors_20ma_deg"),
    ("Load regulation, 0.1 to 20 mA", "mV", "load_regulation_model_mv", "load_regulation_transistors_mv"),
    ("Line regulation at 0.1 mA", "mV/V", "line_regulation_model_0p1ma_mv_per_v",
     "line_regulation_transistors_0p1ma_mv_per_v"),
    ("Line regulation at 20 mA", "mV/V", "line_regulation_model_20ma_mv_per_v",
     "line_regulation_transistors_20ma_mv_per_v"),
    ("Switchover current", "mA", "switchover_model_ma", None),
    ("Supply rejection at 10 kHz", "dB", "psr_model_10k_db", "psr_transistors_10k_db"),
    ("Supply rejection at 1 MHz", "dB", "psr_model_1m_db", "psr_transistors_1m_db"),
    ("Output noise, 10 kHz to 10 MHz", "uVrms", "noise_model_uvrms", "noise_transistors_uvrms"),
]

# Rows of the specification that a figure of the model bench can be held to
JUDGED = {
    "pm_0p1ma": ["pm_model_0p1ma_deg", "pm_transistors_0p1ma_deg"],
    "pm_20ma": ["pm_model_20ma_deg", "pm_transistors_20ma_deg"],
    "psr_10khz": ["psr_model_10k_db", "psr_transistors_10k_db"],
    "psr_1mhz": ["psr_model_1m_db", "psr_transistors_1m_db"],
    "noise": ["noise_model_uvrms", "noise_transistors_uvrms"],
    "model_ugf_0p1ma": ["ugf_error_0p1ma_pct"],
    "model_ugf_20ma": ["ugf_error_20ma_pct"],
}

WANTED = [name for _, _, *pair in FIGURES for name in pair if name] + \
    [name for names in JUDGED.values() for name in names if name.startswith("ugf_error")]

REJECTION_COLUMNS = ["frequency", "model_db", "transistors_db"]
NOISE_COLUMNS = ["frequency", "model", "transistors"]
TEMPERATURE_FOLDER = re.compile(r"^tt_temp_(-?\d+(?:\.\d*)?)$")

# 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100
COLOURS = ["black", "#1f66c0", "#d03020", "#2a9d3f", "#e08a00", "#8a4fc0"]


RecordError = PageError


# Reading

def read_figures(path, names):
    """Each named figure, printed exactly once as 'name = number' in a command log."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{shown(path)}: {name} reads '{text}', not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{shown(path)}: {name} is {value}")
        if name in found:
            raise RecordError(f"{shown(path)}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing and not found:
        raise RecordError(f"{shown(path)}: none of the figures is printed")
    if missing:
        raise RecordError(f"{shown(path)}: {', '.join(missing)} not printed")
    return found


def read_spectrum(path, columns):
    """Columns of a spectrum file, with its header line checked and the frequency rising."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise RecordError(f"{shown(path)}: header is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{shown(path)}, line {number}: '{line}' is not numbers") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{shown(path)}, line {number}: '{line}' does not hold {len(columns)} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{shown(path)}: fewer than two frequencies")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise RecordError(f"{shown(path)}: frequencies do not rise")
    return data


def check_run(status_path, table_path, log_path):
    """A run counts when signoff sim exits 0, or exits 1 with every row either met or missed."""
    status = read_status(status_path)
    rows = read_table(table_path) if status != 0 and Path(table_path).exists() else []
    if not run_counts(status, [row["Status"] for row in rows]):
        raise RecordError(f"signoff sim exited {status}, see {log_path}")


def read_limits():
    with open(ROOT / LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    missing = [name for name in JUDGED if name not in rows]
    if missing:
        raise RecordError(f"{LIMITS}: no row named {', '.join(missing)}")
    return {name: rows[name] for name in JUDGED}


def read_corners():
    with open(ROOT / CROSSING_CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"] + config["corner"]}
    return corners, ["tt"] + [corner["name"] for corner in config["corner"]]


# Run folders

def crossing_run(corner):
    """Figures and spectra of the model bench at one corner of the crossing run."""
    folder = ROOT / RUNS / "crossings" / corner
    check_run(ROOT / RUNS / "logs" / f"{corner}.status", folder / "spec" / "table.md",
              RUNS / "logs" / f"{corner}.log")
    files = folder / "spec" / "model" / corner
    return {
        "figures": read_figures(files / "command.log", WANTED),
        "rejection": read_spectrum(files / "model_rejection.txt", REJECTION_COLUMNS),
        "noise": read_spectrum(files / "model_noise.txt", NOISE_COLUMNS),
    }


def temperature_folders(folder):
    found = {}
    for path in sorted(folder.glob("tt_temp_*")) if folder.is_dir() else []:
        match = TEMPERATURE_FOLDER.match(path.name)
        if match:
            found[float(match.group(1))] = path
    return found


def temperature_runs(failures):
    folder = ROOT / RUNS / "temperature"
    runs = {}
    try:
        check_run(ROOT / RUNS / "logs" / "temperature.status", folder / "spec" / "table.md",
                  RUNS / "logs" / "temperature.log")
    except RecordError as error:
        failures.append(f"temperature run: {error}")
        return runs
    folders = temperature_folders(folder / "spec" / "model")
    for temperature in TEMPERATURES:
        try:
            if float(temperature) not in folders:
                raise RecordError(f"no run folder in {RUNS / 'temperature' / 'spec' / 'model'}")
            runs[temperature] = read_figures(folders[float(temperature)] / "command.log", WANTED)
        except RecordError as error:
            failures.append(f"tt at {temperature} C: {error}")
    return runs


def run_info(name):
    return read_text(ROOT / RUNS / name).strip()


# Formatting

def figure_table(columns, figures):
    """One line for the model's figure and one for the transistors', a column for each run."""
    lines = []
    for label, unit, model_name, transistor_name in FIGURES:
        for source, name in (("model", model_name), ("transistors", transistor_name)):
            if name is None:
                continue
            cells = [number(figures[key][name]) if key in figures else "failed" for key in columns]
            lines.append([f"{label} ({unit})", source] + cells)
    return lines


def limit_words(row):
    return f"at least {number(row['min'])}" if "min" in row else f"at most {number(row['max'])}"


def misses(limits, records):
    """Table lines for every row missed by a figure, one for each row and source.

    records holds (record, figures by run) pairs, where record names all of the runs ("crossing corner").
    """
    lines = []
    for row_name, names in JUDGED.items():
        row = limits[row_name]
        for name in names:
            places, worst = [], None
            for record, figures in records:
                missed = [key for key, values in figures.items()
                          if ("min" in row and values[name] < row["min"]) or ("max" in row and values[name] > row["max"])]
                if missed and len(missed) == len(figures):
                    places.append(f"every {record}")
                else:
                    places += [f"{key}" for key in missed]
                for key in missed:
                    value = figures[key][name]
                    if worst is None or ("min" in row and value < worst[0]) or ("max" in row and value > worst[0]):
                        worst = (value, key)
            if worst:
                source = "model against transistors" if name.startswith("ugf_error") else \
                    "model" if "_model_" in name else "transistors"
                lines.append([row_name, f"{limit_words(row)} {row['unit']}", "stretch" if row.get("stretch") else "binding",
                              source, ", ".join(places), f"{number(worst[0])} {row['unit']} at {worst[1]}"])
    return lines


# Plots

def source_line(commit, command):
    return f"Run: {command}, CORNER = every crossing corner and tt; commit {commit} (make records)"


def plot_spectra(runs, names, key, ylabel, title, image, commit, command, scale=1.0, log=False):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.21)
    for colour, corner in zip(COLOURS, names):
        if corner not in runs:
            continue
        freq, modelled, measured = runs[corner][key]
        draw = axis.loglog if log else axis.semilogx
        draw(freq, modelled * scale, color=colour, linewidth=1.1)
        draw(freq, measured * scale, color=colour, linewidth=1.1, linestyle="--")
    handles = [Line2D([], [], color=colour, linewidth=1.1, label=corner)
               for colour, corner in zip(COLOURS, names) if corner in runs]
    handles += [Line2D([], [], color="0.4", linewidth=1.1, label="model"),
                Line2D([], [], color="0.4", linewidth=1.1, linestyle="--", label="transistors")]
    axis.legend(handles=handles, fontsize=6.5, frameon=False, ncols=2,
                loc="lower left")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.set_xlim(1e3, 1e8)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.tick_params(labelsize=7.5)
    figure.suptitle(title, fontsize=9.5)
    figure.text(0.01, 0.01, textwrap.fill(source_line(commit, command), 150), fontsize=5.5, color="0.35",
                va="bottom")
    figure.savefig(ROOT / IMAGES / image, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return image


# Page

def crossing_section(corners, names, runs, commit, command, images):
    lines = ["## Crossing corners", ""]
    lines += [
        f"`{command}` ran for every corner below, on commit {commit}. "
        "The crossing configuration serves the core as its schematic, without the wiring capacitance of its "
        "layout (the top level keeps its wire-load estimates), so these figures are not those of the extracted "
        "core. The tt column is there for comparison with the extracted core at 27 C below.",
        "",
    ]
    lines += table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[name, corners[name]["process"], number(corners[name]["vdd"]), number(corners[name]["temp"]),
          corners[name].get("res", "nominal"), corners[name].get("cap", "nominal")] for name in names],
    )
    lines += ["", "### Figures", ""]
    lines += table(["Figure", "From"] + names, figure_table(names, {name: runs[name]["figures"] for name in runs}))
    lines += ["", "### Spectra", ""]
    lines += [
        "Both plots are at 20 mA and the corner's supply. Solid lines are the model and dashed lines the "
        "transistors, one colour a corner.",
        "",
    ]
    lines += [f"![{alt}](img/{image})" for alt, image in images]
    return lines + [""]


def temperature_section(runs, commit, command):
    columns = [f"{temperature} C" for temperature in TEMPERATURES]
    figures = {f"{temperature} C": values for temperature, values in runs.items()}
    lines = ["## Temperature at tt", ""]
    lines += [
        f"`{command}` ran once on commit {commit}, with signoff sweeping the temperature at the tt corner "
        "(tt process, 1.8 V supply, nominal resistors and capacitors). "
        "This configuration simulates the extracted core (capacitance only) inside the regulator, "
        "and the rest of the regulator from its schematics.",
        "",
    ]
    lines += table(["Figure", "From"] + columns, figure_table(columns, figures))
    return lines + [""]


def write(args):
    failures = []
    limits = read_limits()
    corners, names = read_corners()
    try:
        commit = run_info("commit")
        crossing_command = run_info("crossings.command")
        temperature_command = run_info("temperature.command")
    except RecordError as error:
        print(f"records: {error}; make records writes it", file=sys.stderr)
        return 1

    crossing = {}
    for corner in names:
        try:
            crossing[corner] = crossing_run(corner)
        except RecordError as error:
            failures.append(f"{corner}: {error}")
    temperature = temperature_runs(failures)

    (ROOT / IMAGES).mkdir(parents=True, exist_ok=True)
    images = [
        ("Supply rejection at the crossing corners",
         plot_spectra(crossing, names, "rejection", "supply rejection (dB)",
                      "Supply rejection at 20 mA, model and transistors, schematic core",
                      "records_rejection.png", commit, crossing_command)),
        ("Output noise density at the crossing corners",
         plot_spectra(crossing, names, "noise", "output noise (nV/√Hz)",
                      "Output noise density at 20 mA, model and transistors, schematic core",
                      "records_noise.png", commit, crossing_command, scale=1e9, log=True)),
    ]

    found = misses(limits, [
        ("crossing corner", {name: run["figures"] for name, run in crossing.items()}),
        ("temperature", {f"{key} C": values for key, values in temperature.items()}),
    ])

    lines = [
        "<!-- Written by records/table.py from build/records (make records); edit the script, not this page. -->",
        "",
        "# Model records",
        "",
        "The model bench builds Mustep's loop, regulation, supply rejection and noise from block runs at one "
        "corner, and in the same run simulates the whole regulator on its transistors, so every figure comes "
        "in two versions. CI runs it at the locked corners. These records are too long for CI, so "
        "`make records` runs the bench at the crossing corners and over temperature, and records/table.py "
        "writes this page and its plots from those runs.",
        "",
        "## Runs",
        "",
    ]
    lines += table(
        ["Record", "Configuration", "Core", "Command"],
        [["Crossing corners", str(CROSSING_CONFIG), "schematic", f"`{crossing_command}`"],
         ["Temperature at tt", "signoff/mustep.toml", "extracted", f"`{temperature_command}`"]],
    )
    lines += [
        "",
        f"Both ran on commit {commit}. In each, the core's four blocks are also simulated alone, as schematics, "
        "for the model's block runs.",
        "",
        "## Where the figures come from",
        "",
        "The model's figures come from mustep/model.py, with parameters taken from the block decks in "
        "benches/model/ at the same corner and temperature. The transistors' figures come from "
        "benches/model/regulator.sp, which runs the whole regulator in the same bench run.",
        "",
    ]
    lines += table(
        ["Figure", "Model", "Transistors"],
        [
            ["Unity-gain frequency and phase margin", "loop of the EA, output stage, divider and Cout from "
             "their small-signal admittances", "loop gain by double injection between vout and vsense"],
            ["Load regulation", "output where the EA balances, at 20 mA less at 0.1 mA",
             "operating point at 20 mA less at 0.1 mA"],
            ["Line regulation", "the same balance at 1.95 V less at 1.75 V, per volt",
             "operating points at 1.95 V and 1.75 V"],
            ["Switchover current", "load at which Mp2 carries 10% of it, from the stage's DC sweep",
             "not measured by this bench (the stability bench prints it as switch_ma)"],
            ["Supply rejection", "closed-loop gain from vin to vout at 20 mA", "AC run at 20 mA"],
            ["Output noise", "EA, reference and divider noise through the loop at 20 mA, 10 kHz to 10 MHz",
             ".noise at 20 mA, 10 kHz to 10 MHz"],
        ],
    )
    lines += [""]
    lines += crossing_section(corners, names, crossing, commit, crossing_command, images)
    lines += temperature_section(temperature, commit, temperature_command)

    lines += ["## Misses and failed runs", ""]
    lines += [
        "Each figure of these runs is held to the limit of the specification's row that it stands in for, "
        "although the rows themselves are judged by the row benches. The noise and psr_1mhz rows are stretch "
        "rows, which gate nothing, and the row benches judge them at the locked corners only. A model_ugf miss means that the model's and the transistors' unity "
        "crossings lie apart at that corner. Where the loop gain runs close to unity over a wide band, a "
        "fraction of a dB moves the crossing far, so the loop curves (model_loop_TAG.txt and "
        "regulator_loop_LOAD.txt in the run folder) and the run's regulator.log, which gives the operating "
        "points, are the place to look. The note 'Model crossover where the loop gain is flat' reads one "
        "such case.",
        "",
    ]
    if found:
        lines += table(["Row", "Limit", "Kind", "From", "Missed at", "Worst"], found) + [""]
    lines += [f"- failed: {failure}" for failure in failures]
    if not found and not failures:
        lines.append("Every run finished and every figure met its row's limit.")
    (ROOT / args.output).write_text("\n".join(lines).rstrip() + "\n")

    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"wrote {args.output}, {IMAGES / images[0][1]} and {IMAGES / images[1][1]}")
    if failures:
        print(f"records: {len(failures)} failed runs or unreadable records", file=sys.stderr)
    return 1 if failures else 0


def list_runs(args):
    if args.what == "corners":
        print(" ".join(read_corners()[1]))
    else:
        print(",".join(str(temperature) for temperature in TEMPERATURES))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write_parser = commands.add_parser("write", help="write the page and plots from build/records")
    write_parser.add_argument("--output", type=Path, default=OUTPUT)
    write_parser.set_defaults(run=write)
    list_parser = commands.add_parser("list", help="print what make runs")
    list_parser.add_argument("what", choices=["corners", "temperatures"])
    list_parser.set_defaults(run=list_runs)
    args = parser.parse_args()
    try:
        return args.run(args)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
