"""Sizes of the conveyor, the DLED core and the TIA from the gm/ID tables (typical corner)."""

import re
from pathlib import Path

from lookup import at_gmid

CELLS = Path(__file__).resolve().parent.parent / "cells"

DARK = 1.32e-3
BIAS = 0.1e-3
K = 0.5
VBN_DENSITY = 5e-6

AUX_TAIL = 1.8e-3
FOLD_SOURCE = 1.05e-3
FOLD = FOLD_SOURCE - AUX_TAIL / 2

TIA_TAIL = 1.0e-3
TIA_RATIO = 20


def cell_width(cell, device):
    """Total width and length of one instance in cells/CELL.spice."""
    text = (CELLS / f"{cell}.spice").read_text()
    match = re.search(rf"^{device}\s.*$", text, re.M)
    if not match:
        raise KeyError(f"{device} is not in cells/{cell}.spice")
    values = dict(re.findall(r"(\w+)=([\d.]+)", match[0]))
    return float(values["w"]) * float(values.get("m", 1)), float(values["l"])


def compare(cell, device, width, length):
    held, held_length = cell_width(cell, device)
    if abs(held - width) < 0.01 and held_length == length:
        return "as in cells/"
    return f"cells/ holds W={held:g} L={held_length:g}"


def row(cell, device, kind, length, gmid, current, unit=10.0):
    point = at_gmid(kind, "tt", length, gmid)
    fingers = max(1, round(current / point["id"] / unit))
    width = fingers * unit
    print(f"{cell:12} {device:10} {kind:9} L={length:<5} gm/ID={gmid:<4} I={current * 1e6:7.1f} uA "
          f"W={width:6.1f} um ({fingers} x {unit:g}) vgs={point['vgs']:.3f} vdsat={point['vdsat']:.3f} "
          f"ft={point['ft_ghz']:.1f} GHz gm/gds={point['gain']:.0f}  {compare(cell, device.split('/')[0], width, length)}")
    return fingers


def mirror(cell, device, current, length=1.0, unit=10.0):
    """An nfet that copies vbn, at the density of the bias diode."""
    fingers = max(1, round(current / VBN_DENSITY / unit))
    width = fingers * unit
    print(f"{cell:12} {device:10} nfet      L={length:<5} from vbn at {VBN_DENSITY * 1e6:g} uA/um "
          f"I={current * 1e6:7.1f} uA W={width:6.1f} um ({fingers} x {unit:g})  {compare(cell, device, width, length)}")


def main():
    total = DARK + BIAS
    row("ct_conveyor", "xmcg", "pfet_lvt", 0.35, 10, total, unit=20)
    row("ct_conveyor", "xma1/2", "nfet", 0.25, 15, AUX_TAIL / 2)
    mirror("ct_conveyor", "xmat", AUX_TAIL)
    sources = row("ct_conveyor", "xmf1/2", "pfet", 0.5, 6, FOLD_SOURCE)
    row("ct_conveyor", "xmfd", "pfet", 0.5, 6, FOLD_SOURCE / sources)
    mirror("ct_conveyor", "xmfs", FOLD_SOURCE / sources, unit=14)
    row("ct_conveyor", "xmc1/2", "pfet_lvt", 0.35, 9, FOLD)
    row("ct_conveyor", "xmn1/2", "nfet", 0.25, 10, FOLD, unit=7)
    row("ct_dled", "xmd", "nfet", 0.5, 7, total)
    row("ct_dled", "xmcd", "nfet", 0.25, 15.5, total)
    row("ct_dled", "xmo/xml", "nfet", 0.5, 7, K * total)
    row("ct_dled", "xmco/xmcl", "nfet", 0.25, 15.5, K * total)
    row("ct_dled", "xmp/xmq", "pfet_lvt", 0.5, 6, K * total)
    row("ct_dled", "xmcp/xmcq", "pfet_lvt", 0.5, 8, K * total)
    row("ct_tia", "xma/xmb", "pfet_lvt", 0.35, 10, TIA_TAIL / 2)
    row("ct_tia", "xna/xnb", "nfet", 0.5, 10, TIA_TAIL / 2, unit=11)
    fingers = TIA_RATIO * row("ct_tia", "xmb1", "pfet_lvt", 0.5, 8, TIA_TAIL / TIA_RATIO, unit=8.25)
    print(f"{'ct_tia':12} {'xmt':10} pfet_lvt  L=0.5   {TIA_RATIO} times xmb1  I={TIA_TAIL * 1e6:7.1f} uA "
          f"W={fingers * 8.25:6.1f} um ({fingers} x 8.25)  {compare('ct_tia', 'xmt', fingers * 8.25, 0.5)}")


if __name__ == "__main__":
    main()
