# ==============================================================================
# tolerance_report.py : figures and row verdicts of signoff sim runs
# ==============================================================================
"""Usage: python3 benches/tolerance_report.py iref|overdrive|coil_q FOLDER RUN... ; writes doc/results/NAME.csv

Each RUN is CORNER/.../BENCH under FOLDER. FOLDER/RUN.log starts with the line
"$ signoff sim ..." that made it, and FOLDER/RUN.status holds its exit status."""

import csv
import math
import pathlib
import re
import shlex
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ketld.revision import revision  # noqa: E402
from record import conclude  # noqa: E402

RESULTS = ROOT / "doc" / "results"

RECORDS = {
    "iref": ("iref_tolerance.csv",
             "IREF at 180 uA and 220 uA at tt, ss_hot, ss_cold and ff_cold; pam4, vce at 3.15 V, headroom at "
             "2.85 V, psrr with 20 mismatch samples at ss_cold and none elsewhere. signoff sim --corner judges "
             "every row of the bench at the named corner, rows that bind at fewer corners in sign-off too"),
    "overdrive": ("overdrive.csv",
                  "vce with vin_ppd 0.8 V, and overdrive (44 symbols at 0.8 V then 88 at 0.4 V, against 0.4 V "
                  "throughout, codes 0, 16 and 31), both at 3.15 V at tt, ss_hot, ss_cold and ff_cold. "
                  "recovery_pct is the largest output difference from 1 ns after the "
                  "overdrive to the end, over the nominal outer swing, and recovery_ns the time after the overdrive "
                  "until that difference stays within 1 %, which reads 3.14 ns when it never does"),
    "coil_q": ("coil_q.csv",
               "Every coil at Q 5 and Q 20 at 14 GHz, against the stated 10: array_ac (bandwidth, peaking and "
               "crosstalk of each lane) at tt, ss_hot and ff_cold, and array_victim (level RLM of lane 2 with "
               "quiet and running aggressors) at ss_hot. signoff sim --corner judges every row of the bench at "
               "the named corner, rows that bind at fewer corners in sign-off too"),
}

HEADER = ["corner", "conditions", "bench", "kind", "name", "least", "greatest", "value", "unit", "limit", "status",
          "detail"]

# ------------------------------------------------------------------------------
# Line formats of signoff sim
# ------------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=(?:(none)|({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?)(?: and (\d+) more)?$")
ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
VALUE = re.compile(rf"^({NUMBER})(?: (\S+))? \(([^()]+)\) at (.+?)"
                   rf"(?:; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, (\d+) outside)?)?$")
CLOSING = "Not a sign-off."


class Unread(ValueError):
    """A run that crashed, failed or printed what cannot be read."""


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise Unread(f"{text} is not a finite number")
    return value


# ------------------------------------------------------------------------------
# Command and configuration
# ------------------------------------------------------------------------------

def command(line):
    """Configuration, bench, corner, --at settings and --samples of a "$ signoff sim ..." line."""
    words = shlex.split(line[1:]) if line.startswith("$") else []
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise Unread(f"the log does not start with its signoff sim command: {line!r}")
    found = {"config": words[2], "bench": words[3], "corner": None, "at": [], "samples": None}
    options = iter(words[4:])
    for word in options:
        value = next(options, None)
        if value is None:
            raise Unread(f"{word} has no value in {line!r}")
        if word == "--corner":
            found["corner"] = value
        elif word == "--at":
            found["at"].append(value)
        elif word == "--samples":
            found["samples"] = int(value)
    if found["corner"] is None:
        raise Unread(f"the command names no corner: {line!r}")
    return found


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(other)
    return rows + data.get("spec", [])


def expected_rows(config, bench, samples):
    """Rows on a bench that signoff sim judges; --samples 0 leaves out those with samples."""
    return [row["name"] for row in spec_rows(config)
            if row.get("figure", "").split(".")[0] == bench and not (row.get("samples") and samples == 0)]


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def summary(body):
    """{name: (least, greatest, note)} of a summary line's figures."""
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item)
        if not match:
            raise Unread(f"the run failed or printed an unread figure: {body}")
        name, none, least, greatest, sigma, more = match.groups()
        if none:
            raise Unread(f"{name} has no value")
        note = []
        if sigma:
            note.append(f"sigma {sigma}")
        if more:
            note.append(f"signoff listed {more} more figures not recorded")
        figures[name] = (number(least), number(greatest or least), "; ".join(note))
    return figures


def verdict(line):
    """Name, status, value, unit, limit, least, greatest and where of a "row NAME, STATUS: ..." line."""
    match = ROW.match(line)
    if not match:
        raise Unread(f"unread row line: {line}")
    name, status, schematic, text = match.groups()
    found = {"name": name, "status": status + (schematic or ""), "value": None, "unit": "", "limit": "",
             "least": None, "greatest": None, "where": text}
    if status == "not measured":
        return found
    parsed = VALUE.match(text)
    if not parsed:
        raise Unread(f"unread row line: {line}")
    value, unit, limit, where, count, least, greatest, outside = parsed.groups()
    found.update(value=number(value), unit=unit or "", limit=limit, where=where,
                 least=number(least or value), greatest=number(greatest or value))
    if count:
        found["where"] += f"; {count} values" + (f", {outside} outside" if outside else "")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def logged(folder, run):
    """(log lines, exit status) of one logged run; Unread if either is missing."""
    base = pathlib.Path(folder) / run
    log, status_file = base.with_suffix(".log"), base.with_suffix(".status")
    if not log.exists() or not status_file.exists():
        raise Unread("not run: no log or exit status")
    return log.read_text().splitlines(), int(status_file.read_text().strip() or "-1")


def read_run(folder, run):
    """(command, figures by label, verdicts) of one run; Unread if it failed or cannot be read."""
    lines, status = logged(folder, run)
    made = command(lines[0] if lines else "")

    # the run's own bench and corner
    parts = pathlib.PurePath(run).parts
    if (made["corner"], made["bench"]) != (parts[0], parts[-1]):
        raise Unread(f"the log holds {made['bench']} at {made['corner']}, not {parts[-1]} at {parts[0]}")
    if not any(line.startswith(CLOSING) for line in lines):
        last = lines[-1] if len(lines) > 1 else "nothing"
        raise Unread(f"signoff sim exit {status}, ended with: {last}")

    figures, verdicts = {}, []
    label = re.compile(rf"^{re.escape(made['bench'])} {re.escape(made['corner'])}((?: \S+=\S+)*)( mismatch)?: (.*)$")
    for line in lines[1:]:
        if line.startswith("row "):
            verdicts.append(verdict(line))
        elif match := label.match(line):
            conditions = match.group(1).strip() + " mismatch" * bool(match.group(2))
            figures[conditions] = summary(match.group(3))
    if not figures:
        raise Unread(f"no figures of {made['bench']} at {made['corner']} were printed")

    # every row on the bench must carry signoff's verdict
    judged = {entry["name"] for entry in verdicts}
    missing = [name for name in expected_rows(made["config"], made["bench"], made["samples"]) if name not in judged]
    if missing:
        raise Unread(f"no verdict on row {', '.join(missing)}")
    unmeasured = [entry for entry in verdicts if entry["status"].startswith("not measured")]
    if unmeasured:
        raise Unread(f"row {unmeasured[0]['name']} not measured: {unmeasured[0]['where']}")
    missed = any(entry["status"].startswith("missed") for entry in verdicts)
    if status != int(missed):
        raise Unread(f"signoff sim exit {status} with {'a' if missed else 'no'} missed row")
    return made, figures, verdicts


def conditions_of(made):
    words = list(made["at"])
    if made["samples"] is not None:
        words.append(f"samples={made['samples']}")
    return " ".join(words)


def record(folder, runs):
    """CSV rows of every run, and the failures and misses to report."""
    table, failures, misses = [], [], []
    for run in runs:
        parts = pathlib.PurePath(run).parts
        try:
            made, figures, verdicts = read_run(folder, run)
        except (Unread, OSError, ValueError) as error:
            table.append([parts[0], "", parts[-1], "run", "", "", "", "", "", "", "failed", str(error)])
            failures.append(f"{run}: {error}")
            continue

        conditions = conditions_of(made)
        for label, found in figures.items():
            for name, (least, greatest, note) in found.items():
                detail = "; ".join(filter(None, ["mismatch samples" * label.endswith("mismatch"), note]))
                table.append([made["corner"], conditions, made["bench"], "figure", name, f"{least:g}",
                              f"{greatest:g}", "", "", "", "printed", detail])
        for entry in verdicts:
            table.append([made["corner"], conditions, made["bench"], "row", entry["name"], f"{entry['least']:g}",
                          f"{entry['greatest']:g}", f"{entry['value']:.7g}", entry["unit"], entry["limit"],
                          entry["status"], f"at {entry['where']}"])
            if entry["status"].startswith("missed"):
                value = " ".join(filter(None, [f"{entry['value']:.7g}", entry["unit"]]))
                misses.append(f"{run}: row {entry['name']} {value} ({entry['limit']}) at {entry['where']}")
    return table, failures, misses


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) < 4 or sys.argv[1] not in RECORDS:
        raise SystemExit(__doc__)
    name, folder, runs = sys.argv[1], sys.argv[2], sys.argv[3:]
    file_name, note = RECORDS[name]
    table, failures, misses = record(folder, runs)

    RESULTS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS / file_name, "w", newline="") as handle:
        handle.write(f"# Generated by benches/tolerance_report.py from `make {name}` at commit {revision(ROOT)}; "
                     f"transistors, core extracted.\n# {note}.\n"
                     "# Row statuses are signoff sim's own verdicts, as printed. A failed run stands as one line.\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(table)

    verdicts = [row for row in table if row[3] == "row"]
    conclude(f"{len(runs)} runs, {len(failures)} failed; {len(verdicts)} row verdicts, {len(misses)} missed", failures, misses)


if __name__ == "__main__":
    main()
