"""ngspice runs and their outputs"""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """An ngspice run or output that cannot be trusted."""


ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector|Unable to find definition",
    re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", re.I | re.M)


def run(deck, cwd, log=None, usage=None, running=None):
    """Run a deck in batch mode and return its log; raise SpiceError on any error line or failed measure.

    usage, a list, receives the run's own CPU seconds, which stay apart from those of runs beside it.
    running, a set, holds the ngspice process while it runs, so that another thread can end it.
    """
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, stdout=stdout, stderr=stderr, text=True,
                                   env=dict(os.environ))
        if running is not None:
            running.add(process)
        # Reap the child here, since wait4 alone gives one child's own CPU time
        _, status, spent = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if running is not None:
            running.discard(process)
        stdout.seek(0)
        stderr.seek(0)
        text = stdout.read() + stderr.read()
    if usage is not None:
        usage.append(spent.ru_utime + spent.ru_stime)
    log.write_text(text)
    check_log(text, log)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck.name}; see {log}")
    return text


def check_log(text, where="ngspice log"):
    """Raise SpiceError if a log holds an error line or a failed measure."""
    failed = [match.group(1) or match.group(2) for match in FAILED_MEASURE.finditer(text)]
    if failed:
        raise SpiceError(f"measure {', '.join(failed)} failed in {where}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0][:160]}' in {where}")


def read_table(path, names, min_rows=1):
    """Read a wrdata file written with wr_vecnames and wr_singlescale; return {name: array}.

    A missing file or vector, a short or ragged row, a non-number or a nan raises SpiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name}: ngspice wrote no output file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path.name}: output file is empty")
    header = [name.lower() for name in lines[0]]
    rows = lines[1:]
    if len(rows) < min_rows:
        raise SpiceError(f"{path.name}: {len(rows)} rows, expected at least {min_rows}")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SpiceError(f"{path.name}: line {number} has {len(row)} columns, header has {len(header)} (truncated?)")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise SpiceError(f"{path.name}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: output holds nan or inf")
    table = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise SpiceError(f"{path.name}: vector {name} is missing")
        table[name] = data[:, header.index(key)]
    return table


def read_values(text, names):
    """Read 'name = number' lines from a log; a missing, failed or non-finite value raises SpiceError."""
    check_log(text)
    values = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise SpiceError(f"value {name} is missing from the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise SpiceError(f"value {name} is not a number: {matches[-1]}") from None
        if not math.isfinite(value):
            raise SpiceError(f"value {name} is {matches[-1]}")
        values[name] = value
    return values
