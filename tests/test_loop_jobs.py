import threading
import time

import pytest

from bench.loop import Jobs
from bench.spice import SimulationError


def test_slots_bound_the_jobs_at_once():
    jobs = Jobs(3)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def work(index):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1
        return index * 10

    futures = [jobs.start(0, lambda index=index: work(index)) for index in range(9)]
    assert [future.result(timeout=5) for future in futures] == [index * 10 for index in range(9)]
    assert state["most"] == 3


@pytest.mark.parametrize("ranks", [(2, 0, 1), (1, 2, 0)])
def test_lowest_rank_takes_a_free_slot_first(ranks):
    jobs = Jobs(1)
    release = threading.Event()
    order = []
    blocker = jobs.start(0, release.wait)
    futures = [jobs.start(rank, lambda rank=rank: order.append(rank)) for rank in ranks]
    assert len(jobs.pending) == len(ranks)
    release.set()
    blocker.result(timeout=5)
    for future in futures:
        future.result(timeout=5)
    assert order == sorted(ranks)


def test_one_rank_keeps_its_order():
    jobs = Jobs(1)
    release = threading.Event()
    order = []
    blocker = jobs.start(0, release.wait)
    futures = [jobs.start(1, lambda name=name: order.append(name)) for name in ("second", "first")]
    release.set()
    blocker.result(timeout=5)
    for future in futures:
        future.result(timeout=5)
    assert order == ["second", "first"]


def test_a_job_waiting_for_a_result_takes_its_slot():
    # the centre settling run's slot must go to the pre-run, not to the pump curve waiting since before
    jobs = Jobs(1)
    release = threading.Event()
    order = []

    def centre():
        release.wait()
        order.append("centre")
        return 5

    first = jobs.start(0, centre)
    curve = jobs.start(2, lambda: order.append("curve"))
    after = jobs.start(0, lambda value: order.append(f"pre-run {value}"), first)
    release.set()
    for future in (first, curve, after):
        future.result(timeout=5)
    assert order == ["centre", "pre-run 5", "curve"]


def test_a_job_gets_what_it_needs():
    jobs = Jobs(2)
    first = jobs.start(0, lambda: 3)
    second = jobs.start(0, lambda value: value * 7, first)
    assert second.result(timeout=5) == 21


def test_a_failed_need_fails_the_job_without_a_slot():
    jobs = Jobs(1)
    ran = []

    def broken():
        raise SimulationError("no data file")

    first = jobs.start(0, broken)
    second = jobs.start(0, lambda value: ran.append(value), first)
    with pytest.raises(SimulationError, match="no data file"):
        second.result(timeout=5)
    with pytest.raises(SimulationError, match="no data file"):
        first.result(timeout=5)
    assert ran == []
    end = time.monotonic() + 5
    while jobs.free != 1 and time.monotonic() < end:
        time.sleep(0.001)
    assert jobs.free == 1


def test_close_fails_the_jobs_not_started():
    jobs = Jobs(1)
    release = threading.Event()
    ran = []
    blocker = jobs.start(0, release.wait)
    waiting = jobs.start(0, lambda: ran.append(1))
    jobs.close()
    with pytest.raises(SimulationError, match="stopped"):
        waiting.result(timeout=5)
    release.set()
    assert blocker.result(timeout=5) is True
    assert ran == []
