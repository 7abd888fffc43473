"""Simulator slots: one pool for every simulation on the machine, so no more run at once than there are cores."""

import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.25
PRIORITY_SPAN = 1000


class SlotError(RuntimeError):
    pass


def folder():
    """The pool's folder. Every bench of a sign-off run, the planted faults' copies included, must see
    the same one, so it lies outside the project unless RASVEL_SLOTS_DIR names another."""
    named = os.environ.get("RASVEL_SLOTS_DIR")
    return Path(named) if named else Path(tempfile.gettempdir()) / f"rasvel-slots-{os.getuid()}"


def count():
    """Slots in the pool: RASVEL_SLOTS, else the cores this process may run on."""
    named = os.environ.get("RASVEL_SLOTS")
    if named is None:
        return len(os.sched_getaffinity(0))
    try:
        slots = int(named)
    except ValueError:
        raise SlotError(f"RASVEL_SLOTS={named!r} is not a whole number") from None
    if slots < 1:
        raise SlotError(f"RASVEL_SLOTS={slots} leaves no slot")
    return slots


def _try_lock(path, mode=fcntl.LOCK_EX):
    """An open descriptor holding a lock on path, or None when another holds it."""
    handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
    try:
        fcntl.flock(handle, mode | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        return None
    return handle


def _ticket(pool, priority):
    """A waiting ticket, locked by its owner before it appears under its name.

    Names sort by priority (highest first), then by the time the wait began, so the longest
    waiter of the highest priority is served first.
    """
    if not 0 <= priority < PRIORITY_SPAN:
        raise SlotError(f"priority {priority} outside 0 to {PRIORITY_SPAN - 1}")
    stem = f"{PRIORITY_SPAN - 1 - priority:03d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    partial = pool / f"partial-{stem}"
    handle = _try_lock(partial)
    if handle is None:
        raise SlotError(f"{partial} is locked by another process")
    name = pool / f"wait-{stem}"
    os.rename(partial, name)
    return handle, name


def _waiting(pool):
    """Live tickets in serving order. A ticket whose owner has died holds no lock and is removed."""
    live = []
    for path in sorted(pool.glob("wait-*")):
        handle = _try_lock(path, fcntl.LOCK_SH)
        if handle is None:
            live.append(path)
            continue
        try:
            path.unlink()
        except FileNotFoundError:
            pass
        os.close(handle)
    return live


@contextmanager
def slot(priority=0):
    """Hold one slot of the pool for the duration of the block.

    A run waits while every slot is held, or while the free slots are owed to runs that began
    waiting earlier at the same or a higher priority. A slot is a lock on a file, so it is freed
    when its holder ends, however it ends.
    """
    pool = folder()
    pool.mkdir(parents=True, exist_ok=True)
    slots = [pool / f"slot-{index:03d}" for index in range(count())]
    ticket, name = _ticket(pool, priority)
    held = None
    try:
        while held is None:
            queue = _waiting(pool)
            if name not in queue:
                raise SlotError(f"the waiting ticket {name} was lost")
            ahead = queue.index(name)
            free = [path for path in slots if not path.exists() or _probe(path)]
            if ahead < len(free):
                for path in free:
                    held = _try_lock(path)
                    if held is not None:
                        break
            if held is None:
                time.sleep(POLL_S)
    finally:
        try:
            name.unlink()
        except FileNotFoundError:
            pass
        os.close(ticket)
    try:
        yield
    finally:
        os.close(held)


def _probe(path):
    """Whether a slot is free at this moment."""
    handle = _try_lock(path)
    if handle is None:
        return False
    os.close(handle)
    return True
