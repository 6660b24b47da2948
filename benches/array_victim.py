# ==============================================================================
# array_victim.py : level RLM of lane 2 with quiet and running aggressors
# ==============================================================================
"""Bench command: two four-lane PRBS13Q transients, then the pam4 bench's level fit."""

import concurrent.futures
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from ketld import rawfile  # noqa: E402
import array_pattern  # noqa: E402
import pam4_post  # noqa: E402
from lanesim import ngspice, transistor_top  # noqa: E402

CODE    = 16
SYMBOLS = 224      # as the pam4 bench, 28 of them settling
CASES   = ("quiet", "running")

DECK = """KETLD array, lane 2 at 28 GBd PAM4 with {case} aggressors
{top}
.include {root}/cells/ketld_array.spice
.param code={code}
.param tsym={{1/baud}} tramp={{tedge/0.8}}
.include {root}/benches/array.inc

VCC    VCC    0      dc {{vdd}} sin({{vdd}} {{ripple/2}} {{fripple}})
{victim}
{aggressors}

.csparam tstop={{{symbols}*tsym}}
.csparam coil_q={{coil_q}}

* KLU halves the time of a four-lane transient
.option klu

.control
alterparam ketld_coil q=$&coil_q
reset
save v(outp_2) v(outn_2) v(outp_3) v(outn_3)
tran 1p $&tstop 0 1p
let outp = v(outp_2)
let outn = v(outn_2)
write pam4_{case}.raw outp outn
let outp = v(outp_3)
let outn = v(outn_3)
write lane3_{case}.raw outp outn
.endc
.end
"""

QUIET = """VSIG1  SP_1   SN_1   dc 0
VSIG3  SP_3   SN_3   dc 0
VSIG4  SP_4   SN_4   dc 0"""


def deck(case, top):
    """The deck of one case: the victim's own pattern, aggressors quiet or running."""
    if case not in CASES:
        raise ValueError(f"unknown case {case!r}")
    aggressors = QUIET if case == "quiet" else f".include {ROOT}/benches/array_pattern.inc"
    victim = "\n".join(array_pattern.lane_source(array_pattern.VICTIM, 0, SYMBOLS))
    return DECK.format(case=case, top=top, root=ROOT, code=CODE, symbols=SYMBOLS,
                       victim=victim, aggressors=aggressors)


def peak_to_peak(time, signal, start):
    """Peak-to-peak of a record from start on."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    after = signal[time >= start]
    if after.size < 2:
        raise ValueError("fewer than two samples after start")
    return float(after.max() - after.min())


def change(quiet, running):
    """Figures of the running case and their change from the quiet one."""
    residual = {name: abs(figures["swing_v"]) * figures["isi_pct"] / 100 for name, figures in
                (("quiet", quiet), ("running", running))}
    return {
        "level_rlm_quiet": quiet["level_rlm"],
        "level_rlm": running["level_rlm"],
        "rlm_change": running["level_rlm"] - quiet["level_rlm"],
        "swing_quiet_v": quiet["swing_v"],
        "swing_v": running["swing_v"],
        "residual_quiet_mv": 1e3 * residual["quiet"],
        "residual_mv": 1e3 * residual["running"],
        "residual_change_mv": 1e3 * (residual["running"] - residual["quiet"]),
    }


FORMATS = {"level_rlm_quiet": ".5f", "level_rlm": ".5f", "rlm_change": ".5f", "swing_quiet_v": ".5f",
           "swing_v": ".5f", "residual_quiet_mv": ".3f", "residual_mv": ".3f", "residual_change_mv": ".3f"}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    top = transistor_top(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    baud = float(os.environ["SIGNOFF_BAUD"])

    # The two transients are independent and each takes minutes, so they run
    # side by side, one ngspice thread each.
    for case in CASES:
        (folder / f"{case}.sp").write_text(deck(case, top))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        list(pool.map(lambda case: ngspice(folder, f"{case}.sp", f"the {case} case"), CASES))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* both cases: {after.ru_utime - before.ru_utime:.0f} s of CPU", flush=True)

    results = {case: pam4_post.figures(folder / f"pam4_{case}.raw", baud) for case in CASES}
    for name, value in change(results["quiet"], results["running"]).items():
        print(f"{name} = {value:{FORMATS[name]}}")

    # an adjacent aggressor's output, which shows whether the aggressors ran
    for case in CASES:
        plot = rawfile.read(folder / f"lane3_{case}.raw")
        output = (plot["v(outp)"] - plot["v(outn)"]).real
        swing = peak_to_peak(plot["time"].real, output, pam4_post.FIRST / baud)
        print(f"aggressor_vpp_{case}_v = {swing:.4f}")


if __name__ == "__main__":
    main()
