# ==============================================================================
# test_attribution.py : held mismatch cards, marking and logs
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import attribution  # noqa: E402

CARD = """\
.subckt unit c b e
.param nx=1 mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Q1 c b e model area=qarea
.ends unit
.subckt plain a b
R1 a b r='gauss(2, 0.5, 1)'
.ends plain
"""


# ------------------------------------------------------------------------------
# Held cards
# ------------------------------------------------------------------------------

def test_every_draw_is_weighed():
    text, served = attribution.held_card(CARD.replace("plain a b\n", "plain a b\n.param mm_ok=1\n"))
    assert served == ["unit", "plain"]
    assert "mm_ok=1 mm_fixed=0" in text
    assert "qarea='(agauss(1, 0.1, (mm_ok != 1 ? 0 : 1)))*(1-mm_fixed)+(1)*mm_fixed'" in text
    assert "r='(gauss(2, 0.5, 1))*(1-mm_fixed)+(2)*mm_fixed'" in text


def test_draw_without_a_declaration_fails():
    with pytest.raises(ValueError, match="plain"):
        attribution.held_card(CARD)


# ------------------------------------------------------------------------------
# Marking
# ------------------------------------------------------------------------------
NETLIST = """\
.subckt ketld_bias VCC VEE NB
XQR    CR     NB     ER     VEE  npn13G2 Nx=1
XQT0   TAIL   NBT    ET0    VEE  npn13G2 Nx=10
XRER   ER     VEE    VEE  rppd w=2u
+ l=1.98u
XWNB   NB     VEE    cparasitic c=40f
.ends ketld_bias
.subckt ketld_pre VCC VEE
XQT    ETC    NB     ETE    VEE  npn13G2 Nx=1
.ends ketld_pre
"""
CARDS = {"npn13g2", "rppd"}


def test_marking_by_cell_instance_and_card():
    text, labels = attribution.marked(NETLIST, CARDS, attribution.GROUPS["tail"])
    assert labels == ["ketld_bias/xqt0:npn13g2"]
    assert "XQT0   TAIL   NBT    ET0    VEE  npn13G2 Nx=10 mm_fixed=1" in text
    assert "Nx=1 mm_fixed=1" not in text

    # a continued line takes the mark on its first line; no card, no mark
    text, labels = attribution.marked(NETLIST, CARDS, attribution.GROUPS["all"])
    assert labels == ["ketld_bias/xqr:npn13g2", "ketld_bias/xqt0:npn13g2", "ketld_bias/xrer:rppd",
                      "ketld_pre/xqt:npn13g2"]
    assert "rppd w=2u mm_fixed=1\n+ l=1.98u" in text
    assert "c=40f mm_fixed=1" not in text


def test_marking_by_nets_and_alone():
    core = (".subckt ketld_core VCC VEE\nX24 VEE VEE VEE VEE npn13g2 nx=1\nX30 OUTP B3P xp VEE npn13g2 nx=8\n"
            "X36 xp GMP e1 VEE npn13g2 nx=5\nX40 B3P BDP e5 VEE npn13g2 nx=1\n.ends ketld_core\n")
    assert attribution.marked(core, CARDS, attribution.GROUPS["core_q1q2"])[1] == ["ketld_core/x36:npn13g2"]
    assert attribution.marked(core, CARDS, attribution.GROUPS["core_q3q4"])[1] == ["ketld_core/x30:npn13g2"]
    text, labels = attribution.marked(core, CARDS, attribution.GROUPS["core_q5q6"], alone=True)
    assert labels == ["ketld_core/x24:npn13g2", "ketld_core/x30:npn13g2", "ketld_core/x36:npn13g2"]
    assert "BDP e5 VEE npn13g2 nx=1\n" in text
    with pytest.raises(ValueError):
        attribution.marked(core, CARDS, attribution.GROUPS["reference"])


def test_groups_cover_every_hbt_of_the_schematic_blocks():
    # each HBT of ketld_pre and ketld_bias falls in exactly one group
    parts = {"ketld_pre": ("pre_sinks", "pre_signal"), "ketld_bias": ("reference", "helpers", "tail", "dac_sources")}
    for cell, groups in parts.items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        hbts = [label for label, _, _ in attribution.instances(text, {"npn13g2"})]
        chosen = [label for group in groups for label in hbts if re.fullmatch(attribution.GROUPS[group], label)]
        assert sorted(chosen) == sorted(hbts), f"{cell}: {sorted(set(hbts) - set(chosen))} in no group"
    bias = (ROOT / "cells" / "ketld_bias.spice").read_text()
    counts = {group: len(attribution.marked(bias, {"npn13g2"}, attribution.GROUPS[group])[1])
              for group in ("reference", "helpers", "tail", "dac_sources")}
    assert counts == {"reference": 8, "helpers": 24, "tail": 16, "dac_sources": 7}
    multiplier = attribution.marked(bias, {"sg13_hv_nmos", "sg13_hv_pmos"}, attribution.GROUPS["multiplier"])[1]
    assert len(multiplier) == 27


# ------------------------------------------------------------------------------
# The kit's cards against the held copy
# ------------------------------------------------------------------------------
# Six resistors, six HBTs and three hv nmos, each biased alone, so each
# device's current shows its own draw.
DEVICES = ([f"XR{index} r{index} 0 0 rppd w=1u l=2u" for index in range(6)]
           + [f"XQ{index} c{index} b{index} 0 0 npn13G2 Nx=1" for index in range(6)]
           + [f"XM{index} d{index} g{index} 0 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u"
              for index in range(3)])
SOURCES = ([f"VR{index} r{index} 0 1" for index in range(6)]
           + [f"VC{index} c{index} 0 1\nVB{index} b{index} 0 0.8" for index in range(6)]
           + [f"VD{index} d{index} 0 1.5\nVG{index} g{index} 0 1.2" for index in range(3)])
NAMES = ([f"vr{index}" for index in range(6)] + [f"vc{index}" for index in range(6)]
         + [f"vd{index}" for index in range(3)])


def currents(folder, models, devices):
    """Each source's current from an operating point at seed 7 on the given model folder."""
    sections = [("cornerRES.lib", "res_typ_mismatch"), ("cornerHBT.lib", "hbt_typ_mismatch"),
                ("cornerMOShv.lib", "mos_tt_mismatch")]
    deck = ["* held card check", *(f".lib {models / name} {section}" for name, section in sections),
            ".option seed=7", *devices, *SOURCES, ".control", "op",
            *(f"print i({name})" for name in NAMES), ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set numdgt=12\n" + "".join(f"osdi {path}\n"
                                                                   for path in sorted(osdi.glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=120)
    found = dict(re.findall(r"(?m)^i\((\w+)\) = (\S+)", done.stdout))
    assert done.returncode == 0 and sorted(found) == sorted(NAMES), done.stdout[-2000:]
    return [float(found[name]) for name in NAMES]


def test_held_copy_keeps_every_draw(tmp_path):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / attribution.MODELS
    copy = tmp_path / "models"
    cards = attribution.held_models(kit, copy)
    netlist = ".subckt held\n" + "\n".join(DEVICES) + "\n.ends held\n"

    drawn = currents(tmp_path, kit, DEVICES)
    assert len(set(drawn[6:12])) == 6, "the kit drew no HBT mismatch"
    assert currents(tmp_path, copy, DEVICES) == drawn

    # one device of each card held; the rest keep their draws exactly
    text, labels = attribution.marked(netlist, cards, r"held/x(r2|q3|m1):\w+")
    assert labels == ["held/xr2:rppd", "held/xq3:npn13g2", "held/xm1:sg13_hv_nmos"]
    held = currents(tmp_path, copy, text.split("\n")[1:-2])
    nominal = currents(tmp_path, kit, [line.replace(" mm_fixed=1", " mm_ok=0") for line in text.split("\n")[1:-2]])
    for index in (2, 9, 13):
        assert held[index] == pytest.approx(nominal[index], rel=1e-9)
        assert held[index] != pytest.approx(drawn[index], rel=1e-4)
    assert [value for index, value in enumerate(held) if index not in (2, 9, 13)] == \
           [value for index, value in enumerate(drawn) if index not in (2, 9, 13)]


# ------------------------------------------------------------------------------
# Deck and logs
# ------------------------------------------------------------------------------
DECK = """\
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.option seed=16 reltol=1e-4
.include cells.spice
.control
save v(outp) v(outn)
foreach trim 16 0 31
tran 1p $&tstop 0 1p
print power_mw tail_dip_pct
end
.endc
.param baud=28000000000.0
"""


def test_deck_takes_the_copy_the_codes_and_the_probes():
    text = attribution.held_deck(DECK, pathlib.Path("/kit/models"), pathlib.Path("/copy/models"), [31])
    assert "/kit/" not in text and text.count("/copy/models/corner") == 5
    assert "\nforeach trim 31\n" in text and attribution.PROBE_SAVE in text
    assert text.index("print power_mw tail_dip_pct") < text.index("meas tran probe_nb_v")
    with pytest.raises(ValueError):
        attribution.held_deck(DECK.replace("foreach trim 16 0 31", "tran 1p 1n"), pathlib.Path("/kit/models"),
                              pathlib.Path("/copy/models"), [31])


def deck_log(codes, power_lines=None):
    lines = []
    for index, _ in enumerate(codes):
        lines.append(f"tail_mean           =  3.3{index}e-01 from=  1.0e-09 to=  7.8e-09")
        for name in ("nb_v", "nbt_v", "b3_drop_v", "pre_drop_v", "q1p_min_v", "q1n_min_v", "q3p_min_v",
                     "q3n_min_v", "b3_diff_v", "gm_diff_v"):
            lines.append(f"probe_{name}  =  0.{index + 4}e+00 from=  1.0e-09 to=  8.0e-09")
        if power_lines is None or index < power_lines:
            lines += [f"power_mw = 1.70{index}e+02", "tail_dip_pct = 0.37"]
    return "\n".join(lines) + "\n"


def test_deck_figures_by_code(tmp_path):
    (tmp_path / "run.log").write_text(deck_log((16, 0, 31)))
    figures = attribution.deck_figures(tmp_path / "run.log", (16, 0, 31))
    assert figures[0]["power_mw"] == 170.1 and figures[31]["tail_mean"] == 0.332
    assert figures[16]["probe_q1n_min_v"] == 0.4


@pytest.mark.parametrize("text", [deck_log((16, 0, 31), power_lines=2),
                                  deck_log((16, 0, 31)) + "Error: no such vector probe_b3\n",
                                  deck_log((16, 0)),
                                  ""])
def test_short_or_faulty_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError):
        attribution.deck_figures(tmp_path / "run.log", (16, 0, 31))


# ------------------------------------------------------------------------------
# Check against the sample, and the table
# ------------------------------------------------------------------------------

def write_sample(folder, rlm):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    lines = []
    for code, value in zip((16, 0, 31), rlm):
        lines += [f"code = {code}", "latency_ps = 20.600", "swing_v = 1.65000", f"level_rlm = {value:.5f}",
                  "offset_mv = 1.940", "isi_pct = 0.400", "overshoot_pct = 2.000"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("power_mw = 1.797e+02\npower_mw = 1.796e+02\npower_mw = 1.798e+02\n")


def copy_figures(rlm):
    figures = {}
    for code, value, power in zip((16, 0, 31), rlm, (179.7, 179.6, 179.8)):
        figures[code] = {"latency_ps": 20.6, "swing_v": 1.65, "level_rlm": value, "offset_mv": 1.94,
                         "isi_pct": 0.4, "overshoot_pct": 2.0, "power_mw": power}
    return figures


def test_copy_matches_its_sample_to_the_printed_digit(tmp_path):
    write_sample(tmp_path / "ss_hot_sample_16", (0.95274, 0.96265, 0.93231))
    kit = attribution.sample_lines(tmp_path / "ss_hot_sample_16")
    assert attribution.differences(kit, copy_figures((0.952744, 0.962651, 0.932308))) == []
    found = attribution.differences(kit, copy_figures((0.95274, 0.96265, 0.93232)))
    assert found == ["code 31: level_rlm = 0.93232 against level_rlm = 0.93231"]
    changed = copy_figures((0.95274, 0.96265, 0.93231))
    changed[0]["power_mw"] = 179.61
    assert attribution.differences(kit, changed) == ["code 0: power_mw 179.61 against 179.6"]


def test_sample_without_its_codes_fails(tmp_path):
    write_sample(tmp_path / "ss_hot_sample_16", (0.95, 0.96, 0.93))
    post = tmp_path / "ss_hot_sample_16" / "post.log"
    post.write_text(post.read_text().split("code = 31")[0])
    with pytest.raises(ValueError):
        attribution.sample_lines(tmp_path / "ss_hot_sample_16")


def test_record_names_its_commit_when_it_matches(tmp_path):
    write_sample(tmp_path / "ss_hot_sample_16", (0.95274, 0.96265, 0.93231))
    record = tmp_path / "pam4_samples.csv"
    lines = ["# Generated by benches/samples_report.py from `make pam4_samples` at commit 00b0f9e; transistors.",
             "# pam4 bench at ss_hot.", "sample,seed,code,swing_v,level_rlm,offset_mv,power_mw",
             "16,16,16,1.65,0.95274,1.9,179.7", "16,16,0,1.65,0.96265,1.9,179.6", "16,16,31,1.65,0.93231,1.9,179.8"]
    record.write_text("\n".join(lines) + "\n")
    folders = {16: tmp_path / "ss_hot_sample_16"}
    assert attribution.samples_commit(record, folders) == "00b0f9e"
    record.write_text("\n".join(lines).replace("0.93231", "0.93232") + "\n")
    with pytest.raises(ValueError):
        attribution.samples_commit(record, folders)


def test_sample_folders_by_seed(tmp_path):
    for sample in (3, 16):
        folder = tmp_path / "spec" / "pam4" / f"ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK.replace("seed=16", f"seed={sample}"))
    folders, corner = attribution.sample_folders(tmp_path, [16])
    assert folders[16].name == "ss_hot_sample_16" and corner == "ss_hot"
    with pytest.raises(FileNotFoundError):
        attribution.sample_folders(tmp_path, [16, 20])


def test_row_gain_and_order():
    figures = {"swing_v": 1.65, "level_rlm": 0.955, "offset_mv": 2.0, "power_mw": 180.0, "tail_mean": 0.3312,
               "probe_nb_v": 0.8, "probe_nbt_v": 0.806, "probe_b3_drop_v": 0.45, "probe_pre_drop_v": 0.44,
               "probe_q1p_min_v": 0.31, "probe_q1n_min_v": 0.29, "probe_q3p_min_v": 0.41, "probe_q3n_min_v": 0.43,
               "probe_b3_diff_v": -0.002, "probe_gm_diff_v": 0.003}
    line = dict(zip(attribution.HEADER, attribution.row(16, 31, "tail", False, 16, figures, 0.950)))
    assert line["rlm_gain"] == "+0.00500" and line["held"] == "group" and line["nb_mv"] == "800.00"
    assert line["nbt_nb_mv"] == "6.00" and line["b3_diff_mv"] == "-2.00" and line["gm_diff_mv"] == "3.00"
    assert (line["q1p_vce_min_v"], line["q1n_vce_min_v"], line["q3_vce_min_v"]) == ("0.3100", "0.2900", "0.4100")
    line = dict(zip(attribution.HEADER, attribution.row(16, 31, "tail", True, 16, dict(figures, level_rlm=0.945),
                                                        0.950)))
    assert line["rlm_gain"] == "-0.00500" and line["held"] == "others"
    assert attribution.largest({"tail": 0.002, "reference": 0.004}) == ["reference", "tail"]
    assert attribution.largest({"reference": 0.004, "tail": 0.002}) == ["reference", "tail"]
