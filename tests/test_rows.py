import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rows"


def run(values, out, *extra, script=ROOT / "doc" / "rows.py"):
    return subprocess.run([sys.executable, str(script), str(CASES / "config.toml"), str(values), str(out),
                           "--run", "signoff run made/up.toml", *extra], cwd=ROOT, capture_output=True, text=True)


def head():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def test_table_names_its_commit_and_the_given_date(tmp_path):
    done = run(CASES / "values.csv", tmp_path / "rows.rst", "--date", "2025-03-14")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "rows.rst").read_text()
    lines = text.splitlines()
    assert lines[2].startswith(f"Run ``signoff run made/up.toml`` on commit {head()}")
    assert lines[2].endswith(", 2025-03-14.")
    # the leaves with a layout are named as extracted, the others as schematics, and each row counts them
    assert lines[4] == "Every row ran with amp, pair extracted from the layout and ref as schematics."
    # the worst of each corner's values, and no value where the row does not hold
    assert "   * - gain\n     - at least 40 dB\n     - 44.25\n     - 42\n     - 41.5\n     - 47\n     - 2 of 3 leaves extracted\n" in text
    assert "   * - settle\n     - at most 5 us\n     - 0.3\n     - not run\n     - not run\n     - not run\n" in text


def test_date_defaults_to_the_values_file_time(tmp_path):
    values = tmp_path / "values.csv"
    shutil.copy(CASES / "values.csv", values)
    # 2024-02-29 23:59 UTC
    os.utime(values, (1709251140, 1709251140))
    done = run(values, tmp_path / "rows.rst")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "rows.rst").read_text().splitlines()[2].endswith(", 2024-02-29 23:59 UTC.")


def test_dirty_tree_is_said(tmp_path):
    # a repository of its own, holding the script, committed and then changed
    repo = tmp_path / "repo"
    (repo / "doc").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "rows.py", repo / "doc" / "rows.py")
    git = ["git", "-C", str(repo), "-c", "user.name=test", "-c", "user.email=test@example.com"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "doc/rows.py"], check=True)
    subprocess.run(git + ["commit", "-qm", "script"], check=True)
    short = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    script = repo / "doc" / "rows.py"
    done = run(CASES / "values.csv", tmp_path / "clean.rst", "--date", "2025-03-14", script=script)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "clean.rst").read_text().splitlines()[2] == \
        f"Run ``signoff run made/up.toml`` on commit {short}, 2025-03-14."
    script.write_text(script.read_text() + "\n")
    done = run(CASES / "values.csv", tmp_path / "dirty.rst", "--date", "2025-03-14", script=script)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "dirty.rst").read_text().splitlines()[2] == \
        f"Run ``signoff run made/up.toml`` on commit {short}, with uncommitted changes, 2025-03-14."


def test_script_outside_a_repository_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "rows.py", tmp_path / "doc" / "rows.py")
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path.parent))
    done = subprocess.run([sys.executable, str(tmp_path / "doc" / "rows.py"), str(CASES / "config.toml"),
                           str(CASES / "values.csv"), str(tmp_path / "rows.rst"), "--run", "x", "--date", "2025-03-14"],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "git" in done.stderr
    assert not (tmp_path / "rows.rst").exists()


@pytest.mark.parametrize("case", ["no_ss_cold.csv", "garbled.csv", "header_only.csv", "missing.csv"])
def test_bad_values_fail_without_a_table(tmp_path, case):
    done = run(CASES / case, tmp_path / "rows.rst", "--date", "2025-03-14")
    assert done.returncode != 0
    assert not (tmp_path / "rows.rst").exists()


def test_bad_date_fails(tmp_path):
    done = run(CASES / "values.csv", tmp_path / "rows.rst", "--date", "last tuesday")
    assert done.returncode != 0
    assert not (tmp_path / "rows.rst").exists()


def test_given_commit_names_a_run_made_elsewhere(tmp_path):
    done = run(CASES / "values.csv", tmp_path / "rows.rst", "--date", "2025-03-14", "--commit", "abc1234")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "rows.rst").read_text().splitlines()[2] == \
        "Run ``signoff run made/up.toml`` on commit abc1234, 2025-03-14."


def test_a_pending_row_without_values_is_printed_open(tmp_path):
    # the made-up configuration's file name is config, so its pending keys start config:spec:
    listing = tmp_path / "pending"
    listing.write_text("config:spec:settle  a made-up open row for the table's test\n")
    done = run(CASES / "no_ss_cold.csv", tmp_path / "rows.rst", "--date", "2025-03-14", "--pending", str(listing))
    assert done.returncode != 0
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in (CASES / "values.csv").read_text().splitlines()
                                if ",settle," not in line and not line.startswith("settle,")) + "\n")
    done = run(values, tmp_path / "rows.rst", "--date", "2025-03-14", "--pending", str(listing))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "rows.rst").read_text()
    assert "   * - settle (open, in signoff/pending)\n     - at most 5 us\n     - open\n     - open\n" in text
