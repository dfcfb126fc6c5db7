"""Shares of the supply bench's peak by path, from AC runs with each group of devices on its own supply.

Each group (with its own copy of vbp where it uses vbp) is driven alone, so the groups sum to the whole
channel, and a group's share is the fall of the rebuilt peak when its response is left out. This equals
moving the group alone to a quiet copy of vdd.
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ct import wrdata  # noqa: E402

PERIOD = 25e-9
HARMONICS = 200
AMPLITUDE = 0.02
VO = "v(xchannel.vo)"
VBL = "v(xchannel.xcore.vbl)"

MIRROR_NODES = {"pd", "pd_m", "ps_out", "vcp", "vcp_d"}
VBP_GROUPS = {"conv_xmib", "conv_rest", "dled_rest", "dac", "disc", "mean"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_subckts(lines):
    blocks, order, current = {}, [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
            order.append(current)
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks, order


def rename(line, group):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if word == "vdd":
            word = f"vdd_{group}"
        elif word == "vbp" and group in VBP_GROUPS:
            word = f"vbp_{group}"
        out.append(word)
    return " ".join(out)


def element(line):
    words = line.split()
    return bool(words) and words[0][0].lower() in "xcrmdlvi" and not words[0].startswith(".")


def terminals(line):
    words = line.split()
    if words[0][0].lower() == "x":
        plain = [w for w in words[1:] if "=" not in w]
        return set(plain[:-1])
    return set(words[1:3]) if words[0][0].lower() in "cr" else set(words[1:5])


def group_of(cell, line):
    name = line.split()[0].lower()
    nodes = terminals(line)
    if cell == "ct_bias":
        return "bias"
    if cell == "ct_conveyor":
        # xmib goes with every device on its gate node vbi, since a split across vbi reads a false coupling
        return "conv_xmib" if name.startswith("xmib") or "vbi" in nodes else "conv_rest"
    if cell == "ct_dled":
        if nodes & MIRROR_NODES or nodes == {"vdd"}:
            return "mirror"
        return "dled_rest"
    return {"ct_tia": "tia", "ct_dac": "dac", "ct_disc": "disc", "ct_mean": "mean"}.get(cell)


def rewrite_cells(blocks, order, additions, substitutions=(), splits=()):
    out, groups = [], set()
    for cell in order:
        body = blocks[cell]
        for name, pattern, replacement in substitutions:
            if name == cell:
                body = [re.sub(pattern, replacement, line) for line in body]
        if cell == "ct_bias":
            out += [body[0].replace("ct_bias", "ct_bias_copy", 1)] + body[1:-1] + [".ends ct_bias_copy", ""]
        extra = [line for name, line in additions if name == cell]
        body = body[:-1] + extra + body[-1:]
        for line in body:
            if element(line) and line.split()[0][0].lower() != "." and cell.startswith("ct_") and cell != "ct_ctrl":
                group = group_of(cell, line)
                for name, pattern, target in splits:
                    if name == cell and re.fullmatch(pattern, line.split()[0], re.IGNORECASE):
                        group = target
                        VBP_GROUPS.add(target)
                if group and ("vdd" in line.split() or "vbp" in line.split()):
                    groups.add(group)
                    line = rename(line, group)
            out.append(line)
        out.append("")
    return out, groups


def deck(rundir, cells_name, groups, probes):
    run = (rundir / "run.sp").read_text().splitlines()
    split = run.index(".include cells.spice")
    header = run[:split] + [f".include {cells_name}"]
    start = next(i for i, line in enumerate(run) if line.startswith(".param dly"))
    stop = next(i for i, line in enumerate(run) if line.startswith(".control"))
    body = []
    for line in run[split + 1:start]:
        words = line.split()
        if words and words[0] == "xctrl":
            line = line.replace(" vdd vss ct_ctrl", " vdd_logic vss ct_ctrl")
        if words and words[0] == "xload":
            line = line.replace("vdd vdd hit_out", "vdd_pins vdd_pins hit_out")
        body.append(line)
    groups = sorted(groups) + ["logic", "pins", "rest"]
    stimulus = []
    for line in run[start:stop]:
        words = line.split()
        if words and words[0] == "vdd":
            line = "vdd vdd 0 dc {vdd} ac 0"
        stimulus.append(line)
    names = [f"vdd_{g}" for g in groups if g != "rest"] + [f"vbp_{g}" for g in groups if g in VBP_GROUPS]
    supplies = [".global " + " ".join(names)]
    for g in groups:
        if g == "rest":
            continue
        supplies.append(f"vsup_{g} vdd_{g} 0 dc {{vdd}} ac 0")
        if g in VBP_GROUPS:
            supplies.append(f"ibq_{g} vdd_{g} ibq_{g} 20u")
            supplies.append(f"xbq_{g} ibq_{g} vbnq_{g} vbp_{g} vriq_{g} vblq_{g} vdd_{g} 0 ct_bias_copy")
    saved = " ".join([VO, VBL] + [f"v({p})" for p in probes])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    sweep = f"ac lin {HARMONICS + 1} 1 {HARMONICS / PERIOD + 1:.0f}"
    for g in groups:
        source = "vdd" if g == "rest" else f"vsup_{g}"
        control += [f"alter {source} ac = 1", sweep, f"wrdata {g}.txt {saved}", f"alter {source} ac = 0"]
    control += ["alterparam en=0", "reset", "alter iin ac = 1", "ac lin 2 1meg 2meg",
                f"wrdata rt.txt {VO}", ".endc", ".end"]
    return header + body + supplies + stimulus + control, groups


def trapezoid_coefficients():
    samples = 25000
    t = np.arange(samples) * PERIOD / samples
    x = np.interp(t, [0, 1e-9, 12.5e-9, 13.5e-9, PERIOD], [0, AMPLITUDE, AMPLITUDE, 0, 0])
    return np.fft.fft(x)[:HARMONICS + 1] / samples


def waveform(response, coefficients):
    t = np.linspace(0, PERIOD, 5001)
    n = np.arange(1, HARMONICS + 1)
    return np.real(coefficients[0] * response[0]) + 2 * np.real(
        (coefficients[1:] * response[1:])[None, :] * np.exp(2j * np.pi * np.outer(t, n) / PERIOD)).sum(axis=1)


def peak(response, coefficients):
    return float(np.max(np.abs(waveform(response, coefficients))))


def analyse(out, groups, probes):
    coefficients = trapezoid_coefficients()
    rt = wrdata.read(out / "rt.txt", [VO])
    rt = float(abs(rt[VO][0]))
    responses, nodes = {}, {}
    for g in groups:
        data = wrdata.read(out / f"{g}.txt", [VO, VBL])
        responses[g] = np.asarray(data[VO]) - np.asarray(data[VBL])
        nodes[g] = {p: np.asarray(data[f"v({p})"]) for p in probes}
    whole = sum(responses.values())
    total = peak(whole, coefficients) / rt * 1e6
    result = {"rt_ohm": rt, "total_ua": total, "share_ua": {}, "alone_ua": {}, "at_peak_ua": {}}

    # each group's value at the instant of the whole channel's peak, signed so that the parts add to the total
    whole_wave = waveform(whole, coefficients)
    instant = int(np.argmax(np.abs(whole_wave)))
    sign = np.sign(whole_wave[instant])
    for g in groups:
        result["at_peak_ua"][g] = float(sign * waveform(responses[g], coefficients)[instant]) / rt * 1e6
    for g in groups:
        result["share_ua"][g] = total - peak(whole - responses[g], coefficients) / rt * 1e6
        result["alone_ua"][g] = peak(responses[g], coefficients) / rt * 1e6
    if probes:
        result["probe_peak_mv"] = {p: {g: peak(nodes[g][p], coefficients) * 1e3 for g in groups}
                                   for p in probes}
        result["probe_peak_mv"] = {p: dict(v, all=peak(sum(nodes[g][p] for g in groups), coefficients) * 1e3)
                                   for p, v in result["probe_peak_mv"].items()}
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--add", action="append", default=[], help="CELL:LINE appended to a cell")
    parser.add_argument("--sub", action="append", default=[], help="CELL:REGEX:REPLACEMENT on a cell's lines")
    parser.add_argument("--probe", action="append", default=[], help="node to save, e.g. xchannel.xcore.sum")
    parser.add_argument("--split", action="append", default=[],
                        help="CELL:NAMEREGEX:GROUP moves the matching instances to a group of their own; "
                             "keep every device on a shared gate node in the same group")
    parser.add_argument("--reuse", action="store_true", help="read the AC results already in OUT")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    additions = [tuple(item.split(":", 1)) for item in args.add]
    lines = logical_lines((args.rundir / "cells.spice").read_text())
    blocks, order = split_subckts(lines)
    substitutions = [tuple(item.split(":", 2)) for item in args.sub]
    splits = [tuple(item.split(":", 2)) for item in args.split]
    cells, groups = rewrite_cells(blocks, order, additions, substitutions, splits)
    (args.out / "paths_cells.spice").write_text("\n".join(cells) + "\n")
    text, groups = deck(args.rundir, "paths_cells.spice", groups, args.probe)
    (args.out / "paths.sp").write_text("\n".join(text) + "\n")
    spiceinit = args.rundir.parent.parent.parent / "spice" / ".spiceinit"
    if spiceinit.exists():
        (args.out / ".spiceinit").write_text(spiceinit.read_text())
    if not args.reuse:
        with open(args.out / "paths.log", "w") as log:
            subprocess.run(["ngspice", "-b", "paths.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT,
                           check=True)
    result = analyse(args.out, groups, args.probe)
    result["rundir"] = str(args.rundir)
    result["add"] = args.add
    result["sub"] = args.sub
    result["split"] = args.split
    (args.out / "paths.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"total {result['total_ua']:.2f} uA, rt {result['rt_ohm']:.1f} Ohm")
    for g in groups:
        print(f"{g:10s} share {result['share_ua'][g]:6.2f} uA   alone {result['alone_ua'][g]:6.2f} uA   "
              f"at peak {result['at_peak_ua'][g]:6.2f} uA")
    for p, values in result.get("probe_peak_mv", {}).items():
        print(p, " ".join(f"{g}={v:.3f}" for g, v in values.items()), "mV")


if __name__ == "__main__":
    main()
