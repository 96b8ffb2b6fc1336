import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import continuation  # noqa: E402

DECK = """divider: a test deck
.param ratio=2
.include benches/board.spice
R1 in out 1k
R2 out 0 {1k*ratio}
V1 in 0 1
.control
op
let out_mv = v(out) * 1e3
print out_mv
.endc
.end
"""


def environment(folder, temp):
    header = folder / "header.spice"
    header.write_text(f"* test corner\n.temp {temp}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_TEMP": str(temp)}


def runner(tmp_path, deck_text, temp, *post):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    folder = tmp_path / "run"
    folder.mkdir()
    command = [sys.executable, str(ROOT / "benches" / "continuation.py"), str(deck), *post]
    return folder, subprocess.run(command, cwd=tmp_path, env=environment(folder, temp),
                                  capture_output=True, text=True)


# SPLIT_DECK

def test_split_deck_parts(tmp_path):
    title, circuit, control = continuation.split_deck(DECK, tmp_path)
    assert title == "divider: a test deck"
    assert circuit[0] == ".param ratio=2"
    assert circuit[1] == f".include {tmp_path / 'benches/board.spice'}"
    assert control[0] == ".control" and control[-1] == ".endc"
    assert "print out_mv" in control
    assert ".end" not in circuit + control


def test_split_deck_keeps_absolute_include(tmp_path):
    _, circuit, _ = continuation.split_deck("t\n.include /models/a.lib\n.end\n", tmp_path)
    assert circuit == [".include /models/a.lib"]


def test_split_deck_control_lines_not_in_circuit(tmp_path):
    _, circuit, control = continuation.split_deck(DECK, tmp_path)
    assert "op" not in circuit
    assert "R1 in out 1k" not in control


# RUNS

def plain(deck_text):
    return deck_text.replace(".include benches/board.spice\n", "")


@pytest.mark.parametrize("temp", [27, -20, 85])
def test_runner_prints_figure_and_writes_nodesets(tmp_path, temp):
    folder, done = runner(tmp_path, plain(DECK), temp)
    assert done.returncode == 0, done.stderr
    assert any(line.startswith("out_mv = 6.66666") for line in done.stdout.splitlines())
    nodesets = (folder / "nodeset.spice").read_text().splitlines()
    assert ".nodeset v(out) = 0.666667" in nodesets


def test_runner_fails_on_ngspice_error(tmp_path):
    _, done = runner(tmp_path, plain(DECK).replace("R2 out 0", "X2 out 0 nosuchcell"), 27)
    assert done.returncode != 0


def test_runner_fails_on_missing_include(tmp_path):
    _, done = runner(tmp_path, DECK.replace("benches/board.spice", "benches/nofile.spice"), 27)
    assert done.returncode != 0


def test_runner_fails_when_post_fails(tmp_path):
    _, done = runner(tmp_path, plain(DECK), 27, sys.executable, "-c", "raise SystemExit(3)")
    assert done.returncode != 0


def test_runner_passes_post_output(tmp_path):
    _, done = runner(tmp_path, plain(DECK), 27, sys.executable, "-c", "print('extra = 5')")
    assert done.returncode == 0, done.stderr
    assert "extra = 5" in done.stdout.splitlines()
