# ==============================================================================
# compression.py : output 1 dB compression of the tone
# ==============================================================================
"""Bench command for the compression figures, from tone runs of the transistor lane."""

import math
import os
import pathlib
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ketld import rawfile, tone  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

from lanesim import FIXTURE, ngspice, transistor_top  # noqa: E402

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------
CODE              = 16
TARGET_DB         = -1.0
TOLERANCE_DB      = 0.02
MAX_RUNS          = 8
SETTLE_PERIODS    = 2
WINDOW_PERIODS    = 2
POINTS_PER_PERIOD = 200

# step factors on the source EMF while the 1 dB point is not yet bracketed
RISE  = (1.1, 2.0)
FALL  = (0.5, 0.9)

GAIN_DECK = "KETLD small-signal gain at code {code}\n" + FIXTURE + """VSIG   SP     SN     dc 0 ac 1

.control
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 {frequency} {frequency}
write gain.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""

# The tone starts at zero with no offset. A differential input away from zero
# at t = 0 would be stored as an offset by the lane's offset loop.
TONE_DECK = "KETLD tone of {amplitude} V EMF at code {code}\n" + FIXTURE + """VSIG   SP     SN     dc 0 sin(0 {amplitude} {frequency})

.control
save v(inp) v(inn) v(outp) v(outn)
tran {step} {stop} 0 {step}
write tone.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


@dataclass(frozen=True)
class Point:
    emf: float              # source EMF, peak volts
    input_ppd: float        # fundamental at INP - INN, peak to peak
    output_ppd: float       # fundamental at OUTP - OUTN, peak to peak
    compression_db: float   # gain against the small-signal gain


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def fundamental_ppd(time, signal, frequency):
    """Peak-to-peak fundamental of a tone record after the settling periods."""
    result = tone.analyse(time, signal, frequency, periods=WINDOW_PERIODS,
                          settle=SETTLE_PERIODS / frequency)
    return 2 * result.amplitude


def compression_db(input_ppd, output_ppd, small_signal_gain):
    """Fundamental gain from the pins to the output against the small-signal gain."""
    values = (input_ppd, output_ppd, small_signal_gain)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"swings and gain must be positive and finite, got {values}")
    return 20 * math.log10(output_ppd / input_ppd / small_signal_gain)


def bracket(points, target=TARGET_DB):
    """Nearest points on either side of the target, or None before it is bracketed."""
    above = [point for point in points if point.compression_db > target]
    below = [point for point in points if point.compression_db <= target]
    if not above or not below:
        return None
    return (min(above, key=lambda point: point.compression_db),
            max(below, key=lambda point: point.compression_db))


def next_emf(points, target=TARGET_DB):
    """EMF of the next tone run."""
    pair = bracket(points, target)
    if pair:
        return math.exp(_interpolate(pair, target, lambda point: math.log(point.emf)))

    # A cubic loses gain with the square of the swing. The factor is clamped,
    # so a gain that is still flat or expanding steps up by a set amount.
    wanted = 1 - 10 ** (target / 20)
    if all(point.compression_db > target for point in points):
        last = max(points, key=lambda point: point.emf)
        loss = 1 - 10 ** (last.compression_db / 20)
        factor = math.sqrt(wanted / loss) if loss > 0 else RISE[1]
        return last.emf * min(max(factor, RISE[0]), RISE[1])
    first = min(points, key=lambda point: point.emf)
    loss = 1 - 10 ** (first.compression_db / 20)
    return first.emf * min(max(math.sqrt(wanted / loss), FALL[0]), FALL[1])


def crossing(points, target=TARGET_DB):
    """Input and output swings at the target compression, between the bracketing points."""
    pair = bracket(points, target)
    if pair is None:
        raise ValueError(f"no two points bracket {target} dB")
    input_ppd = math.exp(_interpolate(pair, target, lambda point: math.log(point.input_ppd)))
    output_ppd = math.exp(_interpolate(pair, target, lambda point: math.log(point.output_ppd)))
    return input_ppd, output_ppd


def search(measure, start, small_signal_gain, target=TARGET_DB, tolerance=TOLERANCE_DB,
           max_runs=MAX_RUNS):
    """Input and output swings at the target, and the points run.

    measure(emf) returns the input and output swings, peak to peak, of a
    tone of that EMF.
    """
    points = []
    emf = start
    while len(points) < max_runs:
        input_ppd, output_ppd = measure(emf)
        points.append(Point(emf, input_ppd, output_ppd,
                            compression_db(input_ppd, output_ppd, small_signal_gain)))
        nearest = min(abs(point.compression_db - target) for point in points)
        if bracket(points, target) and nearest <= tolerance:
            return (*crossing(points, target), points)
        emf = next_emf(points, target)
    raise RuntimeError(f"no point within {tolerance} dB of {target} dB after {max_runs} runs")


def _interpolate(pair, target, value):
    above, below = pair
    fraction = (target - above.compression_db) / (below.compression_db - above.compression_db)
    return value(above) + fraction * (value(below) - value(above))


# ------------------------------------------------------------------------------
# Lane runs
# ------------------------------------------------------------------------------

class ToneBench:
    """Runs the transistor lane with a tone of a given source EMF."""

    def __init__(self, folder, top, frequency):
        self.folder = pathlib.Path(folder)
        self.top = top
        self.frequency = float(frequency)
        self.runs = 0
        self.cpu_seconds = 0.0

    def small_signal(self):
        """Gain from the pins to the output, and pin swing over EMF, at the tone."""
        folder = self.folder / "gain"
        folder.mkdir(parents=True, exist_ok=True)
        deck = GAIN_DECK.format(code=CODE, top=self.top, root=ROOT, frequency=f"{self.frequency:.6g}")
        (folder / "gain.sp").write_text(deck)
        self.cpu_seconds += ngspice(folder, "gain.sp", "the small-signal gain")

        plot = rawfile.read(folder / "gain.raw")
        pins = abs(complex(plot["v(inp)"][0] - plot["v(inn)"][0]))
        output = abs(complex(plot["v(outp)"][0] - plot["v(outn)"][0]))
        if not (pins > 0 and output > 0):
            raise RuntimeError(f"small-signal run gave pins {pins} and output {output}")
        return output / pins, pins

    def measure(self, emf):
        """Input and output fundamentals, peak to peak, of a tone of EMF emf."""
        self.runs += 1
        folder = self.folder / f"tone{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        period = 1 / self.frequency
        deck = TONE_DECK.format(code=CODE, top=self.top, root=ROOT, amplitude=f"{emf:.6g}",
                                frequency=f"{self.frequency:.6g}",
                                step=f"{period / POINTS_PER_PERIOD:.4g}",
                                stop=f"{(SETTLE_PERIODS + 2 * WINDOW_PERIODS) * period:.6g}")
        (folder / "tone.sp").write_text(deck)
        self.cpu_seconds += ngspice(folder, "tone.sp", f"the tone of {emf:.4g} V EMF")

        plot = rawfile.read(folder / "tone.raw")
        time = plot["time"].real
        input_ppd = fundamental_ppd(time, (plot["v(inp)"] - plot["v(inn)"]).real, self.frequency)
        output_ppd = fundamental_ppd(time, (plot["v(outp)"] - plot["v(outn)"]).real, self.frequency)
        print(f"* tone {self.runs}: EMF {emf:.4f} V, input {input_ppd:.4f} Vppd, "
              f"output {output_ppd:.4f} Vppd", flush=True)
        return input_ppd, output_ppd


def main():
    environment = os.environ
    bench = ToneBench(environment["SIGNOFF_DIR"],
                      transistor_top(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]),
                      environment["SIGNOFF_TONE"])
    gain, pin_ratio = bench.small_signal()

    # first tone at the nominal input swing
    start = float(environment["SIGNOFF_VIN_PPD"]) / 2 / pin_ratio
    input_ppd, output_ppd, points = search(bench.measure, start, gain)

    for point in points:
        print(f"* EMF {point.emf:.4f} V: {point.compression_db:.3f} dB")
    print(f"* {bench.runs} tone runs, {bench.cpu_seconds:.0f} CPU seconds")
    print(f"gain_db = {20 * math.log10(gain):.3f}")
    print(f"p1db_in_vppd = {input_ppd:.4f}")
    print(f"p1db_out_vppd = {output_ppd:.4f}", flush=True)


if __name__ == "__main__":
    main()
