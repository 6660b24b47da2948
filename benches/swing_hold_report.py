# ==============================================================================
# swing_hold_report.py : held swing setting and swing against setting
# ==============================================================================
"""Usage: python3 benches/swing_hold_report.py FOLDER RUN... ; writes doc/results/swing_hold.csv and swing_setting.csv

Each RUN is CORNER/TEMP, or CORNER/settings for the run at every setting.
FOLDER/RUN.log starts with the line "$ ... signoff sim ..." that made it,
FOLDER/RUN.status holds its exit status and FOLDER/RUN is its --out folder."""

import csv
import pathlib
import shlex
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ketld.revision import revision  # noqa: E402
from pam4_post import CODES  # noqa: E402
from record import conclude, printed, run_folder  # noqa: E402
from tolerance_report import CLOSING, Unread, command, logged  # noqa: E402

RESULTS = ROOT / "doc" / "results"

BENCH = "swing_hold"
SETTINGS = (0, 1, 2, 3)
EVERY = "KETLD_ALL_SETTINGS"

# limits of the swing and rlm rows
SWING_MIN = 1.5
RLM_MIN = 0.955

HOLD_HEADER = ["corner", "temp_c", "chosen_setting", "search_cleared", "search_swing_v", "swing_v", "level_rlm",
               "status", "detail"]
SETTING_HEADER = ["corner", "temp_c", "setting", "swing_v", "level_rlm", "status", "detail"]

HOLD_NOTE = ("Swing setting chosen by the production search with the lane at 27 C (outer-level pattern at code 31, "
             "self-heating on), then the PRBS13Q pam4 pattern at the corner's own temperature at that setting, "
             "codes 16, 0 and 31. ss_hot stands for the ss process, since ss_hot and ss_cold differ only in "
             f"temperature. swing_v and level_rlm are the least over the codes, judged against {SWING_MIN} V and "
             f"{RLM_MIN}")
SETTING_NOTE = ("The PRBS13Q pam4 pattern at every swing setting with no search, codes 16, 0 and 31. swing_v and "
                "level_rlm are the least over the codes")


# ------------------------------------------------------------------------------
# Bench printout
# ------------------------------------------------------------------------------

def code_blocks(figures, where):
    """{code: {name: value}} of consecutive "code = N" blocks; each code of the pattern exactly once."""
    blocks = {}
    current = None
    for name, value in figures:
        if name == "code":
            current = int(value)
            if current in blocks:
                raise Unread(f"{where}: code {current} printed twice")
            blocks[current] = {}
        elif current is None:
            raise Unread(f"{where}: {name} printed before any code")
        else:
            blocks[current][name] = value
    if sorted(blocks) != sorted(CODES):
        raise Unread(f"{where}: codes {sorted(blocks)} printed, expected {sorted(CODES)}")
    for code, block in blocks.items():
        missing = [name for name in ("swing_v", "level_rlm") if name not in block]
        if missing:
            raise Unread(f"{where}: no {', '.join(missing)} at code {code}")
    return blocks


def least(blocks):
    """Least swing_v and least level_rlm over the codes."""
    return (min(block["swing_v"] for block in blocks.values()),
            min(block["level_rlm"] for block in blocks.values()))


def held(figures):
    """Search figures and the code blocks of a held run's printout."""
    names = [name for name, _ in figures]
    first = names.index("code") if "code" in names else len(figures)
    search = dict(figures[:first])
    missing = [name for name in ("chosen_setting", "search_cleared", "search_swing_v") if name not in search]
    if missing:
        raise Unread(f"the bench printed no {', '.join(missing)}")
    if "setting" in search:
        raise Unread("the bench ran every setting, not the search")
    if search["chosen_setting"] not in SETTINGS:
        raise Unread(f"chosen setting {search['chosen_setting']:g} outside {SETTINGS}")
    return search, code_blocks(figures[first:], f"setting {search['chosen_setting']:g}")


def every_setting(figures):
    """{setting: code blocks} of the printout at every setting."""
    if not figures or figures[0][0] != "setting":
        raise Unread("the bench did not print a setting first, so it did not run every setting")
    starts = [index for index, (name, _) in enumerate(figures) if name == "setting"] + [len(figures)]
    found = {}
    for start, end in zip(starts, starts[1:]):
        setting = int(figures[start][1])
        if setting in found:
            raise Unread(f"setting {setting} printed twice")
        found[setting] = code_blocks(figures[start + 1:end], f"setting {setting}")
    if sorted(found) != list(SETTINGS):
        raise Unread(f"settings {sorted(found)} printed, expected {list(SETTINGS)}")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def made_by(line):
    """Environment settings and the signoff sim command of a log's first line."""
    words = shlex.split(line[1:]) if line.startswith("$") else []
    settings = {}
    while words and "=" in words[0] and not words[0].startswith("-"):
        name, value = words.pop(0).split("=", 1)
        settings[name] = value
    return settings, command("$ " + shlex.join(words))


def read_run(folder, run):
    """(temperature, printed figures, whether every setting ran) of one run; Unread if it failed."""
    lines, status = logged(folder, run)
    settings, made = made_by(lines[0] if lines else "")

    # the run's own bench, corner and temperature
    corner, label = pathlib.PurePath(run).parts[:2]
    every = settings.get(EVERY) == "1"
    temps = [item.split("=", 1)[1] for item in made["at"] if item.startswith("temp=")]
    if made["bench"] != BENCH or made["corner"] != corner:
        raise Unread(f"the log holds {made['bench']} at {made['corner']}, not {BENCH} at {corner}")
    if every != (label == "settings"):
        raise Unread(f"{EVERY} is {settings.get(EVERY, 'unset')} in a run named {label}")
    if not every and (len(temps) != 1 or float(temps[0]) != float(label)):
        raise Unread(f"the command sets temp {temps}, not {label}")
    if status != 0 or not any(line.startswith(CLOSING) for line in lines):
        last = lines[-1] if len(lines) > 1 else "nothing"
        raise Unread(f"signoff sim exit {status}, ended with: {last}")

    # the temperature that the header gave the run
    found = run_folder(pathlib.Path(folder) / run, BENCH)
    header = [line.split() for line in (found / "header.spice").read_text().splitlines()]
    temp = [float(words[1]) for words in header if len(words) == 2 and words[0] == ".temp"]
    if len(temp) != 1 or (temps and temp[0] != float(temps[0])):
        raise Unread(f"the run's header sets temp {temp}, the command {temps}")
    return temp[0], printed(found / "command.log"), every


def verdict(swing_v, level_rlm):
    short = []
    if swing_v < SWING_MIN:
        short.append(f"swing_v {swing_v:.5f} V below {SWING_MIN} V")
    if level_rlm < RLM_MIN:
        short.append(f"level_rlm {level_rlm:.5f} below {RLM_MIN}")
    return ("missed" if short else "met"), "; ".join(short)


def record(folder, runs):
    """Rows of both tables, and the failures and misses to report."""
    hold, sweep, failures, misses = [], [], [], []
    for run in runs:
        corner, label = pathlib.PurePath(run).parts[:2]
        table = sweep if label == "settings" else hold
        try:
            temp, figures, every = read_run(folder, run)
            parsed = every_setting(figures) if every else held(figures)
        except (Unread, OSError, ValueError) as error:
            width = len(SETTING_HEADER if table is sweep else HOLD_HEADER)
            table.append([corner, "" if table is sweep else label] + [""] * (width - 4) + ["failed", str(error)])
            failures.append(f"{run}: {error}")
            continue

        if every:
            for setting, blocks in parsed.items():
                swing_v, level_rlm = least(blocks)
                sweep.append([corner, f"{temp:g}", setting, f"{swing_v:.5f}", f"{level_rlm:.5f}", "measured", ""])
            continue
        search, blocks = parsed
        swing_v, level_rlm = least(blocks)
        status, detail = verdict(swing_v, level_rlm)
        hold.append([corner, f"{temp:g}", f"{search['chosen_setting']:g}", f"{search['search_cleared']:g}",
                     f"{search['search_swing_v']:.5f}", f"{swing_v:.5f}", f"{level_rlm:.5f}", status, detail])
        if status == "missed":
            misses.append(f"{run}: {detail}")
    return hold, sweep, failures, misses


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write(name, header, note, table, commit):
    with open(RESULTS / name, "w", newline="") as handle:
        handle.write(f"# Generated by benches/swing_hold_report.py from `make swing_hold` at commit {commit}; "
                     f"transistors, core extracted.\n# {note}.\n# A failed run stands as one line.\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(table)


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    folder, runs = sys.argv[1], sys.argv[2:]
    hold, sweep, failures, misses = record(folder, runs)

    commit = revision(ROOT)
    RESULTS.mkdir(parents=True, exist_ok=True)
    write("swing_hold.csv", HOLD_HEADER, HOLD_NOTE, hold, commit)
    write("swing_setting.csv", SETTING_HEADER, SETTING_NOTE, sweep, commit)

    conclude(f"{len(runs)} runs, {len(failures)} failed; {len(hold)} held lines, {len(misses)} missed", failures, misses)


if __name__ == "__main__":
    main()
