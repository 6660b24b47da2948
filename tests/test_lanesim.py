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


# ------------------------------------------------------------------------------
# Tone run and its analysis windows
# ------------------------------------------------------------------------------

def fake_tone(monkeypatch, third, drift=0.0):
    """ngspice and the raw file replaced by a 1 GHz tone as long as the deck's run."""
    runs = []

    def run(folder, deck, what):
        words = next(line for line in (folder / deck).read_text().splitlines() if line.startswith("tran ")).split()
        runs.append(float(words[2]))

    def read(path):
        time = np.linspace(0.0, runs[-1], int(round(runs[-1] / 2e-12)) + 1)
        phase = 2 * np.pi * 1e9 * time
        start_up = 0.3 * np.exp(-time / 0.2e-9)
        output = 0.75 * (1 + drift * time / time[-1]) * np.sin(phase) + third * np.sin(3 * phase) + start_up
        return {"time": time, "v(outp)": output / 2, "v(outn)": -output / 2}

    monkeypatch.setattr(lanesim, "ngspice", run)
    monkeypatch.setattr(lanesim.rawfile, "read", read)
    return runs


def test_tone_run_holds_both_windows(tmp_path, monkeypatch):
    runs = fake_tone(monkeypatch, third=0.75 * 10 ** (-50 / 20))
    result = lanesim.Lane(tmp_path, "", 1e9, 1.5).run(16)
    assert runs == [pytest.approx((lanesim.SETTLE_PERIODS + 2 * lanesim.WINDOW_PERIODS) * 1e-9)]
    assert result.amplitude == pytest.approx(0.75, rel=1e-3)
    assert result.hd3_dbc == pytest.approx(-50.0, abs=0.05)


def test_tone_drifting_across_the_windows_is_refused(tmp_path, monkeypatch):
    fake_tone(monkeypatch, third=0.75 * 10 ** (-50 / 20), drift=0.05)
    with pytest.raises(lanesim.tone.ToneError):
        lanesim.Lane(tmp_path, "", 1e9, 1.5).run(16)
