#!/usr/bin/env python3
"""Writes doc/crossings.md from the run folders that make crossings and make mismatch leave in build/."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mustep.pages import (  # noqa: E402
    FIGURE_LINE,
    PageError,
    number,
    read_status,
    read_table,
    read_text,
    run_counts,
    table,
)

CONFIG = Path("crossings/mustep_crossings.toml")
OUTPUT = Path("doc/crossings.md")
CROSSINGS = Path("build/crossings")
MISMATCH = Path("build/mismatch")

# Figures shown at each corner
BLOCK_FIGURES = {
    "blk_ea": ["g1_max_v", "g1_min_v", "ea_offset_mv", "ea_iq_ua", "mp1_ma", "ea_gain_db", "ea_ugf_mhz"],
    "blk_dynbias": ["ratio_0p1ma", "ratio_0p5ma", "dyn_clamp_ua", "clamp_mp1_ma"],
    "blk_sense": ["g2_off_v", "g2_off_drop_mv", "threshold_ua", "mp2_ma_at_40ua"],
    "blk_mp1": ["sense_ratio_0p1ma", "sense_ratio_1ma", "vsg_8ua_v"],
    "blk_mp2": ["ion_ma", "ileak_ua", "bias_ma", "cgate_pf", "cgd_pf", "gm_ms"],
    "blk_divider": ["current_ua", "ratio", "ratio_error_pct", "noise_uvrms", "noise_expected_uvrms", "noise_ratio"],
    "blk_softstart": ["rise_us", "settled_8us_pct", "final_error_mv", "vrefs_off_mv"],
    "blk_cout": ["cout_pf", "unit_pf", "density_ff_um2"],
}
LOOP_FIGURES = {
    "stability": ["switch_ma", "mp1_20ma_ma", "pm_noload_deg", "pm_ring_0ma_deg"],
    "startup": ["settle_us", "peak_v"],
    "psr": ["psr_10k_db", "psr_1m_db", "mp1_20ma_1p75v_ma"],
}
CROSSING_BENCHES = list(LOOP_FIGURES) + list(BLOCK_FIGURES)

# Figures over the mismatch samples, each with the end that is worse
MISMATCH_FIGURES = {
    "stability": [
        ("switch_ma", "least"),
        ("mp1_20ma_ma", "least"),
        ("pm_0p1ma_deg", "least"),
        ("pm_2ma_deg", "least"),
        ("pm_20ma_deg", "least"),
        ("pm_switch_deg", "least"),
        ("pm_noload_deg", "least"),
        ("pm_ring_0ma_deg", "least"),
    ],
    "startup": [("settle_us", "greatest"), ("peak_v", "greatest")],
}
# The margin near the switchover is least at ff_hot, so the stability bench's samples run there too.
MISMATCH_RUNS = [("stability", "tt"), ("startup", "tt"), ("stability", "ff_hot")]

SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
RunError = PageError


def read_config():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"] + config["corner"]}
    rows = limits["spec"] + config["spec"]
    return corners, [corner["name"] for corner in config["corner"]], rows


def crossing_corners(own_corners):
    return ["tt"] + own_corners


def mismatch_samples(rows, bench):
    counts = [row.get("samples", 0) for row in rows if row["figure"].split(".")[0] == bench]
    return max(counts, default=0)


# Run folders

def read_figures(folder, names):
    """Every value printed under each name in a run's logs; a name missing or not a finite number fails."""
    found = {}
    logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    for log in logs:
        for line in read_text(log).splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise RunError(f"{match.group(1)} reads '{match.group(2)}' in {log}") from None
                if not math.isfinite(value):
                    raise RunError(f"{match.group(1)} is {value} in {log}")
                found.setdefault(match.group(1), []).append(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{', '.join(missing)} not printed in {folder}")
    return found


def read_rows(out, about_names):
    """Rows of the table that signoff sim leaves, each with the name of its row in the limits."""
    rows = read_table(out / "spec" / "table.md")
    for row in rows:
        row["name"] = about_names.get(row["Row"], row["Row"])
    return rows


def check_run(status, rows):
    if run_counts(status, [row["Status"] for row in rows]):
        return
    unread = [f"{row['name']} {row['Status']}" for row in rows if not row["Status"].startswith(("met", "missed"))]
    raise RunError(f"signoff sim exited {status}" + (f" ({'; '.join(unread)})" if unread else ""))


def read_run_info(folder):
    return read_text(folder / "commit").strip(), read_text(folder / "command").strip()


# Formatting

def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def rc_words(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res, cap


def row_cell(row):
    if row is None:
        return "not run"
    if row["Status"].startswith("missed"):
        return f"**{row['Worst']}, missed**"
    return row["Worst"]


# Sections

def crossing_section(corners, own, rows_config, failures, misses):
    about_names = {row["about"]: row["name"] for row in rows_config if "about" in row}
    names = crossing_corners(own)
    lines = ["## Crossing corners", ""]
    if not (ROOT / CROSSINGS / "commit").exists():
        return lines + ["No crossing run is in build/crossings, so this section is empty. `make crossings` makes one.", ""]
    commit, command = read_run_info(ROOT / CROSSINGS)

    lines += table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[name, corners[name]["process"], number(corners[name]["vdd"]), number(corners[name]["temp"]), *rc_words(corners[name])]
         for name in names],
    )
    lines += [
        "",
        f"The run is `make crossings` on commit {commit}, which runs `{command}` for every bench and corner, "
        "with the core as its extracted layout (capacitance only) and the other blocks as schematics with the wire-load "
        "estimates that they hold at that commit. The tt column is there for comparison.",
        "",
    ]

    figures, rows = {}, {}
    for corner in names:
        for bench in CROSSING_BENCHES:
            out = ROOT / CROSSINGS / corner / bench
            wanted = LOOP_FIGURES.get(bench) or BLOCK_FIGURES[bench]
            try:
                status = read_status(ROOT / CROSSINGS / "logs" / f"{corner}.{bench}.status")
                run_rows = read_rows(out, about_names) if (out / "spec" / "table.md").exists() else []
                check_run(status, run_rows)
                figures[corner, bench] = read_figures(out / "spec" / bench / corner, wanted)
                for row in run_rows:
                    rows[row["name"], corner] = row
                    if row["Status"].startswith("missed"):
                        misses.append(f"{row['name']} at {corner}: {row['Worst']} {row['Unit']} ({row['Limit']})")
            except RunError as error:
                failures.append(f"{bench} at {corner}: {error}")

    row_names = list(dict.fromkeys(name for name, _ in rows))
    limits = {name: f"{row['Limit']} {row['Unit']}" for (name, _), row in rows.items()}
    lines += ["### Rows", "", "Each cell is the worst value at that corner."]
    lines += [""] + table(["Row", "Limit"] + names, [[name, limits[name]] + [row_cell(rows.get((name, c))) for c in names] for name in row_names])

    def figure_table(benches):
        out = []
        for bench in benches:
            wanted = LOOP_FIGURES.get(bench) or BLOCK_FIGURES[bench]
            for name in wanted:
                cells = [span(figures[c, bench][name]) if (c, bench) in figures else "failed" for c in names]
                out.append([bench, name] + cells)
        return table(["Bench", "Figure"] + names, out)

    lines += ["", "### Stability, supply rejection and start-up figures with no row", ""]
    lines += ["A figure printed more than once (settle_us and peak_v for each start-up case) is given as its range.", ""]
    lines += figure_table(LOOP_FIGURES)
    lines += ["", "### Block benches", ""]
    lines += figure_table(BLOCK_FIGURES)
    return lines + [""]


def mismatch_section(rows_config, failures, misses):
    about_names = {row["about"]: row["name"] for row in rows_config if "about" in row}
    lines = ["## Mismatch", ""]
    if not (ROOT / MISMATCH / "commit").exists():
        return lines + ["No mismatch run is in build/mismatch, so this section is empty. `make mismatch` makes one.", ""]
    commit, command = read_run_info(ROOT / MISMATCH)

    stats, rows, seeds = [], [], set()
    for bench, corner in MISMATCH_RUNS:
        wanted = MISMATCH_FIGURES[bench]
        out = ROOT / MISMATCH / corner / bench
        count = mismatch_samples(rows_config, bench)
        try:
            status = read_status(ROOT / MISMATCH / "logs" / f"{corner}.{bench}.status")
            run_rows = read_rows(out, about_names)
            check_run(status, run_rows)
            names = [name for name, _ in wanted]
            nominal = read_figures(out / "spec" / bench / corner, names)
            samples = []
            for index in range(1, count + 1):
                folder = out / "spec" / bench / f"{corner}_sample_{index}"
                samples.append(read_figures(folder, names))
                seeds.update(int(seed) for seed in SEED_LINE.findall(read_text(folder / "run.sp")))
            for name, end in wanted:
                pick = min if end == "least" else max
                worst = [pick(sample[name]) for sample in samples]
                mean = statistics.fmean(worst)
                sigma = statistics.stdev(worst) if len(worst) > 1 else 0.0
                stats.append([bench, corner, f"{name} ({end})", number(pick(nominal[name])), number(mean), number(3 * sigma),
                              number(min(worst)), number(max(worst))])
            for row in run_rows:
                rows.append([row["name"], f"{row['Limit']} {row['Unit']}", row["Worst"], row["Where"], row["Status"]])
                if row["Status"].startswith("missed"):
                    misses.append(f"{row['name']} at {row['Where']}: {row['Worst']} {row['Unit']} ({row['Limit']})")
        except RunError as error:
            failures.append(f"{bench} mismatch at {corner}: {error}")

    counts = sorted({mismatch_samples(rows_config, bench) for bench, _ in MISMATCH_RUNS})
    seed_words = f"seeds {min(seeds)} to {max(seeds)}" if seeds else "seeds unread"
    runs = ", ".join(f"{bench} at {corner}" for bench, corner in MISMATCH_RUNS)
    lines += [
        f"The run is `make mismatch` on commit {commit}, which runs `{command}` for {runs}. "
        f"It draws {' and '.join(map(str, counts))} mismatch samples ({seed_words}) with the core as its extracted layout, "
        "and runs the nominal deck once more.",
        "",
        "A figure printed more than once in a run (pm_switch_deg at each load around the switchover, "
        "settle_us and peak_v for each start-up case) counts at its worse end, as named beside it. "
        "The statistics are over the samples, and 3 sigma is three standard deviations of the samples.",
        "",
    ]
    lines += table(["Bench", "Corner", "Figure", "Nominal", "Mean", "3 sigma", "Least", "Greatest"], stats)
    lines += ["", "Rows as signoff sim judged them in the same runs:", ""]
    lines += table(["Row", "Limit", "Worst", "Where", "Status"], rows)
    return lines + [""]


def write(args):
    corners, own, rows_config = read_config()
    failures, misses = [], []
    lines = [
        "<!-- Written by crossings/table.py from build/crossings and build/mismatch; edit the script, not this page. -->",
        "",
        "# Crossing corners and mismatch",
        "",
        "The locked corners pair slow devices with cold, low supply and high resistance and capacitance, "
        "and fast devices with hot, high supply and low resistance and capacitance. "
        "The crossing corners break those pairings within the specification's ranges, and each block bench, "
        "the stability, supply-rejection and start-up benches run once at each of them. "
        "The mismatch run repeats the stability and start-up benches over fixed-seed samples at tt, "
        "and the stability bench at ff_hot. "
        "Neither run is part of CI. This page is written by crossings/table.py from the run folders.",
        "",
    ]
    lines += crossing_section(corners, own, rows_config, failures, misses)
    lines += mismatch_section(rows_config, failures, misses)
    lines += ["## Misses and failed runs", ""]
    absent = [f"- not run: {name} (build/{name} is empty)" for name in ("crossings", "mismatch")
              if not (ROOT / "build" / name / "commit").exists()]
    lines += [f"- missed: {miss}" for miss in misses] + [f"- failed: {failure}" for failure in failures] + absent
    if not misses and not failures and not absent:
        lines.append("Every run finished and every row was met.")
    (ROOT / args.output).write_text("\n".join(lines).rstrip() + "\n")

    for miss in misses:
        print(f"missed: {miss}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"wrote {args.output}")
    if failures:
        print(f"{len(failures)} failed runs or missing figures", file=sys.stderr)
    return 1 if failures else 0


def list_runs(args):
    corners, own, rows_config = read_config()
    if args.what == "corners":
        print(" ".join(crossing_corners(own)))
    elif args.what == "benches":
        print(" ".join(CROSSING_BENCHES))
    else:
        print(" ".join(f"{bench}@{corner}" for bench, corner in MISMATCH_RUNS))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write_parser = commands.add_parser("write", help="write the page from the run folders")
    write_parser.add_argument("--output", type=Path, default=OUTPUT)
    write_parser.set_defaults(run=write)
    list_parser = commands.add_parser("list", help="print what make runs")
    list_parser.add_argument("what", choices=["corners", "benches", "mismatch"])
    list_parser.set_defaults(run=list_runs)
    args = parser.parse_args()
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
