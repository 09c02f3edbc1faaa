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
