import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def test_reads_echo_and_meas_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: gmin\npsr_10k_db          =  5.246523e+01 at=  1.0e+04\n"
                   "iq_ua = 27.4\niq_ua = 99\nvout_v = -1.5e-3\nstray text = here\n")
    found = figures.read_figures(log)
    assert found == {"psr_10k_db": [pytest.approx(52.46523)], "iq_ua": [27.4, 99.0], "vout_v": [-1.5e-3]}


def test_worst_sample_against_the_limit_in_either_order():
    limits = {"loadsweep.error_pct": {"max": 2.0}, "stability.pm_2ma_deg": {"min": 45}}
    assert figures.worst([1.4, 0.2], "loadsweep.error_pct", limits) == 1.4
    assert figures.worst([0.2, 1.4], "loadsweep.error_pct", limits) == 1.4
    assert figures.worst([60.0, 52.0], "stability.pm_2ma_deg", limits) == 52.0
    assert figures.worst([52.0, 60.0], "stability.pm_2ma_deg", limits) == 52.0


def test_worst_of_a_signed_figure_with_a_lone_max_is_its_largest():
    limits = {"biasloop.bias_loop_gain": {"max": 0.5}}
    assert figures.worst([-9.5, 0.37], "biasloop.bias_loop_gain", limits) == 0.37
    assert figures.worst([0.37, -9.5], "biasloop.bias_loop_gain", limits) == 0.37
    assert figures.worst([-9.5, -0.5], "biasloop.bias_loop_gain", limits) == -0.5


def test_missing_run_or_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "RUNS", tmp_path)
    with pytest.raises(figures.InputError):
        figures.corner_values("iq", "iq_ua", "tt")
    folder = tmp_path / "tt" / "iq" / "spec" / "iq" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("iq_ua = garbled\n")
    with pytest.raises(figures.InputError):
        figures.corner_values("iq", "iq_ua", "tt")
    (folder / "run.log").write_text("iq_ua = 27.4\n")
    assert figures.corner_values("iq", "iq_ua", "tt") == [27.4]
    (folder / "post.log").write_text("iq_ua = 26.1\n")
    assert figures.corner_values("iq", "iq_ua", "tt") == [27.4, 26.1]


def write_run(runs, corner, bench, status, statuses):
    logs = runs / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    (logs / f"{corner}.{bench}.status").write_text(f"{status}\n")
    spec = runs / corner / bench / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| r{i} | at most 1 | 0 | mV | tt | 0 | 0 | {text} |" for i, text in enumerate(statuses)]
    (spec / "table.md").write_text("\n".join(lines) + "\n")


def test_a_run_with_a_missed_row_counts_and_a_crashed_one_fails(tmp_path):
    write_run(tmp_path, "tt", "iq", 0, ["met on the schematic"])
    write_run(tmp_path, "tt", "loadstep", 1, ["met on the schematic", "missed on the schematic"])
    figures.check_runs(tmp_path)
    write_run(tmp_path, "ff_hot", "loadstep", 1, ["met on the schematic", "not measured"])
    with pytest.raises(figures.InputError, match="loadstep@ff_hot"):
        figures.check_runs(tmp_path)


def test_no_run_status_fails(tmp_path):
    with pytest.raises(figures.InputError):
        figures.check_runs(tmp_path)


def test_limits_text_names_the_corners_of_each_row():
    rows = [{"max": 0.5, "corners": ["tt"]}, {"max": 1.0, "corners": ["ss_cold", "ff_hot"]}]
    assert figures.limits_text(rows) == "at most 0.5 at tt; at most 1 at ss_cold, ff_hot"
    assert figures.limits_text(rows[::-1]) == "at most 1 at ss_cold, ff_hot; at most 0.5 at tt"
    assert figures.limits_text([{"min": 45}]) == "at least 45"
