import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ct import measure, start, wrdata

ROOT = Path(__file__).resolve().parent.parent
VO = "v(xchannel.vo)"
VBL = "v(xchannel.xcore.vbl)"
HIT = "v(hit)"
THRESHOLD_PE = 60
CELL_TIME = 10e-9
BASE = (5e-9, 9.9e-9)
WINDOW = (50e-9, 250e-9)
MIP_START = 150e-9
SLOPE_HALF_WIDTH = 50e-12
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(Exception):
    pass


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the cells")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if not (self.folder / ".spiceinit").exists():
            (self.folder / ".spiceinit").write_text(SPICEINIT)
        # "_slow" plays the start-of-life trains (10 MHz of dark counts)
        self.suffix = ""

    def run(self, name, body, outputs):
        deck = f"""coast-tick timing bench, {name}
.include {self.header}
.include {self.netlist}
{body}
.end
"""
        path = self.folder / f"{name}.spice"
        path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        self.simulate(path)
        return [wrdata.read(self.folder / output) for output in outputs]

    def simulate(self, path):
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = path.with_suffix(".log")
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {path.stem}; see {log.name}")

    def channel(self, train, dly, en, thr):
        return f""".include {ROOT}/top/coast_tick.spice
.include {ROOT}/benches/sipm.spice
.include {ROOT}/benches/pins.spice
.include {ROOT}/build/trains/{train}.spice
.param dly={dly} en={en} thr={thr}
vdd vdd 0 {self.vdd}
ibias vdd ibias 20u
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
xtrain cathode cell ct_train_{train}
xchannel in hit dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 ibias vdd 0 coast_tick
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins
"""

    def photoelectron(self, dly):
        body = self.channel("single" + self.suffix, dly, 1, 32) + f"""
.control
set wr_singlescale
set wr_vecnames
save {VO} {start.SAVE}
{self.settled("single")}
tran 5p 30n 0 10p
wrdata single.txt {VO}
{self.started("single")}
.endc"""
        (single,) = self.run("single", body, ["single.txt"])
        # the discriminator fires on the positive lobe, so that lobe's height is the p.e.
        return measure.rise_above(single[single.scale], single[VO], *BASE, CELL_TIME) * 1e3

    def transfer(self, dly):
        steps = "\n".join(f"alterparam thr={code}\nreset\nop\necho transfer {code}\nprint {VO} {VBL}"
                          for code in range(64))
        body = self.channel("single" + self.suffix, dly, 1, 0) + f"""
.control
{steps}
.endc"""
        self.run("transfer", body, [])
        return parse_transfer((self.folder / "transfer.log").read_text())

    def record(self, name, train, dly, thr):
        body = self.channel(train, dly, 1, thr) + f"""
.control
set wr_singlescale
set wr_vecnames
save {VO} {VBL} {HIT} {start.SAVE}
{self.settled(name)}
tran 20p 250n 0 20p
wrdata {name}.txt {VO} {VBL} {HIT}
{self.started(name)}
.endc"""
        (data,) = self.run(name, body, [f"{name}.txt"])
        return data

    def settled(self, name):
        # the op at the train's mean is the settled state that each record must start from
        (self.folder / f"start_{name}.txt").unlink(missing_ok=True)
        return "op\n" + "\n".join(start.control(path=f"start_{name}.txt"))

    def started(self, name):
        return "\n".join(start.control(name, f"start_{name}.txt"))

    def start_figures(self, *names):
        return start.figures(*(self.folder / f"start_{name}.txt" for name in names))

    def trip(self):
        # inp - inn in mV at the first rising edge on a slow ramp
        body = f""".include {ROOT}/benches/pins.spice
vdd vdd 0 {self.vdd}
ibias vdd ibias 20u
xbias ibias vbn vbp vri vbl vdd 0 ct_bias
vramp ramp 0 pwl(0 -20m 2u 20m)
einp inp ramp vbl 0 1
xdisc inp vbl hit vbn vbp vdd 0 ct_disc
xload hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2
cload hit 0 20f
.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(hit)
tran 1n 2u
wrdata trip.txt v(ramp) v(hit)
.endc"""
        (data,) = self.run("trip", body, ["trip.txt"])
        time = data[data.scale]
        edges = measure.crossings(time, data["v(hit)"], self.vdd / 2, "rise")
        if not len(edges):
            raise BenchError("the discriminator never fired on the ramp")
        return float(np.interp(edges[0], time, data["v(ramp)"])) * 1e3


def parse_transfer(log):
    values = {}
    code = None
    for number, line in enumerate(log.splitlines(), start=1):
        words = line.split()
        try:
            if len(words) == 2 and words[0] == "transfer":
                code = int(words[1])
                if code in values:
                    raise BenchError(f"transfer log line {number} repeats code {code}")
                values[code] = {}
            elif code is not None and len(words) == 3 and words[1] == "=" and words[0] in (VO, VBL):
                if words[0] in values[code]:
                    raise BenchError(f"transfer log line {number} repeats {words[0]} of code {code}")
                values[code][words[0]] = float(words[2])
        except ValueError:
            raise BenchError(f"transfer log line {number} is garbled: {line.strip()!r}") from None
    if sorted(values) != list(range(64)) or any(len(pair) != 2 for pair in values.values()):
        raise BenchError("the transfer run did not print vo and vbl for all 64 codes")
    vo = np.array([values[code][VO] for code in range(64)])
    vbl = np.array([values[code][VBL] for code in range(64)])
    if not (np.all(np.isfinite(vo)) and np.all(np.isfinite(vbl))):
        raise BenchError("the transfer run printed a value that is not finite")
    return vo, vbl


def hits_of(data, vdd):
    time, hit = data[data.scale], data[HIT]
    edges = list(measure.rising_edges(time, hit, 0.3 * vdd, 0.7 * vdd))
    if hit[0] > 0.7 * vdd:
        edges.insert(0, float(time[0]))
    return edges


def timing(bench, dly, train, mips):
    pe_mv = bench.photoelectron(dly)
    trip_mv = bench.trip()
    vo_dc, vbl_dc = bench.transfer(dly)
    threshold = (vbl_dc - vo_dc) * 1e3 / pe_mv
    estimate = int(np.argmax(threshold >= THRESHOLD_PE)) if np.any(threshold >= THRESHOLD_PE) else 63

    dark = bench.record("dark", "dark" + bench.suffix, dly, estimate)
    time = dark[dark.scale]
    baseline = measure.window_mean(time, dark[VO], *WINDOW)
    vbl = measure.window_mean(time, dark[VBL], *WINDOW)
    shift = baseline - vo_dc[estimate]
    thr_pe = (vbl - (vo_dc + shift)) * 1e3 / pe_mv
    if not np.any(thr_pe >= THRESHOLD_PE):
        raise BenchError(f"no code reaches {THRESHOLD_PE} p.e.; the largest is {thr_pe.max():.1f} p.e.")
    code = int(np.argmax(thr_pe >= THRESHOLD_PE))

    figures = {"code": code, "pe_mv": pe_mv, "thr_pe": thr_pe[code],
               "baseline_mv": (vo_dc[code] + shift - vbl) * 1e3,
               "trip_pe": thr_pe[code] + trip_mv / pe_mv}

    run = bench.record("mip", train, dly, code)
    edges = hits_of(run, bench.vdd)
    figures["hits"] = len(edges)
    starts = [MIP_START] if mips == 1 else [50e-9, MIP_START][:mips]
    for index, start in enumerate(starts):
        after = [edge for edge in edges if edge >= start]
        suffix = "" if mips == 1 else str(index + 1)
        if after:
            figures[f"toa{suffix}_ns"] = (after[0] - start) * 1e9

    figures.update(bench.start_figures("single", "dark", "mip"))

    # dark-count jitter: the dark record's spread over the MIP's slope at the measured trip point
    if edges:
        level = vbl + trip_mv * 1e-3
        _, slope = measure.crossing_slope(run[run.scale], run[VO], level, starts[0], SLOPE_HALF_WIDTH)
        figures["jitter_ps"] = dark_jitter(measure.window_std(time, dark[VO], *WINDOW), slope) * 1e12
    return figures


def dark_jitter(spread, slope):
    """Time spread of a crossing, in s, from the voltage spread (V) and the slope (V/s) there."""
    if not (np.isfinite(spread) and np.isfinite(slope)) or spread < 0:
        raise BenchError(f"dark-count jitter needs a finite spread and slope, got {spread} and {slope}")
    if slope <= 0:
        raise BenchError(f"the MIP crosses the trip point with a slope of {slope} V/s, not rising")
    return spread / slope


def offset(bench, dly):
    pe_mv = bench.photoelectron(dly)
    trip_mv = bench.trip()
    return {"pe_mv": pe_mv, "trip_mv": trip_mv, "trip_pe": trip_mv / pe_mv, **bench.start_figures("single")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ct.timing")
    parser.add_argument("--delay", type=int, default=2, choices=range(4))
    parser.add_argument("--train", default="mip")
    parser.add_argument("--mips", type=int, default=1, choices=(1, 2))
    parser.add_argument("--offset", action="store_true")
    parser.add_argument("--dark", choices=("full", "slow"), default="full",
                        help="slow: 10 MHz of dark counts, with the mip train of that rate")
    args = parser.parse_args(argv)
    try:
        bench = Bench()
        if args.dark == "slow":
            bench.suffix = "_slow"
            args.train = "mip_slow" if args.train == "mip" else args.train
        figures = offset(bench, args.delay) if args.offset else timing(bench, args.delay, args.train, args.mips)
    except (BenchError, measure.MeasureError, wrdata.WrdataError, start.StartError) as error:
        print(f"timing bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
