import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "records"

spec = importlib.util.spec_from_file_location("records_table", ROOT / "records" / "table.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


# command logs

def test_figures_read():
    figures = records.read_figures(CASES / "command.log", records.WANTED)
    assert figures["noise_transistors_uvrms"] == pytest.approx(686.2, abs=0.1)
    assert set(figures) == set(records.WANTED)


def test_missing_log(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read .*command.log"):
        records.read_figures(tmp_path / "command.log", records.WANTED)


def test_garbled_figure(tmp_path):
    text = (CASES / "command.log").read_text().replace("psr_model_1m_db = ", "psr_model_1m_db = 1x")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(records.RecordError, match="psr_model_1m_db reads '1x"):
        records.read_figures(tmp_path / "command.log", records.WANTED)


def test_figure_not_printed(tmp_path):
    lines = (CASES / "command.log").read_text().splitlines()
    (tmp_path / "command.log").write_text("\n".join(line for line in lines if not line.startswith("noise_model")))
    with pytest.raises(records.RecordError, match="noise_model_uvrms not printed"):
        records.read_figures(tmp_path / "command.log", records.WANTED)


# spectra

def test_spectrum_read():
    freq, modelled, measured = records.read_spectrum(CASES / "model_noise.txt", records.NOISE_COLUMNS)
    assert freq[0] == 1e3 and freq[-1] == 1e8
    assert modelled.shape == measured.shape == (6,)


def test_missing_spectrum(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read_spectrum(tmp_path / "model_noise.txt", records.NOISE_COLUMNS)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: ["frequency model_db transistors_db"] + lines[1:], "header is not"),
    (lambda lines: lines[:3] + ["1e6 3.4e-07"] + lines[4:], "does not hold 3 finite values"),
    (lambda lines: lines[:3] + ["1e6 nan 3.4e-07"] + lines[4:], "does not hold 3 finite values"),
    (lambda lines: lines[:3] + ["1e6 3.4e-07 <cut>"] + lines[4:], "is not numbers"),
    (lambda lines: lines[:1] + lines[2:] + lines[1:2], "frequencies do not rise"),
])
def test_garbled_spectrum(tmp_path, garble, message):
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    (tmp_path / "model_noise.txt").write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(records.RecordError, match=message):
        records.read_spectrum(tmp_path / "model_noise.txt", records.NOISE_COLUMNS)


# run status

def test_failed_run(tmp_path):
    (tmp_path / "run.status").write_text("2\n")
    with pytest.raises(records.RecordError, match="signoff sim exited 2"):
        records.check_run(tmp_path / "run.status", tmp_path / "table.md", "run.log")


def test_run_with_a_missed_row(tmp_path):
    (tmp_path / "run.status").write_text("1\n")
    header = "| " + " | ".join(records.TABLE_COLUMNS) + " |"
    (tmp_path / "table.md").write_text("\n".join([
        header,
        "|" + "---|" * len(records.TABLE_COLUMNS),
        "| ugf at 0.1 mA | at most 20 | 4.1 | % | tt | 4.1 | 4.1 | met on the schematic |",
        "| ugf at 20 mA | at most 20 | 36.6 | % | tt | 36.6 | 36.6 | missed on the schematic |",
    ]) + "\n")
    records.check_run(tmp_path / "run.status", tmp_path / "table.md", "run.log")
