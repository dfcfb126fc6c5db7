"""Reads the gm/ID tables and interpolates them at a chosen gm/ID."""

import json
import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "sizing"


def table(device, corner, length):
    path = TABLES / f"{device}_{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `make sizing` first")
    data = json.loads(path.read_text())["lengths"]
    key = str(float(length))
    if key not in data:
        raise KeyError(f"{device} has no table at L={length} (have {sorted(data)})")
    return {name: np.array(values) for name, values in data[key].items()}


def at_gmid(device, corner, length, gmid):
    """Operating point per um of width at the given gm/ID, from the strong-inversion side of the peak."""
    data = table(device, corner, length)
    ratio = data["gm"] / data["id"]
    start = int(np.argmax(ratio))
    ratio, rows = ratio[start:], {name: values[start:] for name, values in data.items()}
    if not ratio.min() <= gmid <= ratio.max():
        raise ValueError(f"gm/ID {gmid} is outside {ratio.min():.1f} to {ratio.max():.1f} for {device} L={length}")
    order = np.argsort(ratio)
    point = {name: float(np.interp(gmid, ratio[order], values[order])) for name, values in rows.items()}
    point["gmid"] = gmid
    point["ft_ghz"] = point["gm"] / (2 * math.pi * point["cgg"]) / 1e9
    point["gain"] = point["gm"] / point["gds"]
    return point


def width_for(device, corner, length, gmid, current):
    """Width in um that carries the current at the given gm/ID."""
    return current / at_gmid(device, corner, length, gmid)["id"]
