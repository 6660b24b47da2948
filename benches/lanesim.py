# ==============================================================================
# lanesim.py : tone and pattern runs of the lane or its model
# ==============================================================================

import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ketld import rawfile, tone  # noqa: E402

# Two windows of two periods each after 2 ns. The tone has settled by then:
# the trim bench's THD at tt and ss_hot moves by 0.0002 % and its HD3 by
# 0.004 dB against windows of four periods (commit 00b0f9e).
SETTLE_PERIODS = 2
WINDOW_PERIODS = 2

# Static transfer as a staircase in time. The offset loop cancels a DC sweep,
# and 200 ps levels are long against the lane and short against self-heating.
STATIC_EMF     = 0.06                 # EMF step (V)
STATIC_STEPS   = 12                   # steps each side of zero
STATIC_HOLD    = 200e-12
STATIC_EDGE    = 20e-12
STATIC_SETTLE  = 1e-9

FIXTURE = """{top}
.param code={code}
.include {root}/benches/lane.inc

VCC    VCC    0      {{vdd}}
"""

DECK = "KETLD tone at code {code}\n" + FIXTURE + """VSIG   SP     SN     dc 0 ac 1 sin(0 0.1 {frequency})

.control
save v(outp) v(outn)
* EMF for the wanted output swing, from the small-signal gain at the tone
ac lin 1 {frequency} {frequency}
let gain = mag(v(outp) - v(outn))
let amplitude = {half_swing} * {correction} / gain
alter @vsig[sin] = [ 0 $&amplitude {frequency} ]
tran {step} {stop} 0 {step}
write tone.raw v(outp) v(outn)
.endc
.end
"""

CALIBRATION = "KETLD static transfer at code {code}\n" + FIXTURE + """VSIG   SP     SN     pwl(
{levels}
+ )

.control
save v(outp) v(outn)
tran 2p {stop:.6g} 0 1p
write transfer.raw v(outp) v(outn)
.endc
.end
"""


def staircase():
    """EMF levels in an order that alternates sign, so the mean dissipation holds."""
    levels = [0.0]
    for step in range(1, STATIC_STEPS + 1):
        levels += [step * STATIC_EMF, -step * STATIC_EMF]
    return levels


def staircase_source(levels):
    """PWL lines of the staircase, resting at its first level, and the time of its last."""
    points = [(0.0, levels[0]), (STATIC_SETTLE, levels[0])]
    time = STATIC_SETTLE
    for level in levels[1:]:
        points.append((time + STATIC_EDGE, level))
        time += STATIC_HOLD
        points.append((time, level))
    lines = [f"+ {t:.6g} {v:.6g}" for t, v in points]
    return "\n".join(lines), time


def level_means(time, vector, count):
    """Means over the last 50 ps of each of the staircase's count levels."""
    ends = [STATIC_SETTLE + STATIC_HOLD * index for index in range(count)]
    if ends[-1] > time[-1] + 1e-15:
        raise RuntimeError("the staircase ends after the run")
    return np.array([np.mean(np.interp(np.linspace(end - 50e-12, end, 26), time, vector)) for end in ends])


# ngspice goes on after these, so they are taken as failures here
FAILURE_SIGNS = ("rror", "unrecognized parameter", "checkvalid", "Timestep too small", "simulation(s) aborted")


def ngspice(folder, deck, what, timeout=1800):
    """Runs a deck in folder, keeps its log beside it and raises on any error.

    Returns the CPU seconds that the run took.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / (pathlib.Path(deck).stem + ".log")).write_text(text)
    if done.returncode != 0 or any(sign in text for sign in FAILURE_SIGNS):
        raise RuntimeError(f"ngspice failed on {what}; see {folder}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def transistor_top(header, netlist):
    """Include lines for the transistor lane."""
    return (f".include {pathlib.Path(header).resolve()}\n.include {pathlib.Path(netlist).resolve()}\n"
            f".include {ROOT}/cells/ketld.spice")


def model_top(header, osdi, subcircuit):
    """Include lines for the Verilog-A model in place of the top cell."""
    return (f".control\npre_osdi {pathlib.Path(osdi).resolve()}\n.endc\n"
            f".include {pathlib.Path(header).resolve()}\n.include {pathlib.Path(subcircuit).resolve()}")


class Lane:
    """Runs the lane at one corner with a 1 GHz tone scaled to a given output swing."""

    def __init__(self, folder, top, frequency, swing_ppd):
        self.folder = pathlib.Path(folder)
        self.top = top
        self.frequency, self.swing_ppd = float(frequency), float(swing_ppd)
        self.correction = 1.0
        self.results = {}

    @classmethod
    def from_signoff(cls):
        environment = os.environ
        return cls(environment["SIGNOFF_DIR"], transistor_top(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]),
                   environment["SIGNOFF_TONE"], environment["SIGNOFF_VOUT_PPD"])

    def calibrate(self, code=16):
        """Set the EMF correction from the static transfer, so the first tone is at the wanted swing.

        The staircase holds each level for 200 ps, and shows the compression
        that the small-signal gain at the tone does not.
        """
        folder = self.folder / "calibration"
        folder.mkdir(parents=True, exist_ok=True)
        levels = staircase()
        source, stop = staircase_source(levels)
        deck = CALIBRATION.format(code=code, top=self.top, root=ROOT, levels=source, stop=stop)
        (folder / "transfer.sp").write_text(deck)
        ngspice(folder, "transfer.sp", f"the static transfer at code {code}")
        plot = rawfile.read(folder / "transfer.raw")
        output = level_means(plot["time"].real, (plot["v(outp)"] - plot["v(outn)"]).real, len(levels))
        self.calibrate_from(np.array(levels), output)

    def calibrate_from(self, emf, output):
        """Set the EMF correction from a static transfer, output against source EMF."""
        order = np.argsort(emf)
        emf, output = np.asarray(emf)[order], np.asarray(output)[order]
        near = np.abs(emf) <= max(0.05, np.sort(np.abs(emf))[2])
        slope = np.polyfit(emf[near], output[near], 1)[0]

        # EMF whose static fundamental is the wanted swing, then its ratio to the linear estimate
        phase = np.linspace(0.0, 2 * np.pi, 256, endpoint=False)
        amplitude = self.swing_ppd / 2 / abs(slope)
        for _ in range(20):
            response = np.interp(amplitude * np.sin(phase), emf, output)
            fundamental = abs(2 * np.mean(response * np.sin(phase)))
            amplitude *= (self.swing_ppd / 2) / fundamental
        if not 0 < amplitude < emf.max():
            raise RuntimeError(f"calibration needs an EMF of {amplitude:.3f} V, outside the swept range")
        self.correction = amplitude * abs(slope) / (self.swing_ppd / 2)
        print(f"* static compression at {self.swing_ppd:g} Vppd: correction {self.correction:.4f}", flush=True)

    def run(self, code):
        """Tone result at a code; raises on any failed simulation or unsettled record."""
        if code in self.results:
            return self.results[code]
        folder = self.folder / f"code{code:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        period = 1.0 / self.frequency
        deck = DECK.format(code=code, top=self.top, root=ROOT,
                           frequency=f"{self.frequency:.6g}", half_swing=f"{self.swing_ppd / 2:.6g}",
                           correction=f"{self.correction:.6f}", step=f"{period / 500:.4g}",
                           stop=f"{(SETTLE_PERIODS + 2 * WINDOW_PERIODS) * period:.6g}")
        (folder / "tone.sp").write_text(deck)
        ngspice(folder, "tone.sp", f"the tone at code {code}")

        plot = rawfile.read(folder / "tone.raw")
        time = plot["time"].real
        output = (plot["v(outp)"] - plot["v(outn)"]).real
        result = tone.analyse(time, output, self.frequency, periods=WINDOW_PERIODS, settle=SETTLE_PERIODS * period)

        # the small-signal gain overstates the large-signal one; carry the ratio
        self.correction *= (self.swing_ppd / 2) / result.amplitude
        self.results[code] = result
        print(f"* code {code}: {2 * result.amplitude:.4f} Vppd, HD3 {result.hd3_dbc:.2f} dBc, THD {result.thd_pct:.3f} %",
              flush=True)
        return result
