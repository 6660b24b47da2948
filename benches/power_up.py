# ==============================================================================
# power_up.py : supply and reference ramps in both orders
# ==============================================================================
"""Bench command for the recorded power-up run; writes power_up.csv in $SIGNOFF_DIR."""

import csv
import os
import pathlib
import sys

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
RAMP  = 200e-9
DELAY = 1e-6
STOP  = 2e-6

# the lane's own VCE rule, and the sg13_hv_nmos card's VDS and VGD limit
VCE_LIMIT = 1.5
MOS_LIMIT = 3.0

ORDERS = ("vcc_first", "iref_first")
TRIMS = ("open", "set")

PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}

DECK = """KETLD power-up, {order}, trim pins {trim}
.include {header}
.include {netlist}
.include {root}/cells/ketld.spice

VCC    VCC    0      PWL({vcc_ramp})
IREF   VCC    IREF   PWL({iref_ramp})

VSIG   SP     SN     dc 0
RSP    SP     INP    50
RSN    SN     INN    50
{trim_lines}
XDUT   VCC 0 INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ketld
CMP    OUTP   0      {{cmod}}
CMN    OUTN   0      {{cmod}}

.control
save {nodes}
tran 1n {stop:.6g} 0 2n
write power_up.raw {nodes}
.endc
.end
"""

# Set pins are tied to the supply through 1 kohm, so they rise with it.
TRIM_SET = "\n".join(f"RTR{bit}   VCC    TRIM{bit}  1k" for bit in range(4, -1, -1)) + "\n"


# ------------------------------------------------------------------------------
# Devices and their nodes
# ------------------------------------------------------------------------------

def read_subcircuits(path):
    """Ports and instances of every subcircuit in a netlist, names lower-cased."""
    cells, current = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [word.lower() for word in words[2:]], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            terms = [word.lower() for word in words[1:] if "=" not in word]
            cells[current]["instances"].append((keyword, terms[:-1], terms[-1]))
    return cells


def lane_devices(netlist):
    """Every HBT and MOSFET of the lane with the bench nodes of its terminals."""
    leaves = read_subcircuits(netlist)
    top = read_subcircuits(ROOT / "cells" / "ketld.spice")["ketld"]
    outside = {port: ("0" if port == "vee" else port) for port in top["ports"]}

    devices = []
    for block, nets, cell in top["instances"]:
        if cell in PASSIVES:
            continue
        if cell not in leaves:
            raise RuntimeError(f"{cell} is not in the simulated netlist")
        ports = leaves[cell]["ports"]

        def node(net):
            if net in ports:
                upper = nets[ports.index(net)]
                return outside.get(upper, f"xdut.{upper}")
            return f"xdut.{block}.{net}"

        for name, terms, model in leaves[cell]["instances"]:
            if model in PASSIVES:
                continue
            if model.startswith("npn"):
                kind = "hbt"
            elif model.startswith("sg13_") and "mos" in model:
                kind = "mos"
            else:
                raise RuntimeError(f"{block}.{name}: no stress rule for device {model}")
            devices.append((f"{block}.{name}", kind, [node(term) for term in terms[:3]]))
    return devices


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ramp(start, level):
    """PWL points of a source that rises from 0 to level over RAMP, from start."""
    points = ["0 0"] + ([f"{start:.6g} 0"] if start > 0 else [])
    return " ".join(points + [f"{start + RAMP:.6g} {level}"])


def run_case(folder, order, trim, devices, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    nodes = sorted({term for _, _, terms in devices for term in terms if term != "0"})
    vcc_start, iref_start = (0.0, DELAY) if order == "vcc_first" else (DELAY, 0.0)
    deck = DECK.format(order=order.replace("_", " "), trim=trim, header=header, netlist=netlist, root=ROOT,
                       vcc_ramp=ramp(vcc_start, "{vdd}"), iref_ramp=ramp(iref_start, "{iref}"),
                       trim_lines=TRIM_SET if trim == "set" else "",
                       nodes=" ".join(f"v({node})" for node in nodes), stop=STOP)
    (folder / "power_up.sp").write_text(deck)
    ngspice(folder, "power_up.sp", f"the power-up run {order}, trim {trim}", timeout=3600)

    plot = rawfile.read(folder / "power_up.raw")
    time = plot["time"].real
    zero = np.zeros_like(time)

    def voltage(node):
        return zero if node == "0" else plot[f"v({node})"].real

    rows = []
    for name, kind, terms in devices:
        first_term, control, last_term = (voltage(term) for term in terms)
        if kind == "hbt":
            quantities = [("vce", first_term - last_term, VCE_LIMIT)]
        else:
            quantities = [("vds", np.abs(first_term - last_term), MOS_LIMIT),
                          ("vgd", np.abs(control - first_term), MOS_LIMIT)]

        # the control voltage at the peak tells an off device from a conducting one
        for quantity, trace, limit in quantities:
            if not np.all(np.isfinite(trace)):
                raise RuntimeError(f"{name}: the {quantity} record holds a NaN")
            peak = int(np.argmax(trace))
            drive = control[peak] - last_term[peak]
            rows.append((name, quantity, float(trace[peak]), float(time[peak]), limit, float(drive)))
    return rows


def main():
    environment = os.environ
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = pathlib.Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).resolve()
    devices = lane_devices(netlist)
    print(f"* {sum(kind == 'hbt' for _, kind, _ in devices)} HBTs and "
          f"{sum(kind == 'mos' for _, kind, _ in devices)} MOSFETs", flush=True)

    table = [("case", "device", "quantity", "peak_v", "at_us", "limit_v", "vbe_or_vgs_at_peak_v")]
    for order in ORDERS:
        for trim in TRIMS:
            case = f"{order}_{trim}"
            rows = run_case(folder / case, order, trim, devices, header, netlist)
            table += [(case, name, quantity, f"{peak:.4f}", f"{at * 1e6:.3f}", f"{limit:g}", f"{drive:.3f}")
                      for name, quantity, peak, at, limit, drive in rows]

            # worst device of each kind, as figures
            for quantity in ("vce", "vds", "vgd"):
                name, _, peak, at, limit, _ = max((row for row in rows if row[1] == quantity), key=lambda row: row[2])
                print(f"* {case}: largest {quantity} {peak:.3f} V in {name} at {at * 1e6:.3f} us "
                      f"(limit {limit:g} V)", flush=True)
                print(f"{quantity}_{case} = {peak:.4f}")

    with open(folder / "power_up.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(table)


if __name__ == "__main__":
    main()
