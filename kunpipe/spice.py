"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILED = re.compile(r"^\s*(?:Error|ERROR)\b.*$|\bmeasure\b.*\bfailed\b|^\s*(\w+)\s*=\s*failed", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def figures(text, expected):
    """The named values that a run printed; every expected name must be there exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        name = name.lower()
        if name in found and name in expected:
            raise SimulationError(f"{name} was printed twice")
        found[name] = float(value)
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in expected}


def check_log(text):
    """Fail on any error line that ngspice printed."""
    bad = FAILED.search(text)
    if bad:
        raise SimulationError(f"ngspice reported: {bad.group(0).strip()}")


# The kit's init, which signoff's own decks get from their folder. Without it ngspice runs
# without the compatibility mode and spends minutes expanding the kit's subcircuits.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(deck, folder, expected):
    """Run one deck in its own folder on one thread and return the expected figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} in {folder}")
    check_log(text)
    return figures(text, expected)
