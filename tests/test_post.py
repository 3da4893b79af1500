from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_ngspice import REPO, run_ngspice

_LINE = re.compile(r"([a-z0-9_]+) = (\S+)\Z")


def run_post(bench: str, run_dir: Path | None, temp: str | None = None,
             timeout: float = 60) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    try:
        return subprocess.run([sys.executable, "-m", "vband.post", bench],
                              cwd=REPO, env=env, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"post {bench} timed out")


def parse_figures(proc: subprocess.CompletedProcess) -> dict[str, float]:
    assert proc.returncode == 0, proc.stderr
    figures = {}
    for line in proc.stdout.splitlines():
        match = _LINE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_failed(proc: subprocess.CompletedProcess, message: str) -> None:
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert re.search(message, proc.stderr), proc.stderr


def test_usage_errors(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "vband.post"], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert_failed(proc, "usage")
    assert_failed(run_post("nobench", tmp_path), "unknown bench 'nobench'")


@pytest.mark.parametrize("bench", ["sparam", "noise", "function", "strong"])
def test_missing_run_folder_fails(tmp_path, bench):
    assert_failed(run_post(bench, None, temp="27"), "SIGNOFF_DIR is not set")
    assert_failed(run_post(bench, tmp_path / "absent", temp="27"), "not a folder")


@pytest.mark.parametrize("bench", ["sparam", "noise", "function", "strong"])
def test_missing_raw_file_fails(tmp_path, bench):
    assert_failed(run_post(bench, tmp_path, temp="27"),
                  rf"{bench}\.raw does not exist")


def test_noise_needs_the_temperature(tmp_path):
    run_ngspice(tmp_path, "noise_290k.cir", files=("pad10.lib",),
                outputs=("noise.raw",))
    assert_failed(run_post("noise", tmp_path), "SIGNOFF_TEMP is not set")
    assert_failed(run_post("noise", tmp_path, temp=""), "SIGNOFF_TEMP is not set")
    assert_failed(run_post("noise", tmp_path, temp="hot"), "not a number")
    assert_failed(run_post("noise", tmp_path, temp="nan"), "not finite")
    assert_failed(run_post("noise", tmp_path, temp="-300"), "not a physical")
    figures = parse_figures(run_post("noise", tmp_path, temp="16.85"))
    assert list(figures) == ["nf_60g_db"]


def test_a_raw_file_of_another_bench_fails(tmp_path):
    run_ngspice(tmp_path, "pad_sp.cir", files=("pad_unsym.lib",),
                outputs=("sparam.raw",))
    (tmp_path / "sparam.raw").rename(tmp_path / "noise.raw")
    assert_failed(run_post("noise", tmp_path, temp="27"), "no plot")


def test_figures_are_printed_without_rounding():
    from vband import post

    text = post.format_figures({"k_min": 0.99999996, "gain_db": -10.5, "tiny": 1e-7})
    assert text == "k_min = 0.99999996\ngain_db = -10.5\ntiny = 1e-07\n"
    for line in text.splitlines():
        assert _LINE.match(line)
