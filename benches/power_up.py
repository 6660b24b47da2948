# ==============================================================================
# power_up.py : supply and reference ramps in both orders
# ==============================================================================
"""Bench command for the power-up figures; writes power_up.csv in $SIGNOFF_DIR."""

import csv
import os
import pathlib
import re
import sys
from collections import defaultdict, namedtuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ketld import rawfile  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

from lanesim import ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus and limits
# ------------------------------------------------------------------------------
# ramps, the second 1 us after the first
RAMP   = 200e-9
DELAY  = 1e-6
STOP   = 2e-6

# The supply current is read from 400 ns after VCC is up until IREF starts.
SETTLE = 400e-9

# limits by device group, for the table and the log only
LIMITS = {
    "open": 1.5,    # the lane's rule for an HBT whose base nothing holds
    "held": 3.0,
    "mos":  3.0,    # sg13_hv_nmos card, VDS, VGD and VGS
}

ORDERS = ("vcc_first", "iref_first")
TRIMS  = ("open", "set")

DUT = "xdut"

DECK = """KETLD power-up, {order}, trim pins {trim}
.include {header}
.include {netlist}
.include {root}/cells/ketld.spice

VCC    SUPPLY 0      PWL({vcc_ramp})
VLANE  SUPPLY VCC    dc 0
IREF   SUPPLY IREF   PWL({iref_ramp})

VSIG   SP     SN     dc 0
RSP    SP     INP    50
RSN    SN     INN    50
{trim_lines}
XDUT   VCC 0 INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW1 SW0 ketld
CMP    OUTP   0      {{cmod}}
CMN    OUTN   0      {{cmod}}

.control
save {vectors}
tran 1n {stop:.6g} 0 2n
write power_up.raw {vectors}
.endc
.end
"""

# Set pins are tied to the supply ahead of VLANE through 1 kohm, so they rise
# with it and their current stays out of the lane's own. The setting pins go
# with the trim pins, so the set case powers up at the highest setting.
TRIM_SET = ("\n".join(f"RTR{bit}   SUPPLY TRIM{bit}  1k" for bit in range(4, -1, -1)) + "\n"
            + "\n".join(f"RSW{bit}   SUPPLY SW{bit}    1k" for bit in (1, 0)) + "\n")


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# terminal counts, names lower-cased
HBTS       = {"npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
              "npn13g2_5t": 5, "npn13g2l_5t": 5, "npn13g2v_5t": 5}
MOSFETS    = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}
RESISTORS  = {"rppd": 3, "rsil": 3, "rhigh": 3, "rparasitic": 2}
CAPACITORS = {"cap_cmim": 2, "cap_rfcmim": 3, "cparasitic": 2}

# The extracted netlist ties each floating net to ground through 1e15 ohm.
# A resistor of 1 Gohm or more is taken as such a tie and holds nothing.
LEAK = 1e9

PRIMITIVES = {"r": "resistor", "c": "capacitor", "l": "inductor", "v": "vsource", "i": "isource"}

# cards that add no element
IGNORED_CARDS = {".param", ".option", ".options", ".temp", ".global", ".model", ".end"}
DECK_CARDS    = {".include", ".inc", ".lib"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")

Element = namedtuple("Element", "name nodes model params where")
Leaf    = namedtuple("Leaf", "name kind nodes")
Peak    = namedtuple("Peak", "case device group quantity value time drive")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cards(lines, first_number):
    """Numbered cards of a SPICE text, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(lines, first_number):
        text = re.sub(r"(\s\$|;).*$", "", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with no card before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    return joined


def read_element(words, where):
    name = words[0]
    if name[0] == "x":
        terms = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(terms) < 2:
            raise NetlistError(f"{where}: {name} has no nodes or no model")
        return Element(name, terms[:-1], terms[-1], params, where)

    if name[0] not in PRIMITIVES:
        raise NetlistError(f"{where}: no reading for element {name}")
    if len(words) < 3:
        raise NetlistError(f"{where}: {name} has fewer than two nodes")
    params = {}
    if name[0] == "r":
        if len(words) < 4:
            raise NetlistError(f"{where}: {name} has no value")
        params["r"] = words[3].split("=", 1)[1] if words[3].startswith("r=") else words[3]
    return Element(name, words[1:3], PRIMITIVES[name[0]], params, where)


def read_netlist(text, source, title=False):
    """Top-level elements and subcircuits of a SPICE text, names lower-cased.

    A deck (title=True) may include files, which its caller reads itself; an
    included netlist may not, so no device can hide behind an include.
    """
    lines = text.splitlines()[1:] if title else text.splitlines()
    top, cells = [], {}
    current, control = None, False
    for number, card in cards(lines, 2 if title else 1):
        where = f"{source}, line {number}"
        words = card.lower().split()
        keyword = words[0]

        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current}")
            if len(words) < 2 or words[1] in cells:
                raise NetlistError(f"{where}: a .subckt with no name or a name used before")
            header = words[2:words.index("params:")] if "params:" in words else words[2:]
            current = words[1]
            cells[current] = ([word for word in header if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            current = None
        elif keyword.startswith("."):
            if keyword not in IGNORED_CARDS and not (title and keyword in DECK_CARDS):
                raise NetlistError(f"{where}: no reading for card {keyword}")
        else:
            element = read_element(words, where)
            (cells[current][1] if current else top).append(element)

    if current is not None:
        raise NetlistError(f"{source}: {current} has no .ends")
    if control:
        raise NetlistError(f"{source}: .control has no .endc")
    return top, cells


def leaf_kind(element, nodes):
    """Kind of a kit device or primitive element; anything else raises."""
    model = element.model
    if element.name[0] != "x":
        kind = model
    else:
        for kind, table in (("hbt", HBTS), ("mos", MOSFETS), ("resistor", RESISTORS), ("capacitor", CAPACITORS)):
            if model in table:
                break
        else:
            raise NetlistError(f"{element.where}: no reading for device {model} "
                               f"(neither a kit device nor a subcircuit of the netlist)")
        if len(nodes) != table[model]:
            raise NetlistError(f"{element.where}: {model} takes {table[model]} terminals, not {len(nodes)}")

    if model in ("resistor", "rparasitic"):
        if "r" not in element.params:
            raise NetlistError(f"{element.where}: {element.name} has no resistance")
        # A value written as an expression is a schematic's own resistor; the
        # extractor's ties are literal numbers.
        value = element.params["r"]
        if not (value.startswith("{") and value.endswith("}")) and spice_number(value, element.where) >= LEAK:
            kind = "leak"
    return kind


def flatten(elements, cells, prefix="", nets=None, stack=()):
    """Leaf devices under elements, with nodes named as ngspice names them."""
    leaves = []
    for element in elements:
        name = prefix + element.name
        nodes = [net if net == "0" or nets is None else nets.get(net, prefix + net) for net in element.nodes]
        if element.model in cells:
            if element.model in stack:
                raise NetlistError(f"{element.where}: {element.model} instantiates itself")
            ports, body = cells[element.model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{element.where}: {element.model} has {len(ports)} ports, "
                                   f"{name} connects {len(nodes)}")
            leaves += flatten(body, cells, name + ".", dict(zip(ports, nodes)), stack + (element.model,))
        else:
            leaves.append(Leaf(name, leaf_kind(element, nodes), nodes))
    return leaves


def read_deck(text, source, includes=()):
    """Leaf devices of a deck, with the subcircuits of the included netlists."""
    top, cells = read_netlist(text, source, title=True)
    for path in includes:
        _, more = read_netlist(pathlib.Path(path).read_text(), str(path))
        twice = set(more) & set(cells)
        if twice:
            raise NetlistError(f"{path}: {', '.join(sorted(twice))} defined twice")
        cells.update(more)
    return flatten(top, cells)


# ------------------------------------------------------------------------------
# Held bases
# ------------------------------------------------------------------------------

def held_nodes(leaves):
    """Nodes that resistors, coils and voltage sources alone tie to ground."""
    links = defaultdict(set)
    for leaf in leaves:
        if leaf.kind in ("resistor", "inductor", "vsource"):
            first, second = leaf.nodes[:2]
            links[first].add(second)
            links[second].add(first)

    held, frontier = {"0"}, ["0"]
    while frontier:
        for node in links[frontier.pop()] - held:
            held.add(node)
            frontier.append(node)
    return held


def open_bases(leaves):
    """Names of the HBTs whose base no resistor path ties to a rail or a driven node."""
    held = held_nodes(leaves)
    return sorted(leaf.name for leaf in leaves if leaf.kind == "hbt" and leaf.nodes[1] not in held)


# ------------------------------------------------------------------------------
# Stress and supply current
# ------------------------------------------------------------------------------

def stresses(kind, collector_or_drain, control, emitter_or_source):
    """Limited quantities of one device, and its VBE or VGS."""
    drive = control - emitter_or_source
    if kind == "hbt":
        return {"vce": collector_or_drain - emitter_or_source}, drive
    return {"vds": np.abs(collector_or_drain - emitter_or_source),
            "vgd": np.abs(control - collector_or_drain),
            "vgs": np.abs(drive)}, drive


def supply_current(time, current, start, end):
    """Largest current from start until end, in A."""
    window = (time >= start) & (time < end)
    if not window.any():
        raise ValueError(f"no sample of the supply current from {start:g} s to {end:g} s")
    if not np.all(np.isfinite(current[window])):
        raise ValueError("the supply current record holds a NaN")
    return float(current[window].max())


def worst(peaks):
    """The largest peak, the first of equals."""
    if not peaks:
        raise ValueError("no peak to pick from")
    return max(peaks, key=lambda peak: peak.value)


def summarize(peaks, currents):
    """The four figures, each with the peak or case that sets it."""
    hbts = [peak for peak in peaks if peak.group in ("open", "held")]
    mosfets = [peak for peak in peaks if peak.group == "mos"]
    if not hbts or not mosfets:
        raise ValueError("no HBT or no MOSFET was read")
    if not currents:
        raise ValueError("no supply current was read")

    # with no open base the rule holds for no device, so the figure is 0 V
    opened = [peak for peak in hbts if peak.group == "open"]
    vce_open = worst(opened) if opened else None
    vce_any, mos = worst(hbts), worst(mosfets)
    case = max(currents, key=currents.get)
    return {
        "vce_open_v":  (vce_open.value if vce_open else 0.0, vce_open),
        "vce_any_v":   (vce_any.value, vce_any),
        "mos_v":       (mos.value, mos),
        "idd_down_ma": (currents[case] * 1e3, case),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ramp(start, level):
    """PWL points of a source that rises from 0 to level over RAMP, from start."""
    points = ["0 0"] + ([f"{start:.6g} 0"] if start > 0 else [])
    return " ".join(points + [f"{start + RAMP:.6g} {level}"])


def build_deck(order, trim, header, netlist, vectors=""):
    vcc_start, iref_start = (0.0, DELAY) if order == "vcc_first" else (DELAY, 0.0)
    return DECK.format(order=order.replace("_", " "), trim=trim, header=header, netlist=netlist, root=ROOT,
                       vcc_ramp=ramp(vcc_start, "{vdd}"), iref_ramp=ramp(iref_start, "{iref}"),
                       trim_lines=TRIM_SET if trim == "set" else "", vectors=vectors, stop=STOP)


def display(name):
    return name.removeprefix(DUT + ".")


def run_case(folder, case, order, trim, leaves, opened, header, netlist):
    """Peaks of every device in one case, and the supply current before IREF if VCC goes first."""
    folder.mkdir(parents=True, exist_ok=True)
    devices = [leaf for leaf in leaves if leaf.kind in ("hbt", "mos")]
    nodes = sorted({node for leaf in devices for node in leaf.nodes[:3] if node != "0"})
    vectors = " ".join([f"v({node})" for node in nodes] + ["i(vlane)"])
    (folder / "power_up.sp").write_text(build_deck(order, trim, header, netlist, vectors))
    ngspice(folder, "power_up.sp", f"the power-up run {order}, trim {trim}", timeout=3600)

    plot = rawfile.read(folder / "power_up.raw")
    time = plot["time"].real
    zero = np.zeros_like(time)

    def vector(name):
        if name not in plot:
            raise RuntimeError(f"{folder}: the run saved no {name}")
        return plot[name].real

    peaks = []
    for leaf in devices:
        terms = (zero if node == "0" else vector(f"v({node})") for node in leaf.nodes[:3])
        group = leaf.kind if leaf.kind == "mos" else ("open" if leaf.name in opened else "held")
        traces, drive = stresses(leaf.kind, *terms)
        for quantity, trace in traces.items():
            if not np.all(np.isfinite(trace)):
                raise RuntimeError(f"{display(leaf.name)}: the {quantity} record holds a NaN")
            at = int(np.argmax(trace))
            peaks.append(Peak(case, display(leaf.name), group, quantity, float(trace[at]), float(time[at]),
                              float(drive[at])))

    current = None
    if order == "vcc_first":
        current = supply_current(time, vector("i(vlane)"), RAMP + SETTLE, DELAY)
    return peaks, current


def describe(peak):
    return f"{peak.value:.3f} V in {peak.device} at {peak.time * 1e6:.3f} us (limit {LIMITS[peak.group]:g} V)"


def main():
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = pathlib.Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).resolve()
    cases = [(f"{order}_{trim}", order, trim) for order in ORDERS for trim in TRIMS]

    # device reading, from each case's own deck
    readings = {}
    for case, order, trim in cases:
        leaves = read_deck(build_deck(order, trim, header, netlist), f"{case} deck",
                           (netlist, ROOT / "cells" / "ketld.spice"))
        readings[case] = (leaves, set(open_bases(leaves)))
    leaves = readings[cases[0][0]][0]
    print(f"* {sum(leaf.kind == 'hbt' for leaf in leaves)} HBTs and "
          f"{sum(leaf.kind == 'mos' for leaf in leaves)} MOSFETs", flush=True)
    everywhere = set.intersection(*(opened for _, opened in readings.values()))
    somewhere = sorted(set.union(*(opened for _, opened in readings.values())))
    names = [display(name) if name in everywhere else
             f"{display(name)} (in {', '.join(case for case, (_, opened) in readings.items() if name in opened)})"
             for name in somewhere]
    print(f"* open-base HBTs ({len(names)}): {', '.join(names) if names else 'none'}", flush=True)

    # runs
    peaks, currents = [], {}
    for case, order, trim in cases:
        leaves, opened = readings[case]
        found, current = run_case(folder / case, case, order, trim, leaves, opened, header, netlist)
        peaks += found
        for label, group, quantity in (("open-base vce", ("open",), "vce"), ("vce", ("open", "held"), "vce"),
                                       ("vds", ("mos",), "vds"), ("vgd", ("mos",), "vgd"),
                                       ("vgs", ("mos",), "vgs")):
            chosen = [peak for peak in found if peak.group in group and peak.quantity == quantity]
            if chosen:
                print(f"* {case}: largest {label} {describe(worst(chosen))}", flush=True)
        if current is not None:
            currents[case] = current
            print(f"* {case}: {current * 1e3:.4f} mA into VCC with IREF absent, largest from "
                  f"{(RAMP + SETTLE) * 1e6:g} us to {DELAY * 1e6:g} us", flush=True)

    with open(folder / "power_up.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("case", "device", "quantity", "peak_v", "at_us", "limit_v", "vbe_or_vgs_at_peak_v"))
        writer.writerows((peak.case, peak.device, peak.quantity, f"{peak.value:.4f}", f"{peak.time * 1e6:.3f}",
                          f"{LIMITS[peak.group]:g}", f"{peak.drive:.3f}") for peak in peaks)

    # figures over the four cases
    for name, (value, source) in summarize(peaks, currents).items():
        if source is None:
            print(f"* {name}: no HBT has an open base")
        elif isinstance(source, Peak):
            print(f"* {name}: {source.quantity} of {source.device} in {source.case} at {source.time * 1e6:.3f} us")
        else:
            print(f"* {name}: {source}, from {(RAMP + SETTLE) * 1e6:g} us to {DELAY * 1e6:g} us")
        print(f"{name} = {value:.4f}", flush=True)


if __name__ == "__main__":
    main()
