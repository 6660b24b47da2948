# ==============================================================================
# pam4_post.py : levels, swing and overshoot of the pam4 bench
# ==============================================================================
"""Reads the pam4 runs from $SIGNOFF_DIR and prints the lane's PAM4 figures at each code."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from ketld import pam4, rawfile  # noqa: E402

SYMBOLS = 224
FIRST = 28
CODES = (16, 0, 31)


def figures(path, baud, symbols=None, first=FIRST):
    """PAM4 figures of one run's raw file, by name; the pattern is PRBS13Q unless given."""
    plot = rawfile.read(path)
    time, output = plot["time"].real, (plot["v(outp)"] - plot["v(outn)"]).real
    symbols = pam4.prbs13q(SYMBOLS) if symbols is None else symbols

    # The latency is a few tens of ps. A delay a whole symbol off fits the
    # neighbour's level and reads a small swing, so two symbols are searched.
    delay = pam4.centre(time, output, symbols, baud, 0.0, 2.0 / baud, first=first)
    levels, residual = pam4.fit_levels(time, output, symbols, baud, delay, first=first)
    swing = pam4.swing(levels)

    return {
        "latency_ps": delay * 1e12,
        "swing_v": swing,
        "level_rlm": pam4.rlm(levels),
        "offset_mv": 1e3 * (levels[0] + levels[3]) / 2,
        "isi_pct": 100 * residual / abs(swing),
        "overshoot_pct": pam4.overshoot_pct(time, output, levels, first / baud),
    }


FORMATS = {"latency_ps": ".3f", "swing_v": ".5f", "level_rlm": ".5f", "offset_mv": ".3f", "isi_pct": ".3f",
           "overshoot_pct": ".3f"}


def show(code, found):
    """Prints one code's figures under its code line."""
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:{FORMATS[name]}}")


def main():
    baud = float(os.environ["SIGNOFF_BAUD"])
    for code in CODES:
        show(code, figures(pathlib.Path(os.environ["SIGNOFF_DIR"]) / f"pam4_{code}", baud))


if __name__ == "__main__":
    main()
