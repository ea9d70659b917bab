# ------------------------------------------------------------------------
# test_runner.py  external tool runs and their logs
# ------------------------------------------------------------------------

import sys

import pytest

from haapole.runner import run_logged


class ToolError(RuntimeError):
    pass


def test_output_is_returned_and_logged(tmp_path):
    log = tmp_path / "tool.log"
    output = run_logged([sys.executable, "-c", "print('slack = 1.5'); import sys; print('warn', file=sys.stderr)"],
                        log, 60, ToolError)
    assert output == "slack = 1.5\n"
    assert log.read_text() == "slack = 1.5\nwarn\n"


def test_failing_tool_raises(tmp_path):
    with pytest.raises(ToolError, match="exited with 3"):
        run_logged([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "tool.log", 60, ToolError)


def test_time_out_raises(tmp_path):
    with pytest.raises(ToolError, match="timed out"):
        run_logged([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "tool.log", 1, ToolError)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(OSError):
        run_logged(["haapole-no-such-tool"], tmp_path / "tool.log", 60, ToolError)


def test_run_in_folder(tmp_path):
    output = run_logged([sys.executable, "-c", "import os; print(os.getcwd())"], tmp_path / "tool.log", 60,
                        ToolError, cwd=tmp_path)
    assert output.strip() == str(tmp_path)
