import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402


def bench(tmp_path, name, header="* tt\n.temp 27\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(".subckt gm a b\n.ends\n")
    return SimpleNamespace(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder)


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "SHARED_RUNS", tmp_path / "shared")


def counted(calls, value):
    def run():
        calls.append(value)
        return {16: {"gm_src": {"gm": value}}}, {("29.22", "29.22"): 1e-12}
    return run


def test_second_bench_takes_the_first_result(tmp_path, store):
    calls = []
    first = blocks.shared_run(bench(tmp_path, "trimmed"), "block", "deck", counted(calls, 1.0))
    second = blocks.shared_run(bench(tmp_path, "noise"), "block", "deck", counted(calls, 2.0))
    assert calls == [1.0]
    assert second == first
    assert "taken from" in (tmp_path / "noise" / "block.shared").read_text()


@pytest.mark.parametrize("change", ["header", "body"])
def test_any_change_runs_again(tmp_path, store, change):
    calls = []
    blocks.shared_run(bench(tmp_path, "trimmed"), "block", "deck", counted(calls, 1.0))
    other = bench(tmp_path, "noise", header="* fast_hot\n.temp 85\n" if change == "header" else "* tt\n.temp 27\n")
    result, _ = blocks.shared_run(other, "block", "deck" if change == "header" else "deck at band code 3",
                                  counted(calls, 2.0))
    assert calls == [1.0, 2.0]
    assert result[16]["gm_src"]["gm"] == 2.0


def test_garbled_store_fails(tmp_path, store):
    corner = bench(tmp_path, "trimmed")
    blocks.shared_run(corner, "block", "deck", counted([], 1.0))
    (stored,) = (tmp_path / "shared").glob("*.json")
    stored.write_text(stored.read_text().replace('"key": "', '"key": "x'))
    with pytest.raises(RuntimeError, match="another deck"):
        blocks.shared_run(bench(tmp_path, "noise"), "block", "deck", counted([], 2.0))
    stored.write_text("{")
    with pytest.raises(ValueError):
        blocks.shared_run(bench(tmp_path, "thd"), "block", "deck", counted([], 3.0))
