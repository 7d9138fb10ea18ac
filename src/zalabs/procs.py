"""Child processes with a time limit, and a deadline that bounds a whole grade.

Every tool we start (ngspice, klayout through the kit's scripts, magic, iverilog, sta) goes
through `run` or `popen`: the child gets a session of its own, so that on a time limit or when
we exit the whole tree it started (the kit's run_drc.py starts klayout) is killed, not only
the direct child. A grade sets a deadline (`deadline`); every child started under it gets at
most the time left, and `TimeLimit` says which step ran out.
"""
from __future__ import annotations

import atexit
import contextlib
import contextvars
import os
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor

_deadline: contextvars.ContextVar[float | None] = contextvars.ContextVar("zalabs_deadline", default=None)
_live: set[subprocess.Popen] = set()
_lock = threading.Lock()


def _n_slots() -> int:
    env = os.environ.get("ZALABS_SIM_SLOTS")
    if env:
        return max(1, int(env))
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


# Simulator runs at once, whatever the number of threads asking: one per core (taskset is
# honoured). Many grades in one batch then share the cores instead of starting hundreds of
# ngspice processes.
_slots = threading.BoundedSemaphore(_n_slots())


@contextlib.contextmanager
def slot():
    """Hold one simulator slot while a simulator runs (never wait for a second one inside)."""
    _slots.acquire()
    try:
        yield
    finally:
        _slots.release()


class TimeLimit(RuntimeError):
    """A step did not end within its time limit (its processes were killed)."""


# A deadline for the whole process (a grade from the command line): it also reaches threads that
# were not started through Pool (a lab's own thread pool).
_process_deadline: float | None = None


def remaining() -> float | None:
    """Seconds left before the current deadline (None: no deadline)."""
    ds = [d for d in (_deadline.get(), _process_deadline) if d is not None]
    return None if not ds else min(ds) - time.monotonic()


def limit(timeout: float | None) -> float | None:
    """The smaller of a step's own timeout and the time the deadline leaves."""
    left = remaining()
    if left is None:
        return timeout
    return left if timeout is None else min(timeout, left)


def check(step: str) -> None:
    """Raise TimeLimit when the deadline has passed (before starting a step)."""
    left = remaining()
    if left is not None and left <= 0:
        raise TimeLimit(f"{step}: not started, the time limit was reached")


@contextlib.contextmanager
def deadline(seconds: float | None, process_wide: bool = False):
    """Bound everything started inside (in this thread and in `Pool` workers; with process_wide,
    in every thread of the process) to `seconds`."""
    global _process_deadline
    if seconds is None:
        yield
        return
    end = time.monotonic() + seconds
    outer = _deadline.get()
    token = _deadline.set(end if outer is None else min(end, outer))
    before = _process_deadline
    if process_wide:
        _process_deadline = end if before is None else min(end, before)
    try:
        yield
    finally:
        _deadline.reset(token)
        if process_wide:
            _process_deadline = before


class Pool(ThreadPoolExecutor):
    """A thread pool whose workers see the submitter's deadline."""

    def submit(self, fn, /, *args, **kwargs):
        ctx = contextvars.copy_context()
        return super().submit(ctx.run, fn, *args, **kwargs)

    def map(self, fn, *iterables, timeout=None, chunksize=1):
        ctx = contextvars.copy_context()  # one copy per task: a context runs in one thread at a time
        return super().map(lambda *a: ctx.copy().run(fn, *a), *iterables, timeout=timeout,
                           chunksize=chunksize)


def _kill(proc: subprocess.Popen) -> None:
    with contextlib.suppress(ProcessLookupError, PermissionError):
        os.killpg(proc.pid, signal.SIGKILL)
    with contextlib.suppress(Exception):
        proc.kill()


def popen(cmd: list[str], **kw) -> subprocess.Popen:
    """Start a child in a session of its own and remember it (see `wait`, `kill_all`)."""
    check(os.path.basename(str(cmd[0])))
    proc = subprocess.Popen(cmd, start_new_session=True, **kw)
    with _lock:
        _live.add(proc)
    return proc


def communicate(proc: subprocess.Popen, timeout: float | None, what: str, data=None):
    """proc.communicate() within the time limit; on expiry kill its whole tree, raise TimeLimit."""
    t = limit(timeout)
    try:
        return proc.communicate(data, timeout=None if t is None else max(t, 0.01))
    except subprocess.TimeoutExpired:
        _kill(proc)
        proc.communicate()
        raise TimeLimit(f"{what} did not end within {t:.0f} s (killed)") from None
    finally:
        with _lock:
            _live.discard(proc)


def run(cmd: list[str], *, timeout: float | None = None, what: str | None = None,
        input: str | None = None, capture: bool = True, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with a session of its own, the deadline and a killed tree on expiry."""
    if capture and "stdout" not in kw:
        kw["stdout"] = subprocess.PIPE
        kw.setdefault("stderr", subprocess.PIPE)
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    kw.setdefault("text", True)
    proc = popen(cmd, **kw)
    out, err = communicate(proc, timeout, what or os.path.basename(str(cmd[0])), input)
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)


def kill_all() -> None:
    """Kill every child still running (and what it started)."""
    with _lock:
        procs = list(_live)
        _live.clear()
    for p in procs:
        if p.poll() is None:
            _kill(p)


atexit.register(kill_all)
