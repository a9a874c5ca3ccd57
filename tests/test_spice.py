import sys

import pytest

import spice

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"


def test_child_reports_its_own_cpu(tmp_path):
    code, cpu, late = spice.child([sys.executable, "-c", BUSY], tmp_path, tmp_path / "busy.log", 1)
    assert (code, late) == (0, False)
    assert 0.55 < cpu < 1.2


def test_child_cpu_is_not_wall_time(tmp_path):
    code, cpu, late = spice.child(["sleep", "1"], tmp_path, tmp_path / "sleep.log", 1)
    assert (code, late) == (0, False)
    assert cpu < 0.2


def test_child_past_its_time_is_stopped_and_flagged(tmp_path):
    code, _, late = spice.child(["sleep", "5"], tmp_path, tmp_path / "late.log", 0.01)
    assert late and code != 0


def test_child_failure_keeps_its_exit_code(tmp_path):
    code, _, late = spice.child([sys.executable, "-c", "import sys; print('x'); sys.exit(3)"], tmp_path,
                                tmp_path / "fail.log", 1)
    assert (code, late) == (3, False)
    assert (tmp_path / "fail.log").read_text() == "x\n"


def test_run_refuses_a_deck_that_never_finished(tmp_path):
    deck = "* no analysis\nR1 a 0 1k\n.control\nquit\n.endc\n.end\n"
    with pytest.raises(spice.RunError):
        spice.run(tmp_path, "idle", deck, raw=False)
