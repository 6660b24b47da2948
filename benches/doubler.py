# ==============================================================================
# doubler.py : HD3 of the doubler alone against its base drive
# ==============================================================================
"""Post script of the doubler bench; writes doubler.csv in $SIGNOFF_DIR."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from ketld import rawfile, tone  # noqa: E402

SETTLE_PERIODS = 20
WINDOW_PERIODS = 4
VCE_LIMIT = 1.5


def ratio_of(path):
    return float(path.stem.removeprefix("doubler_"))


def measure(path, frequency):
    plot = rawfile.read(path)
    time = plot["time"].real
    settle = SETTLE_PERIODS / frequency
    output = tone.analyse(time, (plot["v(outp)"] - plot["v(outn)"]).real, frequency,
                          periods=WINDOW_PERIODS, settle=settle)

    # base drive as applied, zero at the cascode point
    base = (plot["v(b3p)"] - plot["v(b3n)"]).real
    if np.ptp(base[time >= settle]) > 0:
        vsig = tone.analyse(time, base, frequency, periods=WINDOW_PERIODS, settle=settle).amplitude / 2
    else:
        vsig = 0.0

    # Q3 and Q4 over the analysis windows
    window = time >= settle
    vce = np.concatenate([(plot["v(outp)"] - plot["v(xp)"]).real[window],
                          (plot["v(outn)"] - plot["v(xn)"]).real[window]])
    vbc = np.concatenate([(plot["v(b3p)"] - plot["v(outp)"]).real[window],
                          (plot["v(b3n)"] - plot["v(outn)"]).real[window]])
    return {
        "vsig_mv": 1e3 * vsig,
        "vout_ppd": 2 * output.amplitude,
        "hd3_dbc": output.hd3_dbc,
        "hd5_dbc": 20 * np.log10(max(output.harmonics[4] / output.amplitude, 1e-15)),
        "thd_pct": output.thd_pct,
        "vce_max_v": float(np.max(vce)),
        "vce_min_v": float(np.min(vce)),
        "vbc_max_v": float(np.max(vbc)),
    }


def summarise(rows):
    """Figures of one corner's sweep, from (ratio, values) rows in ratio order.

    Only drives that keep Q3 and Q4 within the VCE limit are judged. VCE grows
    with the drive past the point where the base follows the output, so those
    drives run from the first ratio up to a last one. A dip is an inner
    minimum, measured against the better end of those drives.
    """
    usable = [values["vce_max_v"] <= VCE_LIMIT for _, values in rows]
    count = usable.index(False) if False in usable else len(rows)
    if count < 3 or any(usable[count:]):
        raise ValueError(f"the drives within {VCE_LIMIT} V VCE do not run from the first ratio")
    judged = rows[:count]

    hd3 = [values["hd3_dbc"] for _, values in judged]
    best = int(np.argmin(hd3))
    condition = min(range(count), key=lambda index: abs(judged[index][0] - 1.0))
    return {
        "hd3_cascode_dbc": hd3[0],
        "hd3_condition_dbc": hd3[condition],
        "hd3_best_dbc": hd3[best],
        "best_ratio": judged[best][0],
        "best_vsig_mv": judged[best][1]["vsig_mv"],
        "best_vce_v": judged[best][1]["vce_max_v"],
        "dip_db": min(hd3[0], hd3[-1]) - hd3[best],
        "last_ratio": judged[-1][0],
        "vout_ppd": judged[0][1]["vout_ppd"],
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    frequency = float(os.environ["SIGNOFF_TONE"])
    records = sorted(folder.glob("doubler_*.raw"), key=ratio_of)
    if len(records) < 3:
        raise SystemExit(f"{folder}: the deck wrote {len(records)} tone records")

    rows = [(ratio_of(path), measure(path, frequency)) for path in records]
    columns = list(rows[0][1])
    lines = ["ratio," + ",".join(columns)]
    for ratio, values in rows:
        lines.append(f"{ratio:g}," + ",".join(f"{values[name]:.5g}" for name in columns))
        print(f"* ratio {ratio:5g}: base {values['vsig_mv']:6.1f} mV, HD3 {values['hd3_dbc']:7.2f} dBc, "
              f"VCE {values['vce_min_v']:.3f} V to {values['vce_max_v']:.3f} V")
    (folder / "doubler.csv").write_text("\n".join(lines) + "\n")

    try:
        figures = summarise(rows)
    except ValueError as error:
        raise SystemExit(f"{folder}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
