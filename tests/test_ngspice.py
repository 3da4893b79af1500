from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TIMEOUT_S = 60

_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE | re.MULTILINE)


def run_ngspice(workdir: Path, deck: str, *, name: str = "deck.cir",
                files: tuple[str, ...] = (), outputs: tuple[str, ...] = (),
                timeout: float = TIMEOUT_S) -> subprocess.CompletedProcess:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    if "\n" not in deck and (CASES / deck).is_file():
        name = deck
        text = (CASES / deck).read_text()
    else:
        text = deck
    if "set num_threads=1" not in text:
        pytest.fail(f"deck {name} does not set num_threads=1 in its .control block")
    (workdir / name).write_text(text)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    for extra in files:
        shutil.copy(CASES / extra, workdir / extra)
    try:
        proc = subprocess.run([exe, "-b", name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice on {name} timed out after {timeout} s")
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or _ERROR.search(log):
        pytest.fail(f"ngspice on {name} failed (exit {proc.returncode}):\n{log}")
    for out in outputs:
        path = workdir / out
        if not path.is_file() or path.stat().st_size == 0:
            pytest.fail(f"ngspice on {name} did not write {out}:\n{log}")
    return proc


def test_ngspice_runs_a_deck(tmp_path):
    deck = ("* divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n.control\n"
            "set num_threads=1\nop\nset filetype=ascii\nwrite op.raw v(b)\n"
            "quit\n.endc\n.end\n")
    run_ngspice(tmp_path, deck, outputs=("op.raw",))
    text = (tmp_path / "op.raw").read_text()
    assert "Plotname: Operating Point" in text
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_a_broken_deck_fails_the_run(tmp_path):
    deck = ("* broken\nv1 a 0 dc 1\nr1 a 0 {undefined_param}\n.control\n"
            "set num_threads=1\nop\nquit\n.endc\n.end\n")
    with pytest.raises(pytest.fail.Exception):
        run_ngspice(tmp_path, deck)


def test_a_missing_output_fails_the_run(tmp_path):
    deck = ("* no output\nv1 a 0 dc 1\nr1 a 0 1k\n.control\n"
            "set num_threads=1\nop\nquit\n.endc\n.end\n")
    with pytest.raises(pytest.fail.Exception):
        run_ngspice(tmp_path, deck, outputs=("op.raw",))


def test_every_case_deck_sets_one_thread():
    decks = sorted(CASES.glob("*.cir"))
    assert decks, "no decks in tests/cases"
    for deck in decks:
        assert "set num_threads=1" in deck.read_text(), deck.name
