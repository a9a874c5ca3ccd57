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


# SLOT POOL

WATCH = ("import os, sys, time\n"
         "folder = sys.argv[1]\n"
         "mark = os.path.join(folder, f'run{os.getpid()}')\n"
         "open(mark, 'w').close()\n"
         "time.sleep(0.05)\n"
         "seen = len([name for name in os.listdir(folder) if name.startswith('run')])\n"
         "open(os.path.join(folder, f'seen{os.getpid()}'), 'w').write(str(seen))\n"
         "time.sleep(0.3)\n"
         "os.remove(mark)\n")


def pool(monkeypatch, tmp_path, cores):
    monkeypatch.setenv("BEACLK_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setenv("BEACLK_CORES", str(cores))
    monkeypatch.delenv("BEACLK_PRIORITY", raising=False)


def most_at_once(monkeypatch, tmp_path, runs, priority):
    from concurrent.futures import ThreadPoolExecutor
    watch = tmp_path / "watch"
    watch.mkdir()
    monkeypatch.setenv("BEACLK_PRIORITY", "1" if priority else "0")

    def one(number):
        spice.child([sys.executable, "-c", WATCH, str(watch)], tmp_path, tmp_path / f"w{number}.log", 1)

    with ThreadPoolExecutor(runs) as workers:
        list(workers.map(one, range(runs)))
    seen = [int(path.read_text()) for path in watch.glob("seen*")]
    assert len(seen) == runs
    return max(seen)


def test_slots_hold_the_processes_to_the_cores(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 5)
    assert most_at_once(monkeypatch, tmp_path, 8, priority=True) == 5


def test_ordinary_runs_take_only_the_slots_past_the_reserve(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 5)
    assert most_at_once(monkeypatch, tmp_path, 6, priority=False) == 2


def test_ordinary_runs_leave_the_reserve_free(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 5)
    assert list(spice.open_slots(5, priority=False)) == [3, 4]
    assert list(spice.open_slots(5, priority=True)) == [0, 1, 2, 3, 4]
    assert list(spice.open_slots(2, priority=False)) == [1]
    assert list(spice.open_slots(1, priority=False)) == [0]


def test_a_slot_taken_elsewhere_is_not_given_twice(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    import threading
    order = []

    def second():
        with spice.slot(True):
            order.append("second")

    with spice.slot(True):
        waiting = threading.Thread(target=second)
        waiting.start()
        waiting.join(0.5)
        order.append("first released")
    waiting.join(5)
    assert order == ["first released", "second"]


def test_a_garbled_core_count_fails(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    monkeypatch.setenv("BEACLK_CORES", "eight")
    with pytest.raises(spice.RunError):
        with spice.slot():
            pass


def test_solvable_copy_is_replaced_whole_under_an_open_reader(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x y\nR1 x y 1e-5\n.ends a\n")
    path = spice.solvable(cells, tmp_path)
    first = path.read_text()
    assert "R1 x y 0.01" in first
    with open(path) as reader:
        cells.write_text(".subckt b x y\nR2 x y 5\n.ends b\n")
        again = spice.solvable(cells, tmp_path)
        # the reader that had the old copy open still reads all of it, as ngspice would
        assert reader.read() == first
    assert again.read_text() == ".subckt b x y\nR2 x y 5\n.ends b\n"
    assert not list(tmp_path.glob(".cells_solvable.*"))
