"""Refuses a run whose operating point ngspice found only by a transient, which it does silently."""

import os
import re
import sys

import numpy as np

from measure.record import RecordError, fail

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def checked_text(path):
    """The text of a run's log, once it shows no transient operating point."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if "Transient op" in text:
        raise RecordError(f"{path}: the operating point failed and ngspice fell back to a transient one")
    return text


def check(folder=None):
    """Raise RecordError if the run's log shows a transient operating point, or cannot be read."""
    checked_text(os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), "run.log"))


def figures(path, names):
    """The 'name = number' lines of a run's log, one of each name; refuses a transient operating point."""
    text = checked_text(path)
    found = {}
    for match in filter(None, map(_FIGURE.match, text.splitlines())):
        found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        lines = found.get(name, [])
        if len(lines) != 1:
            raise RecordError(f"{path} holds {len(lines)} lines '{name} = number', expected one")
        try:
            values[name] = float(lines[0])
        except ValueError:
            raise RecordError(f"{path}: {name} = {lines[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise RecordError(f"{path}: {name} = {lines[0]} is not finite")
    return values


def record_path(given, name):
    """The record to read: the one given, or the run's own NAME once its log has been checked."""
    if given:
        return given
    check()
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def main():
    try:
        check()
    except RecordError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
