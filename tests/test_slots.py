"""The machine-wide count of ngspice runs (asaro/slots.py)."""

import subprocess
import sys
import threading

import pytest

from asaro import slots


def test_each_holder_gets_its_own_slot_and_the_next_waits(tmp_path):
    held, waiting_got = [], []
    with slots.slot(2, tmp_path, poll=0.01) as first, slots.slot(2, tmp_path, poll=0.01) as second:
        held += [first, second]
        entered = threading.Event()

        def third():
            with slots.slot(2, tmp_path, poll=0.01) as index:
                waiting_got.append(index)
                entered.set()

        waiter = threading.Thread(target=third)
        waiter.start()
        # both slots are held, so the third holder cannot get in while they are
        assert not entered.wait(0.3)
    waiter.join(5)
    assert sorted(held) == [0, 1]
    assert entered.is_set() and waiting_got[0] in (0, 1)


def test_a_slot_is_free_again_once_its_holder_is_killed(tmp_path):
    code = ("import sys, time; sys.path.insert(0, sys.argv[1]); from asaro import slots\n"
            "with slots.slot(1, sys.argv[2]):\n    print('held', flush=True); time.sleep(60)\n")
    holder = subprocess.Popen([sys.executable, "-c", code, str(slots.ROOT), str(tmp_path)], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        got = []
        taker = threading.Thread(target=lambda: got.append(slots.slot(1, tmp_path, poll=0.01).__enter__()))
        taker.start()
        taker.join(0.3)
        assert not got
        holder.kill()
        taker.join(5)
        assert got == [0]
    finally:
        holder.kill()
        holder.wait()


def test_no_slots_fails(tmp_path):
    with pytest.raises(slots.SlotError):
        with slots.slot(0, tmp_path):
            pass


def test_a_folder_that_cannot_be_made_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    with pytest.raises(slots.SlotError):
        with slots.slot(1, blocker / "slots"):
            pass


def test_the_count_defaults_to_the_cores_this_process_may_use():
    assert slots.cores() >= 1
