import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from ct.command import CommandError as BenchError, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "rtl" / "ct_ctrl_tb.sv"
RTL = ROOT / "rtl" / "ct_ctrl.sv"
NETLIST = ROOT / "build" / "ct_ctrl.spice"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
TOP = "ct_ctrl"
INPUTS = ("dly0", "dly1", "dly_en", "thr0", "thr1", "thr2", "thr3", "thr4", "thr5")
VECTORS = 512
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = {"vdd": "1'b1", "vss": "1'b0"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "HI", "LO", "COUT", "SUM"}
RESULTS = ("vectors", "failures", "unknowns")
SHOWN = 20
TIMEOUT = 600


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_pins(text):
    pins = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 2:
            pins[words[1]] = words[2:]
    if not pins:
        raise BenchError("the kit SPICE defines no subcircuit")
    return pins


def identifier(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return f"\\{name} "


def gate_verilog(spice, pins, top=TOP, inputs=INPUTS):
    """Turns the synthesised SPICE subcircuit into a structural Verilog module of kit cells."""
    ports, instances, inside = None, [], False
    for line in spice_lines(spice):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            ports = [word for word in words[2:] if word not in RAILS]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif not inside:
            continue
        elif keyword.startswith("x"):
            if len(words) < 3:
                raise BenchError(f"instance line too short: {line!r}")
            instances.append((words[0], words[-1], words[1:-1]))
        elif keyword.startswith("c"):
            continue
        else:
            raise BenchError(f"unexpected line in {top}: {line!r}")
    if ports is None:
        raise BenchError(f"no subcircuit {top} in the netlist")
    if inside:
        raise BenchError(f"subcircuit {top} has no .ends")
    if not instances:
        raise BenchError(f"subcircuit {top} holds no cell")
    missing = [name for name in inputs if name not in ports]
    if missing:
        raise BenchError(f"subcircuit {top} lacks the inputs {', '.join(missing)}")

    drivers, body, nets = {}, [], set()
    for label, cell, nodes in instances:
        if cell not in pins:
            raise BenchError(f"{label} is a {cell}, which the kit SPICE does not define")
        if len(nodes) != len(pins[cell]):
            raise BenchError(f"{label} has {len(nodes)} nodes, {cell} has {len(pins[cell])} pins")
        connections = []
        for pin, node in zip(pins[cell], nodes):
            if pin in SUPPLY_PINS:
                if node != SUPPLY_PINS[pin]:
                    raise BenchError(f"supply pin {pin} of {label} is on {node}")
                continue
            if node in RAILS:
                if pin in OUTPUT_PINS:
                    raise BenchError(f"output {pin} of {label} drives the rail {node}")
                connections.append(f".{pin}({RAILS[node]})")
                continue
            nets.add(node)
            if pin in OUTPUT_PINS:
                if node in drivers:
                    raise BenchError(f"{node} is driven by both {drivers[node]} and {label}")
                drivers[node] = label
            connections.append(f".{pin}({identifier(node)})")
        body.append(f"  {cell} {identifier(label)} ({', '.join(connections)});")

    outputs = [name for name in ports if name not in inputs]
    for name in inputs:
        if name in drivers:
            raise BenchError(f"input {name} is driven by {drivers[name]}")
    undriven = [name for name in outputs + sorted(nets - set(ports)) if name not in drivers]
    if undriven:
        raise BenchError(f"nothing drives {', '.join(undriven)}")

    text = [f"// written by ct/ctrl_bench.py from the SPICE netlist of {top}",
            f"module {top} ({', '.join(identifier(name) for name in ports)});"]
    text += [f"  input {identifier(name)};" for name in ports if name in inputs]
    text += [f"  output {identifier(name)};" for name in outputs]
    text += [f"  wire {identifier(name)};" for name in sorted(nets - set(ports))]
    text += body + ["endmodule", ""]
    return "\n".join(text), len(instances)


def results(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in RESULTS:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled result line: {line!r}")
        if match[1] in found:
            raise BenchError(f"{match[1]} is printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in RESULTS if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    if found["vectors"] != VECTORS:
        raise BenchError(f"the run applied {found['vectors']} vectors, not {VECTORS}")
    return found


def simulate(name, sources, work, defines=()):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", str(image),
         str(BENCH), *map(str, sources)], work / f"{name}_compile.log", TIMEOUT)
    output = run(["vvp", "-n", str(image)], work / f"{name}.log", TIMEOUT)
    figures = results(output)
    shown = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in shown[:SHOWN]:
        print(f"{name}: {line}")
    if len(shown) > SHOWN:
        print(f"{name}: {len(shown) - SHOWN} more in {work / (name + '.log')}")
    return figures


def bench(netlist, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    kit = kit_root()
    spice = kit / "spice" / "sky130_fd_sc_hd.spice"
    models = [kit / "verilog" / "primitives.v", kit / "verilog" / "sky130_fd_sc_hd.v"]
    for path in (BENCH, RTL, netlist, spice, *models):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    work.mkdir(parents=True, exist_ok=True)

    gates = work / "ct_ctrl_gates.v"
    text, count = gate_verilog(netlist.read_text(), kit_pins(spice.read_text()))
    gates.write_text(text)

    return {
        f"rtl ({RTL.name})": simulate("rtl", [RTL], work),
        f"gates ({netlist.name}, {count} cells)": simulate("gates", [gates, *models], work,
                                                          ["FUNCTIONAL", "UNIT_DELAY=#1"]),
    }


def summary(views):
    lines = [f"{name}: {figures['vectors']} vectors, {figures['failures']} failures, "
             f"{figures['unknowns']} unknowns" for name, figures in views.items()]
    for key in ("failures", "unknowns"):
        lines.append(f"{key} = {sum(figures[key] for figures in views.values())}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench and reset test of ct_ctrl in Icarus")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_bench")))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    try:
        views = bench(args.netlist, args.work)
    except BenchError as error:
        sys.exit(f"ctrl_bench: {error}")
    print("\n".join(summary(views)))


if __name__ == "__main__":
    main()
