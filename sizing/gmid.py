"""gm/ID tables of the 1.8 V devices, swept in ngspice."""

import argparse
import json
from pathlib import Path

import numpy as np

import kit

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
LVT_LENGTHS = [0.35, 0.5, 1.0, 2.0]
CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 85), "ff_cold": ("ff", -30)}
WIDTH = 10.0
FIELDS = ["id", "gm", "gds", "cgg", "vdsat", "vth"]


def deck(model, lengths, process, temp, vds):
    polarity = -1 if "pfet" in model else 1
    area = f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}"
    devices = "\n".join(f"xm{k} d g 0 0 {model} w={WIDTH} l={length} {area}" for k, length in enumerate(lengths))
    saves = " ".join(f"@m.xm{k}.m{model}[{f}]" for k in range(len(lengths)) for f in FIELDS)
    return f"""gm/ID sweep
{kit.header(process)}
.temp {temp}
vd d 0 {polarity * vds}
vg g 0 0
{devices}
.control
set num_threads=1
save {saves}
dc vg 0 {polarity * 1.8} {polarity * 0.01}
set wr_singlescale
set wr_vecnames
wrdata table.txt {saves}
.endc
.end
"""


def sweep(name, lengths, corner, vds):
    process, temp = CORNERS[corner]
    tables, _ = kit.run(deck(DEVICES[name], lengths, process, temp, vds), ["table.txt"])
    rows = tables["table.txt"]
    vgs = np.abs(rows[:, 0])
    tables = {}
    for index, length in enumerate(lengths):
        columns = {field: np.abs(rows[:, 1 + index * len(FIELDS) + k]) for k, field in enumerate(FIELDS)}
        keep = columns["id"] > 1e-12
        table = {"vgs": vgs[keep].tolist()}
        for field in FIELDS:
            scale = WIDTH if field in ("id", "gm", "gds", "cgg") else 1
            table[field] = (columns[field][keep] / scale).tolist()
        tables[str(length)] = table
    return tables


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("--vds", type=float, default=0.6)
    args = parser.parse_args()
    outdir = Path(args.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for name in DEVICES:
        lengths = LVT_LENGTHS if name.endswith("lvt") else LENGTHS
        for corner in CORNERS:
            tables = sweep(name, lengths, corner, args.vds)
            (outdir / f"{name}_{corner}.json").write_text(json.dumps({"vds": args.vds, "per_um": True, "lengths": tables}))
            print(f"wrote {name}_{corner}.json")


if __name__ == "__main__":
    main()
