"""Refuses a run whose operating point ngspice found only by a transient, which it does silently."""

import os
import sys

from measure.record import RecordError, fail


def check(folder=None):
    """Raise RecordError if the run's log shows a transient operating point, or cannot be read."""
    path = os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if "Transient op" in text:
        raise RecordError(f"{path}: the operating point failed and ngspice fell back to a transient one")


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
