"""Simulator slots shared by every bench run of one sign-off, so that the simulators on the
machine never outnumber its cores however many bench runs wait at once."""
import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

POLL_S = 0.2


class SlotError(RuntimeError):
    pass


def slot_count():
    text = os.environ.get("WIMQUAD_SLOT_COUNT") or str(os.cpu_count())
    try:
        count = int(text)
    except ValueError:
        raise SlotError(f"WIMQUAD_SLOT_COUNT must be a whole number, not {text!r}") from None
    if count < 1:
        raise SlotError(f"WIMQUAD_SLOT_COUNT must be at least 1, not {count}")
    return count


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _head(queue):
    """The ticket that may take the next free slot: the lowest priority number, then the oldest.
    Tickets of processes that have died are dropped."""
    for ticket in sorted(queue.iterdir(), key=lambda path: path.name):
        pid = int(ticket.name.split("-")[2])
        if _alive(pid):
            return ticket
        ticket.unlink(missing_ok=True)
    return None


def _take(folder, count):
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


@contextlib.contextmanager
def held(priority=None):
    """One simulator slot of the folder in WIMQUAD_SLOTS for the body; nothing without it.
    A lower priority number goes first (WIMQUAD_PRIORITY, 1 if unset), then the oldest request.
    A slot is a lock on a file, so a process that dies gives its slot back."""
    folder = os.environ.get("WIMQUAD_SLOTS")
    if not folder:
        yield None
        return
    folder = Path(folder)
    count = slot_count()
    if priority is None:
        priority = int(os.environ.get("WIMQUAD_PRIORITY", "1"))
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{priority:03d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            if _head(queue) == ticket:
                handle = _take(folder, count)
            if handle is None:
                time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield handle
    finally:
        handle.close()
