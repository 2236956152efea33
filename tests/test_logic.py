"""Tests of the logic-bench driver."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from girt import logic
from girt.logic import LogicError, figure

ROOT = Path(__file__).resolve().parents[1]

BENCH_LOG = """\
girt_test_bench: offset 180 uV, noise 380 uV rms, seed 7
girt_test_bench: 17592 strobes, 234 frames expected (219 complete: 22 empty, 28 full, 169 partial), 234 read
failures = 3
- /work/main/benches/logic/girt_test_bench.sv:271: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
"""


def test_figure_from_a_bench_log():
    assert figure(BENCH_LOG, "failures") == 3
    assert figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        figure(BENCH_LOG.replace("failures = 3\n", ""), "failures")
    with pytest.raises(LogicError):
        figure("", "unknown_outputs")


@pytest.mark.parametrize("line", [
    "failures = 3x", "failures = ", "failures=3", "failures = -1", "failures = 2.0", "failures = nan",
])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError):
        figure(BENCH_LOG.replace("failures = 3", line), "failures")


def test_repeated_line_fails():
    with pytest.raises(LogicError, match="2 times"):
        figure(BENCH_LOG + "failures = 0\n", "failures")


def test_other_names_are_not_read():
    assert figure("failures_shown = 9\nfailures = 1\n", "failures") == 1


def test_crash_after_a_zero_fails(tmp_path):
    command = [sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"]
    with pytest.raises(LogicError, match="exited with 3"):
        logic.run(command, tmp_path / "crash.log", tmp_path)


@pytest.mark.parametrize("missing", logic.TOOLS)
def test_missing_tool_fails(missing, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in logic.TOOLS:
        path = shutil.which(tool)
        if tool != missing and path is not None:
            (folder / tool).symlink_to(path)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--offset-uv", "180", "--sigma-uv", "380", "--seed", "7"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{missing}" in output.err and "not found" in output.err


def test_clean_run_passes(tmp_path):
    before = sorted(path.name for path in (ROOT / "benches" / "logic").iterdir())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "girt.logic", "--offset-uv", "180", "--sigma-uv", "380", "--seed", "7"],
        cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"

    # the bench ran in the run folder and covered every kind of frame
    log = (tmp_path / "girt_test_bench.log").read_text()
    assert "234 frames expected (219 complete: 22 empty, 28 full, 169 partial), 234 read" in log
    log = (tmp_path / "girt_test_reset.log").read_text()
    assert "11326 strobes, tvalid rose 118 times" in log
    assert sorted(path.name for path in (ROOT / "benches" / "logic").iterdir()) == before


def test_model_needs_the_sign_off_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert logic.main(["--model", "--seed", "7"]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err and captured.out == ""


def test_model_and_offset_exclude_each_other():
    with pytest.raises(SystemExit):
        logic.main(["--model", "--offset-uv", "10", "--seed", "7"])
    with pytest.raises(SystemExit):
        logic.main(["--offset-uv", "10", "--seed", "7"])
