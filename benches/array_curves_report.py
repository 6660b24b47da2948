# ==============================================================================
# array_curves_report.py : array response and crosstalk curves of the datasheet
# ==============================================================================
"""Usage: python3 benches/array_curves_report.py build/array_curves ; writes array_response and
array_crosstalk (.csv and .png) in doc/results"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from curves_report import finished  # noqa: E402
from ketld import rawfile  # noqa: E402
from ketld.response import bandwidth  # noqa: E402
from ketld.revision import revision  # noqa: E402
from record import printed  # noqa: E402

RESULTS = ROOT / "doc" / "results"
CONFIG  = ROOT / "signoff" / "ketld_array.toml"

BENCH            = "array_ac"
LANES            = (1, 2, 3, 4)
DRIVEN           = 2
VICTIMS          = (1, 3, 4)
RESPONSE_CORNERS = ("tt", "ss_hot", "ff_cold")
XTALK_CORNERS    = ("ss_hot", "ff_cold")
XTALK_BAND       = (1e9, 20e9)
XTALK_ROWS       = ("xtalk_adjacent", "xtalk_next")
XTALK_NAMES      = {1: "xtalk_adjacent_db", 2: "xtalk_next_db", 3: "xtalk_far_db"}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def differential(plot, lane, side):
    return plot[f"v({side}p_{lane})"] - plot[f"v({side}n_{lane})"]


def responses(plot, source):
    """Frequency, lane 2's gain and each victim's output over lane 2's, all in dB."""
    names = ["frequency"] + [f"v({side}{leg}_{lane})" for lane in LANES for side in ("in", "out")
                             for leg in ("p", "n")]
    missing = [name for name in names if name not in plot]
    if missing:
        raise SystemExit(f"{source}: no vector {', '.join(missing)}")
    frequency = plot["frequency"].real

    # The write sits inside the bench's lane loop, so check that it caught
    # the run where lane 2 alone was driven.
    driven = np.abs(differential(plot, DRIVEN, "in"))
    for lane in LANES:
        if lane != DRIVEN and not np.all(driven > 10 * np.abs(differential(plot, lane, "in"))):
            raise SystemExit(f"{source}: lane {DRIVEN} is not the one lane driven")

    output = differential(plot, DRIVEN, "out")
    gain = 20 * np.log10(np.abs(output / differential(plot, DRIVEN, "in")))
    xtalk = {lane: 20 * np.log10(np.abs(differential(plot, lane, "out") / output)) for lane in VICTIMS}
    return frequency, gain, xtalk


def worst(frequency, ratio, band=XTALK_BAND):
    """Highest ratio inside the band on the sweep's own points, and its frequency."""
    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    if inside.size == 0:
        raise ValueError(f"no point of the sweep lies from {band[0]:g} Hz to {band[1]:g} Hz")
    index = inside[np.argmax(ratio[inside])]
    return float(ratio[index]), float(frequency[index])


def worst_victim(figures):
    """Victim lane whose worst crosstalk is highest, from {lane: (ratio, frequency)}."""
    return max(figures, key=lambda lane: figures[lane][0])


def bench_figures(log):
    """Bandwidth and crosstalk that the bench printed for the run driving lane 2."""
    blocks = []
    for name, value in printed(log):
        if name == "bw_ghz":
            blocks.append({"bw_ghz": value, "xtalk": []})
        elif name.startswith("xtalk_") and blocks:
            blocks[-1]["xtalk"].append((name, value))
    if len(blocks) != len(LANES):
        raise SystemExit(f"{log}: {len(blocks)} bandwidths printed, one for each of {len(LANES)} lanes expected")

    block = blocks[DRIVEN - 1]
    expected = [XTALK_NAMES[abs(lane - DRIVEN)] for lane in VICTIMS]
    if [name for name, _ in block["xtalk"]] != expected:
        raise SystemExit(f"{log}: lane {DRIVEN} printed {block['xtalk']}, not {', '.join(expected)}")
    return block["bw_ghz"], {lane: value for lane, (_, value) in zip(VICTIMS, block["xtalk"])}


def xtalk_limit(config=CONFIG):
    with open(config, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limits = {rows[name]["max"] for name in XTALK_ROWS}
    if len(limits) != 1:
        raise SystemExit(f"{config}: rows {', '.join(XTALK_ROWS)} hold different limits")
    return float(limits.pop())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(folder, corner):
    run = finished(folder, BENCH, corner)
    try:
        plot = rawfile.read(run / f"{BENCH}.raw")
    except rawfile.RawFileError as error:
        raise SystemExit(str(error)) from None
    frequency, gain, xtalk = responses(plot, run / f"{BENCH}.raw")
    edge = bandwidth(frequency, gain, reference=1e8)
    figures = {lane: worst(frequency, ratio) for lane, ratio in xtalk.items()}

    # The bench measures the same figures on the same points, so a
    # disagreement means the curves come from another run or other vectors.
    printed_edge, printed_xtalk = bench_figures(run / "run.log")
    if abs(edge / 1e9 - printed_edge) > 0.005 * printed_edge:
        raise SystemExit(f"{BENCH} at {corner}: the curve gives {edge / 1e9:.3f} GHz, "
                         f"the bench {printed_edge:.3f} GHz")
    for lane, (value, _) in figures.items():
        if abs(value - printed_xtalk[lane]) > 0.05:
            raise SystemExit(f"{BENCH} at {corner}: lane {lane} crosstalk {value:.2f} dB from the curve, "
                             f"{printed_xtalk[lane]:.2f} dB from the bench")
    return {"frequency": frequency, "gain": gain, "edge": edge, "xtalk": xtalk, "worst": figures}


def read_runs(folder):
    runs = {corner: read_run(folder, corner) for corner in dict.fromkeys(RESPONSE_CORNERS + XTALK_CORNERS)}
    reference = runs[RESPONSE_CORNERS[0]]["frequency"]
    for corner, run in runs.items():
        if run["frequency"].shape != reference.shape or not np.allclose(run["frequency"], reference, rtol=1e-9):
            raise SystemExit(f"{BENCH} at {corner}: the sweep's frequencies differ from those at "
                             f"{RESPONSE_CORNERS[0]}")
    return runs


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def stamp(handle, commit, note):
    handle.write(f"# Generated by benches/array_curves_report.py from `make array_curves` at commit {commit}; "
                 "transistors, core extracted.\n")
    handle.write(f"# {note}.\n")


def write_table(name, commit, note, frequency, columns):
    with open(RESULTS / name, "w", newline="") as handle:
        stamp(handle, commit, note)
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(columns))
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{curve[index]:.4f}" for curve in columns.values()])


def write_response(runs, commit):
    note = (f"Differential gain of lane {DRIVEN} from its pins, driven alone in the array at code 16, "
            f"{BENCH} bench. The -3 dB bandwidth is "
            + ", ".join(f"{runs[corner]['edge'] / 1e9:.2f} GHz at {corner}" for corner in RESPONSE_CORNERS))
    columns = {f"gain_db_{corner}": runs[corner]["gain"] for corner in RESPONSE_CORNERS}
    write_table("array_response.csv", commit, note, runs[RESPONSE_CORNERS[0]]["frequency"], columns)


def write_crosstalk(runs, commit, limit):
    worst_lines = []
    for corner in XTALK_CORNERS:
        figures = runs[corner]["worst"]
        lane = worst_victim(figures)
        worst_lines.append(f"lane {lane} at {corner} with {figures[lane][0]:.2f} dB at "
                           f"{figures[lane][1] / 1e9:.2f} GHz")
    note = (f"Differential output of each victim over that of lane {DRIVEN}, driven alone at code 16, "
            f"{BENCH} bench. The worst from {XTALK_BAND[0] / 1e9:g} GHz to {XTALK_BAND[1] / 1e9:g} GHz is "
            + " and ".join(worst_lines) + f", against a limit of {limit:g} dB")
    columns = {f"xtalk_db_lane{lane}_{corner}": runs[corner]["xtalk"][lane]
               for corner in XTALK_CORNERS for lane in VICTIMS}
    write_table("array_crosstalk.csv", commit, note, runs[XTALK_CORNERS[0]]["frequency"], columns)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_response(pyplot, runs, commit):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for corner in RESPONSE_CORNERS:
        frequency, gain, edge = runs[corner]["frequency"], runs[corner]["gain"], runs[corner]["edge"]
        line, = axes.semilogx(frequency / 1e9, gain, label=f"{corner}, {edge / 1e9:.1f} GHz")
        axes.plot(edge / 1e9, np.interp(1e8, frequency, gain) - 3, marker="o", markersize=4,
                  color=line.get_color())
    axes.set_xlim(0.1, 60)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Lane {DRIVEN} driven alone in the array, code 16, dots at -3 dB\n"
                   f"make array_curves, commit {commit}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(RESULTS / "array_response.png")


def plot_crosstalk(pyplot, runs, commit, limit):
    colours = {1: "lightsteelblue", 3: "tab:orange", 4: "tab:green"}
    styles = {"ss_hot": "-", "ff_cold": "--"}

    # Lanes 1 and 3 sit symmetrically about lane 2 and their curves coincide,
    # so lane 1 is drawn wide and pale beneath lane 3.
    widths = {1: 3.0, 3: 1.0, 4: 1.0}
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.axvspan(XTALK_BAND[0] / 1e9, XTALK_BAND[1] / 1e9, color="whitesmoke")
    for corner in XTALK_CORNERS:
        frequency = runs[corner]["frequency"]
        for lane in VICTIMS:
            value, where = runs[corner]["worst"][lane]
            axes.semilogx(frequency / 1e9, runs[corner]["xtalk"][lane], color=colours[lane],
                          linestyle=styles[corner], linewidth=widths[lane],
                          label=f"lane {lane}, {corner}, worst {value:.1f} dB")
            axes.plot(where / 1e9, value, marker="o", markersize=3, color=colours[lane])
    axes.hlines(limit, XTALK_BAND[0] / 1e9, XTALK_BAND[1] / 1e9, color="tab:red", linewidth=1.2)
    axes.text(XTALK_BAND[0] / 1e9, limit + 1.5, f"limit {limit:g} dB", fontsize=7, color="tab:red")
    axes.set_xlim(0.1, 60)
    axes.set_ylim(top=limit + 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"victim over lane {DRIVEN} output (dB)")
    axes.set_title(f"Crosstalk from lane {DRIVEN} driven alone, code 16, dots at the worst in the shaded band\n"
                   f"make array_curves, commit {commit}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(RESULTS / "array_crosstalk.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)

    # every run is read before any record is written
    runs = read_runs(pathlib.Path(sys.argv[1]))
    limit = xtalk_limit()
    commit = revision(ROOT)

    RESULTS.mkdir(parents=True, exist_ok=True)
    write_response(runs, commit)
    write_crosstalk(runs, commit, limit)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot_response(pyplot, runs, commit)
    plot_crosstalk(pyplot, runs, commit, limit)

    for corner in RESPONSE_CORNERS:
        run = runs[corner]
        print(f"array lane {DRIVEN} {corner}: {np.interp(1e8, run['frequency'], run['gain']):.2f} dB at 100 MHz, "
              f"-3 dB at {run['edge'] / 1e9:.2f} GHz")
    for corner in XTALK_CORNERS:
        for lane in VICTIMS:
            value, where = runs[corner]["worst"][lane]
            print(f"array xtalk {corner} lane {DRIVEN} into lane {lane}: worst {value:.2f} dB at "
                  f"{where / 1e9:.2f} GHz")


if __name__ == "__main__":
    main()
