"""One ngspice batch run of a command bench, and the figures it printed."""

import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed!$", re.I | re.M)


def value(text, name):
    """The last 'name = number' that a run printed. A missing figure, or a measure left at
    its -999 start, raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"the run printed no {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise ValueError(f"{name} = {found[-1]} is not a number")
    number = float(found[-1])
    if number == -999:
        raise ValueError(f"the measure behind {name} failed")
    return number


def simulate(text, path):
    """Write the deck, run it in its own folder, keep its log, and raise on any error."""
    path = Path(path)
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        line = next((line for line in log.split("\n") if ERROR.search(line)), f"exit code {done.returncode}")
        raise RuntimeError(f"{path.name}: {line.strip()}")
    return log
