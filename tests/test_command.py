import sys

import pytest

from ct.command import CommandError, run


def test_output_is_returned_and_kept(tmp_path):
    log = tmp_path / "echo.log"
    assert run([sys.executable, "-c", "print('slack_ns = 1.5')"], log, 60) == "slack_ns = 1.5\n"
    assert log.read_text() == "slack_ns = 1.5\n"


def test_nonzero_exit_fails_and_keeps_its_log(tmp_path):
    log = tmp_path / "fail.log"
    with pytest.raises(CommandError, match="exited with 3"):
        run([sys.executable, "-c", "import sys; print('partial'); sys.exit(3)"], log, 60)
    assert "partial" in log.read_text()


def test_missing_tool_fails(tmp_path):
    with pytest.raises(CommandError, match="not on PATH"):
        run(["no-such-tool-here"], tmp_path / "missing.log", 60)


def test_time_out_fails(tmp_path):
    with pytest.raises(CommandError, match="ran past"):
        run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "slow.log", 0.5)
