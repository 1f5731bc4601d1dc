"""One ngspice run for each core of the machine, across every bench that signoff runs at once.

signoff hands each bench command one core, but several benches run their decks side by side, so
without a shared count the machine would hold more ngspice runs than cores. A run that shares its
core with another is switched out every few milliseconds and loses its caches, which costs CPU time
(design notes, loop, Run time). A slot is a lock file that one run holds while it runs; the kernel
frees it when the holder exits, so a killed bench leaves no slot taken.
"""

import contextlib
import fcntl
import os
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# how often a run that found every slot taken looks again
POLL_S = 0.2


class SlotError(RuntimeError):
    pass


def cores():
    """Cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def folder():
    """Where the slots' lock files live: ASARO_SLOTS if set, else one folder for the machine's user.

    The folder is the machine's and not the clone's, so that runs of two clones side by side share
    the cores too.
    """
    return Path(os.environ.get("ASARO_SLOTS") or Path(tempfile.gettempdir()) / f"asaro-slots-{os.getuid()}")


@contextlib.contextmanager
def slot(count=None, where=None, poll=POLL_S):
    """Hold one of count slots (one a core by default) for the body; wait while all are taken."""
    count = cores() if count is None else count
    if count < 1:
        raise SlotError(f"{count} slots")
    where = Path(where or folder())
    try:
        where.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SlotError(f"cannot make the slots' folder {where}: {error}") from error
    while True:
        for index in range(count):
            try:
                handle = open(where / f"slot{index}", "a")
            except OSError as error:
                raise SlotError(f"cannot open slot {index} in {where}: {error}") from error
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)
