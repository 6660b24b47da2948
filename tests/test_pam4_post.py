# ==============================================================================
# test_pam4_post.py : figures of the pam4 bench from a synthetic run
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import pam4_post  # noqa: E402
from ketld import pam4  # noqa: E402

BAUD = 28e9
LEVELS = np.array([-0.75, -0.25, 0.25, 0.75])


def write_run(path, offset, levels=LEVELS):
    # symbol-centred steps, 1 ps apart, delayed by 20 ps
    symbols = pam4.prbs13q(pam4_post.SYMBOLS)
    time = np.arange(0.0, pam4_post.SYMBOLS / BAUD, 1e-12)
    index = np.clip(((time - 20e-12) * BAUD).astype(int), 0, symbols.size - 1)
    output = levels[symbols[index]] + offset
    names = ["time", "v(outp)", "v(outn)"]
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f" {point}\t{time[point]:.15e}")
        lines += [f"\t{1.5 + output[point] / 2:.15e}", f"\t{1.5 - output[point] / 2:.15e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset", [0.03, -0.045])
def test_offset_is_the_level_mid_point(tmp_path, offset):
    write_run(tmp_path / "run.raw", offset)
    figures = pam4_post.figures(tmp_path / "run.raw", BAUD)
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.5)
    assert figures["swing_v"] == pytest.approx(1.5, abs=0.005)
    assert figures["level_rlm"] == pytest.approx(1.0, abs=0.005)


def test_compressed_outer_level_reads_in_rlm_not_offset(tmp_path):
    write_run(tmp_path / "run.raw", 0.0, np.array([-0.70, -0.25, 0.25, 0.75]))
    figures = pam4_post.figures(tmp_path / "run.raw", BAUD)
    assert figures["offset_mv"] == pytest.approx(25.0, abs=0.5)
    assert figures["level_rlm"] < 0.97
