import os
import sys
from pathlib import Path

import numpy as np

from ct import measure, start, wrdata

VO = "v(xchannel.vo)"
BASE = (5e-9, 9.9e-9)
CELL_TIME = 10e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def table(name, *need):
    return wrdata.read(folder() / name, need)


def transimpedance(name="rt.txt"):
    data = table(name, VO)
    return float(abs(measure.ac_at(data[data.scale], data[VO], 1e6)))


def cancel():
    rt = transimpedance()
    on, off = table("on.txt", VO), table("off.txt", VO)
    std_on = measure.window_std(on[on.scale], on[VO], 50e-9, 250e-9)
    std_off = measure.window_std(off[off.scale], off[VO], 50e-9, 250e-9)
    return {"ratio": std_on / std_off, "rms_on_ua": std_on / rt * 1e6, "rms_off_ua": std_off / rt * 1e6,
            "rt_ohm": rt, **started()}


def delay():
    direct = table("direct.txt", VO)
    time = direct[direct.scale]
    reference = measure.half_peak_time(time, direct[VO], *BASE, CELL_TIME)
    delays = []
    for code in range(4):
        run = table(f"code{code}.txt", VO)
        combined = np.interp(time, run[run.scale], run[VO])
        delayed = measure.half_peak_time(time, direct[VO] - combined, *BASE, CELL_TIME)
        delays.append((delayed.time - reference.time) * 1e9)
    figures = {f"d{code}_ns": value for code, value in enumerate(delays)}
    figures["step_min_ns"] = measure.step_min(delays)
    figures.update(started())
    return figures


def started():
    return start.figures(folder() / "start.txt")


def input():
    data = table("zin.txt", "v(in)")
    return {"zin_ohm": abs(measure.ac_at(data[data.scale], data["v(in)"], 10e6))}


MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
NOISE_GROUPS = {"conveyor_ua": ("xconveyor",), "sum_ua": ("xdled", "xtia", "xdac"), "sensor_ua": ("xsipm",)}


def device_totals(names):
    """Names of each device's whole output noise in an ngspice noise plot, leaving out its parts."""
    totals = []
    for name in names:
        if name.startswith("onoise.") and name.rsplit(".", 1)[-1] not in MOS_PARTS:
            totals.append(name)
        elif name.startswith("onoise_r.") and not name.endswith(("_1overf", "_thermal")):
            totals.append(name)
    return totals


def noise_shares(spectrum, peak, groups=NOISE_GROUPS):
    freq = spectrum[spectrum.scale]
    totals = device_totals(list(spectrum))
    shares = {}
    for figure, keys in groups.items():
        names = [name for name in totals if any(f".{key}." in name for key in keys)]
        if not names:
            raise wrdata.WrdataError(f"{spectrum.path}: no noise contribution of {', '.join(keys)}")
        power = sum(np.trapezoid(spectrum[name], freq) for name in names)
        shares[figure] = float(np.sqrt(power) / peak * 1e6)
    return shares


def noise():
    transfer = table("transfer.txt", VO)
    peak = float(np.max(np.abs(transfer[VO])))
    spectrum = wrdata.read(folder() / "spectrum.txt", ("onoise_spectrum",), repeated_scale=True)
    total = np.trapezoid(spectrum["onoise_spectrum"], spectrum[spectrum.scale])
    figures = {"in_rms_ua": float(np.sqrt(total) / peak * 1e6), "peak_ohm": peak}
    figures.update(noise_shares(spectrum, peak))
    return figures


def supply():
    rt = transimpedance()
    data = table("supply.txt", VO, "v(xchannel.xcore.vbl)")
    difference = data[VO] - data["v(xchannel.xcore.vbl)"]
    peak = measure.peak_deviation(data[data.scale], difference, 10e-9, 29e-9, 30e-9, 130e-9)
    return {"peak_ua": peak / rt * 1e6, "rt_ohm": rt, **started()}


def power():
    data = table("power.txt", "i(vdd)")
    current = -measure.window_mean(data[data.scale], data["i(vdd)"], 5e-9, 20e-9)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return {"mw": current * vdd * 1e3, "ma": current * 1e3, **started()}


def middlebrook(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(name, driving, driven, probe):
    # series probe at 1 V for the first file, then 0 V beside a 1 A shunt source for the second
    voltage = table(f"{name}_v.txt", driving, driven, probe)
    current = table(f"{name}_i.txt", driving, driven, probe)
    voltage_ratio = -voltage[driving] / voltage[driven]
    current_ratio = -current[probe] / (current[probe] + 1)
    return voltage[voltage.scale], middlebrook(voltage_ratio, current_ratio)


def stability():
    figures = {}
    for name, driving, driven, probe in (("conveyor", "v(in)", "v(ins)", "i(vconveyor)"),
                                         ("tia", "v(vo)", "v(fb)", "i(vtia)")):
        freq, gain = loop_gain(name, driving, driven, probe)
        margin = measure.phase_margin(freq, gain)
        figures[f"{name}_pm_deg"] = margin.degrees
        figures[f"{name}_crossover_mhz"] = margin.crossover / 1e6
    return figures


MEAN_NODE = "v(xchannel.xcore.xmean.nc)"
MEAN_GATE = "v(xchannel.xcore.xmean.ng)"


def return_ratio(closed, opened):
    """Return ratio from the node voltage with the loop closed and with its return held at ground."""
    return opened / closed - 1


def filter_corner(freq, transfer):
    """First frequency at which |transfer| falls 3 dB under its value at the lowest frequency."""
    magnitude = np.abs(transfer) / np.abs(transfer[0])
    below = np.flatnonzero(magnitude < np.sqrt(0.5))
    if not len(below) or below[0] == 0:
        raise measure.MeasureError(f"the transfer does not fall 3 dB inside {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    k = below[0]
    return float(np.interp(np.sqrt(0.5), magnitude[k - 1:k + 1][::-1], freq[k - 1:k + 1][::-1]))


def mean_loop():
    figures = {}
    margins = {}
    for case in ("dark", "zero"):
        closed = table(f"{case}_closed.txt", MEAN_NODE, MEAN_GATE)
        opened = table(f"{case}_open.txt", MEAN_NODE)
        freq = closed[closed.scale]
        if len(freq) != len(opened[opened.scale]) or not np.allclose(freq, opened[opened.scale]):
            raise wrdata.WrdataError(f"{opened.path}: frequencies differ from {closed.path}")
        gain = return_ratio(closed[MEAN_NODE], opened[MEAN_NODE])
        figures[f"gain_{case}"] = float(gain[0].real)
        figures[f"filter_{case}_khz"] = filter_corner(freq, closed[MEAN_GATE] / closed[MEAN_NODE]) / 1e3
        # a loop with the wrong sign or with no gain has no margin; its gain figure fails instead
        try:
            margins[case] = measure.phase_margin(freq, gain)
        except measure.MeasureError as error:
            print(f"mean_loop {case}: no phase margin, {error}", file=sys.stderr)
    figures["mean_gain"] = min(figures["gain_dark"], figures["gain_zero"])
    for case, margin in margins.items():
        figures[f"pm_{case}_deg"] = margin.degrees
        figures[f"ugf_{case}_khz"] = margin.crossover / 1e3
        figures[f"tau_{case}_us"] = 1e6 / (2 * np.pi * margin.crossover)
    if len(margins) == 2:
        figures["mean_pm_deg"] = min(margin.degrees for margin in margins.values())
        figures["mean_ugf_khz"] = min(margin.crossover for margin in margins.values()) / 1e3
    return figures


def settling_time(time, value, tolerance, settled):
    """Time after which value stays within tolerance (a fraction) of the settled level."""
    outside = np.flatnonzero(np.abs(value - settled) > tolerance * abs(settled))
    if not len(outside):
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise measure.MeasureError(f"the record ends {tolerance:.0%} away from {settled:.4g}")
    return float(time[outside[-1] + 1])


def mean_startup():
    figures = {}
    for case in ("dark", "zero"):
        data = table(f"{case}_startup.txt", "diode")
        time, diode = data[data.scale], data["diode"]
        last = time >= 0.95 * time[-1]
        settled = float(np.mean(diode[last]))
        # the level read at the end must already be flat, or every time below is short
        tail = time >= 0.8 * time[-1]
        if np.max(np.abs(diode[tail] - settled)) > 0.002 * abs(settled):
            raise measure.MeasureError(f"{data.path}: still moving in the last fifth of the record")
        figures[f"settled_{case}_ma"] = settled * 1e3
        figures[f"settle5_{case}_us"] = settling_time(time, diode, 0.05, settled) * 1e6
        figures[f"settle1_{case}_us"] = settling_time(time, diode, 0.01, settled) * 1e6
    return figures


BENCHES = {"cancel": cancel, "delay": delay, "input": input, "noise": noise, "supply": supply,
           "power": power, "stability": stability, "mean_loop": mean_loop,
           "mean_startup": mean_startup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ct.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except start.StartError as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
