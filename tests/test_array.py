# ==============================================================================
# test_array.py : aggressor patterns and the victim bench's figures
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import array_pattern  # noqa: E402
import array_victim  # noqa: E402
import pam4_post  # noqa: E402
from ketld import pam4  # noqa: E402


def source_body(lines):
    return "\n".join(lines[1:])


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def test_symbols_are_shifted_prbs13q():
    whole = pam4.prbs13q(8191 + 300)
    assert array_pattern.symbols(1171, 50) == whole[1171:1221].tolist()
    assert array_pattern.symbols(0, 50) == whole[:50].tolist()
    # a whole pattern later is the same pattern
    assert array_pattern.symbols(8191 + 7, 20) == whole[7:27].tolist()
    assert array_pattern.symbols(5, 20) != array_pattern.symbols(6, 20)


def test_shifts_never_align():
    shifts = [0] + list(array_pattern.SHIFTS.values())
    assert len({shift % 8191 for shift in shifts}) == len(shifts)
    for count in range(2, len(shifts) + 1):
        for chosen in itertools.combinations(array_pattern.SHIFTS.values(), count):
            assert sum(chosen) % 8191 != 0
    assert array_pattern.VICTIM not in array_pattern.SHIFTS


def test_victim_runs_the_pam4_pattern():
    # the unshifted victim's source is the pam4 bench's own, node names aside
    lane = array_pattern.lane_source(2, 0)
    assert lane[0] == "VSIG2 SP_2 SN_2 PWL("
    lines = (BENCHES / "pam4_pattern.inc").read_text().splitlines()
    first = lines.index("VSIG SP SN PWL(")
    assert source_body(lane) == "\n".join(lines[first + 1:])


def test_lane_source_levels_follow_the_symbols():
    lane = array_pattern.lane_source(3, 2903, count=12)
    assert lane[0].startswith("VSIG3 SP_3 SN_3 ")
    level = {0: "{-vin_ppd}", 1: "{-vin_ppd/3}", 2: "{vin_ppd/3}", 3: "{vin_ppd}"}
    # the source rests at zero, then starts on the symbol after the rest
    first = array_pattern.symbols(2903, 12)[pam4.REST]
    assert lane[1].split()[:2] == ["+", "{0}"] and lane[1].split()[2] == "{0}"
    assert lane[1].split()[6] == level[first]


def test_committed_include_is_current(tmp_path, monkeypatch):
    monkeypatch.setattr(array_pattern, "HERE", tmp_path)
    array_pattern.main()
    assert (tmp_path / "array_pattern.inc").read_text() == (BENCHES / "array_pattern.inc").read_text()


# ------------------------------------------------------------------------------
# Victim figures
# ------------------------------------------------------------------------------

QUIET   = {"level_rlm": 0.970, "swing_v": 1.60, "isi_pct": 1.0}
RUNNING = {"level_rlm": 0.964, "swing_v": 1.58, "isi_pct": 1.5}


def test_change_known_answer():
    figures = array_victim.change(QUIET, RUNNING)
    assert figures["level_rlm"] == pytest.approx(0.964)
    assert figures["level_rlm_quiet"] == pytest.approx(0.970)
    assert figures["rlm_change"] == pytest.approx(-0.006)
    assert figures["residual_quiet_mv"] == pytest.approx(16.0)
    assert figures["residual_mv"] == pytest.approx(23.7)
    assert figures["residual_change_mv"] == pytest.approx(7.7)


def test_change_both_orders():
    forward = array_victim.change(QUIET, RUNNING)
    backward = array_victim.change(RUNNING, QUIET)
    assert backward["rlm_change"] == pytest.approx(-forward["rlm_change"])
    assert backward["residual_change_mv"] == pytest.approx(-forward["residual_change_mv"])
    assert backward["level_rlm"] == pytest.approx(0.970)


def test_change_swapped_polarity_keeps_residual_positive():
    flipped = dict(RUNNING, swing_v=-1.58)
    assert array_victim.change(QUIET, flipped)["residual_mv"] == pytest.approx(23.7)


def test_change_missing_figure_fails():
    with pytest.raises(KeyError):
        array_victim.change({"level_rlm": 0.97, "swing_v": 1.6}, RUNNING)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_decks_differ_only_in_aggressors():
    quiet = array_victim.deck("quiet", "* top")
    running = array_victim.deck("running", "* top")
    assert "array_pattern.inc" in running and "array_pattern.inc" not in quiet
    for lane in (1, 3, 4):
        assert f"VSIG{lane}  SP_{lane}   SN_{lane}   dc 0" in quiet
    assert quiet.count("VSIG2 SP_2 SN_2 PWL(") == running.count("VSIG2 SP_2 SN_2 PWL(") == 1
    assert "alterparam ketld_coil q=$&coil_q" in quiet
    assert "write pam4_running.raw" in running


def test_deck_unknown_case_fails():
    with pytest.raises(ValueError):
        array_victim.deck("loud", "* top")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        pam4_post.figures(tmp_path / "pam4_running.raw", 28e9)


def test_peak_to_peak_after_start():
    time = np.linspace(0.0, 1e-9, 101)
    signal = np.where(time < 0.5e-9, 5.0, np.sin(2 * np.pi * 4e9 * time) * 0.3 - 0.1)
    assert array_victim.peak_to_peak(time, signal, 0.5e-9) == pytest.approx(0.6, rel=0.02)
    assert array_victim.peak_to_peak(time, signal, 0.0) > 5.0
    with pytest.raises(ValueError):
        array_victim.peak_to_peak(time, signal, 2e-9)
