"""Child processes in sessions of their own, and simulator slots.

Every tool we start (ngspice, klayout through the kit's scripts, magic, iverilog, sta) goes
through `run` or `popen`: the child gets a session of its own, so that when we exit (or a
lecturer stops a class's grading) the whole tree it started (the kit's run_drc.py starts
klayout) is killed, not only the direct child. No run has a time limit: what a tool does is
bounded by counts (a transient's time points, a search's trials: specification.toml,
[counts]), the same on every machine however loaded.
"""
from __future__ import annotations

import atexit
import contextlib
import contextvars
import os
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

_live: set[subprocess.Popen] = set()
_lock = threading.Lock()


def _n_slots() -> int:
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


class Pool(ThreadPoolExecutor):
    """A thread pool whose workers see the submitter's context variables (sim's deck cache)."""

    def submit(self, fn, /, *args, **kwargs):
        ctx = contextvars.copy_context()
        return super().submit(ctx.run, fn, *args, **kwargs)

    def map(self, fn, *iterables, chunksize=1):
        ctx = contextvars.copy_context()  # one copy per task: a context runs in one thread at a time
        return super().map(lambda *a: ctx.copy().run(fn, *a), *iterables, chunksize=chunksize)


def _kill(proc: subprocess.Popen) -> None:
    with contextlib.suppress(ProcessLookupError, PermissionError):
        os.killpg(proc.pid, signal.SIGKILL)
    with contextlib.suppress(Exception):
        proc.kill()


def popen(cmd: list[str], **kw) -> subprocess.Popen:
    """Start a child in a session of its own and remember it (see `communicate`, `kill_all`)."""
    proc = subprocess.Popen(cmd, start_new_session=True, **kw)
    with _lock:
        _live.add(proc)
    return proc


def communicate(proc: subprocess.Popen, what: str = "", data=None):
    """proc.communicate() until the child ends; it is forgotten then."""
    try:
        return proc.communicate(data)
    finally:
        with _lock:
            _live.discard(proc)


def run(cmd: list[str], *, what: str | None = None, input: str | None = None,
        capture: bool = True, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with a session of its own (killed with its tree when we exit)."""
    if capture and "stdout" not in kw:
        kw["stdout"] = subprocess.PIPE
        kw.setdefault("stderr", subprocess.PIPE)
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    kw.setdefault("text", True)
    proc = popen(cmd, **kw)
    out, err = communicate(proc, what or os.path.basename(str(cmd[0])), input)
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
