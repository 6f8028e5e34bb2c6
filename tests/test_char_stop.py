import functools
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from imprintflops import char

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ifl_sdfq_1.spice"
STOP_LIMIT = 5.0


# WORKERS

def test_results_of_every_task():
    assert sorted(char.gather(abs, [-3, -1, -2, -4], 2)) == [1, 2, 3, 4]
    assert char.gather(abs, [], 2) == []


def test_a_workers_error_is_raised_in_the_parent():
    overlapping = functools.partial(char.pwl, 0, [(1.0, 1), (1.05, 0)], 0.06)
    with pytest.raises(char.CharacterisationError, match=r"overlap at slew 0.06 ns$"):
        char.gather(overlapping, [1.8], 1)


@pytest.mark.parametrize("work, task, ending", [
    (os._exit, 3, "exit code 3"),
    (signal.raise_signal, signal.SIGKILL, "killed by SIGKILL"),
])
def test_a_worker_that_dies_is_named(work, task, ending):
    with pytest.raises(char.CharacterisationError, match=rf"^worker \d+ stopped during \S+ \({ending}\)$"):
        char.gather(work, [task], 1)


def test_a_failure_ends_the_other_workers_at_once():
    # time.sleep(-1) raises a ValueError that is no worker error, so its worker
    # dies with a traceback while the other sleeps.
    start = time.monotonic()
    with pytest.raises(char.CharacterisationError, match=r"stopped during -1 \(exit code 1\)"):
        char.gather(time.sleep, [60, -1], 2)
    assert time.monotonic() - start < STOP_LIMIT
    assert multiprocessing.active_children() == []


# SIGNALS
# The parent runs in a session of its own, so its process group holds it and
# every process it starts.

def group(leader):
    """Processes of the group that are not zombies, as (pid, command)."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        state, group_id = fields[0], int(fields[2])
        if group_id == leader and state != "Z":
            found.append((int(entry.name), command))
    return found


def workers_of(leader):
    return [pid for pid, command in group(leader) if pid != leader and "spawn_main" in command]


def wait_for(condition, limit, what):
    deadline = time.monotonic() + limit
    while not condition():
        if time.monotonic() > deadline:
            pytest.fail(f"{what} within {limit} s")
        time.sleep(0.1)


def stop_and_count(process, number, limit=STOP_LIMIT):
    """Send the signal to the parent alone; the seconds until its group is empty."""
    os.kill(process.pid, number)
    start = time.monotonic()
    process.wait(timeout=limit)
    wait_for(lambda: not group(process.pid), limit, f"processes {group(process.pid)} left")
    return time.monotonic() - start


SLEEPING = """
import sys, time
from imprintflops import char
with char.stopping():
    try:
        char.gather(time.sleep, [600, 600], 2)
    except char.Stopped as stop:
        print(f"stopped by {stop}", file=sys.stderr)
        sys.exit(128 + stop.number)
"""


@pytest.mark.parametrize("number, code", [(signal.SIGTERM, 143), (signal.SIGINT, 130), (signal.SIGKILL, -9)],
                         ids=["SIGTERM", "SIGINT", "SIGKILL"])
def test_a_signal_to_the_parent_ends_sleeping_workers(number, code):
    process = subprocess.Popen([sys.executable, "-c", SLEEPING], cwd=ROOT, start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        wait_for(lambda: len(workers_of(process.pid)) == 2, 30, "two workers did not start")
        stop_and_count(process, number)
    finally:
        if process.poll() is None:
            process.kill()
    assert process.returncode == code
    if number != signal.SIGKILL:
        assert process.stderr.read().splitlines() == [f"stopped by {signal.Signals(number).name}"]


@pytest.mark.built
@pytest.mark.parametrize("number, code, delay", [
    (signal.SIGTERM, 143, 10.0),
    (signal.SIGINT, 130, 10.0),
    (signal.SIGKILL, -9, 10.0),
    (signal.SIGTERM, 143, 2.0),
], ids=["SIGTERM in the jobs", "SIGINT in the jobs", "SIGKILL in the jobs", "SIGTERM in the model load"])
def test_a_signal_to_char_ends_every_worker(tmp_path, number, code, delay):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    results = tmp_path / "results"
    process = subprocess.Popen(
        [sys.executable, "-m", "imprintflops", "char", "ifl_sdfq_1", "--corner", "tt_025C_1v80", "--workers", "2",
         "--netlist", str(NETLIST), "--results", str(results)],
        cwd=ROOT, start_new_session=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        wait_for(lambda: len(list(results.glob("run/worker-*/tt_025C_1v80.sp"))) == 2, 30,
                 "two workers did not write their decks")
        time.sleep(delay)
        assert len(workers_of(process.pid)) == 2, "a worker ended before the signal"
        stop_and_count(process, number)
    finally:
        if process.poll() is None:
            process.kill()
    assert process.returncode == code
    if number != signal.SIGKILL:
        name = signal.Signals(number).name
        assert process.stderr.read().splitlines() == [f"imprintflops char: stopped by {name}, workers ended"]
    assert not (results / "tt_025C_1v80" / "ifl_sdfq_1.json").exists()
