"""Noise bench circuit in .noise at one corner, its output noise to 1 GHz over the code-2 peak, split by source group."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ct import wrdata  # noqa: E402

VO = "v(xchannel.vo)"
SPLIT_HZ = 100e6

CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 85, 1.71),
    "ss_cold": ("ss", "high", "high", -30, 1.71),
    "ff_cold": ("ff", "low", "low", -30, 1.89),
    "ff_hot_low_supply": ("ff", "low", "low", 85, 1.71),
}

CELLS = ("ct_bias", "ct_conveyor", "ct_mean", "ct_dled", "ct_tia", "ct_dac", "ct_disc")

CONVEYOR = {
    "xma1": "auxiliary pair", "xma2": "auxiliary pair",
    "xmat": "tail",
    "xmf1": "fold sources", "xmf2": "fold sources",
    "xmc1": "fold cascodes", "xmc2": "fold cascodes",
    "xmn1": "nmos load", "xmn2": "nmos load",
    "xmcg": "common gate and bias", "xmib": "common gate and bias",
}

GROUPS = ("auxiliary pair", "tail", "fold sources", "fold cascodes", "nmos load", "common gate and bias",
          "conveyor bias and clamp", "dled direct copy", "dled delayed copy", "dled diode",
          "dled inverting mirror", "dled gate resistors", "dled gate switches", "dled disabled path",
          "dled bias", "mean loop", "resistors", "tia", "bias", "dac", "sensor", "other")


def header(corner, vdd=None):
    process, passives, rescap, temperature, corner_vdd = CORNERS[corner]
    vdd = corner_vdd if vdd is None else vdd
    base = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined"
    parts = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{passives}",
             f"continuous/parameters_cap_{passives}", "continuous/models_global", "continuous/models_fet",
             "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
             "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/res_{rescap}__cap_{rescap}", f"rescap/res_{rescap}__cap_{rescap}__lin"]
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {base}/{part}.spice" for part in parts]
    # sparse by name, because KLU gives wrong .noise results
    lines += [".option seed=1 sparse", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines)


def bench_text(path, title=True):
    lines = []
    for line in path.read_text().splitlines()[1 if title else 0:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and (path.parent / match[1]).resolve().is_relative_to(ROOT):
            lines.append(bench_text((path.parent / match[1]).resolve(), title=False))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(folder, corner, cells, bench="noise", vdd=None):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    includes = [cells[name] for name in CELLS] + [ROOT / "build" / "ct_ctrl.spice", library]
    for path in includes:
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing")
    text = [f"noise budget at {corner}", header(corner, vdd)]
    text += [f".include {Path(path).resolve()}" for path in includes]
    text.append(bench_text(ROOT / "benches" / f"{bench}.spice"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{bench}.spice").write_text("\n".join(text) + "\n")


def run(folder, bench="noise"):
    with open(folder / f"{bench}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{bench}.log").read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed, see {folder / f'{bench}.log'}")
    if "Using SPARSE" not in text or "KLU" in text.replace("Compiled with KLU", ""):
        raise RuntimeError(f"{folder / f'{bench}.log'} does not show the sparse solver")


def instances(path):
    """Terminal nets, model and values of each instance in the subcircuits of a netlist, by subcircuit."""
    cells, current, lines = {}, None, []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            positional = [word.lower() for word in words[1:] if "=" not in word]
            current[words[0].lower()] = (positional[:-1], positional[-1])
    return cells


def dled_group(nets, model):
    if "res" in model:
        ends = set(nets[:2])
        if ends & {"rd", "gdd", "rl", "gdl"} and "5p73" in model:
            return "dled gate resistors"
        if ends & {"vcn", "vcn_d", "vcp", "vcp_d"}:
            return "dled bias"
        return "dled disabled path"
    drain, gate, source = nets[:3]
    ends = {drain, source}
    if gate == "iin" and ends & {"iin_s"} or gate == "vcn" and ends & {"iin", "iin_s"}:
        return "dled diode"
    if gate == "gdd" or gate == "vcn" and ends & {"sum", "sum_s"} and "nfet" in model:
        return "dled direct copy"
    if gate == "gdl" or gate == "vcn" and ends & {"pd", "pd_s"} and "nfet" in model:
        return "dled delayed copy"
    if "pfet" in model and (ends | {gate}) & {"pd", "pd_m", "ps_out"}:
        return "dled inverting mirror"
    if (ends | {gate}) & {"vcn", "vcn_d", "vcp", "vcp_d", "vbp", "vbn"}:
        return "dled bias"
    if ends & {"rd", "rl", "nc1", "nc2", "nc3", "nbig"} or ends & {"iin"}:
        return "dled gate switches"
    return "other"


def group_of(name, dled):
    parts = name.split(".", 1)[1].split(".")
    if parts[0] == "m":
        parts = parts[1:]
    resistor = name.startswith("onoise_r.")
    if parts[0] == "xsipm":
        return "sensor"
    if parts[:2] != ["xchannel", "xcore"]:
        return "other"
    block, device = parts[2], parts[3]
    if block == "xdled":
        if device not in dled:
            raise KeyError(f"{device} is not in the ct_dled netlist")
        return dled_group(*dled[device])
    if block == "xmean":
        return "mean loop"
    if resistor:
        return "resistors"
    if block == "xconveyor":
        return CONVEYOR.get(device, "conveyor bias and clamp")
    return {"xtia": "tia", "xbias": "bias", "xdac": "dac"}.get(block, "other")


def device_totals(names):
    parts = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
    for name in names:
        if name.startswith("onoise.") and name.rsplit(".", 1)[-1] not in parts:
            yield name
        elif name.startswith("onoise_r.") and not name.endswith(("_1overf", "_thermal")):
            yield name


def budget(folder, dled_netlist):
    transfer = wrdata.read(folder / "transfer.txt", (VO,))
    peak = float(np.max(np.abs(transfer[VO])))
    peak_mhz = float(transfer[transfer.scale][np.argmax(np.abs(transfer[VO]))]) / 1e6
    spectrum = wrdata.read(folder / "spectrum.txt", ("onoise_spectrum",), repeated_scale=True)
    freq = spectrum[spectrum.scale]
    high = freq >= SPLIT_HZ
    scale = 1e12 / peak**2

    def integral(values, mask=None):
        if mask is None:
            return float(np.trapezoid(values, freq)) * scale
        return float(np.trapezoid(values[mask], freq[mask])) * scale

    dled = instances(dled_netlist)["ct_dled"]
    shares = {group: [0.0, 0.0] for group in GROUPS}
    for name in device_totals(list(spectrum)):
        share = shares[group_of(name, dled)]
        share[0] += integral(spectrum[name])
        share[1] += integral(spectrum[name], high)
    total = integral(spectrum["onoise_spectrum"])
    total_high = integral(spectrum["onoise_spectrum"], high)
    return peak, peak_mhz, total, total_high, shares


def report(peak, peak_mhz, total, total_high, shares):
    print(f"peak {peak:.1f} Ohm at {peak_mhz:.1f} MHz, total {total:.3f} uA^2 = {np.sqrt(total):.4f} uA, "
          f"{100 * total_high / total:.0f} % above {SPLIT_HZ / 1e6:.0f} MHz")
    print(f"{'group':26} {'uA^2':>7} {'share':>6} {'>100M':>6}")
    for group in GROUPS:
        power, above = shares[group]
        if power == 0:
            continue
        print(f"{group:26} {power:7.3f} {100 * power / total:5.1f}% {100 * above / power:5.0f}%")
    summed = sum(power for power, _ in shares.values())
    print(f"{'sum of groups':26} {summed:7.3f}   against the total {total:.3f}")
    if abs(summed - total) > 0.01 * total:
        raise SystemExit("the groups do not add up to the total")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, type=Path, help="run folder under build/")
    parser.add_argument("--dled", type=Path, default=ROOT / "cells" / "ct_dled.spice",
                        help="ct_dled netlist, e.g. the extracted one in a signoff run folder's netlists/")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=PATH",
                        help="use another netlist for one cell")
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's own")
    parser.add_argument("--read", action="store_true", help="read an earlier run in --out without running")
    args = parser.parse_args(argv)

    cells = {name: ROOT / "cells" / f"{name}.spice" for name in CELLS}
    cells["ct_dled"] = args.dled
    for item in args.cell:
        name, path = item.split("=", 1)
        if name not in cells:
            raise SystemExit(f"unknown cell {name}")
        cells[name] = Path(path)

    if not args.read:
        write_deck(args.out, args.corner, cells, vdd=args.vdd)
        run(args.out)
    supply = f" at {args.vdd} V" if args.vdd is not None else ""
    print(f"{args.corner}{supply}, ct_dled from {cells['ct_dled']}, conveyor from {cells['ct_conveyor']}")
    report(*budget(args.out, cells["ct_dled"]))


if __name__ == "__main__":
    main()
