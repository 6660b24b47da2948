# ==============================================================================
# device_table.py : device table of a cell netlist for the datasheet
# ==============================================================================

import dataclasses
import pathlib
import re
import sys
import textwrap

from datasheet_table import WIDTH, TableError, escape, generated_by, list_table, write_table

USAGE = "usage: python3 benches/device_table.py NETLIST OUT.rst"
COLUMNS = ("Stage", "Instances", "Device", "Size", "Count", "Role")
HBT = re.compile(r"(npn|pnp)", re.IGNORECASE)
RULE = re.compile(r"^\*\s*([-=*])\1{9,}\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
# two-terminal elements: device word and value column
PRIMITIVES = {"r": "resistor", "c": "capacitor", "l": "inductor"}


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    device: str
    parameters: dict
    stage: str
    role: str

    @property
    def stem(self):
        return self.name[:-1] if len(self.name) > 2 and self.name[-1].isalpha() else self.name

    @property
    def key(self):
        return self.stem.lower(), tuple(self.nodes), self.device.lower(), tuple(sorted(self.parameters.items()))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """(line number, text) with continuation lines joined and inline comments cut."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("*"):
            line = re.split(r";|\s\$\s", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S+?=\{[^}]*\}|\{[^}]*\}|\S+", line)


def parse(text, path="netlist"):
    """Every device instance of the netlist's subcircuits, with the stage and role its comments give."""
    found = []
    stage, role, comment = "", "", []
    in_title, inside = False, False
    for number, line in logical_lines(text):
        stripped = line.strip()

        # comments: ruled titles name a stage, other lines form the role of what follows
        if stripped.startswith("*"):
            if RULE.match(stripped):
                in_title = not in_title
                if in_title:
                    stage, role, comment = "", "", []
                continue
            words = stripped.lstrip("*").strip()
            if in_title:
                stage = (stage + " " + words).strip()
            elif words:
                comment.append(words)
            continue
        if not stripped:
            comment, role = [], ""
            continue
        if comment:
            role, comment = " ".join(comment), []

        word = stripped.split()[0].lower()
        if word == ".subckt":
            inside, stage, role = True, "", ""
            continue
        if word == ".ends":
            inside = False
            continue
        if word.startswith(".") or not inside:
            continue
        found.append(instance(tokens(stripped), stage, role, f"{path}:{number}"))
    if not found:
        raise TableError(f"{path}: no device instance inside a .subckt")
    return found


def instance(words, stage, role, place):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    kind = name[0].lower()
    if kind == "x":
        if not positional:
            raise TableError(f"{place}: {name} names no subcircuit")
        return Instance(name, positional[:-1], positional[-1], parameters, stage, role)
    if kind in PRIMITIVES and len(positional) >= 3:
        return Instance(name, positional[:2], PRIMITIVES[kind], {**parameters, "value": positional[2]}, stage, role)
    raise TableError(f"{place}: {name} is an element that the table does not read")


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def groups(instances):
    """Like instances in netlist order: one stem, the same nodes, one device and the same parameters."""
    found = {}
    for one in instances:
        found.setdefault(one.key, []).append(one)
    return list(found.values())


def span(members):
    names = sorted(one.name for one in members)
    if len(names) == 1:
        return names[0]
    letters = [ord(name[-1].upper()) for name in names]
    if letters == list(range(letters[0], letters[0] + len(names))):
        return f"{names[0]} {'and' if len(names) == 2 else 'to'} {names[-1]}"
    return ", ".join(names)


def micrometres(text):
    """A length such as 21u or 2.1e-5 in um; an expression is returned as written."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip(), re.IGNORECASE)
    if not match:
        return text
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return f"{value * 1e6:.4g} um"


def size(one):
    parameters = {key.lower(): value for key, value in one.parameters.items()}
    if HBT.match(one.device):
        parts = [f"Nx = {parameters.get('nx', '1')}"]
    else:
        parts = [f"{key} = {micrometres(parameters[key])}" for key in ("w", "l") if key in parameters]
        parts += [f"{key} = {parameters[key]}" for key in ("ng", "value") if key in parameters]
    if "m" in parameters:
        parts.append(f"m = {parameters['m']}")
    return ", ".join(parts)


def table_rows(instances):
    rows = []
    previous = None
    for members in groups(instances):
        first = members[0]
        role = first.role[:1].upper() + first.role[1:]
        if role and (first.stage, first.role) == previous:
            role = "as above"
        previous = first.stage, first.role
        rows.append([escape(first.stage), escape(span(members)), escape(first.device), escape(size(first)),
                     str(len(members)), escape(role)])
    return rows


def build(path, text):
    instances = parse(text, path)
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    intro = f"The devices of {' and '.join(cells)} are listed below by stage, with like instances on one line."
    lines = [generated_by("benches/device_table.py", path), "", *textwrap.wrap(intro, WIDTH), ""]
    lines += list_table(COLUMNS, table_rows(instances), widths=(12, 14, 11, 16, 6, 41))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(USAGE)
    netlist, out = arguments
    try:
        text = build(netlist, pathlib.Path(netlist).read_text())
    except (TableError, OSError) as error:
        raise SystemExit(f"device_table.py: {error}") from None
    write_table(out, text)


if __name__ == "__main__":
    main(sys.argv[1:])
