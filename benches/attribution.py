# ==============================================================================
# attribution.py : sampled RLM loss by group of held mismatch draws
# ==============================================================================
"""Usage: python3 benches/attribution.py SAMPLES_RUN OUT --seeds S... [--codes C...] [--groups G...]
       [--alone G... [--alone-codes C...]] [-j N]

Reruns the sampled pam4 decks of SAMPLES_RUN (make pam4_samples) in OUT with
one group's mismatch held at nominal at a time, and with each group of
--alone drawn alone, and writes doc/results/attribution.csv."""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pam4_post  # noqa: E402
from ketld.revision import revision  # noqa: E402
from record import printed  # noqa: E402

RESULTS = ROOT / "doc" / "results"
MODELS  = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models")

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# Each pattern is matched in full against cell/instance:card, or against
# cell/instance:card followed by the instance's nets, in lower case. The
# extracted core renumbers its devices (X0 to X49, dummies included), so its
# groups go by card and nets. A group that matches no instance fails the run.
GROUPS = {
    "reference":   r"ketld_bias/xqr\d*:npn13g2",
    "multiplier":  r"ketld_bias/xm(in|io|pd\d+|po\d+|ps):sg13_hv_[np]mos",
    "helpers":     r"ketld_bias/xq(h|ht)\d*:npn13g2",
    "tail":        r"ketld_bias/xqt\d+:npn13g2",
    "dac_sources": r"ketld_bias/xq(i0|s[0-3]|s4[ab]):npn13g2",
    "pre_sinks":   r"ketld_pre/xq(s7[ab]|s8[ab]|s9[a-e]|s11[a-c]|s12[a-c]|cb|t|it):npn13g2",
    "pre_signal":  r"ketld_pre/xq(7[ab]|8[ab]|9[a-h]|10[a-h]|11[a-c]|12[a-c]|13[a-d]|14[a-d]|a[ab]|b[ab]):npn13g2",
    "core_hbt":    r"ketld_core/x\d+:npn13g2",
    "core_q1q2":   r"ketld_core/x\d+:npn13g2 (xp gmp e1|xn gmn e2) vee",
    "core_q3q4":   r"ketld_core/x\d+:npn13g2 (outp b3p xp|outn b3n xn) vee",
    "core_q5q6":   r"ketld_core/x\d+:npn13g2 (b3p bdp e5|b3n bdn e6) vee",
    "pre_rppd":    r"ketld_pre/\w+:rppd",
    "core_rppd":   r"ketld_core/\w+:rppd",
    "core_rsil":   r"ketld_core/\w+:rsil",
    "bias_rppd":   r"ketld_bias/\w+:rppd",
    "hv_mos":      r"\w+/\w+:sg13_hv_[np]mos",
    "bias":        r"ketld_bias/.*",
    "all":         r".*",
}

# the copy with no group held, which must reproduce the sample
NONE = "none"

# ------------------------------------------------------------------------------
# Kit cards with held draws
# ------------------------------------------------------------------------------
# Every draw is kept and then weighted out, so that an instance with
# mm_fixed=1 takes the draw's nominal and every later instance still draws
# exactly what the kit's own card gives it. The nominal is the draw's centre,
# as mm_ok=0 gives it. For rppd that centre reads about 0.7 % above the
# plain card's sheet, so holding every group is not the corner without
# mismatch.
DRAW    = re.compile(r"'(a?gauss\(([^,']+),[^']*\))'")
DECLARE = re.compile(r"(?<![\w!])mm_ok=1\b")
SUBCKT  = re.compile(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends")


def held_card(text):
    """A mismatch card's text with mm_fixed beside every draw; returns the text and the subcircuits it serves."""
    def weigh(match):
        call, nominal = match.group(1), match.group(2).strip()
        if call.count("(") != call.count(")"):
            raise ValueError(f"a draw the card rewrite cannot read: {call}")
        return f"'({call})*(1-mm_fixed)+({nominal})*mm_fixed'"

    held = DECLARE.sub("mm_ok=1 mm_fixed=0", DRAW.sub(weigh, text))
    served = []
    for match in SUBCKT.finditer(held):
        body = match.group(2)
        if "*mm_fixed" in body:
            if "mm_fixed=0" not in body:
                raise ValueError(f"subcircuit {match.group(1)} draws mismatch but declares no mm_ok=1")
            served.append(match.group(1).lower())
    if re.search(r"'a?gauss\(", held):
        raise ValueError("a draw was left unweighted")
    return held, served


def held_models(kit, folder):
    """Copies the kit's model folder with held draws in every mismatch card; returns the cards served."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(kit, folder)
    served = set()
    # latin-1 keeps the cards' comment bytes as they are
    for path in sorted(folder.glob("*_mismatch.lib")):
        text, cards = held_card(path.read_text(encoding="latin-1"))
        path.write_text(text, encoding="latin-1")
        served |= set(cards)
    if not {"npn13g2", "rppd", "cap_cmim", "sg13_hv_nmos"} <= served:
        raise ValueError(f"{folder}: the held cards serve only {sorted(served)}")
    return served


# ------------------------------------------------------------------------------
# Netlist marking
# ------------------------------------------------------------------------------

def instances(text, cards):
    """cell/instance:card labels of the netlist's instances of the given cards, with their nets and line numbers."""
    found, cell = [], None
    for number, line in enumerate(text.split("\n")):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            cell = words[1].lower()
        elif first == ".ends":
            cell = None
        elif cell and first.startswith("x"):
            pins = [word.lower() for word in words[1:] if "=" not in word]
            if pins and pins[-1] in cards:
                found.append((f"{cell}/{first}:{pins[-1]}", " ".join(pins[:-1]), number))
    return found


def marked(text, cards, pattern, alone=False):
    """The netlist with mm_fixed=1 on every instance that the pattern matches, or on every other one when
    alone; returns it and the marked labels."""
    lines = text.split("\n")
    found = instances(text, cards)
    matched = [re.fullmatch(pattern, label) or re.fullmatch(pattern, f"{label} {nets}") for label, nets, _ in found]
    if not any(matched):
        raise ValueError(f"the pattern {pattern} matches no instance")
    chosen = [(label, number) for (label, _, number), match in zip(found, matched) if bool(match) != alone]
    for _, number in chosen:
        lines[number] += " mm_fixed=1"
    return "\n".join(lines), [label for label, _ in chosen]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Operating levels that the pam4 deck does not print, read over the same
# symbols. These measures draw nothing and change no step.
PROBES = """\
let probe_b3_level = v(vcc) - (v(xdut.b3p) + v(xdut.b3n)) / 2
let probe_pre = v(vcc) - (v(xdut.xpre.pcn) + v(xdut.xpre.pcp)) / 2
let probe_q1p = v(xdut.xcore.xp) - v(xdut.xcore.e1)
let probe_q1n = v(xdut.xcore.xn) - v(xdut.xcore.e2)
let probe_q3p = v(outp) - v(xdut.xcore.xp)
let probe_q3n = v(outn) - v(xdut.xcore.xn)
let probe_b3 = v(xdut.b3p) - v(xdut.b3n)
let probe_gm = v(xdut.gmp) - v(xdut.gmn)
meas tran probe_nb_v avg v(xdut.nb) from=$&tfrom to=$&tstop
meas tran probe_nbt_v avg v(xdut.xbias.nbt) from=$&tfrom to=$&tstop
meas tran probe_b3_drop_v avg probe_b3_level from=$&tfrom to=$&tstop
meas tran probe_pre_drop_v avg probe_pre from=$&tfrom to=$&tstop
meas tran probe_q1p_min_v min probe_q1p from=$&tfrom to=$&tstop
meas tran probe_q1n_min_v min probe_q1n from=$&tfrom to=$&tstop
meas tran probe_q3p_min_v min probe_q3p from=$&tfrom to=$&tstop
meas tran probe_q3n_min_v min probe_q3n from=$&tfrom to=$&tstop
meas tran probe_b3_diff_v avg probe_b3 from=$&tfrom to=$&tstop
meas tran probe_gm_diff_v avg probe_gm from=$&tfrom to=$&tstop"""
PROBE_SAVE = ("save v(xdut.nb) v(xdut.xbias.nbt) v(xdut.b3p) v(xdut.b3n) v(xdut.xpre.pcn) v(xdut.xpre.pcp) "
              "v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.gmp) v(xdut.gmn)")
LOOP  = re.compile(r"(?m)^foreach trim [\d ]+$")
PRINT = "print power_mw tail_dip_pct"


def held_deck(text, kit, copy, codes):
    """The sample's deck on the held cards, at the given codes, with the probes."""
    if text.count(str(kit)) < 5:
        raise ValueError(f"the deck loads fewer than five model sections from {kit}")
    if len(LOOP.findall(text)) != 1 or text.count(PRINT) != 1:
        raise ValueError("the deck has no single code loop and power print")
    text = text.replace(str(kit), str(copy))
    text = LOOP.sub(PROBE_SAVE + "\nforeach trim " + " ".join(str(code) for code in codes), text)
    return text.replace(PRINT, PRINT + "\n" + PROBES)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(tail_mean|probe_\w+)\s*=\s*({NUMBER})(?:\s|$)")
FAULT   = re.compile(r"(?i)^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|"
                     r"warning from checkvalid|upper limit|lower limit|no such vector|unable to open")
SEED    = re.compile(r"(?m)^\.option\s.*\bseed=(\d+)")
BAUD    = re.compile(rf"(?m)^\.param baud=({NUMBER})\s*$")
POWER   = "power_mw"


def deck_figures(log, codes):
    """Power, tail and probes of each code, in the deck's order, from its log."""
    text = pathlib.Path(log).read_text(errors="replace")
    faults = [line.strip() for line in text.split("\n") if FAULT.search(line)]
    if faults:
        raise ValueError(f"{log}: {faults[0][:160]}")
    names = set()
    figures = [{} for _ in codes]
    counts = {}
    for line in text.split("\n"):
        match = MEASURE.match(line.strip())
        if match:
            names.add(match.group(1))
            index = counts.get(match.group(1), 0)
            counts[match.group(1)] = index + 1
            if index < len(codes):
                figures[index][match.group(1)] = float(match.group(2))
    powers = [value for name, value in printed(log) if name == POWER]
    if len(powers) != len(codes) or any(count != len(codes) for count in counts.values()) or len(names) < 11:
        raise ValueError(f"{log}: {len(powers)} powers and measures {sorted(counts.items())} for {len(codes)} codes")
    for figure, power in zip(figures, powers):
        figure[POWER] = power
    return dict(zip(codes, figures))


def post_figures(folder, codes, baud):
    """The pam4 post script's figures of each code's raw file."""
    return {code: pam4_post.figures(pathlib.Path(folder) / f"pam4_{code}", baud) for code in codes}


def printed_line(name, value):
    """A figure as the pam4 post script prints it."""
    return f"{name} = {value:{pam4_post.FORMATS[name]}}"


def sample_lines(folder):
    """The kit sample's printed post lines by code, and its powers in the deck's order."""
    lines, code = {}, None
    for line in (pathlib.Path(folder) / "post.log").read_text().split("\n"):
        name = line.split("=")[0].strip()
        if name == "code":
            code = int(line.split("=")[1])
            lines[code] = {}
        elif code is not None and name in pam4_post.FORMATS:
            lines[code][name] = line.strip()
    powers = [value for name, value in printed(pathlib.Path(folder) / "run.log") if name == POWER]
    if sorted(lines) != sorted(pam4_post.CODES) or len(powers) != len(pam4_post.CODES):
        raise ValueError(f"{folder}: the sample printed codes {sorted(lines)} and {len(powers)} powers")
    return lines, dict(zip(pam4_post.CODES, powers))


def differences(kit, copy):
    """Printed figures of the held copy that differ from the kit's sample; kit and copy as sample_lines and run_one."""
    lines, powers = kit
    found = []
    for code, figures in copy.items():
        for name, value in figures.items():
            if name in pam4_post.FORMATS and printed_line(name, value) != lines[code].get(name):
                found.append(f"code {code}: {printed_line(name, value)} against {lines[code].get(name)}")
        if figures[POWER] != powers[code]:
            found.append(f"code {code}: power_mw {figures[POWER]} against {powers[code]}")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def samples_commit(record, folders):
    """Commit named by the sampled pam4 record, once its level RLM matches the given sample folders."""
    text = pathlib.Path(record).read_text()
    commit = re.search(r"at commit (.+?); ", text.split("\n")[0])
    table = {(int(row["seed"]), int(row["code"])): float(row["level_rlm"])
             for row in csv.DictReader(line for line in text.split("\n") if line and not line.startswith("#"))
             if row["code"] != "run failed"}
    for seed, folder in folders.items():
        lines, _ = sample_lines(folder)
        for code, figures in lines.items():
            if table.get((seed, code)) != float(figures["level_rlm"].split("=")[1]):
                raise ValueError(f"{record} is not the record of {folder} (seed {seed}, code {code})")
    if not commit:
        raise ValueError(f"{record} names no commit")
    return commit.group(1)


def sample_folders(run, seeds):
    """Each seed's sample folder and the corner, read from the folders' names and decks."""
    folders, corners = {}, set()
    for folder in sorted((pathlib.Path(run) / "spec" / "pam4").glob("*_sample_*")):
        found = SEED.search((folder / "run.sp").read_text())
        if found and int(found.group(1)) in seeds:
            folders[int(found.group(1))] = folder
            corners.add(folder.name.rsplit("_sample_", 1)[0])
    missing = sorted(set(seeds) - set(folders))
    if missing or len(corners) != 1:
        raise FileNotFoundError(f"{run}: no sampled pam4 deck for seeds {missing}, or corners {sorted(corners)}")
    return folders, corners.pop()


def run_one(sample, folder, pattern, alone, cards, kit, copy, codes, startup):
    """One held run in its own folder; returns its marked instances and figures by code."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (sample / "cells.spice").read_text()
    labels = []
    if pattern is not None:
        netlist, labels = marked(netlist, cards, pattern, alone)
    deck = (sample / "run.sp").read_text()
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(held_deck(deck, kit, copy, codes))
    (folder / "marked.txt").write_text("".join(label + "\n" for label in labels))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup), OPENBLAS_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, timeout=3600)
    if done.returncode:
        raise ValueError(f"{folder}: ngspice exited {done.returncode}")
    figures = deck_figures(folder / "run.log", codes)
    baud = float(BAUD.findall(deck)[-1])
    for code, found in post_figures(folder, codes, baud).items():
        figures[code].update(found)
    return labels, figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
HEADER = ["seed", "code", "group", "held", "instances", "swing_v", "level_rlm", "rlm_gain", "offset_mv",
          "power_mw", "tail_mv", "nb_mv", "nbt_nb_mv", "b3_drop_mv", "b3_diff_mv", "pre_drop_mv", "gm_diff_mv",
          "q1p_vce_min_v", "q1n_vce_min_v", "q3_vce_min_v"]
HELD   = {False: "group", True: "others"}


def row(seed, code, group, alone, count, figures, base):
    """A table row; rlm_gain is the RLM over the copy with no group held."""
    return [seed, code, group, HELD[alone], count, f"{figures['swing_v']:.5f}", f"{figures['level_rlm']:.5f}",
            f"{figures['level_rlm'] - base:+.5f}", f"{figures['offset_mv']:.3f}", f"{figures[POWER]:.3f}",
            f"{1e3 * figures['tail_mean']:.2f}", f"{1e3 * figures['probe_nb_v']:.2f}",
            f"{1e3 * (figures['probe_nbt_v'] - figures['probe_nb_v']):.2f}",
            f"{1e3 * figures['probe_b3_drop_v']:.2f}", f"{1e3 * figures['probe_b3_diff_v']:.2f}",
            f"{1e3 * figures['probe_pre_drop_v']:.2f}", f"{1e3 * figures['probe_gm_diff_v']:.2f}",
            f"{figures['probe_q1p_min_v']:.4f}", f"{figures['probe_q1n_min_v']:.4f}",
            f"{min(figures['probe_q3p_min_v'], figures['probe_q3n_min_v']):.4f}"]


def largest(gains):
    """Groups by the RLM they give back, largest first; gains maps group to gain."""
    return sorted(gains, key=lambda group: (-gains[group], group))


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("samples")
    parser.add_argument("out")
    parser.add_argument("--seeds", type=int, nargs="+", required=True)
    parser.add_argument("--codes", type=int, nargs="+", default=list(pam4_post.CODES))
    parser.add_argument("--groups", nargs="+", default=list(GROUPS))
    parser.add_argument("--alone", nargs="*", default=[])
    parser.add_argument("--alone-codes", type=int, nargs="+", default=[31])
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    unknown = (sorted(set(args.groups + args.alone) - set(GROUPS))
               + sorted(set(args.codes) - set(pam4_post.CODES)) + sorted(set(args.alone_codes) - set(args.codes)))
    if unknown:
        raise SystemExit(f"unknown groups or codes: {unknown}")

    # held cards and the sample decks
    out = pathlib.Path(args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / MODELS
    copy = out / "models"
    cards = held_models(kit, copy)
    samples, corner = sample_folders(args.samples, args.seeds)
    decks = samples_commit(RESULTS / "pam4_samples.csv", samples)
    startup = pathlib.Path(args.samples).resolve() / "spice"
    if not (startup / ".spiceinit").is_file():
        raise FileNotFoundError(f"{startup}: the sampled run left no .spiceinit")

    # every seed's copy with no group held, then each group held, then each
    # group drawn alone with every other instance held
    jobs = [(seed, group, False) for seed in args.seeds for group in [NONE] + args.groups]
    jobs += [(seed, group, True) for seed in args.seeds for group in args.alone]
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        futures = {pool.submit(run_one, samples[seed], out / f"seed_{seed}" / (group + "_alone" * alone),
                               GROUPS.get(group), alone, cards, kit, copy,
                               args.alone_codes if alone else args.codes, startup): (seed, group, alone)
                   for seed, group, alone in jobs}
        for future in concurrent.futures.as_completed(futures):
            seed, group, alone = futures[future]
            try:
                results[seed, group, alone] = future.result()
                print(f"done seed {seed} {group} {HELD[alone]} held", flush=True)
            except Exception as error:  # every failure is a failed row of the table
                failed.append(f"seed {seed} {group} {HELD[alone]} held: {error}")
                print(f"FAILED seed {seed} {group} {HELD[alone]} held: {error}", flush=True)

    # the copy with no group held against the kit's own sample
    for seed in args.seeds:
        if (seed, NONE, False) in results:
            for line in differences(sample_lines(samples[seed]), results[seed, NONE, False][1]):
                failed.append(f"seed {seed}: the copy with no group held differs from the sample at {line}")

    table = []
    for seed, group, alone in jobs:
        if (seed, group, alone) not in results:
            table.append([seed, "", group, HELD[alone], "", "run failed"] + [""] * (len(HEADER) - 6))
            continue
        labels, figures = results[seed, group, alone]
        for code in figures:
            base = results[seed, NONE, False][1][code]["level_rlm"] if (seed, NONE, False) in results else math.nan
            table.append(row(seed, code, group, alone, len(labels), figures[code], base))

    with open(RESULTS / "attribution.csv", "w", newline="") as handle:
        handle.write(f"# Generated by benches/attribution.py from `make attribution` at commit {revision(ROOT)} "
                     f"on the decks of `make pam4_samples` at commit {decks}; pam4 bench at {corner}, transistors, "
                     f"core extracted.\n"
                     f"# Seed N is sample N of pam4_samples.csv. Held instances keep their draws and take the "
                     f"draw's nominal; held is the group or the others (the group drawn alone). Group none holds "
                     f"nothing and reproduces the sample's printed figures exactly, which every run checks. "
                     f"rlm_gain is level_rlm less group none's. tail_mv is the mean drop across the two RE, nb_mv "
                     f"the mean of NB, b3_drop_mv and pre_drop_mv the mean of B3 and of the pre-driver's "
                     f"collectors below VCC, b3_diff_mv and gm_diff_mv the mean of B3P less B3N and of GMP less "
                     f"GMN, q1p, q1n and q3 the lowest VCE of Q1, Q2 and both of Q3 and Q4.\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(table)

    # summary, the largest gains of each seed and code
    for seed in args.seeds:
        for code in args.codes:
            if (seed, NONE, False) not in results:
                continue
            base = results[seed, NONE, False][1][code]["level_rlm"]
            gains = {group: results[seed, group, False][1][code]["level_rlm"] - base
                     for group in args.groups if (seed, group, False) in results}
            shown = ", ".join(f"{group} {gains[group]:+.4f}" for group in largest(gains)[:5])
            print(f"seed {seed} code {code}: level_rlm {base:.5f}; held {shown}")
    for line in failed:
        print(f"FAILED {line}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
