"""The test helper conftest.run: a command that runs past its time-out fails the test that called it; its
command line (which may hold the very words a test looks for, such as FAIL or a gate's name) is never handed
back as output."""
import pytest

from conftest import PY, run


def test_timeout_fails_the_caller():
    # the command's own arguments carry the words a damage test looks for
    with pytest.raises(pytest.fail.Exception, match="time-out"):
        run([PY, "-c", "import time; time.sleep(30)  # FAIL functional caught"], timeout=1)


def test_completed_command_returns_its_code_and_output():
    rc, out = run([PY, "-c", "print('FAIL x'); raise SystemExit(3)"], timeout=120)
    assert rc == 3 and out.strip() == "FAIL x"
