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


def test_given_record_is_read_as_it_is(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.record_path("other.txt", "eye.txt") == "other.txt"


def test_run_record_needs_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError):
        runlog.record_path(None, "eye.txt")
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(RecordError):
        runlog.record_path(None, "eye.txt")
    (tmp_path / "run.log").write_text("Note: Source stepping completed\n")
    assert runlog.record_path(None, "eye.txt") == str(tmp_path / "eye.txt")
