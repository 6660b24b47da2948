# ==============================================================================
# swing_hold.py : swing setting chosen at 27 C, PAM4 at the corner
# ==============================================================================
"""Bench command: the production search with the lane at 27 C, then the pam4 pattern at the corner's temperature."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ketld import swing  # noqa: E402
from lanesim import ngspice, transistor_top  # noqa: E402
import pam4_post  # noqa: E402
import swing as swing_bench  # noqa: E402

SEARCH_TEMP = 27

TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def at_temperature(top, temp):
    """Include lines of the lane with the run held at temp.

    The line goes after the header, because ngspice takes the last .temp of
    a deck. An .option temp line does not override the header's .temp.
    """
    return f"{top}\n.temp {temp:g}"


def check_temperature(log, expected):
    """Raises unless every analysis in an ngspice log ran at expected (C)."""
    found = [float(value) for value in TEMPERATURE.findall(pathlib.Path(log).read_text())]
    if not found or any(abs(value - expected) > 1e-6 for value in found):
        raise RuntimeError(f"{log}: analyses at TEMP {found}, expected {expected:g}")


def measure(folder, top, baud, setting):
    """Outer swing of the search, its run checked for 27 C."""
    value = swing_bench.measure(folder, top, baud, setting)
    check_temperature(folder / f"outer{setting}" / "outer.log", SEARCH_TEMP)
    return value


def pattern(run, top, baud, temp, setting):
    """PAM4 figures by code at one setting, the run checked for temp."""
    results = swing_bench.run_pam4(run, top, baud, setting)
    check_temperature(run / "pam4.log", temp)
    return results


def main():
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    top = transistor_top(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    baud = float(environment["SIGNOFF_BAUD"])
    temp = float(environment["SIGNOFF_TEMP"])

    # Every setting without a search, for the swing against the setting.
    # make swing_hold sets the variable, and signoff passes it on.
    every = environment.get("KETLD_ALL_SETTINGS", "0")
    if every not in ("0", "1"):
        raise SystemExit(f"KETLD_ALL_SETTINGS must be 0 or 1, not {every!r}")
    if every == "1":
        for setting in range(swing.LOW, swing.HIGH + 1):
            print(f"setting = {setting}")
            swing_bench.show(pattern(folder / f"pam4_setting{setting}", top, baud, temp, setting))
        return

    # search at 27 C
    target = swing.aim(swing_bench.FLOOR, swing_bench.RATIO, swing_bench.DRIFT)
    held = at_temperature(top, SEARCH_TEMP)
    chosen, cleared, swings = swing.search(lambda setting: measure(folder, held, baud, setting), target)
    swing_bench.report(chosen, cleared, swings, target, f" at {SEARCH_TEMP} C")

    # pattern at the corner's temperature
    swing_bench.show(pattern(folder / "pam4", top, baud, temp, chosen), swings[chosen])


if __name__ == "__main__":
    main()
