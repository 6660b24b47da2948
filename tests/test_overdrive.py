# ==============================================================================
# test_overdrive.py : recovery figures of the overdrive bench
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "overdrive.sp"

VIN_PPD = 0.4
HELD_V  = 0.2
TAU     = 0.3e-9

# Stand-in for the lane: the output follows the source's EMF, plus a held
# voltage that is pulled to HELD_V while the EMF exceeds 1.5 vin_ppd and
# then decays with TAU. The nominal run never reaches the threshold.
STAND_IN = f"""
.param vin_ppd={VIN_PPD} baud=28e9 tedge=1.2e-11 vdd=3.0 ripple=0.05 fripple=8.75e8
RSN    SN     0      1k
EOUT   OUTP   HELD   SP SN 1
VOUTN  OUTN   0      0
CHELD  HELD   0      {TAU / 3e3}
RHELD  HELD   0      3k
BHELD  0      HELD   I = abs(v(sp,sn)) > {{1.5*vin_ppd}} ? 100*({HELD_V} - v(held)) : 0
"""


def run_deck(folder):
    """The deck's source and measurements around the stand-in, as name = number."""
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("KETLD"), "the deck lost its title line"
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    (folder / "overdrive.sp").write_text("\n".join([lines[0], STAND_IN, *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", "overdrive.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "rror" not in result.stdout + result.stderr, result.stdout[-2000:]
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("overdrive"))


def test_one_figure_per_code(figures):
    assert len(figures["recovery_pct"]) == 3
    assert len(figures["recovery_ns"]) == 3


def test_swings(figures):
    # nominal outer swing 2 vin_ppd, overdriven swing twice that
    assert all(value == pytest.approx(2 * VIN_PPD, rel=0.01) for value in figures["outer_ppd"])
    assert all(value == pytest.approx(4 * VIN_PPD, rel=0.01) for value in figures["overdrive_ppd"])


def test_recovery(figures):
    held = HELD_V * 3e3 / (3e3 + 1 / 100)
    outer = 2 * VIN_PPD
    expected_pct = 100 * held * math.exp(-1e-9 / TAU) / outer
    expected_ns = 1e9 * TAU * math.log(held / (0.01 * outer))
    assert all(value == pytest.approx(expected_pct, rel=0.03) for value in figures["recovery_pct"])
    assert all(value == pytest.approx(expected_ns, abs=0.01) for value in figures["recovery_ns"])
