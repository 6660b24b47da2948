# ==============================================================================
# test_lanesim.py : failure signs of the lane runs and the static staircase
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import lanesim  # noqa: E402


def fake_run(text, code=0):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout=text, stderr="")
    return run


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 5e-09\ntran simulation(s) aborted\n",
    "Error on line 12\n",
    "Warning from checkvalid: vector x is not available\n",
])
def test_aborted_or_failed_run_raises(tmp_path, monkeypatch, text):
    monkeypatch.setattr(lanesim.subprocess, "run", fake_run(text))
    with pytest.raises(RuntimeError):
        lanesim.ngspice(tmp_path, "deck.sp", "a test")
    assert (tmp_path / "deck.log").read_text() == text


def test_clean_run_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(lanesim.subprocess, "run", fake_run("Note: Simulation executed from .control section\n"))
    lanesim.ngspice(tmp_path, "deck.sp", "a test")


def test_staircase_levels_and_means():
    levels = lanesim.staircase()
    assert levels[:3] == [0.0, lanesim.STATIC_EMF, -lanesim.STATIC_EMF]
    assert max(levels) == pytest.approx(lanesim.STATIC_EMF * lanesim.STATIC_STEPS)
    source, stop = lanesim.staircase_source(levels)
    pairs = np.array(source.replace("+", " ").split(), dtype=float).reshape(-1, 2)
    time = np.linspace(0.0, stop, 20001)
    output = 3.0 * np.interp(time, pairs[:, 0], pairs[:, 1])
    assert lanesim.level_means(time, output, len(levels)) == pytest.approx(3.0 * np.array(levels), abs=1e-3)
    # a run that stops before the last level is refused
    with pytest.raises(RuntimeError):
        lanesim.level_means(time[time < stop - 100e-12], output[time < stop - 100e-12], len(levels))
