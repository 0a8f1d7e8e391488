import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# Every ngspice run of every bench holds one of the machine's cores while it
# runs, so that the sign-off's concurrent benches never put more runs than
# cores on the machine. Eight runs at once on the 8 cores took 26.6 s of CPU
# each and sixteen took 30.8 s on the same deck. A lock file stands for each
# core, so a killed bench frees its cores with its process.
FOLDER = Path(os.environ.get("SKYTILECLOCK_CORES", f"/tmp/skytileclock-cores-{os.getuid()}"))
POLL = 0.5                        # s between tries for a free core


class CoreError(Exception):
    pass


def machine_cores():
    return len(os.sched_getaffinity(0))


class Cores:
    """The machine's cores as lock files in folder. A run that goes first
    marks itself as waiting, and other runs take no core while such a mark
    stands."""

    def __init__(self, folder=FOLDER, count=None, poll=POLL):
        self.folder = Path(folder)
        self.count = machine_cores() if count is None else count
        if self.count < 1:
            raise CoreError(f"{self.count} cores")
        self.poll = poll
        self.waiting = self.folder / "waiting"
        try:
            self.waiting.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise CoreError(f"no folder for the core locks: {error}") from error

    def first_waiting(self):
        """True while a run that goes first waits for a core."""
        for mark in self.waiting.iterdir():
            if mark.name.startswith("."):
                continue
            try:
                handle = open(mark)
            except FileNotFoundError:
                continue
            with handle:
                try:
                    fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
                except BlockingIOError:
                    return True
            # A mark that no process holds was left by a killed run.
            mark.unlink(missing_ok=True)
        return False

    def mark(self):
        """A held mark in the waiting folder. It is locked before it gets its
        name, so that no other run takes a fresh mark for a stale one."""
        name = f"{os.getpid()}-{threading.get_ident()}"
        draft = self.waiting / f".{name}"
        handle = open(draft, "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        draft.rename(self.waiting / name)
        return handle, self.waiting / name

    def take(self):
        """A held lock on a free core, or None."""
        for number in range(self.count):
            handle = open(self.folder / f"core{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    @contextmanager
    def held(self, first=False, stopped=lambda: False):
        """One core for the body. stopped is asked between tries, and a
        true answer ends the wait with CoreError."""
        mark = self.mark() if first else None
        try:
            while True:
                if stopped():
                    raise CoreError("stopped while waiting for a core")
                if first or not self.first_waiting():
                    core = self.take()
                    if core is not None:
                        break
                time.sleep(self.poll)
        finally:
            if mark is not None:
                mark[1].unlink(missing_ok=True)
                mark[0].close()
        try:
            yield
        finally:
            core.close()


# Runs of the loop bench go first, because its corners are the longest path of CI.
FIRST = False


def core(stopped=lambda: False):
    """One of the machine's cores, held for the body of the with statement."""
    return Cores().held(first=FIRST, stopped=stopped)
