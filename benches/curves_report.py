# ==============================================================================
# curves_report.py : typical curves of the datasheet from the curves runs
# ==============================================================================
"""Usage: python3 benches/curves_report.py build/curves ; writes ac_response, pam4_eye and thd_swing
(.csv and .png) in doc/results"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from ketld import pam4, rawfile  # noqa: E402
from ketld.response import bandwidth  # noqa: E402
from ketld.revision import revision  # noqa: E402
from pam4_post import FIRST, SYMBOLS  # noqa: E402
from record import printed, run_folder  # noqa: E402
from thd_swing import SWINGS  # noqa: E402

RESULTS = ROOT / "doc" / "results"
LIMITS  = ROOT / "signoff" / "ketld.limits.toml"

AC_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
EYE_CODE   = 16
EYE_POINTS = 32

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def finished(folder, bench, corner):
    """Run folder of a bench at a corner, once its make rule has recorded success."""
    base = pathlib.Path(folder) / bench / corner
    status = base.with_suffix(".status")
    if not status.exists() or status.read_text().strip() != "0":
        raise SystemExit(f"{bench} at {corner} failed or did not run; see {base.with_suffix('.log')}")
    return run_folder(base, bench)


def corner_parameter(corner, name):
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    return float(corners[corner]["params"][name])


# ------------------------------------------------------------------------------
# AC response
# ------------------------------------------------------------------------------

def ac_response(folder):
    curves = {}
    for corner in AC_CORNERS:
        run = finished(folder, "ac", corner)
        plot = rawfile.read(run / "ac.raw")
        frequency = plot["frequency"].real
        gain = 20 * np.log10(np.abs((plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"])))
        edge = bandwidth(frequency, gain, reference=1e8)

        # The bench measures the same crossing, so a disagreement means the
        # curve was read from the wrong vectors or run.
        bench = dict(printed(run / "run.log")).get("bw_ghz")
        if bench is None:
            raise SystemExit(f"{run}: the ac bench printed no bw_ghz")
        if abs(edge / 1e9 - bench) > 0.005 * bench:
            raise SystemExit(f"ac at {corner}: the curve gives {edge / 1e9:.3f} GHz, the bench {bench:.3f} GHz")
        curves[corner] = (frequency, gain, edge)

    reference = curves[AC_CORNERS[0]][0]
    for corner, (frequency, _, _) in curves.items():
        if frequency.shape != reference.shape or not np.allclose(frequency, reference, rtol=1e-9):
            raise SystemExit(f"ac at {corner}: the sweep's frequencies differ from those at {AC_CORNERS[0]}")
    return curves


# ------------------------------------------------------------------------------
# PAM4 eye
# ------------------------------------------------------------------------------

def pam4_eye(folder):
    corner = "tt"
    run = finished(folder, "pam4", corner)
    baud = corner_parameter(corner, "baud")
    plot = rawfile.read(run / f"pam4_{EYE_CODE}")
    time, output = plot["time"].real, (plot["v(outp)"] - plot["v(outn)"]).real
    symbols = pam4.prbs13q(SYMBOLS)

    # same search as the bench's post-processing, checked against its printout
    delay = pam4.centre(time, output, symbols, baud, 0.0, 2.0 / baud, first=FIRST)
    code, latency = None, None
    for name, value in printed(run / "post.log"):
        if name == "code":
            code = int(value)
        elif name == "latency_ps" and code == EYE_CODE:
            latency = value
    if latency is None:
        raise SystemExit(f"{run}: the pam4 post-processing printed no latency at code {EYE_CODE}")
    if abs(delay * 1e12 - latency) > 0.001:
        raise SystemExit(f"pam4: latency {delay * 1e12:.3f} ps here, {latency:.3f} ps in the bench")

    levels, _ = pam4.fit_levels(time, output, symbols, baud, delay, first=FIRST)
    phase, traces = pam4.fold(time, output, baud, delay, first=FIRST, span=2, points=EYE_POINTS)
    return baud, delay, levels, phase, traces


# ------------------------------------------------------------------------------
# THD against swing
# ------------------------------------------------------------------------------

def thd_swing(folder):
    run = finished(folder, "thd_swing", "tt")
    with open(run / "thd_swing.csv") as handle:
        rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    if [row["swing_ppd"] for row in rows] != list(SWINGS):
        raise SystemExit(f"{run}: thd_swing.csv does not hold the swings {', '.join(map(str, SWINGS))}")
    return rows


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def stamp(handle, commit, note):
    handle.write(f"# Generated by benches/curves_report.py from `make curves` at commit {commit}; "
                 "transistors, core extracted.\n")
    handle.write(f"# {note}.\n")


def write_ac(curves, commit):
    note = ("Differential gain from the pins at code 16, ac bench; -3 dB bandwidth "
            + ", ".join(f"{corner} {edge / 1e9:.2f} GHz" for corner, (_, _, edge) in curves.items()))
    frequency = curves[AC_CORNERS[0]][0]
    with open(RESULTS / "ac_response.csv", "w", newline="") as handle:
        stamp(handle, commit, note)
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"gain_db_{corner}" for corner in curves])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{gain[index]:.4f}" for _, gain, _ in curves.values()])


def write_eye(eye, commit):
    baud, delay, levels, phase, traces = eye
    note = (f"pam4 bench at tt, code {EYE_CODE}; differential output folded over two symbols from symbol "
            f"{FIRST} at the bench's latency of {delay * 1e12:.3f} ps; trace k starts at symbol {FIRST} + 2k; "
            f"fitted levels " + " ".join(f"{level:.4f}" for level in levels) + " V")
    with open(RESULTS / "pam4_eye.csv", "w", newline="") as handle:
        stamp(handle, commit, note)
        writer = csv.writer(handle)
        writer.writerow(["phase_ps"] + [f"trace_{index:03d}" for index in range(traces.shape[0])])
        for index, value in enumerate(phase):
            writer.writerow([f"{value * 1e12:.3f}"] + [f"{level:.4f}" for level in traces[:, index]])


def write_thd(rows, commit):
    note = "1 GHz tone at tt, code 16, EMF calibrated for each swing from the static transfer, thd_swing bench"
    columns = ["swing_ppd", "vout_ppd", "thd_pct", "hd3_dbc", "hd2_dbc"]
    with open(RESULTS / "thd_swing.csv", "w", newline="") as handle:
        stamp(handle, commit, note)
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[name]:g}" for name in columns])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_ac(pyplot, curves, commit):
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (frequency, gain, edge) in curves.items():
        line, = axes.semilogx(frequency / 1e9, gain, label=f"{corner}, {edge / 1e9:.1f} GHz")
        axes.plot(edge / 1e9, np.interp(1e8, frequency, gain) - 3, marker="o", markersize=4,
                  color=line.get_color())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"AC response at code 16, dots at -3 dB (make curves, commit {commit})", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(RESULTS / "ac_response.png")


def plot_eye(pyplot, eye, commit):
    baud, _, levels, phase, traces = eye
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(phase * 1e12, traces.T, color="tab:blue", linewidth=0.6, alpha=0.25)
    for number, level in enumerate(levels):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
        axes.text(phase[-1] * 1e12, level, f" L{number} {level:.3f} V", fontsize=7, color="tab:red",
                  va="center", ha="left")
    for centre in (0.5, 1.5):
        axes.axvline(centre / baud * 1e12, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(0, phase[-1] * 1e12)
    axes.set_xlabel("time over two symbols (ps)")
    axes.set_ylabel("v(outp) - v(outn) (V)")
    axes.set_title(f"{baud / 1e9:g} GBd PAM4 eye at tt, code {EYE_CODE}, {traces.shape[0]} traces "
                   f"(make curves, commit {commit})", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(RESULTS / "pam4_eye.png")


def plot_thd(pyplot, rows, commit):
    swing = [row["vout_ppd"] for row in rows]
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(swing, [row["thd_pct"] for row in rows], marker="o", markersize=4, color="tab:blue", label="THD")
    axes.set_xlabel("output swing (Vppd)")
    axes.set_ylabel("THD (%)", color="tab:blue")
    axes.axvline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axes.text(1.52, 0.03, "nominal swing", transform=axes.get_xaxis_transform(), fontsize=7, color="grey")
    axes.grid(True, alpha=0.3)

    other = axes.twinx()
    other.plot(swing, [row["hd3_dbc"] for row in rows], marker="s", markersize=4, color="tab:orange",
               label="HD3")
    other.set_ylabel("HD3 (dBc)", color="tab:orange")

    handles = axes.get_legend_handles_labels()[0] + other.get_legend_handles_labels()[0]
    axes.legend(handles, [handle.get_label() for handle in handles], fontsize=7, loc="upper left")
    axes.set_title(f"THD and HD3 of a 1 GHz tone at tt, code 16 (make curves, commit {commit})", fontsize=8)
    figure.tight_layout()
    figure.savefig(RESULTS / "thd_swing.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = pathlib.Path(sys.argv[1])

    # every run is read before any record is written
    curves = ac_response(folder)
    eye = pam4_eye(folder)
    rows = thd_swing(folder)
    commit = revision(ROOT)

    write_ac(curves, commit)
    write_eye(eye, commit)
    write_thd(rows, commit)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot_ac(pyplot, curves, commit)
    plot_eye(pyplot, eye, commit)
    plot_thd(pyplot, rows, commit)

    for corner, (frequency, gain, edge) in curves.items():
        print(f"ac {corner}: {np.interp(1e8, frequency, gain):.2f} dB at 100 MHz, -3 dB at {edge / 1e9:.2f} GHz")
    _, delay, levels, _, traces = eye
    print(f"eye tt code {EYE_CODE}: latency {delay * 1e12:.3f} ps, {traces.shape[0]} traces, levels "
          + " ".join(f"{level:.4f}" for level in levels) + f" V, swing {pam4.swing(levels):.4f} V, "
          f"RLM {pam4.rlm(levels):.4f}")
    for row in rows:
        print(f"thd tt code 16: {row['vout_ppd']:.3f} Vppd, THD {row['thd_pct']:.3f} %, HD3 {row['hd3_dbc']:.2f} dBc")


if __name__ == "__main__":
    main()
