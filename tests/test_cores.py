import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cores  # noqa: E402
import decks  # noqa: E402

POLL = 0.01


def holder(machine, order, name, first=False, entered=None, release=None):
    def body():
        with machine.held(first=first):
            order.append(name)
            if entered is not None:
                entered.set()
            if release is not None:
                release.wait(5)
    return threading.Thread(target=body)


def wait_for(condition, seconds=5):
    end = time.monotonic() + seconds
    while not condition():
        if time.monotonic() > end:
            raise AssertionError("condition not reached")
        time.sleep(POLL)


def test_two_cores_hold_two_runs_and_the_third_waits(tmp_path):
    machine = cores.Cores(tmp_path, count=2, poll=POLL)
    order = []
    release = threading.Event()
    entered = [threading.Event() for _ in range(3)]
    threads = [holder(machine, order, k, entered=entered[k], release=release) for k in range(3)]
    for thread in threads[:2]:
        thread.start()
    for event in entered[:2]:
        assert event.wait(5)
    threads[2].start()
    time.sleep(20 * POLL)
    assert order == [0, 1] or order == [1, 0]
    assert not entered[2].is_set()
    release.set()
    assert entered[2].wait(5)
    for thread in threads:
        thread.join(5)
    assert sorted(order) == [0, 1, 2]


@pytest.mark.parametrize("start_first", [True, False])
def test_a_first_run_takes_the_freed_core_before_another(tmp_path, start_first):
    machine = cores.Cores(tmp_path, count=1, poll=POLL)
    order = []
    release = threading.Event()
    entered = threading.Event()
    busy = holder(machine, order, "busy", entered=entered, release=release)
    busy.start()
    assert entered.wait(5)
    first = holder(machine, order, "first", first=True)
    other = holder(machine, order, "other")
    waiters = [first, other] if start_first else [other, first]
    for thread in waiters:
        thread.start()
    wait_for(lambda: any(not mark.name.startswith(".")
                         for mark in (tmp_path / "waiting").iterdir()))
    time.sleep(10 * POLL)
    release.set()
    for thread in [busy, *waiters]:
        thread.join(5)
    assert order == ["busy", "first", "other"]
    assert list((tmp_path / "waiting").iterdir()) == []


def test_a_mark_no_process_holds_is_removed(tmp_path):
    machine = cores.Cores(tmp_path, count=1, poll=POLL)
    stale = tmp_path / "waiting" / "12345-1"
    stale.write_text("")
    assert not machine.first_waiting()
    assert not stale.exists()
    with machine.held():
        pass


def test_a_killed_process_frees_its_core(tmp_path):
    script = ("import sys, time; sys.path.insert(0, sys.argv[1]); import cores;"
              f" machine = cores.Cores(sys.argv[2], count=1, poll={POLL});"
              " held = machine.held(); held.__enter__(); print('held', flush=True);"
              " time.sleep(60)")
    process = subprocess.Popen([sys.executable, "-c", script, str(Path(cores.__file__).parent),
                                str(tmp_path)], stdout=subprocess.PIPE, text=True)
    try:
        assert process.stdout.readline().strip() == "held"
        machine = cores.Cores(tmp_path, count=1, poll=POLL)
        assert machine.take() is None
    finally:
        process.kill()
        process.wait()
    core = machine.take()
    assert core is not None
    core.close()


def test_a_stopped_wait_ends(tmp_path):
    machine = cores.Cores(tmp_path, count=1, poll=POLL)
    with machine.held():
        with pytest.raises(cores.CoreError):
            with machine.held(stopped=lambda: True):
                pass
    assert list((tmp_path / "waiting").iterdir()) == []


def test_a_stopped_bench_run_waiting_for_a_core_is_a_stopped_run(tmp_path, monkeypatch):
    machine = cores.Cores(tmp_path, count=1, poll=POLL)
    monkeypatch.setattr(cores, "Cores", lambda: machine)
    runs = decks.Runs(2)
    runs.stopped = True
    with machine.held():
        with pytest.raises(decks.RunStopped):
            runs.run(tmp_path / "never.sp")


def test_no_cores_or_no_folder_fails(tmp_path):
    with pytest.raises(cores.CoreError):
        cores.Cores(tmp_path, count=0)
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(cores.CoreError):
        cores.Cores(blocker / "cores", count=1)
