# ==============================================================================
# test_swing_hold.py : held swing setting records and their checks
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import swing_hold  # noqa: E402
import swing_hold_report as report  # noqa: E402

CLOSING = "Not a sign-off. Schematic of ketld_pre, ketld_bias, ketld_coil; runs in x/spec"

# least swing at code 0, least RLM at code 31
BLOCKS = {16: (1.70, 0.962), 0: (1.62, 0.971), 31: (1.66, 0.958)}


def block_lines(blocks):
    lines = []
    for code, (swing_v, level_rlm) in blocks.items():
        lines += [f"code = {code}", "latency_ps = 15.067", f"swing_v = {swing_v:.5f}",
                  f"level_rlm = {level_rlm:.5f}", "offset_mv = -0.809"]
    return lines


def held_lines(blocks, setting=1):
    return ["* setting 0: outer swing 1.5000 V at 27 C against 1.5780 V",
            f"chosen_setting = {setting}", "search_cleared = 1", "search_swing_v = 1.70558", "search_runs = 2",
            *block_lines(blocks)]


def write_run(folder, run, printout, status=0, temp=None, environment="", closing=True):
    corner, label = run.split("/")
    temp = temp if temp is not None else (27 if label == "settings" else float(label))
    at = "" if label == "settings" else f" --at temp={label}"
    command = f"$ {environment}signoff sim signoff/ketld.toml swing_hold --corner {corner}{at} --out {folder}/{run}"
    lines = [command, f"swing_hold {corner}: swing_v=1.6..1.7"] + [CLOSING] * closing
    base = folder / run
    base.parent.mkdir(parents=True, exist_ok=True)
    base.with_suffix(".log").write_text("\n".join(lines) + "\n")
    base.with_suffix(".status").write_text(f"{status}\n")
    found = base / "spec" / "swing_hold" / f"{corner}_temp_{temp}"
    found.mkdir(parents=True)
    (found / "header.spice").write_text(f"* {corner}\n.option seed=1\n.temp {temp}\n.param vdd=3.0\n")
    (found / "command.log").write_text("\n".join(printout) + "\n")


# ------------------------------------------------------------------------------
# Held runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(16, 0, 31), (31, 0, 16)])
def test_known_held_run(tmp_path, order):
    write_run(tmp_path, "ss_hot/85", held_lines({code: BLOCKS[code] for code in order}))
    hold, sweep, failures, misses = report.record(tmp_path, ["ss_hot/85"])
    assert not (sweep or failures or misses)
    assert hold == [["ss_hot", "85", "1", "1", "1.70558", "1.62000", "0.95800", "met", ""]]


@pytest.mark.parametrize("blocks, short", [
    ({16: (1.70, 0.962), 0: (1.49, 0.971), 31: (1.66, 0.958)}, "swing_v 1.49000 V below 1.5 V"),
    ({16: (1.70, 0.962), 0: (1.62, 0.971), 31: (1.66, 0.954)}, "level_rlm 0.95400 below 0.955"),
])
def test_held_run_below_a_limit_is_missed(tmp_path, blocks, short):
    write_run(tmp_path, "ff_cold/0", held_lines(blocks))
    hold, _, failures, misses = report.record(tmp_path, ["ff_cold/0"])
    assert not failures
    assert hold[0][7:] == ["missed", short]
    assert misses == [f"ff_cold/0: {short}"]


# ------------------------------------------------------------------------------
# Run at every setting
# ------------------------------------------------------------------------------

def test_known_run_at_every_setting(tmp_path):
    printout = []
    for setting in (0, 1, 2, 3):
        scaled = {code: (swing_v + 0.1 * setting, level_rlm - 0.002 * setting)
                  for code, (swing_v, level_rlm) in BLOCKS.items()}
        printout += [f"setting = {setting}", *block_lines(scaled)]
    write_run(tmp_path, "tt/settings", printout, environment="KETLD_ALL_SETTINGS=1 ")
    hold, sweep, failures, misses = report.record(tmp_path, ["tt/settings"])
    assert not (hold or failures or misses)
    assert [row[:5] for row in sweep] == [["tt", "27", 0, "1.62000", "0.95800"], ["tt", "27", 1, "1.72000", "0.95600"],
                                          ["tt", "27", 2, "1.82000", "0.95400"], ["tt", "27", 3, "1.92000", "0.95200"]]


def test_run_at_every_setting_without_the_variable_fails(tmp_path):
    # signoff did not pass the variable on, so the bench ran its search
    write_run(tmp_path, "tt/settings", held_lines(BLOCKS))
    _, sweep, failures, _ = report.record(tmp_path, ["tt/settings"])
    assert "KETLD_ALL_SETTINGS is unset" in failures[0]
    assert sweep[0][5] == "failed"


def test_run_missing_a_setting_fails(tmp_path):
    printout = [line for setting in (0, 1, 3) for line in [f"setting = {setting}", *block_lines(BLOCKS)]]
    write_run(tmp_path, "tt/settings", printout, environment="KETLD_ALL_SETTINGS=1 ")
    with pytest.raises(report.Unread, match=r"settings \[0, 1, 3\] printed"):
        report.every_setting(report.read_run(tmp_path, "tt/settings")[1])


# ------------------------------------------------------------------------------
# Failed and garbled runs
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    hold, _, failures, misses = report.record(tmp_path, ["tt/0"])
    assert failures == ["tt/0: not run: no log or exit status"] and not misses
    assert hold[0][:2] == ["tt", "0"] and hold[0][7] == "failed"
    assert len(hold[0]) == len(report.HOLD_HEADER)


@pytest.mark.parametrize("change, message", [
    (dict(status=1), "exit 1"),
    (dict(closing=False), "exit 0, ended with"),
    (dict(temp=27.0), r"header sets temp \[27.0\]"),
    (dict(printout=held_lines(BLOCKS)[:-5]), r"codes \[0, 16\] printed"),
    (dict(printout=[line.replace("1.62000", "1.6x") for line in held_lines(BLOCKS)]), "no swing_v at code 0"),
    (dict(printout=[line.replace("1.62000", "1.6.2") for line in held_lines(BLOCKS)]), "1.6.2"),
    (dict(printout=held_lines(BLOCKS)[2:]), "no chosen_setting"),
    (dict(printout=held_lines(BLOCKS, setting=4)), "outside"),
    (dict(printout=["setting = 0", *block_lines(BLOCKS)]), "no chosen_setting"),
])
def test_failed_or_garbled_held_run(tmp_path, change, message):
    options = {"printout": held_lines(BLOCKS)} | change
    write_run(tmp_path, "tt/85", options.pop("printout"), **options)
    hold, _, failures, misses = report.record(tmp_path, ["tt/85"])
    assert len(failures) == 1 and not misses
    assert hold[0][7] == "failed"
    assert re.search(message, hold[0][8])


def test_command_with_an_environment_setting():
    settings, made = report.made_by("$ KETLD_ALL_SETTINGS=1 signoff sim signoff/ketld.toml swing_hold --corner tt "
                                    "--out build/swing_hold/tt/settings")
    assert settings == {"KETLD_ALL_SETTINGS": "1"}
    assert (made["bench"], made["corner"], made["at"]) == ("swing_hold", "tt", [])
    with pytest.raises(report.Unread):
        report.made_by("$ KETLD_ALL_SETTINGS=1 swing_hold tt")


# ------------------------------------------------------------------------------
# Bench temperature
# ------------------------------------------------------------------------------

def test_search_temperature_follows_the_header():
    top = swing_hold.at_temperature(".include header.spice\n.include netlist.spice", 27)
    assert top.splitlines()[-1] == ".temp 27"


@pytest.mark.parametrize("text, expected, good", [
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 27, True),
    ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n", 27, False),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
     "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n", 0, False),
    ("No. of Data Rows : 1709\n", 27, False),
])
def test_analysis_temperature_check(tmp_path, text, expected, good):
    log = tmp_path / "outer.log"
    log.write_text(text)
    if good:
        swing_hold.check_temperature(log, expected)
    else:
        with pytest.raises(RuntimeError):
            swing_hold.check_temperature(log, expected)
