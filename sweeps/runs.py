"""One `signoff sim` run and the figures that its logs hold."""
import re
import subprocess
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*?) at (\S+)")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def commit():
    """The short hash of the checkout that the runs use."""
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()


def simulate(config, bench, corner, out, *extra):
    """(rows, figures, command): the row verdicts printed, every figure in the run logs by name."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    rows = [match.groups() for match in map(ROW.match, result.stdout.splitlines()) if match]
    figures = {}
    for log in sorted(Path(out).glob("spec/*/*/*.log")):
        for key, value in FIGURE.findall(log.read_text()):
            figures.setdefault(key, []).append(float(value))
    if not rows and not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        rows = [("(no row)", "not measured", tail[0][:160], corner)]
    return rows, figures, " ".join(command)
