# ==============================================================================
# loop.py : offset loop gain and phase margin
# ==============================================================================
"""Bench command: opens the offset loop at the pre-driver's sense pins."""

import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from ketld import rawfile  # noqa: E402
from lanesim import ngspice  # noqa: E402

TOP = HERE.parent / "cells" / "ketld.spice"

# The loop is opened where the sense resistors meet the lane's outputs. A
# 1 GH choke closes it for the operating point, and 1 F couples the test
# signal in, so from 100 Hz up the sense pins see the test signal alone.
BREAK = """
* loop opened at the sense pins
LBP    OUTP   SNP    1G
LBN    OUTN   SNN    1G
CBP    TSP    SNP    1
CBN    TSN    SNN    1
VTP    TSP    0      dc 0 ac 0.5
VTN    TSN    0      dc 0 ac 0.5 180
"""

DECK = """KETLD offset loop gain
.include {header}
.include {netlist}
{top}
.param code=16
.include {benches}/lane.inc

VCC    VCC    0      {{vdd}}
VSIG   SP     SN     dc 0

.control
save v(outp) v(outn) v(xdut.snp) v(xdut.snn)
ac dec 40 100 1e9
write loop.raw v(outp) v(outn) v(xdut.snp) v(xdut.snn)
.endc
.end
"""


def opened(text):
    """The top cell with the pre-driver's sense pins moved off OUTP and OUTN."""
    pattern = re.compile(r"^(XPRE\s.*\s)OUTP OUTN( SW1 SW0 ketld_pre\s*)$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ValueError("the top cell has no single XPRE line ending in OUTP OUTN SW1 SW0 ketld_pre")
    text = pattern.sub(r"\1SNP SNN\2", text)
    if text.count(".ends ketld\n") != 1:
        raise ValueError("the top cell has no single .ends ketld")
    return text.replace(".ends ketld\n", BREAK + "\n.ends ketld\n")


def margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain falling through 1."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("the loop gain holds a NaN or infinite value")
    magnitude = np.abs(loop)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or magnitude[0] < 1 or above[-1] == magnitude.size - 1:
        raise ValueError("the loop gain does not fall through 1 inside the sweep")
    index = above[-1]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    fraction = low / (low - high)
    unity = 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))
    # Unwrapped from the low end, whose phase is taken as a lag of 0 to 360
    # degrees. A negative feedback loop starts between 0 and -90 degrees, and
    # a positive one beyond -180, so that it reads a negative margin.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.ceil(phase[0] / 360.0)
    return unity, 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       top=opened(TOP.read_text()), benches=HERE)
    (folder / "loop.sp").write_text(deck)
    ngspice(folder, "loop.sp", "the loop gain")

    plot = rawfile.read(folder / "loop.raw")
    frequency = plot["frequency"].real
    loop = -(plot["v(outp)"] - plot["v(outn)"]) / (plot["v(xdut.snp)"] - plot["v(xdut.snn)"])
    unity, phase_margin = margin(frequency, loop)
    print(f"loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")
    print(f"loop_unity_mhz = {unity / 1e6:.4f}")
    print(f"loop_margin_deg = {phase_margin:.2f}")


if __name__ == "__main__":
    main()
