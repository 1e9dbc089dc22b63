# ==============================================================================
# test_shared_result.py    key and store of a corner's shared training
# ==============================================================================

import multiprocessing
import pickle
import time

import pytest

from model import shared_result


def project(tmp_path, header="* tt\n.temp 25\n.param vdd=0.7\n", netlist=".subckt a x\n.ends\n"):
    root = tmp_path / "project"
    (root / "model").mkdir(parents=True)
    (root / "model/a.py").write_text("A = 1\n")
    (root / "header.spice").write_text(header)
    (root / "cells.spice").write_text(netlist)
    return root, {"header": root / "header.spice", "netlist": root / "cells.spice"}


def key(root, setting, *parts):
    return shared_result.key(setting, *parts, root=root, sources=("model/*.py",))


# key

def test_comments_and_blank_lines_leave_the_key():
    lines = ["* model tt", ".include models.pm", "", ".temp 25"]
    assert shared_result.deck_lines("\n".join(lines)) == [".include models.pm", ".temp 25"]


def test_key_follows_every_input(tmp_path):
    root, setting = project(tmp_path)
    first = key(root, setting, "train", 7001)
    assert key(root, setting, "train", 7001) == first

    # a bench's own title line does not part the two benches of a corner
    (root / "header.spice").write_text("* lane tt\n.temp 25\n\n.param vdd=0.7\n")
    assert key(root, setting, "train", 7001) == first

    # the seed, a corner value, a circuit line and a model source each do
    assert key(root, setting, "train", 7002) != first
    (root / "header.spice").write_text("* tt\n.temp 105\n.param vdd=0.7\n")
    hot = key(root, setting, "train", 7001)
    assert hot != first
    (root / "cells.spice").write_text(".subckt a x y\n.ends\n")
    wider = key(root, setting, "train", 7001)
    assert wider not in (first, hot)
    (root / "model/a.py").write_text("A = 2\n")
    assert key(root, setting, "train", 7001) not in (first, hot, wider)


def test_key_of_missing_inputs_fails(tmp_path):
    root, setting = project(tmp_path)
    (root / "cells.spice").unlink()
    with pytest.raises(shared_result.SharedError, match="netlist"):
        key(root, setting)
    root, setting = project(tmp_path / "other")
    with pytest.raises(shared_result.SharedError, match="no source"):
        shared_result.key(setting, root=root, sources=("rtl/*.sv",))


# store

def test_made_once_and_read_after(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"taps": [16, -4, 2, 0]}

    value, maker, made = shared_result.shared("training", "ab" * 32, compute, "run/lane", tmp_path)
    assert (value, maker, made) == ({"taps": [16, -4, 2, 0]}, "run/lane", True)
    value, maker, made = shared_result.shared("training", "ab" * 32, compute, "run/model", tmp_path)
    assert (value, maker, made) == ({"taps": [16, -4, 2, 0]}, "run/lane", False)
    assert len(calls) == 1

    # another key is made again
    assert shared_result.shared("training", "cd" * 32, compute, "run/model", tmp_path)[2]
    assert len(calls) == 2


def test_a_failed_computation_stores_nothing(tmp_path):
    def fails():
        raise ValueError("training failed")

    with pytest.raises(ValueError):
        shared_result.shared("training", "ab" * 32, fails, "run/lane", tmp_path)
    assert not list(tmp_path.glob("*.pickle")) and not list(tmp_path.glob("*.partial"))
    assert shared_result.shared("training", "ab" * 32, lambda: 3, "run/model", tmp_path)[:2] == (3, "run/model")


def test_garbled_or_foreign_entries_fail(tmp_path):
    digest = "ab" * 32
    path = tmp_path / f"training_{digest[:24]}.pickle"
    for content in (b"", b"not a pickle", pickle.dumps([1, 2]),
                    pickle.dumps({"key": "cd" * 32, "maker": "run/lane", "value": 1})):
        path.write_bytes(content)
        with pytest.raises(shared_result.SharedError):
            shared_result.shared("training", digest, lambda: 1, "run/model", tmp_path)


def slow_compute(folder, name, results):
    def compute():
        time.sleep(0.5)
        return name
    results.put(shared_result.shared("training", "ef" * 32, compute, name, folder)[1:])


def test_a_second_run_waits_for_the_first(tmp_path):
    context = multiprocessing.get_context("spawn")
    results = context.Queue()
    runs = [context.Process(target=slow_compute, args=(tmp_path, name, results)) for name in ("lane", "model")]
    for run in runs:
        run.start()
    found = sorted(results.get(timeout=60) for _ in runs)
    for run in runs:
        run.join(timeout=60)
    # one run made it and the other read the maker's entry
    makers = {maker for maker, _ in found}
    assert len(makers) == 1 and sorted(made for _, made in found) == [False, True]
