"""Sizes the threshold DAC (ct_dac) from short operating-point sweeps and the model card's mismatch figure."""

import math
import re
import sys

import numpy as np

import kit

CORNERS = {
    "tt": ("tt", 27, 1.8, "nom"),
    "ss_hot": ("ss", 85, 1.71, "high"),
    "ss_cold": ("ss", -30, 1.71, "high"),
    "ff_cold": ("ff", -30, 1.89, "low"),
}
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"

LSB = 1e-6
PEDESTAL = 12e-6
BIAS_CURRENT = 20e-6
BIAS_LENGTH = 1.0
# at L = 2 the sinks stay within 11 % of target over the corners, a narrow L = 1 device within 18 %
SINK_L = 2.0

SOURCE_L = 3.0
SOURCE_VSD = 0.32
SUM = 0.75
CASCODE_W = 0.42
CASCODE_L = 0.5
REPLICA_UNITS = 5
RESISTOR_W = 0.35

# the 7 to 8 step sets an 8-unit cell against the seven binary units
TRANSITION_UNITS = 15
DNL_LIMIT = 0.5


def area(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def pelgrom(device):
    """Threshold mismatch of one device in V*um, which the model card divides by sqrt(W*L)."""
    path = f"{kit.pdk_root()}/{kit.KIT}/continuous/models_global.spice"
    with open(path) as handle:
        match = re.search(rf"sw_mm_vth0_{device}\s*=\s*(\S+)", handle.read())
    if not match:
        raise ValueError(f"{path} has no threshold mismatch figure for {device}")
    return float(match[1])


def sweep(corner, devices, extra=""):
    """One operating point with the bias pair of ct_bias; devices maps a name to a device line.

    Returns each device's id, gm and vdsat, and the bias voltages."""
    process, temp, vdd, rescap = CORNERS[corner]
    lines = "\n".join(f"x{name} {line}" for name, line in devices.items())
    fields = ["id", "gm", "vdsat", "vgs"]
    saves = [f"@m.x{name}.m{line.split()[4]}[{field}]" for name, line in devices.items() for field in fields]
    deck = f"""sizing sweep
{kit.header(process, rescap)}
.temp {temp}
vdd vdd 0 {vdd}
ibias vdd vbn {BIAS_CURRENT}
xbn vbn vbn 0 0 {NFET} w=4 l={BIAS_LENGTH} {area(4)}
xbm vbp vbn 0 0 {NFET} w=2 l={BIAS_LENGTH} {area(2)}
xbp vbp vbp vdd vdd {PFET} w=10 l={BIAS_LENGTH} {area(10)}
{extra}
{lines}
.control
save {" ".join(saves)} vbn vbp
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vbn_v vbp_v {" ".join(saves)}
.endc
.end
"""
    tables, _ = kit.run(deck, ["sweep.txt"])
    row = tables["sweep.txt"][0, 1:]
    result = {"vbn": row[0], "vbp": row[1]}
    for index, name in enumerate(devices):
        result[name] = {field: abs(row[2 + index * len(fields) + k]) for k, field in enumerate(fields)}
    return result


def width_for(widths, currents, target):
    order = np.argsort(currents)
    return float(np.interp(target, np.array(currents)[order], np.array(widths)[order]))


def size_source(corners):
    """Unit source width for one lsb at tt, its lsb at the other corners, and its 3-sigma dnl."""
    widths = np.round(np.arange(1.5, 4.51, 0.05), 2)
    devices = {f"s{k}": f"drain vbp vdd vdd {PFET} w={w} l={SOURCE_L} {area(w)}" for k, w in enumerate(widths)}
    results = {}
    for corner in corners:
        results[corner] = sweep(corner, devices, f"vsrc drain 0 {CORNERS[corner][2] - SOURCE_VSD}")
    width = round(width_for(widths, [results["tt"][f"s{k}"]["id"] for k in range(len(widths))], LSB), 2)
    avt = pelgrom(PFET)
    print(f"pfet_01v8 threshold mismatch {avt * 1e3:.3f} mV*um per device")
    print(f"unit source: W = {width} L = {SOURCE_L} for {LSB * 1e6:.1f} uA at tt, Vsd = {SOURCE_VSD} V")
    print("corner   vsg_V  lsb_uA  gm/id  sigma_%  dnl3s_lsb")
    worst = 0.0
    for corner, result in results.items():
        vsg = CORNERS[corner][2] - result["vbp"]
        lsb = float(np.interp(width, widths, [result[f"s{k}"]["id"] for k in range(len(widths))]))
        gm, current = (np.interp(width, widths, [result[f"s{k}"][field] for k in range(len(widths))]) for field in ("gm", "id"))
        gmid = gm / current
        sigma = gmid * avt / math.sqrt(width * SOURCE_L)
        dnl = 3 * sigma * math.sqrt(TRANSITION_UNITS)
        worst = max(worst, dnl)
        print(f"{corner:8} {vsg:6.3f} {lsb * 1e6:7.3f} {gmid:6.1f} {sigma * 100:8.2f} {dnl:10.3f}")
    if worst >= DNL_LIMIT:
        sys.exit(f"3-sigma dnl {worst:.3f} lsb is over {DNL_LIMIT}; grow the unit source")
    return width


def size_nmos(corners, target, vds, label):
    """Width at SINK_L for the target current at tt, and the current it then carries at each corner."""
    widths = np.round(np.arange(0.42, 8.01, 0.02), 2)
    devices = {f"n{k}": f"drain vbn 0 0 {NFET} w={w} l={SINK_L} {area(w)}" for k, w in enumerate(widths)}
    results = {corner: sweep(corner, devices, f"vdrain drain 0 {vds}") for corner in corners}
    currents = {corner: [result[f"n{k}"]["id"] for k in range(len(widths))] for corner, result in results.items()}
    width = round(width_for(widths, currents["tt"], target), 2)
    spread = "  ".join(f"{corner} {np.interp(width, widths, values) * 1e6:.3f}" for corner, values in currents.items())
    print(f"{label}: nfet_01v8 W = {width} L = {SINK_L} for {target * 1e6:.1f} uA at Vds = {vds} V; uA: {spread}")
    return width


def cascode(corners):
    """Vsg and vdsat of the unit cascode at one lsb, with its body on vdd and its source SOURCE_VSD below."""
    print(f"unit cascode: pfet_01v8_lvt W = {CASCODE_W} L = {CASCODE_L} at {LSB * 1e6:.1f} uA, "
          f"{REPLICA_UNITS} in parallel as the replica")
    for corner in corners:
        vdd = CORNERS[corner][2]
        extra = f"vs source 0 {vdd - SOURCE_VSD}\nis gate 0 {LSB}"
        result = sweep(corner, {"c": f"gate gate source vdd {PFET_LVT} w={CASCODE_W} l={CASCODE_L} {area(CASCODE_W)}"}, extra)
        vsg, vdsat = result["c"]["vgs"], result["c"]["vdsat"]
        print(f"  {corner:8} vsg {vsg:.3f} V  vdsat {vdsat:.3f} V")


def resistor(corners, current):
    """Length of the replica's resistor for SOURCE_VSD at the replica current, and its drop at each corner."""
    drops = {}
    for corner in corners:
        process, temp, _, rescap = CORNERS[corner]
        deck = f"""resistor
{kit.header(process, rescap)}
.temp {temp}
va a 0 1
vb b 0 1
xra a 0 0 {RESISTOR} w={RESISTOR_W} l=20
xrb b 0 0 {RESISTOR} w={RESISTOR_W} l=60
.control
op
let ra = -1 / i(va)
let rb = -1 / i(vb)
set wr_singlescale
set wr_vecnames
wrdata resistor.txt ra rb
.endc
.end
"""
        tables, _ = kit.run(deck, ["resistor.txt"])
        ra, rb = tables["resistor.txt"][0, 1:3]
        drops[corner] = ((rb - ra) / 40, ra - 20 * (rb - ra) / 40)
    slope, heads = drops["tt"]
    length = round((SOURCE_VSD / current - heads) / slope, 1)
    print(f"replica resistor: res_high_po w = {RESISTOR_W} l = {length} ({(heads + slope * length) / 1e3:.1f} kOhm at tt)")
    for corner, (slope, heads) in drops.items():
        print(f"  {corner:8} source Vsd {current * (heads + slope * length):.3f} V")


def main():
    corners = list(CORNERS)
    size_source(corners)
    print()
    size_nmos(corners, PEDESTAL, SUM, "pedestal")
    replica_current = REPLICA_UNITS * LSB
    size_nmos(corners, replica_current, 0.9, "replica sink")
    print()
    cascode(corners)
    print()
    resistor(corners, replica_current)


if __name__ == "__main__":
    main()
