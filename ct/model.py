import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ct import fit, measure, start, timing, trains, wrdata

ROOT = timing.ROOT
OSDI = ROOT / "build" / "model" / "coast_tick.osdi"
WIRING = ROOT / "model" / "coast_tick_model.spice"
TRAINS = ROOT / "build" / "trains"
PARAMETERS = "model_parameters.json"

VO = timing.VO
MODEL_VO = "v(xmodel.vo)"
MODEL_HIT = "v(hit)"
WINDOW = timing.WINDOW
DEFAULT_DELAY = 2
CANCEL_DELAY = 3
THRESHOLD_PE = timing.THRESHOLD_PE
SCAN_CODE = 32
I_UNIT = 1e-3
SMOOTH = 0.01

# frequency ranges of the fits
# The conveyor's fits stop at 300 MHz. Above it the sensor's capacitance takes nearly all of the input
# current, and the conveyor's input resonance near 500 MHz has no place in the model's form, so a wider
# band only spoils the fit below it (at ss_cold the output fit to 700 MHz fails).
FIT_LOW = {"dled": 1e4, "input": 1e6, "conveyor": 1e6, "tia": 1e6, "mean": 1e5}
FIT_HIGH = {"dled": 1.2e9, "input": 3e8, "conveyor": 3e8, "tia": 1.5e9, "mean": 3e8}

# shunt current, read from the device because the sink beside it rails in the sweep
SHUNT = "@m.xmean.xmsh.msky130_fd_pr__nfet_01v8[id]"
SENSE = "@m.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]"
SHUNT_SWEEP = (-0.1, 0.45, 5e-3)

# jitter records: dark seeds and the smooth MIP
JITTER_SEEDS = tuple(range(7001, 7051))
MIP_START = timing.MIP_START
RECORD = 250e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


def printed(text, names):
    """Values of 'name = value' lines in an ngspice log; every name must appear exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*(\S+)\s+=\s+({NUMBER})\s*$", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in values:
                raise ModelError(f"{name} is printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return values


def band(table, column, name):
    freq = table[table.scale]
    keep = (freq >= FIT_LOW[name]) & (freq <= FIT_HIGH[name])
    return freq[keep], table[column][keep]


def rms_spread(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2:
        raise ModelError("a spread needs at least two firing times")
    if not np.all(np.isfinite(times)):
        raise ModelError("firing times must be finite")
    return float(np.sqrt(np.mean((times - times.mean()) ** 2)))


def agreement_pct(model_ratio, transistor_ratio):
    if not (model_ratio > 0 and transistor_ratio > 0):
        raise ModelError(f"ratios must be positive, got {model_ratio} and {transistor_ratio}")
    return 100 * abs(model_ratio - transistor_ratio) / transistor_ratio


def firing_edges(time, hit, vdd):
    """Rising edges of hit, with a record that starts high counted as a firing at its start."""
    edges = measure.rising_edges(time, hit, 0.3 * vdd, 0.7 * vdd)
    if hit[0] > 0.7 * vdd:
        edges = np.concatenate([[time[0]], edges])
    return edges


def first_firing(time, hit, vdd, after):
    """First rising edge of hit at or after `after`, and the count of edges before it."""
    edges = firing_edges(time, hit, vdd)
    later = edges[edges >= after]
    if not len(later):
        raise ModelError(f"no firing after {after * 1e9:.1f} ns")
    return float(later[0]), int(np.count_nonzero(edges < after))


def threshold_code(vbl, baseline, step, pe, code_at_baseline, level=THRESHOLD_PE):
    """The lowest DAC code whose threshold above the mean baseline is at least `level` p.e.

    The baseline was taken at `code_at_baseline`, and each code moves it down by `step` volts.
    """
    if not (pe > 0 and step > 0):
        raise ModelError("the p.e. and the DAC step must be positive")
    codes = np.arange(64)
    threshold = (vbl - (baseline - step * (codes - code_at_baseline))) / pe
    if not np.any(threshold >= level):
        raise ModelError(f"no code reaches {level} p.e.; the largest is {threshold.max():.1f} p.e.")
    code = int(np.argmax(threshold >= level))
    return code, float(threshold[code])


def smooth_mip(start, duration=RECORD):
    """Bin currents of the mean MIP: its whole charge, exponential from `start`, with no photon noise."""
    bins = int(round(duration / trains.BIN))
    edges = np.arange(bins + 1) * trains.BIN - start
    remaining = np.exp(-np.clip(edges, 0, None) / trains.MIP_DECAY)
    charge = trains.MIP_CELLS * trains.CELL_CHARGE * (remaining[:-1] - remaining[1:])
    return charge / trains.BIN


def dark_train(name, seed, duration=RECORD, start_current=None, mip_start=None):
    rng = np.random.default_rng(seed)
    count = rng.poisson(trains.DARK_RATE * duration)
    arrivals = np.sort(rng.uniform(0.0, duration, count))
    current = trains.bin_cells(arrivals, duration)
    level = float(current.mean()) if start_current is None else start_current
    if mip_start is not None:
        current = current + smooth_mip(mip_start, duration)
    return trains.Train(name, current, level, arrivals, seed=seed)


class Bench(timing.Bench):
    def deck(self, name, body, kit=True):
        lines = [f"coast-tick model bench, {name}"]
        if kit:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        lines += [body, ".end", ""]
        path = self.folder / f"{name}.spice"
        path.write_text("\n".join(lines))
        return path

    def simulate_all(self, paths):
        """Two ngspice runs at a time, one thread each."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(self.simulate, paths))

    def log(self, name):
        return (self.folder / f"{name}.log").read_text()

    def table(self, name, *need):
        return wrdata.read(self.folder / name, need)

    # transistor blocks

    def common(self):
        return f"""vdd vdd 0 {self.vdd}
ibias vdd ibias 20u
xbias ibias vbn vbp vri vbl vdd 0 ct_bias"""

    def conveyor_run(self, dark):
        # ct_mean, the dled and the tia load the conveyor as in the channel
        return self.deck("conveyor", f"""{self.common()}
iin 0 in dc {dark} ac 1
xconveyor in in iout vri vbp vbn vdd 0 ct_conveyor
vout iout load 0
vmean load mean 0
xmean mean in vbn vbp vdd 0 ct_mean
vdled load iin 0
xdled iin sum 0 0 0 0 vdd vbp vbn vdd 0 ct_dled
xtia sum vo vo vbl vbn vdd 0 ct_tia
.control
op
print v(in) v(load) i(vout) i(vmean) i(vdled) {SHUNT} {SENSE}
ac dec 20 100k 3g
set wr_singlescale
set wr_vecnames
wrdata conveyor.txt v(in) i(vout) v(load) i(vmean)
.endc""")

    def shunt_run(self, v_in, v_load):
        # in held at its operating point, iout swept about its own
        low, high, step = v_load + SHUNT_SWEEP[0], v_load + SHUNT_SWEEP[1], SHUNT_SWEEP[2]
        return self.deck("shunt", f"""{self.common()}
vin in 0 {v_in}
vload load 0 {v_load}
xmean load in vbn vbp vdd 0 ct_mean
.control
set wr_singlescale
set wr_vecnames
save {SHUNT} {SENSE}
dc vload {low:.6g} {high:.6g} {step:.6g}
wrdata shunt.txt {SHUNT} {SENSE}
.endc""")

    def dled_run(self, current):
        # each state's selects, in the order tap1 tap2 tap3 byp bypb
        states = {"off": (0, 0, 0, 1, 0), "code0": (0, 0, 0, 0, 1), "code1": (1, 0, 0, 0, 1),
                  "code2": (0, 1, 0, 0, 1), "code3": (0, 0, 1, 0, 1)}
        runs = []
        for state, levels in states.items():
            alters = "\n".join(f"alter v{pin} dc={level * self.vdd}"
                               for pin, level in zip(("tap1", "tap2", "tap3", "byp", "bypb"), levels))
            runs.append(f"{alters}\nac dec 20 10k 3g\nwrdata dled_{state}.txt v(iin) i(vsum)")
        sweep = np.linspace(0.5 * current, 2.5 * current, 41)
        return self.deck("dled", f"""{self.common()}
iin 0 iin dc {current} ac 1
xdled iin sumd tap1 tap2 tap3 byp bypb vbp vbn vdd 0 ct_dled
vtap1 tap1s 0 0
rtap1 tap1s tap1 1k
vtap2 tap2s 0 0
rtap2 tap2s tap2 1k
vtap3 tap3s 0 0
rtap3 tap3s tap3 1k
vbyp byps 0 0
rbyp byps byp 1k
vbypb bypbs 0 {self.vdd}
rbypb bypbs bypb 1k
vsum sumd sum 0
xtia sum vo vo vbl vbn vdd 0 ct_tia
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
alter vtap1 dc=0
alter vtap2 dc={self.vdd}
alter vtap3 dc=0
alter vbyp dc=0
alter vbypb dc={self.vdd}
op
print v(iin) i(vsum)
dc iin {sweep[0]} {sweep[-1]} {sweep[1] - sweep[0]}
wrdata dled_dc.txt v(iin) i(vsum)
.endc""")

    def pins(self, dly, en, thr):
        return f""".include {ROOT}/benches/pins.spice
.param dly={dly} en={en} thr={thr}
xpins dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 hit vdd ct_pins
xctrl dly0 dly1 dly_en thr0 thr1 thr2 thr3 thr4 thr5 tap1 tap2 tap3 byp bypb
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vdd 0 ct_ctrl"""

    def tia_run(self, current):
        # current into the tia's own pin, with the dled and dac on sum as in the channel
        return self.deck("tia", f"""{self.common()}
{self.pins(DEFAULT_DELAY, 1, SCAN_CODE)}
idc 0 iin dc {current}
xdled iin sumx tap1 tap2 tap3 byp bypb vbp vbn vdd 0 ct_dled
xdac sumx t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vbp vbn vdd 0 ct_dac
vsense sum sumx 0
iac 0 sum dc 0 ac 1
xtia sum vo vo vbl vbn vdd 0 ct_tia
xdisc vo vbl hit vbn vbp vdd 0 ct_disc
.control
op
print v(sum) v(vo) v(vbl) i(vsense)
ac dec 20 100k 3g
set wr_singlescale
set wr_vecnames
wrdata tia.txt v(vo) v(sum) i(vsense)
.endc""")

    def dac_run(self):
        steps = "\n".join(f"alterparam thr={code}\nreset\nop\necho dac {code}\nprint i(vsense)"
                          for code in range(64))
        return self.deck("dac", f"""{self.common()}
{self.pins(DEFAULT_DELAY, 1, 0)}
xdac sumx t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 b0 b1 b2 bb0 bb1 bb2 vbp vbn vdd 0 ct_dac
vsense sumx sum 0
xtia sum vo vo vbl vbn vdd 0 ct_tia
xdisc vo vbl hit vbn vbp vdd 0 ct_disc
.control
{steps}
.endc""")

    def disc_instance(self, index, points):
        wave = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        return f"""vramp{index} ramp{index} 0 pwl({wave})
einp{index} inp{index} ramp{index} vbl 0 1
xdisc{index} inp{index} vbl hit{index} vbn vbp vdd 0 ct_disc
xload{index} hit{index} 0 0 vdd vdd out{index} sky130_fd_sc_hd__buf_2
cload{index} hit{index} 0 20f"""

    def disc_run(self, trip):
        edge = 20e-12
        inside = trip - 12e-3
        instances = []
        for index, slope in ((1, 2e6), (2, 4e6)):
            instances.append([(0, trip - 30e-3), (10e-9, trip - 30e-3), (10e-9 + edge, trip + 20e-3),
                              (15e-9, trip + 20e-3), (15e-9 + edge, inside),
                              (15e-9 + edge + 80e-3 / slope, inside - 80e-3)])
        instances.append([(0, trip - 30e-3), (10e-9, trip - 30e-3), (10e-9 + edge, trip + 20e-3),
                          (12e-9, trip + 20e-3), (12e-9 + edge, inside)])
        for overdrive in DISC_OVERDRIVES:
            instances.append([(0, trip - 30e-3), (10e-9, trip - 30e-3), (10e-9 + edge, trip + overdrive)])
        body = "\n".join(self.disc_instance(index + 1, points) for index, points in enumerate(instances))
        vectors = " ".join(f"v(ramp{k}) v(hit{k})" for k in range(1, len(instances) + 1))
        return self.deck("disc", f"""{self.common()}
{body}
.control
set wr_singlescale
set wr_vecnames
save {vectors} v(xdisc3.hyst)
tran 10p 80n 0 20p
wrdata disc.txt {vectors} v(xdisc3.hyst)
.endc""")

    # the channel on one train, transistors or model

    def channel_run(self, name, train, dly, en):
        return self.deck(name, self.channel(train, dly, en, SCAN_CODE) + f"""
.control
set wr_singlescale
set wr_vecnames
save {VO} {start.SAVE}
{self.settled(name)}
tran 20p 250n 0 20p
wrdata {name}.txt {VO}
{self.started(name)}
.endc""")

    def model_run(self, name, parameters, train_file, train, dly, en, code, duration=RECORD):
        cards = model_cards(parameters, self.vdd)
        return self.deck(name, f"""{cards}
.include {WIRING}
.include {ROOT}/benches/sipm.spice
.include {train_file}
vcathode cathode 0 30
xsipm cathode in cell ct_sipm
xtrain cathode cell ct_train_{train}
xmodel in hit 0 coast_tick_model dly={dly} en={en} thr={code}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
save {MODEL_VO} {MODEL_HIT}
tran 20p {duration:.6g} 0 20p
wrdata {name}.txt {MODEL_VO} {MODEL_HIT}
.endc""", kit=False)


DISC_OVERDRIVES = (2e-3, 10e-3)
MEAN_NAMES = ("i_standing", "tau_loop", "i_sink", "g_sink", "c_out", "i_knee", "v_knee", "v_slope", "power")


def model_cards(p, vdd):
    def card(name, module, keys, extra=""):
        values = [f"{key}={p[key]:.9g}" for key in keys]
        lines = [" ".join(values[start:start + 6]) for start in range(0, len(values), 6)]
        return f".model {name} {module} " + "\n+ ".join(lines) + extra

    dled = ["beta", "v_t", "k_direct", "k_delayed", "i_offset"]
    dled += [key for key in fit.DLED_NAMES if key != "k_direct"]
    return "\n".join([
        card("ct_conveyor_model", "ct_conveyor_va",
             ["v_in", "r_in", "l_in", "g_cg", "c_in", "i_bias", "gain", "f_out", "q_out"]),
        card("ct_mean_model", "ct_mean_va", [*MEAN_NAMES, "beta", "v_t"], f" v_smooth={SMOOTH}"),
        card("ct_dled_model", "ct_dled_va", dled, f" v_smooth={SMOOTH}"),
        card("ct_tia_model", "ct_tia_va", ["v_sum", "r_sum", "r_t", "f_t", "q_t", "v_out", "v_bl"]),
        card("ct_dac_model", "ct_dac_va", ["i_lsb", "i_pedestal"]),
        card("ct_disc_model", "ct_disc_va", ["v_trip", "v_hyst", "v_width", "tau", "t_hold"], f" vdd={vdd}"),
    ])


def dark_current():
    path = TRAINS / "trains.json"
    if not path.is_file():
        raise ModelError(f"{path}: no such file; run make trains")
    return json.loads(path.read_text())["trains"]["dark"]["mean_current_ma"] * 1e-3


def mean_parameters(op, freq, admittance, sweep, shunt, g_d):
    """ct_mean's parameters from the loaded conveyor's operating point and admittance into ct_mean,
    the shunt's current on the sweep of iout, and the model diode's conductance g_d.
    """
    rate, conductance, c_out, rms_mean = fit.fit_mean_admittance(freq, admittance)
    *knee, rms_shunt = fit.fit_knee(np.asarray(sweep) - op["v(in)"], shunt)
    shunt_slope = fit.knee_slope(op["v(load)"] - op["v(in)"], *knee)
    p = {"i_standing": op["i(vdled)"], "i_sink": op["i(vmean)"] - op[SHUNT] - op[SENSE], "c_out": c_out,
         "g_sink": conductance - shunt_slope}
    p.update(zip(("i_knee", "v_knee", "v_slope", "power"), knee))

    # the loop seen through the model's own diode
    p["tau_loop"] = g_d / rate
    return p, {"mean_fit_rms": rms_mean, "shunt_fit_rms": rms_shunt}


def extract(bench):
    """Every block parameter of the model from transistor runs at this corner."""
    dark = dark_current()
    paths = [bench.conveyor_run(dark), bench.dac_run()]
    bench.simulate_all(paths)
    p = {}

    # conveyor
    op = printed(bench.log("conveyor"), ["v(in)", "v(load)", "i(vout)", "i(vmean)", "i(vdled)", SHUNT, SENSE])
    data = bench.table("conveyor.txt", "v(in)", "i(vout)", "v(load)", "i(vmean)")
    p["i_bias"] = op["i(vout)"] - dark
    r_in, l_in, g_cg, c_in, rms_in = fit.fit_input(*band(data, "v(in)", "input"))
    p.update(r_in=r_in, l_in=l_in, g_cg=g_cg, c_in=c_in)
    p["v_in"] = op["v(in)"] - dark / (g_cg + 1 / r_in)
    p["gain"] = float(data["i(vout)"][0].real)
    p["f_out"], p["q_out"], rms_out = fit.fit_second_order(*band(data, "i(vout)", "conveyor"), p["gain"])
    fits = {"input_fit_rms": rms_in, "conveyor_fit_rms": rms_out}

    # dac
    log = bench.log("dac")
    currents = []
    for code in range(64):
        part = log.split(f"dac {code}\n", 1)
        if len(part) != 2:
            raise ModelError(f"the dac run printed no code {code}")
        currents.append(printed(part[1].split("\ndac ", 1)[0], ["i(vsense)"])["i(vsense)"])
    p["i_lsb"], intercept, p["dac_inl"] = fit.fit_line(np.arange(64), currents)
    p["i_pedestal"] = -intercept

    # dled and its tia load at the diode's standing current, and the shunt
    current = op["i(vdled)"]
    paths = [bench.dled_run(current), bench.tia_run(current), bench.shunt_run(op["v(in)"], op["v(load)"])]
    bench.simulate_all(paths)
    sweep = bench.table("dled_dc.txt", "v(iin)", "i(vsum)")
    near = np.abs(sweep[sweep.scale] / current - 1) <= 0.25
    p["beta"], p["v_t"] = fit.fit_square_law(sweep[sweep.scale][near], sweep["v(iin)"][near])
    gate = fit.square_law_voltage(current, p["beta"], p["v_t"], SMOOTH)
    g_d = fit.square_law_gm(gate, p["beta"], p["v_t"], SMOOTH)
    states = {state: bench.table(f"dled_{state}.txt", "v(iin)", "i(vsum)") for state in fit.DLED_STATES}
    freq = band(states["off"], "v(iin)", "dled")[0]
    residual = float(states["code2"]["i(vsum)"][0].real)
    dled, rms_dled = fit.fit_dled(freq, {s: band(t, "i(vsum)", "dled")[1] for s, t in states.items()},
                                  {s: band(t, "v(iin)", "dled")[1] for s, t in states.items()}, g_d, residual)
    p.update(dled)
    p["k_delayed"] = p["k_direct"] + residual
    operating = printed(bench.log("dled"), ["v(iin)", "i(vsum)"])
    p["i_offset"] = operating["i(vsum)"] - residual * current
    fits["dled_fit_rms"] = rms_dled

    # mean loop and shunt
    freq, load = band(data, "v(load)", "mean")
    # the shunt and its sense device both take current from iout
    shunt = bench.table("shunt.txt", SHUNT, SENSE)
    mean, mean_fits = mean_parameters(op, freq, band(data, "i(vmean)", "mean")[1] / load,
                                      shunt[shunt.scale], shunt[SHUNT] + shunt[SENSE], g_d)
    p.update(mean)
    fits.update(mean_fits)

    op = printed(bench.log("tia"), ["v(sum)", "v(vo)", "v(vbl)", "i(vsense)"])
    data = bench.table("tia.txt", "v(vo)", "v(sum)", "i(vsense)")
    pin = 1 - data["i(vsense)"]
    transimpedance = data["v(vo)"] / pin
    p["r_t"] = float(-transimpedance[0].real)
    p["r_sum"] = float((data["v(sum)"] / pin)[0].real)
    pin_dc = -op["i(vsense)"]
    p["v_out"] = op["v(vo)"] + p["r_t"] * pin_dc
    p["v_sum"] = op["v(sum)"] - p["r_sum"] * pin_dc
    p["v_bl"] = op["v(vbl)"]
    keep = (data[data.scale] >= FIT_LOW["tia"]) & (data[data.scale] <= FIT_HIGH["tia"])
    p["f_t"], p["q_t"], fits["tia_fit_rms"] = fit.fit_second_order(
        data[data.scale][keep], transimpedance[keep], -p["r_t"])

    p.update(extract_disc(bench))
    return p, fits


def extract_disc(bench):
    # rising trip point on a slow ramp, as the timing bench takes it
    trip = bench.trip() * 1e-3
    bench.simulate(bench.disc_run(trip))
    data = bench.table("disc.txt")
    time = data[data.scale]
    half = bench.vdd / 2

    def edge(index, kind, after=0.0):
        found = measure.crossings(time, data[f"v(hit{index})"], half, kind)
        found = found[found > after]
        if not len(found):
            raise ModelError(f"discriminator run {index}: no {kind} edge of hit after {after * 1e9:.1f} ns")
        return float(found[0])

    levels = []
    for index in (1, 2):
        fall = edge(index, "fall", 15e-9)
        if fall < 16e-9:
            raise ModelError("the discriminator released at the step into its hysteresis window")
        levels.append(float(np.interp(fall, time, data[f"v(ramp{index})"])))
    release = fit.release_at_rest((-2e6, -4e6), levels)

    fired = edge(3, "rise")
    removed = measure.crossings(time, data["v(xdisc3.hyst)"], half, "fall")
    removed = removed[removed > fired]
    if not len(removed):
        raise ModelError("the discriminator's hysteresis was never removed")

    delays = [edge(index, "rise") - 10.01e-9 for index in (4, 5)]
    tau, width = fit.disc_constants(DISC_OVERDRIVES, delays, -30e-3)
    return {"v_trip": trip, "v_hyst": trip - release, "t_hold": float(removed[0] - fired),
            "tau": tau, "v_width": width}


def window_std(data, column):
    return measure.window_std(data[data.scale], data[column], *WINDOW)


def cancellation(bench, p):
    """Ratio of the rms baselines, code 3 over the delay path disabled, on the dark train."""
    train = TRAINS / "dark.spice"
    paths = [bench.channel_run("transistors_on", "dark", CANCEL_DELAY, 1),
             bench.channel_run("transistors_off", "dark", CANCEL_DELAY, 0)]
    paths += [bench.model_run("model_on", p, train, "dark", CANCEL_DELAY, 1, SCAN_CODE),
              bench.model_run("model_off", p, train, "dark", CANCEL_DELAY, 0, SCAN_CODE)]
    bench.simulate_all(paths)
    transistors = (window_std(bench.table("transistors_on.txt", VO), VO)
                   / window_std(bench.table("transistors_off.txt", VO), VO))
    model = (window_std(bench.table("model_on.txt", MODEL_VO), MODEL_VO)
             / window_std(bench.table("model_off.txt", MODEL_VO), MODEL_VO))
    return model, transistors


def model_threshold(bench, p, dly=DEFAULT_DELAY, level=THRESHOLD_PE):
    """p.e., the mean baseline and the DAC code for `level` p.e., all from the model."""
    paths = [bench.model_run("model_single", p, TRAINS / "single.spice", "single", dly, 1, SCAN_CODE,
                             duration=30e-9),
             bench.model_run("model_dark", p, TRAINS / "dark.spice", "dark", dly, 1, SCAN_CODE)]
    bench.simulate_all(paths)
    single = bench.table("model_single.txt", MODEL_VO)
    pe = measure.rise_above(single[single.scale], single[MODEL_VO], *timing.BASE, timing.CELL_TIME)
    dark = bench.table("model_dark.txt", MODEL_VO)
    baseline = measure.window_mean(dark[dark.scale], dark[MODEL_VO], *WINDOW)
    code, thr_pe = threshold_code(p["v_bl"], baseline, p["r_t"] * p["i_lsb"], pe, SCAN_CODE, level)
    return pe, baseline, code, thr_pe


def jitter(bench, p, code, seeds=JITTER_SEEDS):
    paths = []
    for seed in seeds:
        train = dark_train(f"mip{seed}", seed, mip_start=MIP_START)
        trains.write_train(train, bench.folder / f"mip{seed}.spice")
        paths.append(bench.model_run(f"jitter{seed}", p, bench.folder / f"mip{seed}.spice",
                                     f"mip{seed}", DEFAULT_DELAY, 1, code))
    bench.simulate_all(paths)
    times, early = [], 0
    for seed in seeds:
        data = bench.table(f"jitter{seed}.txt", MODEL_HIT)
        time, before = first_firing(data[data.scale], data[MODEL_HIT], bench.vdd, MIP_START)
        times.append(time - MIP_START)
        early += before
    return np.array(times), early


ALL_PARAMETERS = ("v_in", "r_in", "l_in", "g_cg", "c_in", "i_bias", "gain", "f_out", "q_out", *MEAN_NAMES,
                  "beta", "v_t", "k_direct", "k_delayed", "i_offset", *fit.DLED_NAMES, "v_sum", "r_sum", "r_t",
                  "f_t", "q_t", "v_out", "v_bl", "i_lsb", "i_pedestal", "v_trip", "v_hyst", "v_width", "tau",
                  "t_hold")


def bench_figures(p, fits, model, transistors, pe, baseline, code, thr_pe, times, early):
    """Printed figures: voltages in V become mV, firing times in s become ns and their spread ps."""
    times = np.asarray(times, dtype=float)
    figures = {f"param_{name}": value for name, value in p.items()}
    figures.update(fits)
    figures.update({"ratio_model": model, "ratio_transistors": transistors,
                    "agree_pct": agreement_pct(model, transistors), "pe_mv": pe * 1e3,
                    "baseline_mv": (baseline - p["v_bl"]) * 1e3, "code": code, "thr_pe": thr_pe,
                    "toa_mean_ns": float(times.mean()) * 1e9, "toa_rms_ps": rms_spread(times) * 1e12,
                    "records": len(times), "early_firings": early})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ct.model")
    parser.parse_args(argv)
    try:
        if not OSDI.is_file():
            raise ModelError(f"{OSDI}: no compiled model; run make model")
        bench = Bench()
        p, fits = extract(bench)
        (bench.folder / PARAMETERS).write_text(json.dumps(
            {"corner": bench.folder.name, "vdd": bench.vdd, "header": bench.header, "netlist": bench.netlist,
             "parameters": p, "fits": fits}, indent=2) + "\n")
        model, transistors = cancellation(bench, p)
        starts = bench.start_figures("transistors_on", "transistors_off")
        pe, baseline, code, thr_pe = model_threshold(bench, p)
        times, early = jitter(bench, p, code)
    except (ModelError, timing.BenchError, fit.FitError, measure.MeasureError, wrdata.WrdataError,
            trains.TrainError, start.StartError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = bench_figures(p, fits, model, transistors, pe, baseline, code, thr_pe, times, early)
    figures.update(starts)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
