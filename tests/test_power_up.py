# ==============================================================================
# test_power_up.py : held bases, stress and figures of the power-up bench
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power_up  # noqa: E402
from power_up import NetlistError, Peak  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name, text=None):
    path = CASES / name
    return power_up.read_deck(path.read_text() if text is None else text, name)


# ------------------------------------------------------------------------------
# Held bases
# ------------------------------------------------------------------------------

def test_base_held_through_series_resistors():
    leaves = read("power_up_series.cir")
    assert sum(leaf.kind == "hbt" for leaf in leaves) == 4
    # the 1e15 ohm tie is a leak, not a hold
    assert power_up.open_bases(leaves) == ["xlane.xq3"]
    assert {"xlane.b1", "xlane.m1", "xlane.b2", "xlane.m2", "xlane.b4"} <= power_up.held_nodes(leaves)


def test_base_held_to_vcc_and_floating_source():
    leaves = read("power_up_vcc.cir")
    # the source's 50 ohm reach no rail, so the input bases stay open
    assert power_up.open_bases(leaves) == ["xdut.xq2", "xdut.xq3"]

    # with terminations of the lane's own to VCC they are held
    text = (CASES / "power_up_vcc.cir").read_text().replace(
        ".ends cell", "XRTP   INP    VCC    VEE  rppd w=1u l=1u\nXRTN   INN    VCC    VEE  rppd w=1u l=1u\n.ends cell")
    assert power_up.open_bases(read("power_up_vcc.cir", text)) == []


def test_base_held_through_coil():
    # a shunt-peaking coil is a DC path like a resistor
    text = "title\nVCC VCC 0 dc 3\nL1 VCC B1 1n\nL2 B2 VCC 1n\nC1 B2 0 1p\nXQ1 VCC B1 E1 0 npn13G2 Nx=1\n" \
           "XQ2 VCC B2 E2 0 npn13G2 Nx=1\nC2 B3 0 1p\nXQ3 VCC B3 E3 0 npn13G2 Nx=1\n.end\n"
    top, cells = power_up.read_netlist(text, "inline", title=True)
    leaves = power_up.flatten(top, cells)
    assert {leaf.name: leaf.kind for leaf in leaves}["l1"] == "inductor"
    assert power_up.open_bases(leaves) == ["xq3"]

    # a loss written as an expression holds; a literal 1e15 tie does not
    text = text.replace("L1 VCC B1 1n", "R1 VCC B1 {2*rs}").replace("L2 B2 VCC 1n", "R2 B2 VCC 1e15")
    top, cells = power_up.read_netlist(text, "inline", title=True)
    assert power_up.open_bases(power_up.flatten(top, cells)) == ["xq2", "xq3"]


def test_base_between_emitter_and_mosfet_is_open():
    leaves = read("power_up_open.cir")
    assert power_up.open_bases(leaves) == ["xq2", "xq3"]
    kinds = {leaf.name: leaf.kind for leaf in leaves}
    assert kinds["xm1"] == "mos" and kinds["iref"] == "isource" and kinds["xce"] == "capacitor"


def test_unknown_device_raises():
    with pytest.raises(NetlistError, match="dantenna"):
        read("power_up_unknown.cir")


@pytest.mark.parametrize("line", ["Q1 VCC B1 0 npnmodel", "XQ1 VCC B1 0 npn13G2 Nx=1", "E1 B1 0 B2 0 1"])
def test_unknown_element_or_wrong_terminals_raise(line):
    with pytest.raises(NetlistError):
        power_up.read_deck(f"title\nVCC VCC 0 dc 3\n{line}\n.end\n", "inline")


def test_garbled_file_raises():
    with pytest.raises(NetlistError, match="line 7"):
        read("power_up_garbled.cir")

    # cut after a whole card, so only the missing .ends shows
    text = "\n".join((CASES / "power_up_garbled.cir").read_text().splitlines()[:-1])
    with pytest.raises(NetlistError, match="no .ends"):
        read("power_up_garbled.cir", text)


def test_missing_include_raises():
    with pytest.raises(OSError):
        power_up.read_deck("title\nXDUT A 0 cell\n.end\n", "inline", [CASES / "no_such_netlist.spice"])


def test_spice_numbers():
    assert power_up.spice_number("1k", "") == 1e3
    assert power_up.spice_number("10meg", "") == 1e7
    assert power_up.spice_number("1m", "") == 1e-3
    assert power_up.spice_number("2.2K", "") == pytest.approx(2.2e3)
    assert power_up.spice_number("1e15", "") == 1e15
    with pytest.raises(NetlistError):
        power_up.spice_number("{rval}", "")


def test_schematic_lane_reads():
    # the bench's own deck on the schematic cells, no simulation
    cells = [ROOT / "cells" / name for name in ("ketld_pre.spice", "ketld_core.spice", "ketld_bias.spice", "ketld_coil.spice")]
    text = "".join(path.read_text() for path in cells)
    netlist = ROOT / "cells" / "ketld.spice"
    deck = power_up.build_deck("vcc_first", "open", "header.spice", "netlist.spice")
    top, _ = power_up.read_netlist(deck, "deck", title=True)
    _, leaf_cells = power_up.read_netlist(text, "cells")
    _, lane = power_up.read_netlist(netlist.read_text(), str(netlist))
    leaves = power_up.flatten(top, {**leaf_cells, **lane})

    instances = re.findall(r"^X\S+\s.*?\s(\S+)(?:\s+\S+=\S+)*\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    assert sum(leaf.kind == "hbt" for leaf in leaves) == sum(name.lower() == "npn13g2" for name in instances)
    assert sum(leaf.kind == "mos" for leaf in leaves) == sum(name.lower().startswith("sg13_") for name in instances)
    assert all(leaf.name.startswith("xdut.x") for leaf in leaves if leaf.kind in ("hbt", "mos"))


# ------------------------------------------------------------------------------
# Stress and supply current
# ------------------------------------------------------------------------------

def test_stresses():
    collector, base, emitter = np.array([3.0, 2.0]), np.array([1.0, 1.7]), np.array([0.5, 0.9])
    traces, drive = power_up.stresses("hbt", collector, base, emitter)
    assert traces["vce"].tolist() == [2.5, 1.1]
    assert drive.tolist() == pytest.approx([0.5, 0.8])

    # a drain below its source and gate, as in a pmos
    drain, gate, source = np.array([0.2]), np.array([1.0]), np.array([3.0])
    traces, drive = power_up.stresses("mos", drain, gate, source)
    assert traces["vds"].tolist() == pytest.approx([2.8])
    assert traces["vgd"].tolist() == pytest.approx([0.8])
    assert traces["vgs"].tolist() == pytest.approx([2.0])
    assert drive.tolist() == pytest.approx([-2.0])


def test_supply_current_window():
    time = np.arange(0, 2e-6, 1e-9)
    current = np.full_like(time, 0.3e-3)
    current[(time > 50e-9) & (time < 150e-9)] = 5e-3     # inrush on the ramp
    current[time >= 1e-6] = 2e-3                         # IREF on
    current[(time >= 0.6e-6) & (time < 0.7e-6)] = 0.31e-3
    assert power_up.supply_current(time, current, 0.6e-6, 1e-6) == pytest.approx(0.31e-3)

    with pytest.raises(ValueError):
        power_up.supply_current(time, current, 3e-6, 4e-6)
    current[800] = np.nan
    with pytest.raises(ValueError):
        power_up.supply_current(time, current, 0.6e-6, 1e-6)


# ------------------------------------------------------------------------------
# Worst-value pick
# ------------------------------------------------------------------------------

PEAKS = [
    Peak("vcc_first_open",  "xq2",  "open", "vce", 1.2, 1.0e-6, 0.1),
    Peak("vcc_first_open",  "xq3",  "held", "vce", 2.8, 1.1e-6, 0.2),
    Peak("vcc_first_open",  "xm1",  "mos",  "vds", 2.0, 1.2e-6, 0.3),
    Peak("iref_first_open", "xq2",  "open", "vce", 1.4, 0.1e-6, 0.1),
    Peak("iref_first_open", "xq3",  "held", "vce", 2.5, 0.2e-6, 0.2),
    Peak("iref_first_open", "xm1",  "mos",  "vgs", 2.6, 0.3e-6, 2.6),
]
CURRENTS = {"vcc_first_open": 0.4e-3, "vcc_first_set": 0.7e-3}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_in_both_orders(order):
    figures = power_up.summarize(PEAKS[::order], dict(list(CURRENTS.items())[::order]))
    assert figures["vce_open_v"][0] == 1.4 and figures["vce_open_v"][1].case == "iref_first_open"
    assert figures["vce_any_v"][0] == 2.8 and figures["vce_any_v"][1].case == "vcc_first_open"
    assert figures["mos_v"][0] == 2.6 and figures["mos_v"][1].quantity == "vgs"
    assert figures["idd_down_ma"] == (pytest.approx(0.7), "vcc_first_set")


def test_worst_in_both_orders():
    assert power_up.worst(PEAKS).value == 2.8
    assert power_up.worst(PEAKS[::-1]).value == 2.8
    with pytest.raises(ValueError):
        power_up.worst([])


def test_figures_with_no_open_base_or_missing_reads():
    held = [peak for peak in PEAKS if peak.group != "open"]
    assert power_up.summarize(held, CURRENTS)["vce_open_v"] == (0.0, None)
    with pytest.raises(ValueError):
        power_up.summarize(PEAKS, {})
    with pytest.raises(ValueError):
        power_up.summarize([peak for peak in PEAKS if peak.group != "mos"], CURRENTS)
