# ==============================================================================
# test_tolerance_report.py : reading signoff sim logs and verdicts
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tolerance_report as report  # noqa: E402

VCE_COMMAND = "$ signoff sim {config} vce --corner tt --at iref=1.8e-4 --at vdd=3.15 --out x"
VCE_SUMMARY = ("vce tt iref=0.00018 vdd=3.15: vq1=0.83465..0.91005, vce_max_v=1.1025..1.12, "
               "vce_bias_v=1.3047, offset_v=-0.25..-0.125")
VCE_ROWS = ["row vce, met on the schematic: 1.120004 V (at most 1.5) at tt iref=0.00018 vdd=3.15; "
            "3 values from 1.1025 to 1.12",
            "row vce_bias, missed: 1.6047 V (at most 1.5) at tt iref=0.00018 vdd=3.15; "
            "3 values from 1.4 to 1.6047, 2 outside"]
CLOSING = "Not a sign-off. Schematic of ketld_pre, ketld_bias; runs in x/spec"


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "lane.limits.toml"
    limits.write_text('[[spec]]\nname = "vce"\nfigure = "vce.vce_max_v"\nmax = 1.5\n\n'
                      '[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 30\nsamples = 20\n')
    lane = tmp_path / "lane.toml"
    lane.write_text(f'include = "{limits}"\n\n'
                    '[[spec]]\nname = "vce_bias"\nfigure = "vce.vce_bias_v"\nmax = 1.5\n')
    return lane


def write_run(folder, run, lines, status):
    base = folder / run
    base.parent.mkdir(parents=True, exist_ok=True)
    base.with_suffix(".log").write_text("\n".join(lines) + "\n")
    base.with_suffix(".status").write_text(f"{status}\n")


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def test_summary_figures():
    figures = report.summary("psrr_db=33.1..35.25(sigma 0.51), common_db=-0.70233, drop=2e-3..0.5 and 4 more")
    assert figures["psrr_db"] == (33.1, 35.25, "sigma 0.51")
    assert figures["common_db"] == (-0.70233, -0.70233, "")
    assert figures["drop"][:2] == (0.002, 0.5)
    assert "4 more" in figures["drop"][2]


@pytest.mark.parametrize("body", [
    "swing_v=1.6x",
    "swing_v=none",
    "ngspice: Error: RHS \"100 * vecmax(error)\" invalid; see run.log",
    "2 of 3 runs failed: the run timed out",
    "swing_v=1.6, level_rlm=",
])
def test_garbled_or_failed_summary(body):
    with pytest.raises(report.Unread):
        report.summary(body)


def test_met_verdict():
    found = report.verdict(VCE_ROWS[0])
    assert (found["name"], found["status"], found["unit"], found["limit"]) == \
        ("vce", "met on the schematic", "V", "at most 1.5")
    assert (found["value"], found["least"], found["greatest"]) == (1.120004, 1.1025, 1.12)
    assert found["where"] == "tt iref=0.00018 vdd=3.15; 3 values"


def test_missed_verdict_with_two_limits_and_no_unit():
    found = report.verdict("row model_agreement, missed: -0.0061 (at least -0.005, at most 0.005) at ss_cold; "
                           "4 values from -0.0061 to 0.0012, 1 outside")
    assert (found["status"], found["unit"], found["limit"]) == ("missed", "", "at least -0.005, at most 0.005")
    assert (found["value"], found["least"], found["greatest"]) == (-0.0061, -0.0061, 0.0012)
    assert found["where"] == "ss_cold; 4 values, 1 outside"


def test_single_value_verdict():
    found = report.verdict("row swing, met: 1.579 V (at least 1.5) at ss_hot")
    assert (found["value"], found["least"], found["greatest"], found["where"]) == (1.579, 1.579, 1.579, "ss_hot")


@pytest.mark.parametrize("line", [
    "row swing, met: 1.6x V (at least 1.5) at tt",
    "row swing, passed: 1.6 V (at least 1.5) at tt",
    "row swing met: 1.6 V (at least 1.5) at tt",
    "row swing, met: 1.6 V at tt",
])
def test_garbled_verdict(line):
    with pytest.raises(report.Unread):
        report.verdict(line)


def test_command_line():
    made = report.command("$ signoff sim signoff/ketld.toml psrr --corner ss_cold --at iref=2.2e-4 --samples 20 --out x")
    assert made == {"config": "signoff/ketld.toml", "bench": "psrr", "corner": "ss_cold", "at": ["iref=2.2e-4"],
                    "samples": 20}
    with pytest.raises(report.Unread):
        report.command("vce tt: vq1=1.0")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_known_run(tmp_path, config):
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *VCE_ROWS, CLOSING], 1)
    made, figures, verdicts = report.read_run(tmp_path, "tt/1.8e-4/vce")
    assert made["at"] == ["iref=1.8e-4", "vdd=3.15"]
    assert figures["iref=0.00018 vdd=3.15"]["offset_v"][:2] == (-0.25, -0.125)
    assert [(entry["name"], entry["status"]) for entry in verdicts] == \
        [("vce", "met on the schematic"), ("vce_bias", "missed")]


def test_missing_run_fails(tmp_path, config):
    with pytest.raises(report.Unread, match="not run"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")
    table, failures, misses = report.record(tmp_path, ["tt/1.8e-4/vce"])
    assert failures and not misses
    assert table[0][:4] == ["tt", "", "vce", "run"] and table[0][10] == "failed"


def test_crashed_run_fails(tmp_path, config):
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), "Traceback (most recent call last):"], 1)
    with pytest.raises(report.Unread, match="Traceback"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")


def test_garbled_row_line_fails_the_run(tmp_path, config):
    rows = [VCE_ROWS[0], "row vce_bias, met: 1.3O47 V (at most 1.5) at tt"]
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *rows, CLOSING], 0)
    with pytest.raises(report.Unread, match="unread row line"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")


def test_run_without_a_verdict_fails(tmp_path, config):
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, VCE_ROWS[0], CLOSING], 0)
    with pytest.raises(report.Unread, match="no verdict on row vce_bias"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")


def test_exit_status_must_agree(tmp_path, config):
    # a miss with exit 0, then every row met with exit 1
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *VCE_ROWS, CLOSING], 0)
    with pytest.raises(report.Unread, match="exit 0 with a missed row"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")
    met = [VCE_ROWS[0], VCE_ROWS[1].replace("missed", "met")]
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *met, CLOSING], 1)
    with pytest.raises(report.Unread, match="exit 1 with no missed row"):
        report.read_run(tmp_path, "tt/1.8e-4/vce")


def test_rows_with_samples_are_left_out_at_no_samples(tmp_path, config):
    command = f"$ signoff sim {config} psrr --corner tt --at iref=1.8e-4 --samples 0 --out x"
    write_run(tmp_path, "tt/1.8e-4/psrr", [command, "psrr tt iref=0.00018: psrr_db=64.367", CLOSING], 0)
    assert report.read_run(tmp_path, "tt/1.8e-4/psrr")[2] == []

    command = command.replace("--samples 0", "--samples 20")
    write_run(tmp_path, "tt/1.8e-4/psrr", [command, "psrr tt iref=0.00018 mismatch: psrr_db=33..35(sigma 0.5)",
                                           CLOSING], 0)
    with pytest.raises(report.Unread, match="no verdict on row psrr"):
        report.read_run(tmp_path, "tt/1.8e-4/psrr")


def test_run_in_the_wrong_place_fails(tmp_path, config):
    write_run(tmp_path, "ss_hot/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *VCE_ROWS, CLOSING], 1)
    with pytest.raises(report.Unread, match="not vce at ss_hot"):
        report.read_run(tmp_path, "ss_hot/1.8e-4/vce")


def test_record_keeps_misses_and_failures(tmp_path, config):
    write_run(tmp_path, "tt/1.8e-4/vce", [VCE_COMMAND.format(config=config), VCE_SUMMARY, *VCE_ROWS, CLOSING], 1)
    table, failures, misses = report.record(tmp_path, ["tt/1.8e-4/vce", "tt/2.2e-4/vce"])
    assert len(failures) == 1 and failures[0].startswith("tt/2.2e-4/vce")
    assert len(misses) == 1 and "row vce_bias 1.6047 V (at most 1.5)" in misses[0]
    rows = [line for line in table if line[3] == "row"]
    assert [line[10] for line in rows] == ["met on the schematic", "missed"]
    offset = next(line for line in table if line[4] == "offset_v")
    assert offset[5:7] == ["-0.25", "-0.125"]
