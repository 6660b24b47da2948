# ==============================================================================
# swing.py : swing-setting search, then PAM4 at the chosen setting
# ==============================================================================
"""Bench command: the production search on the outer-level pattern, then the pam4 pattern."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ketld import rawfile, swing  # noqa: E402
from lanesim import ngspice, transistor_top  # noqa: E402
import pam4_post  # noqa: E402
import pattern  # noqa: E402

# Swing floor and the two allowances of the search. RATIO sits under the
# least PAM4 swing over outer-pattern swing that this bench prints
# (pam4_ratio) at the crossed corners, and DRIFT over the swing that the
# lane loses while the die warms by 20 K, after which the search is repeated.
FLOOR = 1.5
RATIO = 0.99
DRIFT = 0.02

# The trim code with the least swing
CODE = 31

OUTER = """KETLD outer levels at setting {setting}
{top}
.param code={code}
.param tsym={{1/baud}} tramp={{tedge/0.8}}
.include {root}/benches/lane.inc
.param setting={setting}
.include {root}/benches/outer_pattern.inc

VCC    VCC    0      {{vdd}}

.control
save v(outp) v(outn)
tran 1p {stop:.6g} 0 1p
write outer.raw v(outp) v(outn)
.endc
.end
"""

PAM4 = """KETLD 28 GBd PAM4 pattern at setting {setting}
{top}
.param code=16
.param tsym={{1/baud}} tramp={{tedge/0.8}}
.include {root}/benches/lane.inc
.param setting={setting}
.include {root}/benches/pam4_pattern.inc
.include {root}/benches/pam4_run.inc
.end
"""


def measure(folder, top, baud, setting):
    """Outer swing on the outer-level pattern at full input and CODE."""
    run = folder / f"outer{setting}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "outer.sp").write_text(OUTER.format(setting=setting, code=CODE, top=top, root=ROOT, stop=44 / baud))
    ngspice(run, "outer.sp", f"the outer-level pattern at setting {setting}")
    plot = rawfile.read(run / "outer.raw")
    output = (plot["v(outp)"] - plot["v(outn)"]).real
    return swing.outer_swing(plot["time"].real, output, pattern.OUTER, baud)


def run_pam4(run, top, baud, setting):
    """PAM4 figures by code at one setting."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "pam4.sp").write_text(PAM4.format(setting=setting, top=top, root=ROOT))
    ngspice(run, "pam4.sp", f"the pam4 pattern at setting {setting}")
    return {code: pam4_post.figures(run / f"pam4_{code}", baud) for code in pam4_post.CODES}


def show(results, outer=None):
    """Prints the figures by code, with the ratio to the search's outer swing."""
    for code, figures in results.items():
        pam4_post.show(code, figures)
        if outer is not None:
            print(f"pam4_ratio = {figures['swing_v'] / outer:.4f}")
    sys.stdout.flush()


def report(chosen, cleared, swings, target, where=""):
    """Prints the search's steps and its choice."""
    for setting, value in swings.items():
        print(f"* setting {setting}: outer swing {value:.4f} V{where} against {target:.4f} V", flush=True)
    print(f"chosen_setting = {chosen}")
    print(f"search_cleared = {int(cleared)}")
    print(f"search_swing_v = {swings[chosen]:.5f}")
    print(f"search_runs = {len(swings)}")


def main():
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    top = transistor_top(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    baud = float(environment["SIGNOFF_BAUD"])

    target = swing.aim(FLOOR, RATIO, DRIFT)
    chosen, cleared, swings = swing.search(lambda setting: measure(folder, top, baud, setting), target)
    report(chosen, cleared, swings, target)
    show(run_pam4(folder / "pam4", top, baud, chosen), swings[chosen])


if __name__ == "__main__":
    main()
