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
