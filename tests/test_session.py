import threading
import time
from pathlib import Path

import pytest

from kanfold import linearity, session, staircase

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(session, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(session, "POLL_SECONDS", 0.01)
    monkeypatch.setattr(session, "slot_count", lambda: 2)
    return tmp_path


def run(order, name, slots):
    with slots:
        order.append(name)




def test_the_heavier_run_goes_first_and_the_lighter_never_overtakes(two_slots):
    order = []
    holder = session.Slots(1, 1)
    holder.__enter__()
    # registered first, and one slot is free all along, yet the light run must wait for the heavy one
    light = threading.Thread(target=run, args=(order, "light", session.Slots(1, 20).register()))
    heavy = threading.Thread(target=run, args=(order, "heavy", session.Slots(2, 130).register()))
    light.start()
    heavy.start()
    time.sleep(0.2)
    assert order == []
    holder.__exit__(None, None, None)
    heavy.join()
    light.join()
    assert order == ["heavy", "light"]


def test_equal_weights_go_in_the_order_they_registered(two_slots):
    order = []
    holder = session.Slots(2, 1)
    holder.__enter__()
    later = session.Slots(2, 95)
    earlier = session.Slots(2, 95).register()
    time.sleep(0.01)
    later.register()
    threads = [threading.Thread(target=run, args=(order, name, slots)) for name, slots in (("later", later), ("earlier", earlier))]
    for thread in threads:
        thread.start()
    time.sleep(0.1)
    holder.__exit__(None, None, None)
    for thread in threads:
        thread.join()
    assert order == ["earlier", "later"]


def test_a_ticket_of_an_ended_process_does_not_block(two_slots, monkeypatch):
    (two_slots / "ticket.999999.0").write_text("500 0")
    monkeypatch.setattr(session, "alive", lambda pid: pid != 999999)
    with session.Slots(1, 20):
        pass
    assert not (two_slots / "ticket.999999.0").exists()
    assert list(two_slots.glob("ticket.*")) == []


def test_a_run_larger_than_the_machine_fails(two_slots):
    with pytest.raises(session.SimulationError):
        with session.Slots(3, 10):
            pass
    assert list(two_slots.glob("ticket.*")) == []


def test_memory_and_cores_bound_the_machine():
    assert session.machine_slots(CASES / "meminfo_24g.txt", 8) == 8
    assert session.machine_slots(CASES / "meminfo_24g.txt", 4) == 4
    assert session.machine_slots(CASES / "meminfo_8g.txt", 8) == 2
    assert session.machine_slots(CASES / "meminfo_128g.txt", 32) == 32
    assert session.machine_slots(CASES / "meminfo_128g.txt", 64) == 48


def test_no_more_sessions_run_than_pay():
    assert session.slot_count(CASES / "meminfo_128g.txt", 32) == session.PAYING_SESSIONS
    assert session.slot_count(CASES / "meminfo_24g.txt", 8) == min(8, session.PAYING_SESSIONS)
    assert session.slot_count(CASES / "meminfo_24g.txt", 8) < session.machine_slots(CASES / "meminfo_24g.txt", 8)
    assert session.slot_count(CASES / "meminfo_8g.txt", 8) == min(2, session.PAYING_SESSIONS)


def test_the_cap_leaves_room_for_every_bench():
    assert session.PAYING_SESSIONS >= max(staircase.WORKERS, linearity.WORKERS)


@pytest.mark.parametrize("name", ["meminfo_no_total.txt", "empty.data", "missing.txt"])
def test_a_missing_or_garbled_meminfo_fails(name):
    with pytest.raises((session.SimulationError, OSError)):
        session.machine_slots(CASES / name, 8)


def test_only_an_uncapped_run_goes_past_the_paying_sessions(tmp_path, monkeypatch):
    monkeypatch.setattr(session, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(session, "POLL_SECONDS", 0.01)
    monkeypatch.setattr(session, "machine_slots", lambda *args: 3)
    monkeypatch.setattr(session, "PAYING_SESSIONS", 2)
    with pytest.raises(session.SimulationError):
        with session.Slots(3, 10):
            pass
    with session.Slots(3, 10, capped=False) as slots:
        assert len(slots.files) == 3
    with pytest.raises(session.SimulationError):
        with session.Slots(4, 10, capped=False):
            pass
    assert list(tmp_path.glob("ticket.*")) == []
