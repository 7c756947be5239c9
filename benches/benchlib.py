"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment():
    """The corner's header, the cells' netlist and the run folder, as signoff hands them over."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"not run by signoff: {', '.join(missing)} unset")
    return [Path(os.environ[name]) for name in names]


def fixture(trim_file=True):
    """benches/fixture.spice with its includes resolved; trim.spice is left out where the bench sets the codes."""
    text = (ROOT / "benches/fixture.spice").read_text()
    if not trim_file:
        text = text.replace(".include $ROOT/spice/trim.spice\n", "")
    return text.replace("$ROOT", str(ROOT))


def trim_codes():
    """The per-corner codes of spice/trim.spice, as {'tt': (code_n, code_p), ...}."""
    found = dict(re.findall(r"\bcode_([np]_(?:tt|slow|fast))=(\d+)", (ROOT / "spice/trim.spice").read_text()))
    try:
        return {corner: (int(found[f"n_{corner}"]), int(found[f"p_{corner}"])) for corner in ("tt", "slow", "fast")}
    except KeyError as missing:
        sys.exit(f"spice/trim.spice has no code {missing}")


def skew_window():
    """The stage delays, in seconds, that the skew search keeps its pairs inside (spice/trim.spice)."""
    found = dict(re.findall(r"\b(skew_tau_(?:lo|hi))=([0-9.]+)", (ROOT / "spice/trim.spice").read_text()))
    try:
        return float(found["skew_tau_lo"]) * 1e-12, float(found["skew_tau_hi"]) * 1e-12
    except KeyError as missing:
        sys.exit(f"spice/trim.spice has no {missing}")


def deck(title, body):
    header, netlist, _ = environment()
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def ngspice(folder, name, text, minutes=20):
    """Run one deck in folder; exit non-zero on any ngspice error. Returns the log text."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|no such vector", line)]
    if done.returncode or bad:
        sys.exit(f"ngspice failed on {name}.sp: {bad[:2] or done.returncode}")
    return log
