import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

from ct import fit, measure, model, timing, trains, wrdata

DEFAULT_PARAMETERS = (model.ROOT / "build" / "signoff" / "channel.sim.model" / "spec" / "model" / "tt"
                      / model.PARAMETERS)

# five-MIP trains
MIPS = 5
MIP_FIRST = 50e-9
MIP_SPACING = 100e-9
TRAIN_DURATION = 600e-9
TRAIN_SEEDS = tuple(range(8101, 8141))
ON_TIME = 5e-9

# false firing against threshold, default delay
FALSE_LEVELS = (10, 20, 30, 40, 50, 60, 70)
FALSE_SEEDS = tuple(range(8201, 8209))
FALSE_DURATION = 25e-6

# threshold scan, every DAC code at each delay code
SCAN_CODES = tuple(range(64))
SCAN_SEEDS = (8301, 8302, 8303, 8304)
SCAN_DURATION = 2e-6

# two MIPs at 50 and 150 ns, transistors against the model
TWO_MIP_TRAIN = "twomip"
TWO_MIP_STARTS = (50e-9, timing.MIP_START)

# Output is interpolated onto this grid, so the long records stay small; a firing lasts 30 ns.
OUTPUT_STEP = 100e-12


class Records(model.Bench):
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.header = self.netlist = None
        (self.folder / ".spiceinit").write_text(timing.SPICEINIT)

    def channels(self, name, parameters, train_file, train, settings, duration):
        """One deck with a model channel for each (delay code, DAC code), each on its own sensor."""
        lines = [model.model_cards(parameters, self.vdd), f".include {model.WIRING}",
                 f".include {model.ROOT}/benches/sipm.spice", f".include {train_file}"]
        for k, (dly, code) in enumerate(settings):
            lines += [f"vcathode{k} cathode{k} 0 30", f"xsipm{k} cathode{k} in{k} cell{k} ct_sipm",
                      f"xtrain{k} cathode{k} cell{k} ct_train_{train}",
                      f"xmodel{k} in{k} hit{k} 0 coast_tick_model dly={dly} en=1 thr={code}"]
        vectors = " ".join(f"v(hit{k})" for k in range(len(settings)))
        lines += [".options interp", ".control", f"pre_osdi {model.OSDI}", "set wr_singlescale",
                  "set wr_vecnames", f"save {vectors}",
                  f"tran {OUTPUT_STEP:.6g} {duration:.6g} 0 20p", f"wrdata {name}.txt {vectors}",
                  ".endc"]
        return self.deck(name, "\n".join(lines), kit=False)

    def firings(self, name, count):
        data = wrdata.read(self.folder / f"{name}.txt")
        time = data[data.scale]
        return [model.firing_edges(time, data[f"v(hit{k})"], self.vdd) for k in range(count)]

    def transistor_record(self, name, train, dly, code):
        if not (self.header and self.netlist):
            raise model.ModelError("the transistor record needs the kit header and cells of a model bench run")
        return self.deck(name, self.channel(train, dly, 1, code) + f"""
.control
set wr_singlescale
set wr_vecnames
save {timing.HIT}
tran 20p {model.RECORD:.6g} 0 20p
wrdata {name}.txt {timing.HIT}
.endc""")

    def transistor_firings(self, name):
        data = wrdata.read(self.folder / f"{name}.txt", [timing.HIT])
        return model.firing_edges(data[data.scale], data[timing.HIT], self.vdd)


def write_train(folder, name, seed, duration, mip_starts=(), mip_seed=None):
    train = model.dark_train(name, seed, duration)
    if mip_starts:
        rng = np.random.default_rng(mip_seed)
        arrivals = np.concatenate([trains.mip_arrivals(rng, start) for start in mip_starts])
        train.current = train.current + trains.bin_cells(arrivals, duration)
    path = Path(folder) / f"{name}.spice"
    trains.write_train(train, path)
    return path


def thresholds(bench, parameters):
    """Per delay code: p.e. in V, mean baseline at the scan code, and the code for 60 p.e."""
    result = {}
    for dly in range(4):
        pe, baseline, code, thr_pe = model.model_threshold(bench, parameters, dly)
        result[dly] = {"pe_mv": pe * 1e3, "baseline_mv": (baseline - parameters["v_bl"]) * 1e3,
                       "code": code, "thr_pe": thr_pe}
    return result


def threshold_pe(parameters, level, code):
    """Threshold in p.e. above the mean baseline of a DAC code, from a delay code's level entry."""
    baseline = level["baseline_mv"] * 1e-3 - parameters["r_t"] * parameters["i_lsb"] * (code - model.SCAN_CODE)
    return -baseline / (level["pe_mv"] * 1e-3)


def score_train(edges, starts=None):
    """Detected MIPs, their arrival times and the extra firings of one five-MIP record."""
    starts = [MIP_FIRST + k * MIP_SPACING for k in range(MIPS)] if starts is None else starts
    edges = sorted(edges)
    used, times = set(), []
    for start in starts:
        hits = [i for i, edge in enumerate(edges) if start <= edge <= start + ON_TIME and i not in used]
        if hits:
            used.add(hits[0])
            times.append(edges[hits[0]] - start)
    return len(times), times, len(edges) - len(used)


def five_mip_trains(bench, parameters, levels, seeds=TRAIN_SEEDS):
    starts = [MIP_FIRST + k * MIP_SPACING for k in range(MIPS)]
    settings = [(dly, levels[dly]["code"]) for dly in range(4)]
    paths = []
    for seed in seeds:
        train = write_train(bench.folder, f"five{seed}", seed, TRAIN_DURATION, starts, seed + 1000)
        paths.append(bench.channels(f"trains{seed}", parameters, train, f"five{seed}", settings,
                                    TRAIN_DURATION))
    bench.simulate_all(paths)
    result = {dly: {"records": 0, "clean": 0, "detected": 0, "extra": 0, "toa_ns": []} for dly in range(4)}
    for seed in seeds:
        for dly, edges in enumerate(bench.firings(f"trains{seed}", 4)):
            detected, times, extra = score_train(edges, starts)
            entry = result[dly]
            entry["records"] += 1
            entry["detected"] += detected
            entry["extra"] += extra
            entry["clean"] += int(detected == MIPS and extra == 0)
            entry["toa_ns"] += [time * 1e9 for time in times]
    for entry in result.values():
        times = np.array(entry.pop("toa_ns"))
        entry["toa_mean_ns"] = float(times.mean()) if len(times) else None
        # times are in ns here
        entry["toa_rms_ps"] = model.rms_spread(times) * 1e3 if len(times) > 1 else None
    return result


def rate_mhz(count, duration, seeds):
    """Firings per second, in MHz, over `seeds` records of `duration` seconds each."""
    if not (duration > 0 and seeds > 0 and count >= 0):
        raise model.ModelError(f"a rate needs records and a count, got {count} in {seeds} x {duration} s")
    return count / (duration * seeds) / 1e6


def false_firing(bench, parameters, levels, seeds=FALSE_SEEDS):
    level = levels[model.DEFAULT_DELAY]
    codes = [code_for(parameters, level, pe) for pe in FALSE_LEVELS]
    settings = [(model.DEFAULT_DELAY, code) for code in codes]
    paths = []
    for seed in seeds:
        train = write_train(bench.folder, f"long{seed}", seed, FALSE_DURATION)
        paths.append(bench.channels(f"false{seed}", parameters, train, f"long{seed}", settings,
                                    FALSE_DURATION))
    bench.simulate_all(paths)
    counts = np.zeros(len(codes), dtype=int)
    for seed in seeds:
        counts += [len(edges) for edges in bench.firings(f"false{seed}", len(codes))]
    return [{"code": code, "thr_pe": threshold_pe(parameters, level, code), "firings": int(count),
             "rate_mhz": rate_mhz(count, FALSE_DURATION, len(seeds))} for code, count in zip(codes, counts)]


def code_for(parameters, level, pe):
    step = parameters["r_t"] * parameters["i_lsb"]
    baseline = level["baseline_mv"] * 1e-3
    code, _ = model.threshold_code(0.0, baseline, step, level["pe_mv"] * 1e-3, model.SCAN_CODE, pe)
    return code


def scan(bench, parameters, levels, seeds=SCAN_SEEDS):
    paths = []
    for seed in seeds:
        train = write_train(bench.folder, f"scan{seed}", seed, SCAN_DURATION)
        for dly in range(4):
            settings = [(dly, code) for code in SCAN_CODES]
            paths.append(bench.channels(f"scan{seed}_{dly}", parameters, train, f"scan{seed}", settings,
                                        SCAN_DURATION))
    bench.simulate_all(paths)
    result = {}
    for dly in range(4):
        counts = np.zeros(len(SCAN_CODES), dtype=int)
        for seed in seeds:
            counts += [len(edges) for edges in bench.firings(f"scan{seed}_{dly}", len(SCAN_CODES))]
        result[dly] = [{"code": code, "thr_pe": threshold_pe(parameters, levels[dly], code),
                        "rate_mhz": rate_mhz(count, SCAN_DURATION, len(seeds))}
                       for code, count in zip(SCAN_CODES, counts)]
    return result


def arrival_times(edges, starts):
    """Time from each start to the first firing at or after it, None where there is none."""
    times = []
    for start in starts:
        later = [edge for edge in edges if edge >= start]
        times.append(min(later) - start if later else None)
    return times


def two_mips(bench, parameters, levels):
    code = levels[model.DEFAULT_DELAY]["code"]
    paths = [bench.transistor_record("twomip_transistors", TWO_MIP_TRAIN, model.DEFAULT_DELAY, code),
             bench.channels("twomip_model", parameters, model.TRAINS / f"{TWO_MIP_TRAIN}.spice", TWO_MIP_TRAIN,
                            [(model.DEFAULT_DELAY, code)], model.RECORD)]
    bench.simulate_all(paths)
    result = {"delay": model.DEFAULT_DELAY, "code": code}
    for kind, edges in (("transistors", bench.transistor_firings("twomip_transistors")),
                        ("model", bench.firings("twomip_model", 1)[0])):
        times = arrival_times(list(edges), TWO_MIP_STARTS)
        result[kind] = {"hits": len(edges), "firings_ns": [edge * 1e9 for edge in edges],
                        "toa_ns": [None if time is None else time * 1e9 for time in times]}
    return result


RECORDS = {"trains": five_mip_trains, "false": false_firing, "scan": scan, "twomip": two_mips}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ct.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--parameters", type=Path, default=DEFAULT_PARAMETERS)
    parser.add_argument("--out", type=Path, default=model.ROOT / "build" / "records")
    args = parser.parse_args(argv)
    try:
        if not model.OSDI.is_file():
            raise model.ModelError(f"{model.OSDI}: no compiled model; run make model")
        if not args.parameters.is_file():
            raise model.ModelError(f"{args.parameters}: no such file; run "
                                   "signoff sim signoff/channel.toml model --corner tt first")
        saved = json.loads(args.parameters.read_text())
        parameters = saved["parameters"]
        missing = [name for name in model.ALL_PARAMETERS if name not in parameters]
        if missing:
            raise model.ModelError(f"{args.parameters}: missing {', '.join(missing)}")
        bench = Records(args.out / args.record, saved["vdd"])
        bench.header, bench.netlist = saved.get("header"), saved.get("netlist")
        levels = thresholds(bench, parameters)
        result = RECORDS[args.record](bench, parameters, levels)
    except (model.ModelError, fit.FitError, measure.MeasureError, wrdata.WrdataError, trains.TrainError,
            timing.BenchError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    summary = {"record": args.record, "date": datetime.date.today().isoformat(),
               "parameters": str(args.parameters), "corner": saved.get("corner"),
               "levels": levels, "result": result}
    (args.out / f"{args.record}.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(json.dumps(summary, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
