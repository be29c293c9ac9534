"""Block simulations for the model: a plain deck from benches/model, run by ngspice in the run folder.

The run's deck is the corner header, the cell netlist and the kit's cells, then the deck with its
project includes inlined and $ROOT set to the project's root. Figures are the lines 'name = number' it prints.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from .runtime import ANALYSIS

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(?![/$])(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|doanalyses", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header and cell netlist of the corner and sample that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run the model through signoff") from None


def inline(path):
    """A project file's text in place of its .include line, its own includes inlined, $ROOT set."""
    text = (ROOT / path).read_text().replace("$ROOT", str(ROOT))
    return f"* {path}\n" + INCLUDE.sub(lambda m: inline(m.group(1)), text)


def run(deck, folder, name, params=None, header=None, netlist=None, includes=(), timeout=1800):
    """Runs DECK (in benches/model, or a path from the root) as folder/NAME.sp.

    params replace the deck's own .param values of the same name. Returns the figures it prints, a
    dict of floats, with cpu_s.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header is None or netlist is None:
        header, netlist, _ = environment()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    title, _, body = (ROOT / (deck if "/" in deck else "benches/model/" + deck)).read_text().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {KIT_CELLS}"]
    lines += [inline(path) for path in includes]
    for key, value in (params or {}).items():
        body, found = re.subn(rf"(^\.param\b.*?\b{key}\s*=\s*)\S+", rf"\g<1>{value}", body, flags=re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"{deck} has no .param {key} to set")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + INCLUDE.sub(lambda m: inline(m.group(1)), body))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with open(folder / f"{name}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode or failed:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(failed[:3]))
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            continue
    figures["cpu_s"] = sum(float(seconds) for seconds in ANALYSIS.findall(output))
    return figures


def need(figures, *names):
    """The named figures, each a finite number, or a SimulationError."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or value != value or abs(value) == float("inf"):
            raise SimulationError(f"figure {name} missing or not a number")
        values.append(value)
    return values
