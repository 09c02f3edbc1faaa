import fcntl
import threading
import time

import pytest

from kanfold import session


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(session, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(session, "POLL_SECONDS", 0.01)
    monkeypatch.setattr(session, "slot_count", lambda: 2)
    return tmp_path


def queue_held(folder):
    with open(folder / "queue", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        return False


def wait_for(condition, tries=2000):
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.005)
    return False


def test_a_run_needing_one_slot_waits_behind_a_run_needing_two(two_slots):
    order = []

    def run(name, count):
        with session.Slots(count):
            order.append(name)

    holder = session.Slots(1)
    holder.__enter__()
    wide = threading.Thread(target=run, args=("two", 2))
    wide.start()
    assert wait_for(lambda: queue_held(two_slots))
    narrow = threading.Thread(target=run, args=("one", 1))
    narrow.start()

    # one slot is free all this time, yet the narrow run must not take it
    time.sleep(0.2)
    assert order == []
    holder.__exit__(None, None, None)
    wide.join()
    narrow.join()
    assert order == ["two", "one"]


def test_a_run_larger_than_the_machine_fails(two_slots):
    with pytest.raises(session.SimulationError):
        with session.Slots(3):
            pass
