import pytest

from measure import runlog
from measure.record import RecordError


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    runlog.check(tmp_path)


def test_transient_op_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(RecordError):
        runlog.check(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        runlog.check(tmp_path)
