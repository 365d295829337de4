import threading
import time

import pytest

from haskew import cores


def test_runnable_reads_the_fourth_field_less_the_reader(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("3.10 2.50 1.20 9/812 40213\n")
    assert cores.runnable(path) == 8
    path.write_text("0.00 0.00 0.00 1/100 7\n")
    assert cores.runnable(path) == 0


@pytest.mark.parametrize("text", ["", "1.0 1.0 1.0\n", "1.0 1.0 1.0 x/100 7\n"])
def test_garbled_loadavg_fails(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises((ValueError, IndexError)):
        cores.runnable(path)


def test_second_waits_for_the_first_when_no_core_is_free():
    order = []
    gate = threading.Event()

    def first():
        order.append("first starts")
        gate.wait(5)
        order.append("first ends")
        return 1

    def second():
        order.append("second starts")
        return 2

    def never_free():
        gate.set()  # let the first end once the second has looked
        return False

    assert cores.run_parts([first, second], free=never_free, poll_s=0.01) == [1, 2]
    assert order == ["first starts", "first ends", "second starts"]


def test_second_runs_beside_the_first_when_a_core_is_free():
    both = threading.Barrier(2, timeout=5)

    def first():
        both.wait()  # fails by time-out unless the second runs at the same time
        return "a"

    def second():
        both.wait()
        return "b"

    assert cores.run_parts([first, second], free=lambda: True, poll_s=0.01) == ["a", "b"]


def test_one_free_reading_alone_does_not_start_the_second():
    readings = iter([True, False, True, False] + [False] * 1000)
    started = []
    done = threading.Event()

    def first():
        done.wait(0.3)
        started.append(("first ends", time.monotonic()))
        return 0

    def second():
        started.append(("second starts", time.monotonic()))
        return 0

    cores.run_parts([first, second], free=lambda: next(readings), poll_s=0.01)
    assert [name for name, _ in started] == ["first ends", "second starts"]


def test_a_failing_first_still_lets_the_second_run_and_raises():
    ran = []

    def first():
        raise RuntimeError("ngspice failed")

    def second():
        ran.append(True)
        return 2

    with pytest.raises(RuntimeError, match="ngspice failed"):
        cores.run_parts([first, second], free=lambda: False, poll_s=0.01)
    assert ran == [True]


def test_parts_run_one_after_another_when_no_core_is_free():
    order = []
    tasks = [lambda k=k: order.append(k) or k * 10 for k in range(4)]
    assert cores.run_parts(tasks, free=lambda: False, poll_s=0.01) == [0, 10, 20, 30]
    assert order == [0, 1, 2, 3]


def test_parts_run_at_most_two_at_once_when_cores_are_free():
    running, most = [0], [0]
    lock = threading.Lock()

    def task(k):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return k

    results = cores.run_parts([lambda k=k: task(k) for k in range(5)], free=lambda: True, poll_s=0.001)
    assert results == [0, 1, 2, 3, 4]
    assert most[0] == 2


def test_parts_run_at_most_width_at_once_when_cores_are_free():
    running, most = [0], [0]
    lock = threading.Lock()

    def task(k):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.1)
        with lock:
            running[0] -= 1
        return k

    results = cores.run_parts([lambda k=k: task(k) for k in range(6)], free=lambda: True, poll_s=0.001, width=3)
    assert results == [0, 1, 2, 3, 4, 5]
    assert most[0] == 3


def test_further_runs_start_one_at_a_time():
    # each start needs its own two free readings, so that a new process is counted before the next
    readings = []
    starts = []

    def free():
        readings.append(len(starts))
        return True

    def task(k):
        starts.append((k, len(readings)))
        time.sleep(0.2)
        return k

    cores.run_parts([lambda k=k: task(k) for k in range(3)], free=free, poll_s=0.01, width=3)
    extra = [seen for k, seen in starts if k > 0]
    assert len(extra) == 2 and extra[1] - extra[0] >= cores.READINGS
