"""Running ngspice and reading what it writes."""

import math
import pathlib
import re
import subprocess

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def run(deck_text, workdir, name):
    """Write DECK_TEXT to WORKDIR/NAME.sp, run it in batch mode and return the log text."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name, "-o", log.name],
        cwd=workdir,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}\n{result.stdout[-2000:]}")
    check_log(text, str(deck))
    return text


def check_log(text, where="ngspice log"):
    if not text.strip():
        raise SimulationError(f"{where}: empty log")
    for pattern in ERROR_PATTERNS:
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1 : text.find("\n", found.end())]
            raise SimulationError(f"{where}: {line.strip()}")


def read_table(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float lists keyed by the header's names.  A missing file,
    a header that lacks a wanted name, a short or non-numeric row, or fewer than
    two rows raise ValueError.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows")
    header = lines[0]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in the header")
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: the first line is numbers, not a header")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {field}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: not finite: {field}")
            columns[name].append(value)
    for name in names or ():
        if name not in columns:
            raise ValueError(f"{path}: no column {name} (has {' '.join(header)})")
    return columns


def read_measures(log_text, names):
    """Pick 'name = value' lines of ngspice's measure output from a log."""
    values = {}
    for name in names:
        found = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if not found:
            raise ValueError(f"measure {name} missing from the log")
        values[name] = float(found.group(1))
    return values
