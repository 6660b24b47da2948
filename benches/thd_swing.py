# ==============================================================================
# thd_swing.py : THD and HD3 of the 1 GHz tone against output swing
# ==============================================================================
"""Bench command for the recorded swing curve; writes thd_swing.csv in $SIGNOFF_DIR."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from lanesim import Lane, transistor_top  # noqa: E402

SWINGS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
CODE   = 16


def label(swing):
    return f"{swing:.2f}".replace(".", "v")


def main():
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    lines = ["swing_ppd,vout_ppd,thd_pct,hd3_dbc,hd2_dbc"]

    # A lane holds one swing, so each swing gets its own lane, folder and
    # calibration from the static transfer.
    for swing in SWINGS:
        lane = Lane(folder / f"swing_{label(swing)}",
                    transistor_top(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]),
                    environment["SIGNOFF_TONE"], swing)
        lane.calibrate(CODE)
        result = lane.run(CODE)
        lines.append(f"{swing:g},{2 * result.amplitude:.5f},{result.thd_pct:.4f},"
                     f"{result.hd3_dbc:.3f},{result.hd2_dbc:.3f}")
        print(f"vout_ppd_{label(swing)} = {2 * result.amplitude:.4f}")
        print(f"thd_pct_{label(swing)} = {result.thd_pct:.4f}")
        print(f"hd3_dbc_{label(swing)} = {result.hd3_dbc:.3f}", flush=True)

    (folder / "thd_swing.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
