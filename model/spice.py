"""The block runs of the model's commands: decks written around $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import os
import re
import subprocess
from pathlib import Path

from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
_BROKEN = re.compile(r"^\s*(error\b|fatal\b)|interrupted due to error|timestep too small|no such (command|vector|plot)|"
                     r"transient op|unable to open|undefined parameter|could not find", re.I | re.M)


def environment():
    """The corner's header and netlist, which signoff gives every command."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise RecordError(f"{error.args[0]} is not set: run this through signoff") from None
    return header, netlist, folder


def expand(path, seen=()):
    """A file's text with each include of a path under the project's root replaced by that file's own, as signoff does."""
    path = Path(ROOT, path)
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    return re.sub(r"(?m)^\.include\s+(?!/)(\S+)[^\n]*$", lambda m: expand(m.group(1), (*seen, path)).rstrip("\n"), text)


def deck(title, body, params=(), csparams=()):
    """A deck: the title, the corner's models and cells, the parameters, then the body with its includes inlined."""
    header, netlist, _ = environment()
    text = expand(body)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.9g}" for name, value in params]
    lines += [f".csparam {name}={value:.9g}" for name, value in csparams]
    return "\n".join(lines) + "\n" + text


def run(folder, name, text, expect=()):
    """Run a deck in its own folder; the log's path, once ngspice has ended cleanly and written every expected file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [name + ".log", *expect]:
        (folder / stale).unlink(missing_ok=True)
    path = folder / (name + ".spice")
    path.write_text(text)
    log = folder / (name + ".log")
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder, capture_output=True, text=True)
    try:
        report = log.read_text()
    except OSError:
        raise RecordError(f"ngspice wrote no log for {path}") from None
    broken = [line.strip() for line in report.splitlines() if _BROKEN.search(line)]
    if result.returncode != 0 or broken:
        raise RecordError(f"{path}: ngspice exit {result.returncode}; " + "; ".join(broken[:5]))
    missing = [item for item in expect if not (folder / item).is_file()]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} written")
    return log
