# =============================================================================
#  spice.py : runs ngspice decks and reads their measures
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


def measures(text, wanted):
    """Values printed as 'name = number' for each wanted name."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in wanted:
            name, value = match.group(1).lower(), match.group(2)
            if not NUMBER.match(value):
                raise SpiceError(f"measure {name} printed '{value}', not a number")
            found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {' '.join(missing)}")
    return found


def run(deck, folder, wanted):
    """Run one deck on one thread in its own folder; return its measures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    local = folder / Path(deck).name
    shutil.copy(deck, local)
    result = subprocess.run(["ngspice", "-b", local.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}")
    return measures(result.stdout, wanted)
