import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# sensor
ELEMENTARY_CHARGE = 1.602176634e-19
GAIN = 1.5e5
CELL_CHARGE = GAIN * ELEMENTARY_CHARGE
RD = 1e3
CD = 14.6e-15
CQ = 1e-15
TAU = RD * (CD + CQ)

# stream
BIN = 20e-12
DARK_RATE = 55e9
SLOW_RATE = 10e6
DARK_DURATION = 250e-9
SHORT_DURATION = 60e-9
SINGLE_DURATION = 40e-9
SINGLE_TIME = 10e-9
MIP_CELLS = 6000
MIP_DECAY = 40e-9
MIP_START = 150e-9
TWOMIP_STARTS = (50e-9, 150e-9)

# seeds
DARK_SEED = 5501
SLOW_SEED = 5502
MIP_SEED = 6001
TWOMIP_SEED = 6002

# A cell is spread over this many bins and the last one takes the rest of its charge, so every
# cell inside the record delivers exactly CELL_CHARGE (less what falls past the record's end).
SPREAD_BINS = 10

TRANSCONDUCTANCE = "1m"


class TrainError(Exception):
    pass


@dataclass
class Train:
    name: str
    current: np.ndarray
    start_current: float
    arrivals: np.ndarray
    seed: int | None = None
    mip_seed: int | None = None
    mip_starts: tuple = ()
    mip_cells_in_record: int = 0

    @property
    def cells(self):
        return int(np.count_nonzero(self.arrivals < self.duration))

    @property
    def duration(self):
        return len(self.current) * BIN

    @property
    def mean_current(self):
        return float(self.current.mean())

    def times(self):
        return (np.arange(len(self.current)) + 0.5) * BIN


def bin_cells(arrivals, duration):
    """Charge-conserving bin currents of cells fired at the given times."""
    bins = int(round(duration / BIN))
    if abs(bins * BIN - duration) > 1e-6 * BIN:
        raise TrainError(f"duration {duration} s is not a whole number of {BIN} s bins")
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size and (arrivals.min() < 0 or not np.all(np.isfinite(arrivals))):
        raise TrainError("cell times must be finite and not negative")
    arrivals = arrivals[arrivals < bins * BIN]

    # integrate the exponential over each bin, from the arrival onward
    first = np.floor(arrivals / BIN + 1e-9).astype(np.int64)
    offsets = np.arange(SPREAD_BINS)
    index = first[:, None] + offsets[None, :]
    edges = (index + 1) * BIN - arrivals[:, None]
    remaining = np.exp(-np.clip(edges, 0, None) / TAU)
    remaining[:, -1] = 0.0
    before = np.concatenate([np.ones((len(arrivals), 1)), remaining[:, :-1]], axis=1)
    charge = CELL_CHARGE * (before - remaining)

    current = np.zeros(bins)
    keep = index < bins
    np.add.at(current, index[keep], charge[keep])
    return current / BIN


def dark_arrivals(duration=DARK_DURATION, seed=DARK_SEED, rate=DARK_RATE):
    rng = np.random.default_rng(seed)
    count = rng.poisson(rate * DARK_DURATION)
    arrivals = np.sort(rng.uniform(0.0, DARK_DURATION, count))
    return arrivals[arrivals < duration]


def mip_arrivals(rng, start):
    return start + rng.exponential(MIP_DECAY, MIP_CELLS)


def dark_train(name="dark", seed=DARK_SEED, rate=DARK_RATE):
    arrivals = dark_arrivals(seed=seed, rate=rate)
    current = bin_cells(arrivals, DARK_DURATION)
    return Train(name, current, float(current.mean()), arrivals, seed=seed)


def dark_short_train(start_current):
    arrivals = dark_arrivals(SHORT_DURATION)
    current = bin_cells(arrivals, SHORT_DURATION)
    return Train("dark_short", current, start_current, arrivals, seed=DARK_SEED)


def mip_train(name, seed, starts, start_current, dark_seed=DARK_SEED, rate=DARK_RATE):
    rng = np.random.default_rng(seed)
    dark = dark_arrivals(seed=dark_seed, rate=rate)
    mips = np.concatenate([mip_arrivals(rng, start) for start in starts])
    inside = int(np.count_nonzero(mips < DARK_DURATION))
    arrivals = np.sort(np.concatenate([dark, mips]))
    current = bin_cells(arrivals, DARK_DURATION)
    return Train(name, current, start_current, arrivals, seed=dark_seed, mip_seed=seed,
                 mip_starts=tuple(starts), mip_cells_in_record=inside)


def single_train(start_current, name="single"):
    current = start_current + bin_cells([SINGLE_TIME], SINGLE_DURATION)
    return Train(name, current, start_current, np.array([SINGLE_TIME]))


def all_trains():
    dark = dark_train()
    level = dark.start_current
    return [
        dark,
        mip_train("mip", MIP_SEED, (MIP_START,), level),
        mip_train("twomip", TWOMIP_SEED, TWOMIP_STARTS, level),
        single_train(level),
        dark_short_train(level),
    ] + slow_trains()


def slow_trains():
    """Start of life: the same MIP in dark counts at 10 MHz, for the timing bench's --dark slow."""
    dark = dark_train("dark_slow", SLOW_SEED, SLOW_RATE)
    level = dark.start_current
    return [dark,
            mip_train("mip_slow", MIP_SEED, (MIP_START,), level, SLOW_SEED, SLOW_RATE),
            single_train(level, "single_slow")]


def format_current(value):
    text = f"{value * 1e3:.4f}"
    return "0" if text in ("0.0000", "-0.0000") else text


def pwl_points(train):
    """PWL corners in ps and mA: the start level at t=0, then every bin at its centre."""
    times = np.concatenate([[0.0], train.times()])
    values = [format_current(train.start_current)]
    values += [format_current(value) for value in train.current]

    # drop corners that lie between two equal neighbours, which leaves the waveform unchanged
    keep = [0]
    for i in range(1, len(values) - 1):
        if not (values[i] == values[i - 1] == values[i + 1]):
            keep.append(i)
    keep.append(len(values) - 1)
    return [(f"{round(times[i] * 1e12)}p", values[i]) for i in keep]


def write_train(train, path):
    path = Path(path).resolve()
    points = pwl_points(train)
    data = path.with_suffix(".txt")
    data.write_text("".join(f"{spice_number(t):.6e} {v}\n" for t, v in points))
    name = f"ct_train_{train.name}"
    # filesource sets no breakpoint at each 20 ps corner, which makes the record four times faster
    # than a pwl source, so decks must cap the step at 20 ps (tran 20p T 0 20p)
    lines = [f".subckt {name} cathode cell",
             f"atrain %vd([drive 0]) {name}_wave",
             f'.model {name}_wave filesource (file="{data}" amploffset=[0] amplscale=[1]',
             "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
             f"gtrain cathode cell drive 0 {TRANSCONDUCTANCE}",
             f".ends {name}"]
    path.write_text("\n".join(lines) + "\n")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise TrainError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_train(path):
    """Times and cell currents in A of a train file and the waveform file it plays."""
    path = Path(path)
    if not path.is_file():
        raise TrainError(f"{path}: no such train file")
    joined = re.sub(r"\n\+", " ", path.read_text())

    model = re.search(r"^\.model\s+\S+\s+filesource\s*\(.*?file\s*=\s*\"([^\"]+)\"", joined,
                      re.IGNORECASE | re.MULTILINE)
    if not model:
        raise TrainError(f"{path}: no filesource model with a file")
    gain = re.search(r"^gtrain\s+cathode\s+cell\s+drive\s+0\s+(\S+)\s*$", joined,
                     re.IGNORECASE | re.MULTILINE)
    if not gain:
        raise TrainError(f"{path}: no 'gtrain cathode cell drive 0 GAIN' transconductor")

    data = Path(model.group(1))
    data = data if data.is_absolute() else path.parent / data
    if not data.is_file():
        raise TrainError(f"{data}: no such waveform file")
    rows = []
    for number, line in enumerate(data.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise TrainError(f"{data}:{number}: {len(fields)} numbers, not a time-value pair")
        rows.append([spice_number(field) for field in fields])
    if not rows:
        raise TrainError(f"{data}: empty waveform file")
    times, values = np.array(rows).T
    if np.any(np.diff(times) <= 0):
        raise TrainError(f"{data}: times do not increase")
    return times, values * spice_number(gain.group(1))


def summary(train):
    return {
        "file": f"{train.name}.spice",
        "waveform": f"{train.name}.txt",
        "subckt": f"ct_train_{train.name}",
        "seed": train.seed,
        "mip_seed": train.mip_seed,
        "duration_ns": round(train.duration * 1e9, 6),
        "bins": len(train.current),
        "cells": train.cells,
        "mean_current_ma": round(train.mean_current * 1e3, 6),
        "start_current_ma": round(train.start_current * 1e3, 6),
        "mip_starts_ns": [round(start * 1e9, 6) for start in train.mip_starts],
        "mip_cells": MIP_CELLS if train.mip_starts else 0,
        "mip_cells_in_record": train.mip_cells_in_record,
    }


def write_all(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    trains = all_trains()
    for train in trains:
        write_train(train, outdir / f"{train.name}.spice")
    table = {
        "bin_ps": BIN * 1e12,
        "cell_charge_fc": CELL_CHARGE * 1e15,
        "tau_ps": TAU * 1e12,
        "trains": {train.name: summary(train) for train in trains},
    }
    (outdir / "trains.json").write_text(json.dumps(table, indent=2) + "\n")
    return trains


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ct.trains OUTDIR", file=sys.stderr)
        return 2
    for train in write_all(argv[0]):
        print(f"{train.name:12s} {train.cells:6d} cells  {train.mean_current * 1e3:.4f} mA mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
