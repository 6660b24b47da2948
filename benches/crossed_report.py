# ==============================================================================
# crossed_report.py : gathers and judges the crossed-corner runs
# ==============================================================================
"""Usage: python3 benches/crossed_report.py build/crossed ; writes doc/results/crossed_corners.csv"""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ketld.revision import revision  # noqa: E402

RESULTS = ROOT / "doc" / "results"
CONFIG = ROOT / "benches" / "crossed.toml"
ROWS = [ROOT / "signoff" / "ketld.limits.toml", ROOT / "signoff" / "ketld.toml"]

# ------------------------------------------------------------------------------
# Limits with no row yet
# ------------------------------------------------------------------------------
# (bench, figure pattern, bound, value, source)
OWN = [
    ("pam4", r"level_rlm", "min", 0.955, "project RLM target"),
    ("vce",  r"vce_\w+_v", "max", 1.5,   "project HBT VCE rule"),
]

# "BENCH CORNER [conditions]: name=value, name=least..greatest(sigma s), ..."
SUMMARY = re.compile(r"^(\w+) (\w+)((?: [^:]*)?): (.*)$")
FIGURE = re.compile(r"^(\w+)=([^(]+)(?:\(.*\))?$")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def limits():
    """Every bound on a bench figure, as (bench, pattern, bound, value, source, note)."""
    found = []
    for path in ROWS:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            bench, _, figure = row["figure"].partition(".")
            note = []
            if "corners" in row:
                note.append(f"row binds at {' '.join(row['corners'])} only")
            if "samples" in row:
                note.append(f"row takes {row['samples']} mismatch samples")
            if row.get("stretch"):
                note.append("stretch row")
            for bound in ("min", "max"):
                if bound in row:
                    found.append((bench, re.escape(figure), bound, float(row[bound]),
                                  f"{path.stem} row {row['name']}", "; ".join(note)))
    found += [own + ("",) for own in OWN]
    return found


def tightest(bench, figure, bounds):
    """The bounds that judge a figure, the tightest of each kind.

    Of equal bounds, one from a row that binds at every corner is taken.
    """
    chosen = []
    for kind in ("min", "max"):
        matching = [entry for entry in bounds
                    if entry[0] == bench and entry[2] == kind and re.fullmatch(entry[1], figure)]
        if matching:
            sign = -1 if kind == "min" else 1
            chosen.append(min(matching, key=lambda entry: (sign * entry[3], bool(entry[5]))))
    return chosen


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(folder, corner, bench):
    """(status, conditions, figures or message) of one signoff sim run."""
    log = folder / corner / f"{bench}.log"
    status_file = folder / corner / f"{bench}.status"
    if not log.exists() or not status_file.exists():
        return None, "", "not run"
    status = int(status_file.read_text().strip() or "1")
    lines = log.read_text().splitlines()
    if status != 0:
        said = [line for line in lines if line.startswith(f"{bench} {corner}")]
        return status, "", f"signoff sim exit {status}: " + (said[0] if said else "no summary line")

    for line in lines:
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        conditions, body = match.group(3).strip(), match.group(4)
        figures = {}
        for item in body.split(", "):
            parsed = FIGURE.match(item.strip())
            try:
                values = [float(value) for value in parsed.group(2).split("..")]
            except (AttributeError, ValueError):
                return status, conditions, f"unread output: {item}"
            figures[parsed.group(1)] = (values[0], values[-1])
        return status, conditions, figures
    return status, "", "no summary line"


def judge(value_range, kind, value):
    """(worst value, held) over the range that a run printed; NaN never holds."""
    least, greatest = value_range
    worst = least if kind == "min" else greatest
    held = worst >= value if kind == "min" else worst <= value
    return worst, held


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = pathlib.Path(sys.argv[1])
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    bounds = limits()

    table, failures = [], []
    for corner in corners:
        name = corner["name"]
        for bench in benches:
            status, conditions, figures = read_run(folder, name, bench)
            if isinstance(figures, str):
                table.append([name, bench, conditions, "run", "", "", "", "", "", "FAIL", figures])
                failures.append(f"{name} {bench}: run failed, {figures}")
                continue

            # every bound on this bench must meet a printed figure
            expected = {entry[1] for entry in bounds if entry[0] == bench}
            for pattern in sorted(expected):
                if not any(re.fullmatch(pattern, figure) for figure in figures):
                    table.append([name, bench, conditions, pattern.replace("\\", ""), "", "", "", "", "",
                                  "FAIL", "limited figure not printed"])
                    failures.append(f"{name} {bench}: {pattern} not printed")

            for figure, value_range in figures.items():
                row = [name, bench, conditions, figure, f"{value_range[0]:g}", f"{value_range[1]:g}"]
                chosen = tightest(bench, figure, bounds)
                if not chosen:
                    table.append(row + ["", "", "", "", ""])
                for _, _, kind, value, source, note in chosen:
                    worst, held = judge(value_range, kind, value)
                    sign = ">=" if kind == "min" else "<="
                    stretch = "stretch" in note
                    verdict = "pass" if held else ("miss" if stretch else "FAIL")
                    table.append(row + [f"{worst:g}", f"{sign} {value:g}", source, verdict, note])
                    if verdict == "FAIL":
                        failures.append(f"{name} {bench}: {figure} {worst:g} against {sign} {value:g} ({source})")

    # record
    RESULTS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS / "crossed_corners.csv", "w", newline="") as handle:
        handle.write(f"# Generated by benches/crossed_report.py from `make crossed` at commit {revision(ROOT)}; "
                     "transistors, core extracted.\n")
        for corner in corners:
            handle.write(f"# {corner['name']}: process {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                         f"res {corner['res']}, cap {corner['cap']}, hbt {corner['hbt']}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "conditions", "figure", "least", "greatest", "worst", "limit",
                         "judged_by", "verdict", "note"])
        writer.writerows(table)

    judged = [row for row in table if row[9]]
    print(f"{len(judged)} judged figures, {len(failures)} failures")
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
