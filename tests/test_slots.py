import threading
import time

import pytest

from wimquad import slots


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setenv("WIMQUAD_SLOTS", str(tmp_path))
    monkeypatch.setenv("WIMQUAD_SLOT_COUNT", "2")
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    return tmp_path


def test_no_folder_no_slot(monkeypatch):
    monkeypatch.delenv("WIMQUAD_SLOTS", raising=False)
    with slots.held() as handle:
        assert handle is None


def test_never_more_than_the_count(shared):
    running, most, lock = [0], [0], threading.Lock()

    def work():
        with slots.held():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert not list((shared / "queue").iterdir())


def order_of(shared, first, second):
    """Both slots held, a request of priority first and then one of priority second;
    the order in which they get the freed slot."""
    order = []
    blockers = [slots.held(priority=5) for _ in range(2)]
    for blocker in blockers:
        blocker.__enter__()

    def wait(priority):
        with slots.held(priority=priority):
            order.append(priority)

    threads = [threading.Thread(target=wait, args=(priority,)) for priority in (first, second)]
    for thread in threads:
        thread.start()
        time.sleep(0.05)
    blockers[0].__exit__(None, None, None)
    for thread in threads:
        thread.join()
    blockers[1].__exit__(None, None, None)
    return order


def test_lower_number_goes_first_in_both_orders(shared):
    assert order_of(shared, 1, 0) == [0, 1]
    assert order_of(shared, 0, 1) == [0, 1]


def test_dead_ticket_dropped(shared):
    queue = shared / "queue"
    queue.mkdir()
    (queue / "000-00000000000000000001-999999999-1").touch()
    with slots.held() as handle:
        assert handle is not None


@pytest.mark.parametrize("text", ["x", "0", "-2", "1.5"])
def test_garbled_count_refused(shared, monkeypatch, text):
    monkeypatch.setenv("WIMQUAD_SLOT_COUNT", text)
    with pytest.raises(slots.SlotError):
        with slots.held():
            pass
