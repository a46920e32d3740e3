"""Reading the run folders that signoff sim leaves, for the pages written from them."""

import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class PageError(Exception):
    pass


def shown(path):
    """A path as messages give it, from the current folder where it lies below it."""
    path = Path(path)
    return path.relative_to(Path.cwd()) if path.is_absolute() and path.is_relative_to(Path.cwd()) else path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PageError(f"cannot read {shown(path)}: {error.strerror}") from None


def read_status(path):
    """Exit status that make wrote for one run."""
    text = read_text(path).strip()
    if not text.isdigit():
        raise PageError(f"no exit status in {shown(path)}")
    return int(text)


def read_table(path):
    """Rows of the table that signoff sim leaves, as dictionaries of its columns."""
    lines = read_text(path).splitlines()
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip().strip("|").split("|")] != TABLE_COLUMNS:
        raise PageError(f"unexpected table header in {shown(path)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise PageError(f"unreadable table line '{line}' in {shown(path)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def run_counts(status, statuses):
    """A run counts when signoff sim exits 0, or exits 1 with every row either met or missed."""
    if status == 0:
        return True
    judged = bool(statuses) and all(text.startswith(("met", "missed")) for text in statuses)
    return status == 1 and judged and any(text.startswith("missed") for text in statuses)


# Formatting

def number(value):
    return f"{value:.4g}"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out
