#!/usr/bin/env python3
"""Writes the datasheet's table of figures, doc/datasheet_figures.rst, from the make datasheet runs."""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mustep.pages import PageError, read_status, read_table, run_counts  # noqa: E402

RUNS = Path("build/datasheet")
LIMITS = [Path("signoff/mustep.limits.toml"), Path("signoff/mustep.toml")]
OUTPUT = Path("doc/datasheet_figures.rst")
CORNERS = ["tt", "ss_cold", "ff_hot"]

# label, bench, figure, unit, source
# A figure that the model prints beside its transistor counterpart follows it in the table.
TABLE = [
    ("Output error, 0.1 to 20 mA, worst of 30 mismatch samples", "loadsweep", "error_pct", "%", "extracted"),
    ("Output error after the trim, 0.1 to 20 mA, worst of 30 mismatch samples", "trim", "trimmed_error_pct", "%",
     "extracted"),
    ("Output error after the trim, residual", "model", "trim_residual_model_pct", "%", "model"),
    ("Output error at code 16, 27 C, 1.8 V, 1 mA, worst of 30 samples", "trim", "untrimmed_error_pct", "%",
     "extracted"),
    ("Trim step, largest, worst of 30 samples", "trim", "trim_step_max_pct", "%", "extracted"),
    ("Trim step, least, worst of 30 samples", "trim", "trim_step_min_pct", "%", "extracted"),
    ("Trim step at code 16", "model", "trim_step_model_pct", "%", "model"),
    ("Output shift from code 16 at code 0, loaded through the register, 1 mA", "cosim", "shift_code0_pct", "%",
     "extracted"),
    ("Output shift from code 16 at code 31, loaded through the register, 1 mA", "cosim", "shift_code31_pct", "%",
     "extracted"),
    ("Shift through the register against the divider's taps, codes 0 and 31", "cosim", "trim_shift_error_pct", "%",
     "extracted"),
    ("Output with code 16 loaded again, against after reset", "cosim", "code16_return_pct", "%", "extracted"),
    ("Quiescent current, no load, ibias included", "iq", "iq_ua", "uA", "extracted"),
    ("Shutdown current, en at 0 V, ibias included", "iq", "shutdown_ua", "uA", "extracted"),
    ("Shutdown current, en at VIL (0.4 V), ibias included", "iq", "shutdown_vil_ua", "uA", "extracted"),
    ("Amplifier tail current, no load", "biasloop", "tail_0ma_ua", "uA", "schematic"),
    ("Amplifier tail current, 1 mA", "biasloop", "tail_1ma_ua", "uA", "schematic"),
    ("Amplifier tail current, 20 mA", "biasloop", "tail_20ma_ua", "uA", "schematic"),
    ("Bias-loop gain, worst of 0, 0.1, 0.3, 1, 2 and 20 mA", "biasloop", "bias_loop_gain", "", "schematic"),
    ("Folding sinks above saturation, no load", "biasloop", "sink_headroom_0ma_mv", "mV", "schematic"),
    ("Folding sinks above saturation, 20 mA", "biasloop", "sink_headroom_20ma_mv", "mV", "schematic"),
    ("Folding sinks' drain-source voltage, 20 mA", "stability", "sink_vds_20ma_mv", "mV", "extracted"),
    ("Folding sinks' drain-source voltage, dropout point", "dropout", "sink_vds_mv", "mV", "extracted"),
    ("Output difference, load ramped up and down", "nolatch", "latch_diff_pct", "%", "extracted"),
    ("Dropout at 20 mA", "dropout", "dropout_mv", "mV", "extracted"),
    ("Load regulation, 0.1 to 20 mA", "model", "load_regulation_transistors_mv", "mV", "extracted"),
    ("Load regulation, 0.1 to 20 mA", "model", "load_regulation_model_mv", "mV", "model"),
    ("Line regulation at 0.1 mA, 1.75 to 1.95 V", "model", "line_regulation_transistors_0p1ma_mv_per_v",
     "mV/V", "extracted"),
    ("Line regulation at 0.1 mA, 1.75 to 1.95 V", "model", "line_regulation_model_0p1ma_mv_per_v", "mV/V",
     "model"),
    ("Line regulation at 20 mA, 1.75 to 1.95 V", "model", "line_regulation_transistors_20ma_mv_per_v",
     "mV/V", "extracted"),
    ("Line regulation at 20 mA, 1.75 to 1.95 V", "model", "line_regulation_model_20ma_mv_per_v", "mV/V",
     "model"),
    ("Settled error at each level of the stepped load", "loadsteps", "settled_error_pct", "%", "extracted"),
    ("Ripple at the end of every dwell", "loadsteps", "ripple_mv", "mV", "extracted"),
    ("Undershoot, 0.1 to 20 mA in 1 us", "loadstep", "undershoot_mv", "mV", "extracted"),
    ("Overshoot, 20 to 0.1 mA in 1 us", "loadstep", "overshoot_mv", "mV", "extracted"),
    ("Undershoot, 0 to 20 mA in 1 us", "loadstep", "undershoot_0ma_mv", "mV", "extracted"),
    ("Overshoot, 20 to 0 mA in 1 us", "loadstep", "overshoot_0ma_mv", "mV", "extracted"),
    ("Switchover load (Mp2 carries 10%)", "stability", "switch_ma", "mA", "extracted"),
    ("Switchover load (Mp2 carries 10%)", "model", "switchover_model_ma", "mA", "model"),
    ("Mp1 current at 20 mA", "stability", "mp1_20ma_ma", "mA", "extracted"),
    ("Phase margin at 0.1 mA", "stability", "pm_0p1ma_deg", "deg", "extracted"),
    ("Phase margin at 2 mA", "stability", "pm_2ma_deg", "deg", "extracted"),
    ("Phase margin at 20 mA", "stability", "pm_20ma_deg", "deg", "extracted"),
    ("Phase margin, 0.7 to 2.5 x switchover and 1 mA", "stability", "pm_switch_deg", "deg", "extracted"),
    ("Phase margin with no load", "stability", "pm_noload_deg", "deg", "extracted"),
    ("Loop-break phase margin at 0.1 mA", "model", "pm_transistors_0p1ma_deg", "deg", "extracted"),
    ("Loop-break phase margin at 0.1 mA", "model", "pm_model_0p1ma_deg", "deg", "model"),
    ("Loop-break phase margin at 2 mA", "model", "pm_transistors_2ma_deg", "deg", "extracted"),
    ("Loop-break phase margin at 2 mA", "model", "pm_model_2ma_deg", "deg", "model"),
    ("Loop-break phase margin at 20 mA", "model", "pm_transistors_20ma_deg", "deg", "extracted"),
    ("Loop-break phase margin at 20 mA", "model", "pm_model_20ma_deg", "deg", "model"),
    ("Unity-gain frequency at 0.1 mA", "model", "ugf_transistors_0p1ma_mhz", "MHz", "extracted"),
    ("Unity-gain frequency at 0.1 mA", "model", "ugf_model_0p1ma_mhz", "MHz", "model"),
    ("Unity-gain frequency at 2 mA", "model", "ugf_transistors_2ma_mhz", "MHz", "extracted"),
    ("Unity-gain frequency at 2 mA", "model", "ugf_model_2ma_mhz", "MHz", "model"),
    ("Unity-gain frequency at 20 mA", "model", "ugf_transistors_20ma_mhz", "MHz", "extracted"),
    ("Unity-gain frequency at 20 mA", "model", "ugf_model_20ma_mhz", "MHz", "model"),
    ("Model against transistors, unity-gain frequency at 0.1 mA", "model", "ugf_error_0p1ma_pct", "%",
     "model"),
    ("Model against transistors, unity-gain frequency at 20 mA", "model", "ugf_error_20ma_pct", "%", "model"),
    ("Supply rejection at 10 kHz, 20 mA", "psr", "psr_10k_db", "dB", "extracted"),
    ("Supply rejection at 10 kHz, 20 mA", "model", "psr_model_10k_db", "dB", "model"),
    ("Supply rejection at 1 MHz, 20 mA", "psr", "psr_1m_db", "dB", "extracted"),
    ("Supply rejection at 1 MHz, 20 mA", "model", "psr_model_1m_db", "dB", "model"),
    ("Output noise, 10 kHz to 10 MHz, 20 mA", "noise", "noise_uvrms", "uVrms", "extracted, .noise"),
    ("Output noise, 10 kHz to 10 MHz, 20 mA", "model", "noise_model_uvrms", "uVrms", "model, .noise"),
    ("Output noise, error amplifier share", "model", "noise_ea_uvrms", "uVrms", "model, .noise"),
    ("Output noise, reference filter share", "model", "noise_reference_uvrms", "uVrms", "model, .noise"),
    ("Output noise, divider share", "model", "noise_divider_uvrms", "uVrms", "model, .noise"),
    ("Output error, systematic", "model", "error_systematic_pct", "%", "model"),
    ("Output error, EA offset share, 3 sigma", "model", "error_ea_3sigma_pct", "%", "model"),
    ("Output error, divider share, 3 sigma", "model", "error_divider_3sigma_pct", "%", "model"),
    ("Output error, systematic plus 3 sigma", "model", "error_model_pct", "%", "model"),
    ("Start-up, enable to within 2%", "startup", "settle_us", "us", "extracted"),
    ("Start-up peak", "startup", "peak_v", "V", "extracted"),
    ("Output 20 us after enable falls", "startup", "off_v", "V", "extracted"),
]


class InputError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a run log, as a list of values for each name."""
    figures = {}
    pattern = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
    for line in Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def corner_values(bench, figure, corner):
    """Every value of the figure in the bench's runs at the corner (a run a mismatch sample).

    A bench can print one figure several times (the stability bench prints pm_switch_deg once a
    load), and every value counts, as the row judges them all.
    """
    base = RUNS / corner / bench / "spec" / bench
    folders = sorted(base.glob(f"{corner}_sample_*")) or [base / corner]
    values = []
    for folder in folders:
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise InputError(f"{folder} holds no run log; make datasheet writes it")
        found = []
        for log in logs:
            found += read_figures(log).get(figure, [])
        if not found:
            raise InputError(f"{folder}: no '{figure} = number' line")
        values += found
    return values


def check_runs(runs=None):
    """Every run that make datasheet logged must count: exit 0, or exit 1 with its rows met or missed."""
    runs = RUNS if runs is None else runs
    statuses = sorted((runs / "logs").glob("*.status"))
    if not statuses:
        raise InputError(f"{runs}/logs holds no run status; make datasheet writes it")
    failed = []
    for path in statuses:
        corner, bench = path.name[: -len(".status")].split(".", 1)
        try:
            rows = read_table(runs / corner / bench / "spec" / "table.md")
            counts = run_counts(read_status(path), [row["Status"] for row in rows])
        except PageError as error:
            raise InputError(str(error)) from None
        if not counts:
            failed.append(f"{bench}@{corner}")
    if failed:
        raise InputError(f"failed runs: {' '.join(failed)}, logs in {runs}/logs")


def worst(values, figure, limits):
    """The sample that is worst against the limit of figure (BENCH.NAME), or the largest with no limit."""
    limit = limits.get(figure, {})
    if "min" in limit and "max" not in limit:
        return min(values)
    if "max" in limit and "min" not in limit:
        return max(values)
    return max(values, key=abs)


def limit_text(limit):
    parts = []
    if "min" in limit:
        parts.append(f"at least {limit['min']:g}")
    if "max" in limit:
        parts.append(f"at most {limit['max']:g}")
    text = " and ".join(parts)
    return text + (" (stretch)" if limit.get("stretch") else "")


def limits_text(rows):
    """Limits of every row on one figure; a row held at some corners only names them."""
    texts = []
    for row in rows:
        text = limit_text(row)
        if "corners" in row:
            text += " at " + ", ".join(row["corners"])
        texts.append(text)
    return "; ".join(texts)


def main():
    try:
        check_runs()
        limits, rows_by_figure = {}, {}
        for path in LIMITS:
            with path.open("rb") as handle:
                for row in tomllib.load(handle).get("spec", []):
                    limits[row["figure"]] = row
                    rows_by_figure.setdefault(row["figure"], []).append(row)
        commit = (RUNS / "commit").read_text().strip()
        command = (RUNS / "command").read_text().strip()

        rows = []
        for label, bench, figure, unit, source in TABLE:
            key = f"{bench}.{figure}"
            by_corner = {corner: worst(corner_values(bench, figure, corner), key, limits)
                         for corner in CORNERS}
            values = list(by_corner.values())
            row_limit = limits_text(rows_by_figure[key]) if key in limits else ""
            rows.append((label, f"{min(values):.4g}", f"{by_corner['tt']:.4g}", f"{max(values):.4g}",
                         unit, row_limit, source, key))
    except (OSError, InputError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    lines = [
        ".. Written by doc/figures.py from the make datasheet runs; edit the script, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 8 8 8 6 14 10 12",
        "",
    ]
    header = ("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "From", "Figure")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += [
        "",
        f"Run: ``make datasheet`` on commit {commit}, each bench by ``{command}``; the mismatch samples of",
        "loadsweep and trim by the same command with ``--samples 30``. Min and max are over tt, ss_cold and ff_hot,",
        "typ is tt, and a mismatch figure is the worst of its samples at each corner.",
        "",
    ]
    OUTPUT.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
