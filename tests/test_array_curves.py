# ==============================================================================
# test_array_curves.py : array response and crosstalk figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import array_curves_report as report  # noqa: E402

# same grid as the bench's ac dec 40 100e6 60e9
FREQUENCY = 1e8 * 10 ** (np.arange(112) / 40)

POLE  = 25e9
GAIN  = 4.0
INPUT = 0.45

# victim lane: (level in dB, frequency of its peak, slope in dB a decade squared)
VICTIMS = {1: (-50.0, 10 ** 9.5, 10.0), 3: (-45.0, 1e10, 10.0), 4: (-70.0, 10 ** 9.5, 2.0)}

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def ratio_db(level, peak, slope):
    return level - slope * np.log10(FREQUENCY / peak) ** 2


def vectors(victims=VICTIMS, driven=2):
    output = INPUT * GAIN / (1 + 1j * FREQUENCY / POLE)
    plot = {"frequency": FREQUENCY.astype(complex)}
    for lane in report.LANES:
        if lane == driven:
            inp, out = INPUT * np.ones_like(output), output
        else:
            inp = 1e-4 * np.ones_like(output)
            out = output * 10 ** (ratio_db(*victims[lane]) / 20) if lane in victims else 0 * output
        plot[f"v(inp_{lane})"], plot[f"v(inn_{lane})"] = inp / 2, -inp / 2
        plot[f"v(outp_{lane})"], plot[f"v(outn_{lane})"] = 1.5 + out / 2, 1.5 - out / 2
    return plot


def write_raw(path, plot):
    names = list(plot)
    lines = ["Title: synthetic", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {FREQUENCY.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQUENCY.size):
        values = [f"{plot[name][point].real:.15e},{plot[name][point].imag:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def bench_log(edge_ghz, xtalk):
    lines = []
    for lane in report.LANES:
        lines += ["gain_db             =  1.259339e+01", f"bw_ghz = {edge_ghz}", "peaking_db = 0.0"]
        for victim in report.LANES:
            if victim != lane:
                value = xtalk[victim] if lane == 2 else -60.0
                lines.append(f"{report.XTALK_NAMES[abs(victim - lane)]} = {value}")
    return "\n".join(lines) + "\n"


def expected_edge():
    return POLE * np.sqrt(10 ** 0.3 - 1)


def make_run(folder, corner="ss_hot", plot=None, log=None, status=0):
    base = folder / report.BENCH / corner
    run = base / "spec" / report.BENCH / corner
    run.mkdir(parents=True)
    base.with_suffix(".status").write_text(f"{status}\n")
    if plot is not False:
        write_raw(run / "array_ac.raw", vectors() if plot is None else plot)
    levels = {lane: VICTIMS[lane][0] for lane in VICTIMS}
    (run / "run.log").write_text(bench_log(expected_edge() / 1e9, levels) if log is None else log)
    return run


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gain_and_crosstalk_of_lane_two():
    frequency, gain, xtalk = report.responses(vectors(), "synthetic")
    assert gain[0] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)
    assert report.bandwidth(frequency, gain, reference=1e8) == pytest.approx(expected_edge(), rel=2e-3)
    # victim over aggressor, so well below 0 dB
    assert xtalk[3][80] == pytest.approx(-45.0, abs=1e-9)
    assert set(xtalk) == {1, 3, 4}


def test_worst_inside_the_band():
    # lane 4 rises above -35 dB only outside 1 GHz to 20 GHz
    ratio = np.where(FREQUENCY > 30e9, -20.0, ratio_db(*VICTIMS[4]))
    value, where = report.worst(FREQUENCY, ratio)
    assert value == pytest.approx(-70.0, abs=1e-9)
    assert where == pytest.approx(10 ** 9.5, rel=1e-9)


def test_worst_at_the_band_edge():
    value, where = report.worst(FREQUENCY, 20 * np.log10(FREQUENCY / 1e12))
    assert where <= 20e9 and where == pytest.approx(FREQUENCY[FREQUENCY <= 20e9][-1])
    assert value == pytest.approx(20 * np.log10(where / 1e12))


def test_worst_victim_both_orders():
    assert report.worst_victim({1: (-54.3, 19e9), 3: (-52.1, 5e9), 4: (-72.0, 19e9)}) == 3
    assert report.worst_victim({1: (-52.1, 5e9), 3: (-54.3, 19e9), 4: (-72.0, 19e9)}) == 1


def test_run_read_and_checked(tmp_path):
    make_run(tmp_path)
    run = report.read_run(tmp_path, "ss_hot")
    assert run["edge"] == pytest.approx(expected_edge(), rel=2e-3)
    assert run["worst"][3] == pytest.approx((-45.0, 1e10))
    assert run["worst"][1] == pytest.approx((-50.0, 10 ** 9.5))


def test_bench_figures_of_lane_two(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(bench_log(22.5, {1: -56.1, 3: -55.9, 4: -74.6}))
    assert report.bench_figures(log) == (22.5, {1: -56.1, 3: -55.9, 4: -74.6})


def test_limit_from_the_configuration():
    assert report.xtalk_limit() == -35.0


# ------------------------------------------------------------------------------
# Rejections
# ------------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path):
    make_run(tmp_path, plot=False)
    with pytest.raises(SystemExit, match="array_ac.raw"):
        report.read_run(tmp_path, "ss_hot")


def test_truncated_raw_fails(tmp_path):
    run = make_run(tmp_path)
    raw = run / "array_ac.raw"
    raw.write_text(raw.read_text()[: len(raw.read_text()) * 2 // 3])
    with pytest.raises(SystemExit):
        report.read_run(tmp_path, "ss_hot")


def test_missing_vector_fails(tmp_path):
    plot = vectors()
    del plot["v(outn_4)"]
    make_run(tmp_path, plot=plot)
    with pytest.raises(SystemExit, match="v\\(outn_4\\)"):
        report.read_run(tmp_path, "ss_hot")


def test_other_lane_driven_fails(tmp_path):
    make_run(tmp_path, plot=vectors(victims={1: VICTIMS[1], 2: VICTIMS[3], 4: VICTIMS[4]}, driven=3))
    with pytest.raises(SystemExit, match="not the one lane driven"):
        report.read_run(tmp_path, "ss_hot")


def test_failed_run_fails(tmp_path):
    make_run(tmp_path, status=1)
    with pytest.raises(SystemExit, match="failed or did not run"):
        report.read_run(tmp_path, "ss_hot")


@pytest.mark.parametrize("edge_ghz, xtalk", [
    (expected_edge() / 2e9, {1: -50.0, 3: -45.0, 4: -70.0}),
    (expected_edge() / 1e9, {1: -50.0, 3: -45.0, 4: -70.2}),
    (expected_edge() / 1e9, {1: 50.0, 3: 45.0, 4: 70.0}),
])
def test_disagreement_with_the_bench_fails(tmp_path, edge_ghz, xtalk):
    make_run(tmp_path, log=bench_log(edge_ghz, xtalk))
    with pytest.raises(SystemExit, match="the bench"):
        report.read_run(tmp_path, "ss_hot")


def test_short_log_fails(tmp_path):
    log = bench_log(expected_edge() / 1e9, {1: -50.0, 3: -45.0, 4: -70.0})
    make_run(tmp_path, log=log[: log.index("bw_ghz", log.index("bw_ghz", log.index("bw_ghz") + 1) + 1)])
    with pytest.raises(SystemExit, match="bandwidths printed"):
        report.read_run(tmp_path, "ss_hot")
