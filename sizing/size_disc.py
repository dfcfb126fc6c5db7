"""Sizes the discriminator (ct_disc) from the gm/ID tables and the model card's mismatch figures."""

import math
import re

import numpy as np

import gmid
import kit
import lookup

# densities of vbp and vbn, both at L = 1
VBP_DENSITY = 1e-6
VBN_DENSITY = 5e-6

TAIL = 160e-6
PAIR_W, PAIR_L = 60.0, 0.35
# each sink carries more than the pair gives one side at 45 mV below the trip point
SINK_REFERENCE, SINK_REFERENCE_W, SINK_W, SINK_L = 10e-6, 2.0, 25.0, 4.0
# the 2 um reference diode's narrow-width threshold; the sinks run at 140 uA in simulation, not 125
NARROW_DIODE = 1.12
CASCODE_W, CASCODE_L = 8.0, 0.25
LOAD_W, LOAD_L = 1.41, 18.0
STAGE2 = 60e-6
STAGE2_W, STAGE2_L = 8.0, 0.5
STAGE2_LOAD_W, STAGE2_LOAD_L = 0.69, 20.0
STAGE3 = 40e-6
STAGE3_W, STAGE3_L = 2.0, 0.5
MIRROR_W, MIRROR_L = 4.0, 0.5

HYSTERESIS = 35e-3
# disc_offset holds 5 p.e. at tt, where the timing bench measured one code-2 p.e. as 0.834 mV
OFFSET_LIMIT = 5 * 0.834e-3
INPUT_CAP_LIMIT = 50e-15

# hold timer: a gate capacitor precharged to vdd and drained by a vbn mirror until the inverter trips
TIMER_SINK_W = 2.0
TIMER_GATE_W, TIMER_GATE_L = 8.0, 5.2
TIMER_SWING = 0.9
# thin-oxide thickness of the nfet_01v8 card
OXIDE = 4.148e-9


def card(pattern, path, subckt=None):
    text = open(f"{kit.pdk_root()}/{kit.KIT}/continuous/{path}").read()
    if subckt:
        text = text[text.index(f".subckt  {subckt} "):]
        text = text[:text.index(".ends")]
    match = re.search(pattern, text)
    if not match:
        raise ValueError(f"{path} has no match for {pattern}")
    return float(match[1])


def pelgrom(device):
    """Threshold mismatch of one device in V*um; the card divides it by sqrt(W*L)."""
    return card(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", "models_global.spice")


def resistor_mismatch():
    """Relative sigma of one res_high_po times sqrt(W*L in um^2)."""
    return card(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*(\S+)", "models_global.spice")


def resistance(width, length):
    """Body and head of a res_high_po, as the card builds them."""
    sheet = card(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{(\S+?)\+", "parameters_res_nom.spice")
    head = card(r"rhead_ps\s*=\s*(\S+)", "models_resistors.spice", "sky130_fd_pr__res_high_po")
    return sheet * (length + 0.247) / width + head / (width + 0.1558)


def operating_point(table, current, width):
    """Operating point of a device of this width, from the strong-inversion side of the gm/ID peak."""
    table = {name: np.asarray(values) for name, values in table.items()}
    density = current / width
    ratio = table["gm"] / table["id"]
    start = int(np.argmax(ratio))
    rows = {name: values[start:] for name, values in table.items()}
    order = np.argsort(rows["id"])
    if not rows["id"][order[0]] <= density <= rows["id"][order[-1]]:
        raise ValueError(f"density {density:.3g} A/um is outside the table")
    point = {name: float(np.interp(density, rows["id"][order], values[order])) for name, values in rows.items()}
    return {"gm": point["gm"] * width, "gds": point["gds"] * width, "cgg": point["cgg"] * width,
            "gmid": point["gm"] / point["id"], "vgs": point["vgs"]}


def device(name, length, current, width):
    return operating_point(lookup.table(name, "tt", length), current, width)


def long_device(name, length, current, width):
    """Lengths outside the tables get their own sweep."""
    return operating_point(gmid.sweep(name, [length], "tt", 0.6)[str(length)], current, width)


def main():
    half = TAIL / 2
    pair = device("pfet_lvt", PAIR_L, half, PAIR_W)
    sink_current = SINK_REFERENCE * SINK_W / SINK_REFERENCE_W * NARROW_DIODE
    sink = long_device("nfet", SINK_L, sink_current, SINK_W)
    cascode_current = sink_current - half
    cascode = device("nfet", CASCODE_L, cascode_current, CASCODE_W)
    load = resistance(LOAD_W, LOAD_L)
    gain1 = pair["gm"] * load
    second = device("nfet", STAGE2_L, STAGE2 / 2, STAGE2_W)
    load2 = resistance(STAGE2_LOAD_W, STAGE2_LOAD_L)
    gain2 = second["gm"] * load2
    third = device("nfet", STAGE3_L, STAGE3 / 2, STAGE3_W)
    mirror = device("pfet_lvt", MIRROR_L, STAGE3 / 2, MIRROR_W)

    print("device        W      L   I_uA  gm/ID  gm_mS  vgs_V")
    rows = [("tail", TAIL / VBP_DENSITY, 1.0, TAIL, None), ("input pair", PAIR_W, PAIR_L, half, pair),
            ("sink", SINK_W, SINK_L, sink_current, sink), ("cascode", CASCODE_W, CASCODE_L, cascode_current, cascode),
            ("stage 2 tail", STAGE2 / VBN_DENSITY, 1.0, STAGE2, None),
            ("stage 2 pair", STAGE2_W, STAGE2_L, STAGE2 / 2, second),
            ("stage 3 tail", STAGE3 / VBN_DENSITY, 1.0, STAGE3, None),
            ("stage 3 pair", STAGE3_W, STAGE3_L, STAGE3 / 2, third),
            ("stage 3 mirror", MIRROR_W, MIRROR_L, STAGE3 / 2, mirror)]
    for name, width, length, current, point in rows:
        extra = f"{point['gmid']:6.1f} {point['gm'] * 1e3:6.3f} {point['vgs']:6.3f}" if point else "   (bias mirror)"
        print(f"{name:13} {width:6.2f} {length:5.2f} {current * 1e6:6.1f} {extra}")
    print(f"load {load / 1e3:.2f} kOhm, preamplifier gain {gain1:.1f}; stage 2 load {load2 / 1e3:.2f} kOhm, "
          f"gain {gain2:.1f}")

    # input capacitance: the common source follows half the differential input, and the wells sit on it
    input_cap = pair["cgg"] / 2
    print(f"input capacitance about {input_cap * 1e15:.0f} fF (limit {INPUT_CAP_LIMIT * 1e15:.0f} fF)")

    # offset: each matched pair's threshold difference, referred to the input
    root_two = math.sqrt(2)
    pfet_lvt, nfet = pelgrom("pfet_01v8_lvt"), pelgrom("nfet_01v8")
    resistor = resistor_mismatch()
    budget = {
        "input pair": root_two * pfet_lvt / math.sqrt(PAIR_W * PAIR_L),
        "sinks": root_two * nfet / math.sqrt(SINK_W * SINK_L) * sink["gm"] / pair["gm"],
        # a cascode's threshold moves its source, whose conductance turns that into current
        "cascodes": root_two * nfet / math.sqrt(CASCODE_W * CASCODE_L) * (pair["gds"] + sink["gds"]) / pair["gm"],
        "loads": root_two * resistor / math.sqrt(LOAD_W * LOAD_L) * cascode_current / pair["gm"],
        "stage 2 pair": root_two * nfet / math.sqrt(STAGE2_W * STAGE2_L) / gain1,
        "stage 2 loads": root_two * resistor / math.sqrt(STAGE2_LOAD_W * STAGE2_LOAD_L) / second["gmid"] / gain1,
        "stage 3 pair": root_two * nfet / math.sqrt(STAGE3_W * STAGE3_L) / (gain1 * gain2),
        "stage 3 mirror": root_two * pfet_lvt / math.sqrt(MIRROR_W * MIRROR_L) * mirror["gm"] / third["gm"]
                          / (gain1 * gain2),
    }
    total = math.sqrt(sum(value ** 2 for value in budget.values()))
    print(f"offset sigma, model card: pfet_01v8_lvt {pfet_lvt * 1e3:.2f} mV*um, nfet_01v8 {nfet * 1e3:.2f} mV*um, "
          f"res_high_po {resistor * 100:.2f} %*um")
    for name, value in budget.items():
        print(f"  {name:15} {value * 1e3:6.2f} mV")
    print(f"  {'total':15} {total * 1e3:6.2f} mV (limit {OFFSET_LIMIT * 1e3:.1f} mV)")

    # one-sided hysteresis: the current that the pair's tanh law needs at the wanted offset
    hysteresis = TAIL * math.tanh(HYSTERESIS * pair["gmid"] / 2)
    print(f"hysteresis current for {HYSTERESIS * 1e3:.0f} mV: {hysteresis * 1e6:.1f} uA")

    timer_c = 3.9 * 8.854e-12 / OXIDE * TIMER_GATE_W * TIMER_GATE_L * 1e-12
    timer_i = VBN_DENSITY * TIMER_SINK_W
    print(f"timer: {timer_c * 1e12:.2f} pF drained by {timer_i * 1e6:.0f} uA over {TIMER_SWING} V, "
          f"{timer_c * TIMER_SWING / timer_i * 1e9:.1f} ns")

    if total > OFFSET_LIMIT or input_cap > INPUT_CAP_LIMIT:
        raise SystemExit("the sizing misses its offset or input capacitance limit")


if __name__ == "__main__":
    main()
