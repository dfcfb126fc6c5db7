#!/usr/bin/env python3

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ct_ctrl"
SOURCE = ROOT / "rtl" / "ct_ctrl.sv"
OUTPUT = ROOT / "build" / "ct_ctrl.spice"
WORK = ROOT / "build" / "synth"

PORTS = (
    "dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 tap1 tap2 tap3 byp bypb "
    "t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2"
).split()
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# small inverting gates at the lowest drive, so that each select pair maps to one gate and one inverter
ALLOWED = (
    "inv_1 buf_1 nand2_1 nand3_1 nand4_1 nor2_1 nor3_1 nor4_1 nand2b_1 nand3b_1 nor2b_1 nor3b_1 "
    "a21oi_1 o21ai_1 a211oi_1 o211ai_1 a22oi_1 o22ai_1 a31oi_1 o31ai_1 a21boi_1 o21bai_1"
).split()
# an output that equals an input (b0 = thr0) still needs a gate of its own
BUFFER = ("buf_1", "A", "X")
# area mapping: the default delay script gives 28 cells but 98 transistors against 96
ABC_SCRIPT = "+strash;dch,-f;map,-a;topo"
WIRE = "1f"


class NetlistError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def liberty_cells(text):
    names = re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M)
    if not names:
        raise NetlistError("the Liberty file lists no cells")
    return names


def yosys_script(source, liberty, cells, json_path):
    allowed = {PREFIX + name for name in ALLOWED}
    missing = allowed - set(cells)
    if missing:
        raise NetlistError(f"the Liberty file lacks {', '.join(sorted(missing))}")
    banned = " ".join(f"-dont_use {name}" for name in cells if name not in allowed)
    buffer, pin_in, pin_out = BUFFER
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty} -script {ABC_SCRIPT} {banned}",
        "opt_clean -purge",
        f"insbuf -buf {PREFIX}{buffer} {pin_in} {pin_out}",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
        "",
    ])


def synthesise(source, liberty, work):
    work.mkdir(parents=True, exist_ok=True)
    json_path = work / f"{TOP}.json"
    json_path.unlink(missing_ok=True)
    script = work / f"{TOP}.ys"
    script.write_text(yosys_script(source, liberty, liberty_cells(liberty.read_text()), json_path))
    log = work / f"{TOP}.log"
    # abc can hang on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], env=environment,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise NetlistError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"yosys ran past 300 s; see {log}") from None
    if result.returncode != 0 or not json_path.exists():
        raise NetlistError(f"yosys failed; see {log}\n{result.stderr[-2000:]}")
    return read_design(json_path)


def read_design(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(f"cannot read the Yosys JSON {path}: {error}") from None


def kit_ports(text):
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm":
            cells[name]["transistors"] += 1
    if not cells:
        raise NetlistError("the kit SPICE holds no subcircuit")
    return cells


def module_of(design, top):
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"the Yosys JSON has no module {top}") from None


def net_names(module, ports):
    """Names every bit: ports by their own name, other nets as n<bit>."""
    names, outputs = {}, []
    module_ports = module.get("ports", {})
    if sorted(module_ports) != sorted(ports):
        extra = sorted(set(module_ports) - set(ports))
        missing = sorted(set(ports) - set(module_ports))
        raise NetlistError(f"ports differ from the expected list: extra {extra}, missing {missing}")
    for name in ports:
        port = module_ports[name]
        bits = port.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {name} has {len(bits)} bits; only scalar ports are allowed")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to the constant {bit!r}")
        if bit in names:
            raise NetlistError(f"port {name} is tied to port {names[bit]}")
        names[bit] = name
        if port.get("direction") == "output":
            outputs.append(name)
        elif port.get("direction") != "input":
            raise NetlistError(f"port {name} has direction {port.get('direction')!r}")
    return names, outputs


def netlist(design, cells, top=TOP, ports=PORTS):
    module = module_of(design, top)
    names, outputs = net_names(module, ports)
    internal = []
    drivers = {}
    lines = []
    transistors = 0
    instances = module.get("cells", {})
    if not instances:
        raise NetlistError(f"module {top} holds no cell")
    for index, (label, instance) in enumerate(instances.items()):
        kind = instance.get("type", "")
        if kind not in cells:
            raise NetlistError(f"cell {label} is of type {kind!r}, which the kit SPICE does not define")
        pins = cells[kind]["pins"]
        connections = instance.get("connections", {})
        signal_pins = [pin for pin in pins if pin not in SUPPLIES]
        if sorted(connections) != sorted(signal_pins):
            raise NetlistError(f"cell {label} ({kind}) connects {sorted(connections)}, the kit has {signal_pins}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"pin {pin} of cell {label} is tied to {bits!r}")
            bit = bits[0]
            if bit not in names:
                names[bit] = f"n{bit}"
                internal.append(names[bit])
            if instance.get("port_directions", {}).get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names[bit]} is driven by both {drivers[bit]} and {label}")
                drivers[bit] = label
            nodes.append(names[bit])
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        transistors += cells[kind]["transistors"]
    driven = {names[bit] for bit in drivers}
    undriven = [name for name in outputs + internal if name not in driven]
    if undriven:
        raise NetlistError(f"nothing drives {', '.join(undriven)}")
    text = [f".subckt {top} {' '.join(ports)} vdd vss", *lines]
    if internal:
        text += ["", "* wiring"] + [f"cw{name} {name} vss {WIRE}" for name in internal]
    text += [f".ends {top}", ""]
    return "\n".join(text), len(lines), transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args()
    liberty = pdk_root() / LIBERTY
    spice = pdk_root() / KIT_SPICE
    try:
        for path in (SOURCE, liberty, spice):
            if not path.exists():
                raise NetlistError(f"{path} is missing")
        design = synthesise(SOURCE, liberty, args.work)
        text, count, transistors = netlist(design, kit_ports(spice.read_text()))
    except NetlistError as error:
        sys.exit(f"netlist: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {count} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
