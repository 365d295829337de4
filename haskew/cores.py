"""A bench's further processes start on a free core, or after its first.

Sign-off hands each bench one core and runs as many benches as the machine has cores. A bench that
starts a second ngspice regardless puts two processes on a core while the machine is full, and
sharing cores costs CPU time as well as wall time: eight copies of the clock deck at once on the
8-core machine took 125 CPU s each, as one alone did, and thirteen at once took 147. So a bench's further
runs wait until the machine has a core that no runnable process holds, or until the
first run ends, and they run side by side only while cores stand idle.
"""

import os
import threading

POLL_S = 2.0
# two readings in a row, because the count of runnable processes moves from one moment to the next
READINGS = 2


def cores():
    return len(os.sched_getaffinity(0))


def runnable(loadavg="/proc/loadavg"):
    """Runnable processes on the machine now, less the one reading the count."""
    with open(loadavg) as handle:
        fields = handle.read().split()
    running, _ = fields[3].split("/")
    return int(running) - 1


def core_free():
    return runnable() < cores()


def run_parts(tasks, free=core_free, poll_s=POLL_S, width=2):
    """Every task's result, in order, from at most width runs at once: one runner takes the tasks one
    after another from the start, and each further run takes the next task only while a core is
    free, one start at a time, so that each new process is counted before the next reading."""
    pending = list(enumerate(tasks))
    results = [None] * len(pending)
    errors = []
    lock = threading.Lock()
    stop = threading.Event()
    extras = []

    def take():
        with lock:
            return pending.pop(0) if pending else None

    def run(item):
        index, task = item
        try:
            results[index] = task()
        except BaseException as error:  # raised once every run has ended
            errors.append(error)

    def first_runner():
        try:
            while (item := take()) is not None:
                run(item)
        finally:
            stop.set()

    def dispatcher():
        seen = 0
        while not stop.is_set():
            if sum(extra.is_alive() for extra in extras) < width - 1 and free():
                seen += 1
            else:
                seen = 0
            if seen >= READINGS:
                seen = 0
                if (item := take()) is None:
                    return
                extra = threading.Thread(target=run, args=(item,))
                extras.append(extra)
                extra.start()
            stop.wait(poll_s)

    runners = [threading.Thread(target=first_runner), threading.Thread(target=dispatcher)]
    for runner in runners:
        runner.start()
    for runner in runners:
        runner.join()
    for extra in extras:
        extra.join()
    if errors:
        raise errors[0]
    return results
