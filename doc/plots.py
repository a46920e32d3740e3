#!/usr/bin/env python3
"""Draws the datasheet plots in doc/img from the runs that make datasheet leaves in build/datasheet."""

import os
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# One BLAS thread: the work is tiny, and the import alone would otherwise spin every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

from mustep.loopgain import MeasurementError, loop_gain, read_wrdata  # noqa: E402

RUNS = Path("build/datasheet")
IMAGES = Path("doc/img")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_COLOURS = {"tt": "black", "ss_cold": "#1f66c0", "ff_hot": "#d03020"}
CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LOOP_LOADS = [("0p1ma", "0.1 mA"), ("2ma", "2 mA"), ("20ma", "20 mA"), ("sw3", "switchover")]
LOOP_COLOURS = ["#1f66c0", "#2a9d3f", "#d03020", "#8a4fc0"]
MODEL_LOADS = [("0p1ma", "0.1m"), ("2ma", "2m"), ("20ma", "20m")]

# 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100


class InputError(Exception):
    pass


# Run folders

def run_file(corner, bench, name):
    path = RUNS / corner / bench / "spec" / bench / corner / name
    if not path.is_file():
        raise InputError(f"{path} is missing; make datasheet writes it")
    return path


def columns(corner, bench, name, names, reach):
    # A run cut short still leaves a well-formed file, so its scale must reach the analysis end.
    path = run_file(corner, bench, name)
    values = read_wrdata(path, names)
    if values[0][-1] < reach * (1 - 1e-6):
        raise InputError(f"{path}: {names[0]} ends at {values[0][-1]:.4g}, short of {reach:.4g}")
    return values


def printed_figure(corner, bench, name):
    path = run_file(corner, bench, "run.log")
    values = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines print {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise InputError(f"{path}: {name} is not a number: {values[0]}") from None


def read_run():
    facts = {}
    for name in ["commit", "command"]:
        path = RUNS / name
        if not path.is_file():
            raise InputError(f"{path} is missing; make datasheet writes it")
        text = path.read_text().strip()
        if not text or "\n" in text:
            raise InputError(f"{path} should hold one line")
        facts[name] = text
    if "BENCH" not in facts["command"] or "CORNER" not in facts["command"]:
        raise InputError(f"{RUNS / 'command'} names no BENCH and CORNER: {facts['command']}")
    return facts


# Inputs, all read before anything is drawn

def read_inputs():
    data = {"loadstep": {}, "loop": {}, "switch_ma": {}, "psr": {}, "noise": {}, "startup": {}, "model": {}}
    for corner in CORNERS:
        data["loadstep"][corner] = columns(corner, "loadstep", "loadstep.txt", ["time", "vout", "iload"], 100e-6)
        data["psr"][corner] = columns(corner, "psr", "psr.txt", ["frequency", "rejection"], 100e6)
        data["noise"][corner] = columns(corner, "noise", "noise.txt", ["frequency", "onoise_spectrum"], 10e6)
        data["startup"][corner] = columns(corner, "startup", "startup_75.txt", ["time", "vout", "en"], 40e-6)
        data["switch_ma"][corner] = printed_figure(corner, "stability", "switch_ma")
        for tag, _ in LOOP_LOADS:
            name = f"loop_{tag}.txt"
            freq, tv_re, tv_im, ti_re, ti_im = columns(
                corner, "stability", name, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"], 1e9
            )
            with np.errstate(all="ignore"):
                gain = loop_gain(tv_re + 1j * tv_im, ti_re + 1j * ti_im)
            if not np.all(np.isfinite(gain)) or np.any(gain == 0):
                raise InputError(f"{run_file(corner, 'stability', name)}: loop gain is zero or not finite")
            data["loop"][corner, tag] = (freq, gain)
    for tag, load in MODEL_LOADS:
        freq, t_re, t_im = columns("tt", "model", f"model_loop_{tag}.txt", ["frequency", "t_re", "t_im"], 1e9)
        measured = columns("tt", "model", f"regulator_loop_{load}.txt",
                           ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"], 1e9)
        if not np.array_equal(freq, measured[0]):
            raise InputError(f"model_loop_{tag}.txt and regulator_loop_{load}.txt differ in frequency")
        with np.errstate(all="ignore"):
            gain = loop_gain(measured[1] + 1j * measured[2], measured[3] + 1j * measured[4])
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise InputError(f"regulator_loop_{load}.txt: loop gain is zero or not finite")
        data["model"][tag] = (freq, t_re + 1j * t_im, gain)
    return data


# Figure frame

def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(
        rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
        gridspec_kw={"height_ratios": heights} if heights else None,
    )
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.21, hspace=0.12)
    return figure, list(axes[:, 0])


def source_line(run, bench, corners=CORNERS):
    command = run["command"].replace("BENCH", bench)
    corners = ", ".join(corners)
    return f"Run: {command}, CORNER = {corners}; commit {run['commit']} (make datasheet)"


def finish(figure, axes, title, run, bench, name, corners=CORNERS):
    figure.suptitle(title, fontsize=9.5)
    figure.text(0.01, 0.01, textwrap.fill(source_line(run, bench, corners), 150), fontsize=5.5, color="0.35",
                va="bottom")
    for axis in axes:
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=7.5)
    figure.savefig(IMAGES / name, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return name


def corner_legend(axis, **options):
    axis.legend(fontsize=7, frameon=False, **options)


# Plots

def plot_loadstep(data, run):
    # Both edges last 1 us and the output settles within 2 us, so each edge gets its own window.
    figure, axes = plt.subplots(
        2, 2, figsize=SIZE, dpi=DPI, sharex="col", sharey="row", gridspec_kw={"height_ratios": [3, 1]}
    )
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.21, hspace=0.12, wspace=0.06)
    windows = [(39.5, 43.5, "rising load"), (69.5, 73.5, "falling load")]
    for column, (begin, end, label) in enumerate(windows):
        top, bottom = axes[0, column], axes[1, column]
        for corner in CORNERS:
            time, vout, iload = data["loadstep"][corner]
            inside = (time >= begin * 1e-6) & (time <= end * 1e-6)
            top.plot(time[inside] * 1e6, vout[inside], color=CORNER_COLOURS[corner], linewidth=1, label=corner)
            bottom.plot(time[inside] * 1e6, iload[inside] * 1e3, color=CORNER_COLOURS[corner], linewidth=1)
        top.set_xlim(begin, end)
        bottom.set_xticks(np.arange(begin + 0.5, end, 1))
        top.set_title(label, fontsize=8)
        bottom.set_xlabel("time (µs)", fontsize=8)
    axes[0, 0].set_ylabel("vout (V)", fontsize=8)
    axes[1, 0].set_ylabel("load (mA)", fontsize=8)
    corner_legend(axes[0, 1], loc="lower right")
    return finish(figure, list(axes.flat),
                  "Load step 0.1 → 20 → 0.1 mA, 1 µs edges, at tt, ss_cold and ff_hot",
                  run, "loadstep", "mustep_loadstep.png")


def wrapped_phase(T):
    # Wrap into (-180, 180] and break the line at each wrap, so no vertical stroke is drawn.
    phase = np.degrees(np.angle(T))
    jumps = np.flatnonzero(np.abs(np.diff(phase)) > 180) + 1
    return np.insert(phase, jumps, np.nan), jumps


def loop_axes(magnitude, phase):
    magnitude.axhline(0, color="0.4", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (°)", fontsize=8)
    phase.set_ylim(-180, 180)
    phase.set_yticks([-180, -90, 0, 90, 180])
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    phase.set_xlim(10, 1e9)


def plot_loopgain(data, run):
    figure, (magnitude, phase) = new_figure(2, [1, 1])
    # tt last, so it is drawn over the lighter corners
    for corner in reversed(CORNERS):
        tt = corner == "tt"
        for (tag, label), colour in zip(LOOP_LOADS, LOOP_COLOURS):
            freq, T = data["loop"][corner, tag]
            wrapped, jumps = wrapped_phase(T)
            style = {
                "color": colour,
                "linestyle": CORNER_STYLES[corner],
                "linewidth": 1.2 if tt else 0.8,
                "alpha": 1 if tt else 0.45,
            }
            if tag == "sw3":
                label = f"switchover, {data['switch_ma']['tt']:.2f} mA"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(T)), label=label if tt else None, **style)
            phase.semilogx(np.insert(freq, jumps, np.nan), wrapped, **style)
    loop_axes(magnitude, phase)
    corner_legend(magnitude, loc="lower left")
    for corner in CORNERS:
        phase.plot([], [], color="0.3", linestyle=CORNER_STYLES[corner], label=corner)
    corner_legend(phase, loc="lower left", ncols=3)
    switch = ", ".join(f"{data['switch_ma'][corner]:.2f} mA at {corner}" for corner in CORNERS[1:])
    return finish(figure, [magnitude, phase],
                  f"Loop gain at the vsense break, tt solid, ss_cold and ff_hot light\n"
                  f"(switchover load {switch})",
                  run, "stability", "mustep_loopgain.png")


def plot_psr(data, run):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        freq, rejection = data["psr"][corner]
        axis.semilogx(freq, rejection, color=CORNER_COLOURS[corner], linewidth=1.1, label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    corner_legend(axis, loc="upper right")
    return finish(figure, [axis], "Supply rejection at 20 mA, at tt, ss_cold and ff_hot",
                  run, "psr", "mustep_psr.png")


def plot_noise(data, run):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        freq, density = data["noise"][corner]
        axis.loglog(freq, density * 1e9, color=CORNER_COLOURS[corner], linewidth=1.1, label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise (nV/√Hz)", fontsize=8)
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=[1, 2, 5]))
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    corner_legend(axis, loc="upper right")
    return finish(figure, [axis], "Output noise density at 20 mA, at tt, ss_cold and ff_hot",
                  run, "noise", "mustep_noise.png")


def plot_startup(data, run):
    figure, (top, bottom) = new_figure(2, [1, 3])
    for corner in CORNERS:
        time, vout, en = data["startup"][corner]
        # en rises at 1 us
        start = (time - 1e-6) * 1e6
        top.plot(start, en, color=CORNER_COLOURS[corner], linewidth=1)
        bottom.plot(start, vout, color=CORNER_COLOURS[corner], linewidth=1, label=corner)
    top.set_ylabel("en (V)", fontsize=8)
    bottom.set_ylabel("vout (V)", fontsize=8)
    bottom.set_xlabel("time from enable (µs)", fontsize=8)
    bottom.set_xlim(-1, 39)
    corner_legend(bottom, loc="lower right")
    return finish(figure, [top, bottom], "Start-up into 75 Ω (20 mA) from 0 V, at tt, ss_cold and ff_hot",
                  run, "startup", "mustep_startup.png")


def plot_model_loop(data, run):
    figure, (magnitude, phase) = new_figure(2, [1, 1])
    for (tag, load), colour in zip(MODEL_LOADS, LOOP_COLOURS):
        freq, modelled, measured = data["model"][tag]
        label = load.replace("m", " mA")
        for T, style, name in ((measured, "-", f"{label}, transistors"), (modelled, "--", f"{label}, model")):
            wrapped, jumps = wrapped_phase(T)
            magnitude.semilogx(freq, 20 * np.log10(np.abs(T)), color=colour, linestyle=style, linewidth=1,
                               label=name)
            phase.semilogx(np.insert(freq, jumps, np.nan), wrapped, color=colour, linestyle=style, linewidth=1)
    loop_axes(magnitude, phase)
    corner_legend(magnitude, loc="lower left", ncols=2)
    name = finish(figure, [magnitude, phase],
                  "Loop gain at the vsense break at tt: extracted regulator solid, model dashed",
                  run, "model", "mustep_model_loop.png", ["tt"])
    return name


# Index of the plots

PLOTS = [
    (plot_loadstep, "loadstep", CORNERS),
    (plot_loopgain, "stability", CORNERS),
    (plot_psr, "psr", CORNERS),
    (plot_noise, "noise", CORNERS),
    (plot_startup, "startup", CORNERS),
    (plot_model_loop, "model", ["tt"]),
]


def write_index(names, run):
    lines = [
        f"Written by doc/plots.py (make datasheet) from the runs in {RUNS}.",
        "The core and the divider are simulated as their extracted layouts (capacitance only). Mp2,",
        "the soft-start block and the output capacitor are simulated from their schematics.",
        "",
    ]
    for name, bench, corners in names:
        lines += [
            name,
            f"  command: {run['command'].replace('BENCH', bench)}",
            f"  corners: {' '.join(corners)}",
            f"  commit:  {run['commit']}",
            "",
        ]
    (IMAGES / "plots.txt").write_text("\n".join(lines))


def main():
    os.chdir(ROOT)
    try:
        run = read_run()
        data = read_inputs()
    except (OSError, InputError, MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    IMAGES.mkdir(parents=True, exist_ok=True)
    names = [(plot(data, run), bench, corners) for plot, bench, corners in PLOTS]
    write_index(names, run)
    for name, _, _ in names:
        print(f"plots: {IMAGES / name}, {(IMAGES / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
