# ==============================================================================
# test_blocks.py : blocks.inc places the blocks as the top cell
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "ketld.spice"
BLOCKS = ROOT / "benches" / "blocks.inc"


def instances(text, ground):
    """Instance lines as token tuples by name, with the ground net named 0."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not re.match(r"X[A-Z0-9]+$", words[0]):
            continue
        if words[0] in found:
            raise ValueError(f"{words[0]} is placed twice")
        found[words[0]] = tuple("0" if word == ground else word for word in words[1:])
    return found


def top_placement():
    body = TOP.read_text().split(".subckt ketld ", 1)[1].split(".ends ketld", 1)[0]
    return instances(body, "VEE")


def bench_placement():
    placed = instances(BLOCKS.read_text(), "0")
    bias = placed["XBIAS"]
    if bias.count("TAILB") != 1:
        raise ValueError("the bias block of blocks.inc has no single TAILB pin")
    placed["XBIAS"] = tuple("TAIL" if word == "TAILB" else word for word in bias)
    return placed


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_blocks_place_every_block_and_load_of_the_top_cell():
    assert bench_placement() == top_placement()


def test_the_tail_is_read_through_a_zero_volt_source():
    assert re.search(r"^VTAIL\s+TAIL\s+TAILB\s+dc 0\s*$", BLOCKS.read_text(), re.MULTILINE)
    assert "i(vtail)" in (ROOT / "benches" / "tail.sp").read_text()


def test_a_bias_block_without_its_own_tail_pin_is_refused(monkeypatch):
    text = BLOCKS.read_text().replace("TAILB", "TAIL")
    monkeypatch.setattr(Path, "read_text", lambda self: text)
    with pytest.raises(ValueError):
        bench_placement()


def test_a_second_placement_of_one_name_is_refused():
    with pytest.raises(ValueError):
        instances("XA 1 2 r\nXA 3 4 r\n", "0")
