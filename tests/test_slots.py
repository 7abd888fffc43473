import multiprocessing
import os
import threading
import time

import pytest

from rasvel import slots


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("RASVEL_SLOTS_DIR", str(tmp_path / "pool"))
    monkeypatch.setenv("RASVEL_SLOTS", "2")
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    return tmp_path / "pool"


def hold(order, name, seconds, priority=0, started=None):
    if started is not None:
        started.set()
    with slots.slot(priority):
        order.append(name)
        time.sleep(seconds)


def test_no_more_holders_than_slots(pool):
    active, peak, lock = [0], [0], threading.Lock()

    def work():
        with slots.slot():
            with lock:
                active[0] += 1
                peak[0] = max(peak[0], active[0])
            time.sleep(0.05)
            with lock:
                active[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 2


def test_higher_priority_is_served_first(pool, monkeypatch):
    monkeypatch.setenv("RASVEL_SLOTS", "1")
    order = []
    blockers = [threading.Thread(target=hold, args=(order, "block", 0.3))]
    for thread in blockers:
        thread.start()
    time.sleep(0.05)
    low = threading.Thread(target=hold, args=(order, "low", 0.0, 0))
    low.start()
    time.sleep(0.05)
    high = threading.Thread(target=hold, args=(order, "high", 0.0, 5))
    high.start()
    for thread in blockers + [low, high]:
        thread.join()
    assert order == ["block", "high", "low"]


def test_equal_priority_is_served_in_order_of_waiting(pool, monkeypatch):
    monkeypatch.setenv("RASVEL_SLOTS", "1")
    order = []
    blockers = [threading.Thread(target=hold, args=(order, "block", 0.3))]
    for thread in blockers:
        thread.start()
    time.sleep(0.05)
    waiters = []
    for name in ("first", "second", "third"):
        waiter = threading.Thread(target=hold, args=(order, name, 0.0))
        waiter.start()
        waiters.append(waiter)
        time.sleep(0.05)
    for thread in blockers + waiters:
        thread.join()
    assert order == ["block", "first", "second", "third"]


def _hold_and_die(folder, count):
    os.environ["RASVEL_SLOTS_DIR"] = folder
    os.environ["RASVEL_SLOTS"] = count
    with slots.slot():
        os._exit(0)


def test_slot_of_a_dead_holder_is_freed(pool):
    context = multiprocessing.get_context("spawn")
    for _ in range(2):
        process = context.Process(target=_hold_and_die, args=(str(pool), "2"))
        process.start()
        process.join()
    start = time.monotonic()
    with slots.slot(), slots.slot():
        pass
    assert time.monotonic() - start < 1.0


def test_stale_ticket_is_removed(pool):
    pool.mkdir(parents=True)
    stale = pool / "wait-000-00000000000000000001-1-1"
    stale.write_text("")
    with slots.slot():
        pass
    assert not stale.exists()
    assert not list(pool.glob("wait-*"))


def test_count_follows_the_environment(pool, monkeypatch):
    assert slots.count() == 2
    monkeypatch.delenv("RASVEL_SLOTS")
    assert slots.count() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("value", ["0", "-1", "two", ""])
def test_bad_slot_count_fails(pool, monkeypatch, value):
    monkeypatch.setenv("RASVEL_SLOTS", value)
    with pytest.raises(slots.SlotError):
        with slots.slot():
            pass


def test_priority_outside_range_fails(pool):
    with pytest.raises(slots.SlotError):
        with slots.slot(priority=slots.PRIORITY_SPAN):
            pass
    assert not list(pool.glob("wait-*"))
