"""A grade that does not end on SIGTERM (busy in a C call) still leaves no tool behind: the tools
it started in sessions of their own carry its tag and are killed with it."""
from __future__ import annotations

import os
import subprocess
import sys
import time

from zalabs import classgrade

# A stand-in grade: ignores SIGTERM, starts a tool in a session of its own, prints its pid, waits.
GRADE = """
import signal, subprocess, sys, time
signal.signal(signal.SIGTERM, signal.SIG_IGN)
tool = subprocess.Popen(["sleep", "120"], start_new_session=True)
print(tool.pid, flush=True)
time.sleep(120)
"""


def _alive(pid: int) -> bool:
    try:
        with open(f"/proc/{pid}/stat") as f:
            return f.read().split()[2] != "Z"
    except OSError:
        return False


def test_tools_of_a_grade_that_ignores_sigterm_are_killed():
    tag = f"test-{os.getpid()}-{time.monotonic_ns()}"
    env = {**os.environ, classgrade.TAG_VAR: tag}
    proc = subprocess.Popen([sys.executable, "-c", GRADE], stdout=subprocess.PIPE, text=True,
                            start_new_session=True, env=env)
    tool = int(proc.stdout.readline())
    proc.zalabs_tag = tag
    assert _alive(tool) and classgrade._tagged(tag)
    classgrade._killpg(proc, grace=0.5)
    proc.wait()
    time.sleep(0.2)
    assert not _alive(tool), "the tool in its own session outlived its grade"
    assert classgrade._tagged(tag) == []


def test_without_the_tag_the_tool_would_stay():
    """The case the tag is for: SIGKILL to the grade's group does not reach a tool's own session."""
    proc = subprocess.Popen([sys.executable, "-c", GRADE], stdout=subprocess.PIPE, text=True,
                            start_new_session=True)
    tool = int(proc.stdout.readline())
    try:
        classgrade._killpg(proc, grace=0.5)
        proc.wait()
        assert _alive(tool)
    finally:
        os.kill(tool, 9)
