import pytest

from logic import bounds
from logic.sw import Library

CTRL, STATUS, BAND = 0x00, 0x04, 0x08
TRIM = (0x0C, 0x10, 0x14, 0x18)
IDLE, HOLD, LOCKED, SCLK, DONE, FAIL = 0, 1, 4, 5, 9, 10
CAUSES = ["none", "no_fb", "sclk_ratio", "range", "step", "timeout", "no_sclk", "sclk_spread"]


@pytest.fixture(scope="module")
def library():
    return Library()


class FakeCtrl:
    """ctrl's registers as bring-up code sees them, with each step ending after a number of
    reference cycles (None: never)."""

    def __init__(self, band_cycles=700, lock_cycles=900, trim_cycles=2_000_000, cause=0, band=5,
                 codes=(-3, 0, 2, 31), lol=False, refuse=None, fail_read=None):
        self.band_cycles = band_cycles
        self.lock_cycles = lock_cycles
        self.trim_cycles = trim_cycles
        self.cause = cause
        self.band = band
        self.codes = codes
        self.lol = lol
        self.refuse = refuse or (lambda address, data: False)
        self.fail_read = fail_read
        self.now = 0
        self.started = self.trim_started = None
        self.band_read = False
        self.writes = []
        self.status_reads = []
        self.waited = 0

    def phase(self):
        """The step that bring-up code is in: the band search ends when it reads BAND."""
        if self.started is None:
            return "idle"
        if self.trim_started is not None:
            return "trim"
        return "lock" if self.band_read else "band"

    def status(self):
        state, flags, cause = IDLE, 0, 0
        if self.started is not None:
            elapsed = self.now - self.started
            state = HOLD
            if self.band_cycles is not None and elapsed >= self.band_cycles:
                flags |= 1 << 4
                state = 3
                if self.cause == 1:
                    state, cause = FAIL, 1
                elif self.lock_cycles is not None and elapsed >= self.lock_cycles:
                    flags |= 1 << 5
                    state = LOCKED
        if self.trim_started is not None and state == LOCKED:
            state = SCLK
            if self.trim_cycles is not None and self.now - self.trim_started >= self.trim_cycles:
                if self.cause:
                    state, cause, flags = FAIL, self.cause, flags | 1 << 8
                else:
                    state, flags = DONE, flags | 1 << 7 | 1 << 13
        if self.lol:
            flags |= 1 << 6
        return state | flags | cause << 9

    def read(self, address):
        if self.fail_read is not None and address == self.fail_read:
            raise OSError("bus fault")
        if address == STATUS:
            self.status_reads.append(self.phase())
            return self.status()
        if address == BAND:
            self.band_read = True
            return self.band
        if address in TRIM:
            return self.codes[TRIM.index(address)] & 0x3F
        return 0

    def write(self, address, data):
        self.writes.append((address, data))
        if self.refuse(address, data):
            return True
        if address == CTRL:
            if data & 4:
                self.started = self.trim_started = None
            elif data & 1:
                self.started, self.trim_started, self.band_read = self.now, None, False
            elif data & 2:
                self.trim_started = self.now
        return False

    def wait(self, cycles):
        self.now += cycles
        self.waited += cycles


def test_bringup_known_sequence(library):
    fake = FakeCtrl()
    result, report = library.call("wq_bringup", fake, 28)
    assert result == "ok"
    assert report["step"] == "trim" and report["state"] == DONE
    assert report["band"] == 5
    assert report["codes"] == [-3, 0, 2, 31]
    # soft reset, clear of lol and write_error, start at rate 28, then trim_en at rate 28
    assert fake.writes == [(CTRL, 0x4), (STATUS, (1 << 6) | (1 << 12)), (CTRL, (28 << 4) | 1),
                           (CTRL, (28 << 4) | 2)]


def test_lock_wait_ends_after_exactly_its_polls(library):
    fake = FakeCtrl(lock_cycles=None)
    result, report = library.call("wq_bringup", fake, 24)
    polls, interval = library.limits["lock"]
    assert result == "lock_timeout"
    assert report["step"] == "lock" and report["polls"] == polls
    assert fake.status_reads.count("lock") == polls
    assert (CTRL, (24 << 4) | 2) not in fake.writes


def test_lock_wait_alone_counts_its_waits(library):
    fake = FakeCtrl(lock_cycles=None)
    fake.started = 0
    fake.now = 1000
    result, report = library.call("wq_lock_wait", fake)
    polls, interval = library.limits["lock"]
    assert result == "lock_timeout"
    assert len(fake.status_reads) == polls
    assert fake.waited == polls * interval


@pytest.mark.parametrize("step, fake", [
    ("band", FakeCtrl(band_cycles=None)),
    ("trim", FakeCtrl(trim_cycles=None)),
])
def test_band_and_trim_waits_are_bounded(library, step, fake):
    result, report = library.call("wq_bringup", fake, 32)
    polls, interval = library.limits[step]
    assert result == f"{step}_timeout"
    assert report["step"] == step and report["polls"] == polls
    assert fake.status_reads.count(step) == polls


def test_bounds_cover_ctrl(library):
    # the longest hold wait and four trials, 40 us to lock, and the trim's longest end at the
    # sclk floor of 2^16 counts in 2^17 reference cycles (0.45 s)
    band = library.limits["band"]
    lock = library.limits["lock"]
    trim = library.limits["trim"]
    assert band[0] * band[1] >= 65535 + 4 * 148
    assert lock[0] * lock[1] >= 4000
    assert trim[0] * trim[1] / bounds.REF_HZ >= bounds.trim_limit_s(bounds.REF_HZ / 2)


@pytest.mark.parametrize("cause", range(2, 8))
def test_trim_fail_decodes_its_cause(library, cause):
    result, report = library.call("wq_bringup", FakeCtrl(cause=cause), 24)
    assert result == "failed"
    assert report["step"] == "trim"
    assert report["cause"] == CAUSES[cause]
    assert report["state"] == FAIL


def test_no_fb_ends_the_band_search(library):
    fake = FakeCtrl(cause=1)
    result, report = library.call("wq_bringup", fake, 24)
    assert result == "failed"
    assert report["step"] == "band" and report["cause"] == "no_fb"
    assert "lock" not in fake.status_reads


def test_lol_after_trim_is_reported(library):
    result, report = library.call("wq_bringup", FakeCtrl(lol=True), 24)
    assert result == "lock_lost"
    assert report["codes"] == [-3, 0, 2, 31]


@pytest.mark.parametrize("refused, step, address", [
    (lambda address, data: address == CTRL and data & 1, "band", CTRL),
    (lambda address, data: address == CTRL and data & 4, "reset", CTRL),
    (lambda address, data: address == CTRL and data & 2, "trim", CTRL),
    (lambda address, data: address == STATUS, "reset", STATUS),
])
def test_refused_write_is_reported(library, refused, step, address):
    fake = FakeCtrl(refuse=refused)
    result, report = library.call("wq_bringup", fake, 24)
    assert result == "bus_write"
    assert report["step"] == step and report["address"] == address
    assert fake.writes[-1][0] == address


def test_failed_read_is_reported(library):
    with pytest.raises(OSError):
        library.call("wq_bringup", FakeCtrl(fail_read=BAND), 24)


@pytest.mark.parametrize("rate", [0, 23, 25, 30, 33, 64, 240])
def test_other_rates_are_refused(library, rate):
    fake = FakeCtrl()
    result, _ = library.call("wq_bringup", fake, rate)
    assert result == "rate"
    assert fake.writes == [] and fake.status_reads == []


@pytest.mark.parametrize("function", ["wq_band_search", "wq_trim"])
def test_steps_refuse_other_rates(library, function):
    fake = FakeCtrl()
    result, _ = library.call(function, fake, 26)
    assert result == "rate" and fake.writes == []
