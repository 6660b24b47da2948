# ==============================================================================
# model.py : fits the lane model and judges it against the transistors
# ==============================================================================
"""Bench command: block runs, fitted Verilog-A model, trim on the model, transistor checks."""

import itertools
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from ketld import lanefit, pam4, rawfile, trim  # noqa: E402
from lanesim import Lane, level_means, model_top, ngspice, staircase, staircase_source, transistor_top  # noqa: E402
import pam4_post  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CODES          = (0, 8, 16, 24, 31)   # codes of the static transfer
SETTINGS       = (1, 2, 3)            # swing settings fitted against setting 0
SETTLE_SYMBOLS = 28
PRBS_SYMBOLS   = 224

# ------------------------------------------------------------------------------
# Fit settings
# ------------------------------------------------------------------------------
POLY_ORDER     = 7
FIT_RANGE      = 0.30                 # pins (V), past the PAM4 levels' 0.2 V
FIT_LIMIT      = 60e9                 # highest frequency of the response fits (Hz)
BASE_UNITS     = 5                    # DAC units in the base-drive tail at code 0
DYNAMIC_START  = 1e-23                # first try of the curvature term (V s^2 / V^3)

FIXTURE = """{title}
{top}
.param code={code}
.include {root}/benches/lane.inc
"""

BLOCK_AC = FIXTURE + """
VCC    VCC    0      {{vdd}}
VSIG   SP     SN     dc 0 ac 1
IOP    0      OUTP   dc 0 ac 0
ION    OUTN   0      dc 0 ac 0

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.gmp) v(xdut.gmn) v(xdut.b3p) v(xdut.b3n)
ac dec 20 100e6 100e9
write ac_signal.raw v(inp) v(inn) v(outp) v(outn) v(xdut.gmp) v(xdut.gmn) v(xdut.b3p) v(xdut.b3n)

* output impedance a side, with the bench's own load on the pins
alter @vsig[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
ac dec 20 100e6 100e9
write ac_output.raw v(outp) v(outn)
.endc
.end
"""

# signal path at each swing setting
SETTING_AC = FIXTURE + """
VCC    VCC    0      {{vdd}}
VSIG   SP     SN     dc 0 ac 1

.control
save {vectors}
foreach choice {settings}
  alterparam setting=$choice
  reset
  ac dec 20 100e6 100e9
  write setting_$choice {vectors}
end
.endc
.end
"""

BLOCK_STATIC = FIXTURE + """
VCC    VCC    0      {{vdd}}
VSIG   SP     SN     pwl(
{levels}
+ )

* A lane driven far into compression (the pre-driver's emitter resistors
* drawn short) lost its timestep at the staircase's largest steps. 1 Gohm
* from every node to ground holds it there.
.option rshunt=1e9

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.b3p) v(xdut.b3n) i(vcc)
foreach trim {codes}
  alterparam code=$trim
  reset
  tran 2p {stop:.6g} 0 1p
  write static_$trim v(inp) v(inn) v(outp) v(outn) v(xdut.b3p) v(xdut.b3n) i(vcc)
end
.endc
.end
"""

PATTERN = FIXTURE + """
.param tsym={{1/baud}} tramp={{tedge/0.8}}
VCC    VCC    0      {supply}
VSIG   SP     SN     pwl(
{source}
+ )

.control
save v(outp) v(outn)
tran 1p {stop:.6g} 0 1p
write {raw} v(outp) v(outn)
.endc
.end
"""


def corner():
    """Corner parameters from signoff's environment."""
    environment = os.environ
    return {
        "folder": pathlib.Path(environment["SIGNOFF_DIR"]),
        "header": pathlib.Path(environment["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(environment["SIGNOFF_NETLIST"]).resolve(),
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vin_ppd": float(environment["SIGNOFF_VIN_PPD"]),
        "vout_ppd": float(environment["SIGNOFF_VOUT_PPD"]),
        "tone": float(environment["SIGNOFF_TONE"]),
        "baud": float(environment["SIGNOFF_BAUD"]),
        "tedge": float(environment["SIGNOFF_TEDGE"]),
        "cmod": float(environment["SIGNOFF_CMOD"]),
        "ripple": float(environment["SIGNOFF_RIPPLE"]),
        "fripple": float(environment["SIGNOFF_FRIPPLE"]),
        "iref": float(environment["SIGNOFF_IREF"]),
    }


def run(folder, name, deck, what):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    return ngspice(folder, f"{name}.sp", what)


def sample_levels(plot, levels):
    """Means over the last 50 ps of each level."""
    time = plot["time"].real
    values = {}
    for name, vector in (("vin", plot["v(inp)"] - plot["v(inn)"]), ("out", plot["v(outp)"] - plot["v(outn)"]),
                         ("b3", plot["v(xdut.b3p)"] - plot["v(xdut.b3n)"]),
                         ("common", (plot["v(outp)"] + plot["v(outn)"]) / 2), ("supply", plot["i(vcc)"])):
        values[name] = level_means(time, vector.real, len(levels))
    return values


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
SUBCIRCUIT = """* KETLD lane model, parameters fitted by benches/model.py
.subckt ketld VCC VEE INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW1 SW0
NLANE VCC VEE INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW1 SW0 ketld_fit
.model ketld_fit ketld_model
{parameters}
.ends ketld
"""


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(ROOT / "model" / "ketld.va"), "-o", str(folder / "ketld.osdi")],
                          capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "ketld.osdi").is_file():
        raise RuntimeError(f"openvaf failed on model/ketld.va; see {folder}")
    return folder / "ketld.osdi"


def write_model(path, parameters):
    lines = [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    path.write_text(SUBCIRCUIT.format(parameters="\n".join(lines)))
    return path


class Model:
    """The fitted model as a lane: tone runs and pattern runs."""

    def __init__(self, folder, header, osdi, parameters):
        self.folder, self.osdi = folder, osdi
        self.parameters = dict(parameters)
        self.folder.mkdir(parents=True, exist_ok=True)

        # The corner's parameters without its device libraries and options:
        # the model needs no devices, and gear integration stalls on its
        # derivative terms, so the model runs keep trapezoidal integration.
        lines = [line for line in pathlib.Path(header).read_text().splitlines()
                 if line.lower().startswith((".param", ".temp"))]
        if not any(line.lower().startswith(".param vdd") for line in lines):
            raise RuntimeError(f"{header} holds no .param vdd")
        lines.append(".option reltol=1e-4")
        self.header = self.folder / "corner.spice"
        self.header.write_text("\n".join(lines) + "\n")

    def top(self, name="model"):
        subcircuit = write_model(self.folder / f"{name}.spice", self.parameters)
        return model_top(self.header, self.osdi, subcircuit)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_ac(setup, top):
    folder = setup["folder"] / "block_ac"
    run(folder, "block_ac", BLOCK_AC.format(title="KETLD block responses at code 16", top=top, code=16, root=ROOT),
        "the block responses")
    signal = rawfile.read(folder / "ac_signal.raw")
    output = rawfile.read(folder / "ac_output.raw")
    frequency = signal["frequency"].real
    vin = signal["v(inp)"] - signal["v(inn)"]
    return {
        "frequency": frequency,
        "vin": vin,
        "gm": (signal["v(xdut.gmp)"] - signal["v(xdut.gmn)"]) / vin,
        "b3": (signal["v(xdut.b3p)"] - signal["v(xdut.b3n)"]) / vin,
        "out": (signal["v(outp)"] - signal["v(outn)"]) / vin,
        "impedance": output["v(outp)"] - output["v(outn)"],
    }


def setting_ac(folder, top, settings, probes):
    """Signal responses at each setting, against the pins' differential input.

    probes maps a name to the pair of nodes whose difference it is.
    """
    nodes = [node for pair in probes.values() for node in pair]
    vectors = " ".join(f"v({node})" for node in ["inp", "inn", *nodes])
    deck = SETTING_AC.format(title="KETLD responses at the swing settings", top=top, code=16, root=ROOT,
                             vectors=vectors, settings=" ".join(str(setting) for setting in settings))
    run(folder, "setting_ac", deck, "the responses at the swing settings")
    result = {}
    for setting in settings:
        signal = rawfile.read(folder / f"setting_{setting}")
        vin = signal["v(inp)"] - signal["v(inn)"]
        result[setting] = {name: (signal[f"v({plus})"] - signal[f"v({minus})"]) / vin
                           for name, (plus, minus) in probes.items()}
        result[setting]["frequency"] = signal["frequency"].real
    return result


def block_settings(setup, top):
    probes = {"gm": ("xdut.gmp", "xdut.gmn"), "out": ("outp", "outn")}
    return setting_ac(setup["folder"] / "block_settings", top, SETTINGS, probes)


def block_static(setup, top):
    folder = setup["folder"] / "block_static"
    levels = staircase()
    source, stop = staircase_source(levels)
    deck = BLOCK_STATIC.format(title="KETLD static transfer at five codes", top=top, code=16, root=ROOT,
                               levels=source, codes=" ".join(str(code) for code in CODES), stop=stop)
    run(folder, "block_static", deck, "the static transfer")
    result = {}
    for code in CODES:
        values = sample_levels(rawfile.read(folder / f"static_{code}"), levels)
        values["emf"] = np.array(levels)
        result[code] = values
    return result


def pattern_deck(title, top, code, symbols, setup, raw, ripple):
    source = pam4.pwl(symbols, setup["baud"], setup["tedge"], -setup["vin_ppd"], setup["vin_ppd"], rest=pam4.REST)
    supply = "dc {vdd} sin({vdd} {ripple/2} {fripple})" if ripple else "{vdd}"
    return PATTERN.format(title=title, top=top, code=code, root=ROOT, source=source, supply=supply,
                          stop=len(symbols) / setup["baud"], raw=raw)


def edge_symbols():
    pattern = pam4.de_bruijn(4, 3)
    return np.concatenate([pattern[-SETTLE_SYMBOLS:], pattern, pattern[:4]])


def pattern_rlm(folder, name, deck, symbols, baud, what):
    seconds = run(folder, name, deck, what)
    return pam4_post.figures(folder / f"{name}.raw", baud, symbols, first=SETTLE_SYMBOLS), seconds


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit(setup, ac, static, settings):
    """Model parameters from the block responses, the static transfer and the settings' responses."""
    frequency = ac["frequency"]
    parameters = {}

    # terminations, from the pins' share of the 100 ohm source
    share = abs(ac["vin"][0])
    parameters["r_in"] = 100 * share / (1 - share) / 2

    # static transfer at each code against the pins; each odd coefficient is
    # split into a fixed part and one that follows the base-drive pair's tail
    coefficients = []
    for code in CODES:
        values = static[code]
        used = np.abs(values["vin"]) <= FIT_RANGE
        coefficients.append(lanefit.odd_polynomial(values["vin"][used], values["out"][used], POLY_ORDER))
    parameters["n0"] = BASE_UNITS
    weights = (BASE_UNITS + np.array(CODES, dtype=float)) / (BASE_UNITS + 16)
    fixed, base = lanefit.split_paths(weights, coefficients)
    for index, (a, b) in enumerate(zip(fixed, base)):
        parameters[f"a{2 * index + 1}"] = a
        parameters[f"b{2 * index + 1}"] = b

    # transconductor path to the core's inputs: peaking zero and two pole pairs
    zeros, _, pairs, gm_error = lanefit.fit_response(frequency, ac["gm"], zeros=[8e-12],
                                                     pairs=[(4e-12, 0.6), (2e-12, 0.6)], limit=FIT_LIMIT)
    parameters["tz"] = zeros[0]
    (parameters["t1"], parameters["q1"]), (parameters["t2"], parameters["q2"]) = pairs

    # each swing setting against setting 0: the path's gain and its zero,
    # with the pole pairs of setting 0
    setting_errors = {}
    for setting in SETTINGS:
        if not np.allclose(settings[setting]["frequency"], frequency):
            raise lanefit.FitError(f"setting {setting} was run at other frequencies than setting 0")
        gain, zero, error = lanefit.fit_setting(frequency, settings[setting]["gm"], ac["gm"], parameters["tz"], pairs,
                                                limit=FIT_LIMIT)
        parameters[f"g{setting}"], parameters[f"tz{setting}"] = gain, zero
        setting_errors[f"setting{setting}_fit_error"] = error

    # base drive at B3: its own pole, then a zero and a pole pair
    zeros, poles, pairs, b3_error = lanefit.fit_response(frequency, ac["b3"], zeros=[35e-12], poles=[80e-12],
                                                         pairs=[(6e-12, 0.6)], limit=FIT_LIMIT)
    parameters["tzb"], parameters["tb"] = zeros[0], poles[0]
    parameters["tb2"], parameters["qb"] = pairs[0]

    # output node with its coil, then the core's pole on the current that
    # the fitted node turns into the measured output
    r_l, l_o, c_o, output_error = lanefit.fit_output(frequency, ac["impedance"], setup["cmod"], limit=FIT_LIMIT)
    parameters["r_l"], parameters["l_o"], parameters["c_o"] = r_l, l_o, c_o
    node = lanefit.output_impedance(frequency, r_l, l_o, c_o + setup["cmod"])
    current = ac["out"] * r_l / node
    paths = (parameters["a1"] * lanefit.response(frequency, [parameters["tz"]], [],
                                                 [(parameters["t1"], parameters["q1"]), (parameters["t2"], parameters["q2"])])
             + parameters["b1"]
             * lanefit.response(frequency, [parameters["tzb"]], [parameters["tb"]], [(parameters["tb2"], parameters["qb"])]))
    _, (tc,), _, core_error = lanefit.fit_response(frequency, current / paths * paths[0] / current[0], poles=[3e-12],
                                                   limit=FIT_LIMIT)
    parameters["tc"] = tc

    # quiescent currents at zero input, code 16
    quiet = static[16]
    parameters["i_o"] = float((setup["vdd"] - quiet["common"][0]) / r_l)
    parameters["i_q"] = float(-quiet["supply"][0] - 2 * parameters["i_o"] - setup["iref"])
    parameters["a3d"] = 0.0

    errors = {"gm_fit_error": gm_error, "b3_fit_error": b3_error, "output_fit_error": output_error,
              "core_fit_error": core_error, **setting_errors}
    return parameters, errors


def fit_dynamic(setup, model, target_rlm):
    """Cubic curvature term that matches the transistors' RLM of an edge pattern.

    The static transfer cannot carry the compression of full-swing edges, so
    a3d is found by bisection on the model's RLM of the same pattern. It stays
    at zero where the static model is already no more linear than the
    transistors.
    """
    symbols = edge_symbols()
    counter = itertools.count()

    def rlm(a3d):
        model.parameters["a3d"] = a3d
        name = f"edges_{next(counter):02d}"
        deck = pattern_deck("KETLD model, edge pattern", model.top(name), 16, symbols, setup, f"{name}.raw", False)
        return pattern_rlm(model.folder, name, deck, symbols, setup["baud"], "the model's edge pattern")[0]["level_rlm"]

    if rlm(0.0) <= target_rlm:
        model.parameters["a3d"] = 0.0
        return 0.0
    low, high = 0.0, DYNAMIC_START
    for _ in range(16):
        if rlm(high) < target_rlm:
            break
        low, high = high, 2 * high
    else:
        raise RuntimeError("the dynamic term cannot reach the transistors' edge-pattern RLM")
    for _ in range(14):
        middle = (low + high) / 2
        if rlm(middle) < target_rlm:
            high = middle
        else:
            low = middle
    model.parameters["a3d"] = (low + high) / 2
    return model.parameters["a3d"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    setup = corner()
    folder = setup["folder"]
    lane_top = transistor_top(setup["header"], setup["netlist"])

    # block runs and fits
    ac = block_ac(setup, lane_top)
    static = block_static(setup, lane_top)
    settings = block_settings(setup, lane_top)
    parameters, errors = fit(setup, ac, static, settings)

    symbols = edge_symbols()
    deck = pattern_deck("KETLD lane, edge pattern", lane_top, 16, symbols, setup, "edges.raw", False)
    edges = pattern_rlm(folder / "block_edges", "edges", deck, symbols, setup["baud"], "the lane's edge pattern")[0]

    osdi = compile_model(folder / "model")
    model = Model(folder / "model", setup["header"], osdi, parameters)
    fit_dynamic(setup, model, edges["level_rlm"])
    for name, value in model.parameters.items():
        print(f"* fitted {name} = {value:.6g}")
    for name, value in errors.items():
        print(f"{name} = {value:.5f}")
    print(f"coil_ph = {parameters['l_o'] * 1e12:.2f}")
    print(f"setting0_zero_ps = {parameters['tz'] * 1e12:.3f}")
    for setting in SETTINGS:
        print(f"setting{setting}_gain_db = {20 * np.log10(parameters[f'g{setting}']):.3f}")
        print(f"setting{setting}_zero_ps = {parameters[f'tz{setting}'] * 1e12:.3f}")

    # low-frequency gain step to the highest setting, model against transistors
    model_settings = setting_ac(folder / "model_settings", model.top("settings"), (0, SETTINGS[-1]),
                                {"out": ("outp", "outn")})
    step_lane = lanefit.gain_step_db(settings[SETTINGS[-1]]["out"], ac["out"])
    step_model = lanefit.gain_step_db(model_settings[SETTINGS[-1]]["out"], model_settings[0]["out"])
    print(f"setting_gain_step_lane_db = {step_lane:.3f}")
    print(f"setting_gain_step_model_db = {step_model:.3f}")
    print(f"setting_gain_error_db = {step_model - step_lane:.3f}")
    print(f"edges_lane_rlm = {edges['level_rlm']:.5f}")

    # trim search on the model, HD3 at code 16 on both
    model_lane = Lane(folder / "model_tone", model.top("tone"), setup["tone"], setup["vout_ppd"])
    model_lane.calibrate()
    code, _ = trim.search(lambda trial: model_lane.run(trial).hd3_dbc)
    lane = Lane(folder / "lane_tone", lane_top, setup["tone"], setup["vout_ppd"])
    lane.calibrate_from(static[16]["emf"], static[16]["out"])
    hd3_lane = lane.run(16).hd3_dbc
    hd3_model = model_lane.run(16).hd3_dbc

    # PRBS13Q at the chosen code on both, timed
    prbs = pam4.prbs13q(PRBS_SYMBOLS)
    deck = pattern_deck("KETLD model, PRBS13Q", model.top("prbs"), code, prbs, setup, "prbs.raw", True)
    model_prbs, model_seconds = pattern_rlm(folder / "model_prbs", "prbs", deck, prbs, setup["baud"],
                                            "the model's PRBS13Q run")
    deck = pattern_deck("KETLD lane, PRBS13Q", lane_top, code, prbs, setup, "prbs.raw", True)
    lane_prbs, lane_seconds = pattern_rlm(folder / "lane_prbs", "prbs", deck, prbs, setup["baud"],
                                          "the lane's PRBS13Q run")

    print(f"code = {code}")
    print(f"hd3_model_dbc = {hd3_model:.3f}")
    print(f"hd3_lane_dbc = {hd3_lane:.3f}")
    print(f"hd3_error_db = {abs(hd3_model - hd3_lane):.3f}")
    print(f"rlm = {model_prbs['level_rlm']:.5f}")
    print(f"lane_rlm = {lane_prbs['level_rlm']:.5f}")
    print(f"rlm_difference = {model_prbs['level_rlm'] - lane_prbs['level_rlm']:.5f}")
    print(f"model_swing_v = {model_prbs['swing_v']:.5f}")
    print(f"lane_swing_v = {lane_prbs['swing_v']:.5f}")
    print(f"speed_ratio = {lane_seconds / model_seconds:.1f}")


if __name__ == "__main__":
    main()
