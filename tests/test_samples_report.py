# ==============================================================================
# test_samples_report.py : table of the sampled pam4 run
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import samples_report as report  # noqa: E402


def write_sample(run, sample, rlm, offset, power=180.0, codes=(16, 0, 31)):
    folder = run / "spec" / "pam4" / f"ss_hot_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* deck\n.option seed={sample + 100} reltol=1e-4\n")
    # the deck's log holds the power, the post script's the levels
    (folder / "run.log").write_text("".join(f"power_mw = {power + index}\n" for index in range(len(codes))))
    lines = []
    for index, code in enumerate(codes):
        lines += [f"code = {code}", "latency_ps = 20.6", f"swing_v = {1.6 + index / 100}",
                  f"level_rlm = {rlm[index]}", f"offset_mv = {offset + index}", "isi_pct = 0.4"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_rows_and_summary(tmp_path):
    write_sample(tmp_path, 1, (0.964, 0.961, 0.966), -3.0)
    write_sample(tmp_path, 2, (0.958, 0.952, 0.962), 5.0)
    write_sample(tmp_path, 10, (0.965, 0.963, 0.967), 1.0)
    table, failed = report.collect(tmp_path)
    assert not failed
    # samples in numeric order, seeds from the deck, the bench's code order
    assert [row[0] for row in table[::3]] == [1, 2, 10]
    assert table[3][:3] == [2, 102, 16]
    assert table[4][2:5] == [0, 1.61, 0.952] and table[4][6] == 181.0
    figures = report.summary(table)
    assert figures["rlm_worst"] == 0.952
    assert (figures["rlm_worst_sample"], figures["rlm_worst_code"]) == (2, 0)
    assert figures["rlm_under_0v955"] == 1
    assert figures["offset_worst_mv"] == 5.0
    assert figures["offset_sigma_mv"] == pytest.approx(4.0)


def test_missing_code_is_a_failed_sample(tmp_path):
    write_sample(tmp_path, 1, (0.964, 0.961, 0.966), 0.0)
    write_sample(tmp_path, 2, (0.964, 0.961), 0.0, codes=(16, 0))
    table, failed = report.collect(tmp_path)
    assert failed == ["ss_hot_sample_2"]
    assert table[-1][2] == "run failed"


def test_no_samples_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.collect(tmp_path)
