import math
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def write_run(folder, title, header, netlist, deck):
    """A run deck that holds the corner's header, the cells and one deck body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = folder / "run.sp"
    run.write_text(f"* {title}\n.include {Path(header).resolve()}\n"
                   f".include {Path(netlist).resolve()}\n.include {Path(deck).resolve()}\n")
    return run


def start(folder):
    log = open(Path(folder) / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(process, log, folder, timeout_s):
    try:
        status = process.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        process.kill()
        raise RuntimeError(f"{folder}: ngspice ran past {timeout_s} s")
    finally:
        log.close()
    text = (Path(folder) / "run.log").read_text()
    if status != 0:
        raise RuntimeError(f"{folder}: ngspice exited with {status}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise RuntimeError(f"{folder}: {line.strip()}")
    return text


def figures(text, names):
    """The last value printed under each name. A missing or unreadable value fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values


def read_columns(path, columns):
    """Scale and columns of a wrdata file, whose every second column repeats the scale."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(numbers) != 2 * columns:
            raise ValueError(f"{path}:{number}: {len(numbers)} fields against {2 * columns}")
        rows.append([numbers[0]] + [numbers[1 + 2 * index] for index in range(columns)])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return [list(column) for column in zip(*rows)]
