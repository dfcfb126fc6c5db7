import shutil
import subprocess

import numpy as np
import pytest

from ct import measure, post, wrdata

NOISE_BAND = 1e9 - 1e6


def test_device_totals_leave_out_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xa.xr1.rbody",
             "onoise_r.xa.xr1.rbody_thermal", "onoise_r.xa.xr1.rhead_1overf"]
    assert post.device_totals(names) == ["onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xa.xr1.rbody"]


def test_noise_shares_integrate_each_group(cases):
    spectrum = wrdata.read(cases / "wrdata_noise.txt", repeated_scale=True)
    shares = post.noise_shares(spectrum, 1e3, {"aux": ("xconveyor",), "feedback": ("xtia",)})
    assert shares["aux"] == pytest.approx(np.sqrt(4e-16 * NOISE_BAND) / 1e3 * 1e6, rel=1e-9)
    assert shares["feedback"] == pytest.approx(np.sqrt(9e-16 * NOISE_BAND) / 1e3 * 1e6, rel=1e-9)


def test_noise_shares_scale_with_the_peak(cases):
    spectrum = wrdata.read(cases / "wrdata_noise.txt", repeated_scale=True)
    low = post.noise_shares(spectrum, 1e3, {"aux": ("xconveyor",)})["aux"]
    high = post.noise_shares(spectrum, 2e3, {"aux": ("xconveyor",)})["aux"]
    assert low == pytest.approx(2 * high, rel=1e-9)


def test_noise_share_of_a_missing_group_fails(cases):
    spectrum = wrdata.read(cases / "wrdata_noise.txt", repeated_scale=True)
    with pytest.raises(wrdata.WrdataError, match="xdac"):
        post.noise_shares(spectrum, 1e3, {"dac": ("xdac",)})


def test_middlebrook_with_loading():
    # a gain of -10 through Ro into RL, read back through Rin: T = 10 * (RL || Rin) / (Ro + RL || Rin)
    gain, ro, rl, rin = 10.0, 100.0, 100.0, 1000.0
    voltage_ratio = (gain / ro + 1 / rin) / (1 / ro + 1 / rl)
    node = 1 / ((gain + 1) / ro + 1 / rl + 1 / rin)
    probe = -(gain + 1) / ro * node - node / rl
    current_ratio = -probe / (probe + 1)
    parallel = rl * rin / (rl + rin)
    assert voltage_ratio == pytest.approx(5.05)
    assert current_ratio == pytest.approx(120.0, rel=1e-3)
    assert post.middlebrook(voltage_ratio, current_ratio) == pytest.approx(gain * parallel / (ro + parallel), rel=1e-9)


def test_middlebrook_is_symmetric_in_its_ratios():
    assert post.middlebrook(5.05, 120.0) == pytest.approx(post.middlebrook(120.0, 5.05), rel=1e-12)
    assert post.middlebrook(5.05, 120.0) == pytest.approx(4.7619, rel=1e-4)


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nobench"]) == 2


# bench figures from written records

def figures(monkeypatch, folder, bench, vdd=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return post.BENCHES[bench]()


def test_cancel_figures(monkeypatch, cases):
    result = figures(monkeypatch, cases / "post_cancel", "cancel")
    assert result["rt_ohm"] == pytest.approx(1000.0, rel=1e-9)
    assert result["rms_on_ua"] == pytest.approx(1.0, rel=1e-9)
    assert result["rms_off_ua"] == pytest.approx(4.0, rel=1e-9)
    assert result["ratio"] == pytest.approx(0.25, rel=1e-9)
    assert (result["start_ma"], result["start_pct"]) == pytest.approx((0.6, -5.0))


def test_delay_figures(monkeypatch, cases):
    result = figures(monkeypatch, cases / "post_delay", "delay")
    for code, expected in enumerate([0.15, 0.40, 0.55, 0.80]):
        assert result[f"d{code}_ns"] == pytest.approx(expected, abs=1e-9)
    assert result["step_min_ns"] == pytest.approx(0.15, abs=1e-9)
    assert result["start_pct"] == pytest.approx(-5.0)


def test_input_figure(monkeypatch, cases):
    assert figures(monkeypatch, cases / "post_input", "input")["zin_ohm"] == pytest.approx(5.0, rel=1e-9)


def test_noise_figures(monkeypatch, cases):
    result = figures(monkeypatch, cases / "post_noise", "noise")
    peak = 1000.0
    assert result["peak_ohm"] == pytest.approx(peak, rel=1e-9)
    assert result["in_rms_ua"] == pytest.approx(np.sqrt(2e-15 * NOISE_BAND) / peak * 1e6, rel=1e-9)
    assert result["conveyor_ua"] == pytest.approx(np.sqrt(9e-16 * NOISE_BAND) / peak * 1e6, rel=1e-9)
    assert result["sum_ua"] == pytest.approx(np.sqrt(8e-16 * NOISE_BAND) / peak * 1e6, rel=1e-9)
    assert result["sensor_ua"] == pytest.approx(np.sqrt(2e-16 * NOISE_BAND) / peak * 1e6, rel=1e-9)


def test_supply_figures(monkeypatch, cases):
    result = figures(monkeypatch, cases / "post_supply", "supply")
    assert result["rt_ohm"] == pytest.approx(1500.0, rel=1e-9)
    assert result["peak_ua"] == pytest.approx(2.0, rel=1e-9)
    assert result["start_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("vdd, mw", [(None, 9.0), (1.71, 8.55)])
def test_power_figures(monkeypatch, cases, vdd, mw):
    result = figures(monkeypatch, cases / "post_power", "power", vdd)
    assert result["ma"] == pytest.approx(5.0, rel=1e-9)
    assert result["mw"] == pytest.approx(mw, rel=1e-9)
    assert result["start_pct"] == pytest.approx(-5.0)


def two_stage_return_ratio(freq, second_cap):
    # gm 1 mS into 10k || 15.9155p, then gm 1 mS into 10k || second_cap || 10 MEG
    s = 2j * np.pi * freq
    first = 1 / (1 / 1e4 + s * 15.9155e-12)
    second = 1 / (1 / 1e4 + s * second_cap + 1 / 1e7)
    return 1e-3 * first * 1e-3 * second


def dense_margin(second_cap):
    freq = np.logspace(6, 10, 400001)
    gain = two_stage_return_ratio(freq, second_cap)
    k = int(np.argmax(np.abs(gain) < 1))
    return 180 + np.degrees(np.angle(gain[k])), freq[k]


def simulate_loops(cases, folder, ngspice):
    shutil.copy(cases / "post_loops.cir", folder)
    done = subprocess.run([ngspice, "-b", "post_loops.cir"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def test_stability_figures(monkeypatch, cases, tmp_path, ngspice):
    simulate_loops(cases, tmp_path, ngspice)
    result = figures(monkeypatch, tmp_path, "stability")
    for name, cap in (("conveyor", 0.530516e-12), ("tia", 53.0516e-15)):
        degrees, crossover = dense_margin(cap)
        assert result[f"{name}_pm_deg"] == pytest.approx(degrees, abs=0.1)
        assert result[f"{name}_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert result["conveyor_pm_deg"] == pytest.approx(31.7, abs=0.1)
    assert result["tia_pm_deg"] == pytest.approx(73.0, abs=0.1)


def test_stability_with_a_garbled_file_fails(monkeypatch, cases, tmp_path, ngspice):
    simulate_loops(cases, tmp_path, ngspice)
    lines = (tmp_path / "tia_i.txt").read_text().splitlines()
    (tmp_path / "tia_i.txt").write_text("\n".join(lines[:40] + [lines[40][:30]] + lines[41:]) + "\n")
    with pytest.raises(wrdata.WrdataError):
        figures(monkeypatch, tmp_path, "stability")


def test_main_prints_each_figure(monkeypatch, cases, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases / "post_input"))
    assert post.main(["input"]) == 0
    assert capsys.readouterr().out == "zin_ohm = 5\n"


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_bench_without_its_files_fails(monkeypatch, tmp_path, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        post.BENCHES[bench]()


@pytest.mark.parametrize("bench, name", [("cancel", "on.txt"), ("delay", "code2.txt"), ("input", "zin.txt"),
                                         ("supply", "supply.txt"), ("power", "power.txt"),
                                         ("noise", "spectrum.txt")])
def test_bench_with_a_garbled_file_fails(monkeypatch, cases, tmp_path, bench, name):
    source = cases / f"post_{bench}"
    for path in source.iterdir():
        shutil.copy(path, tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[2] = lines[2].replace("0", "O", 1) if "0" in lines[2] else lines[2] + " x"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.WrdataError):
        post.BENCHES[bench]()


@pytest.mark.parametrize("bench", ["cancel", "delay", "supply", "power"])
def test_record_without_its_start_fails(monkeypatch, cases, tmp_path, capsys, bench):
    case = tmp_path / bench
    shutil.copytree(cases / f"post_{bench}", case)
    (case / "start.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(case))
    assert post.main([bench]) == 1
    assert "no start file" in capsys.readouterr().err


def write_ac(path, freq, vectors):
    lines = [" frequency  " + "  ".join(f"{name}  {name}" for name in vectors)]
    for k, value in enumerate(freq):
        lines.append(f" {value:.12e}  " + "  ".join(f"{v[k].real:.12e}  {v[k].imag:.12e}" for v in vectors.values()))
    path.write_text("\n".join(lines) + "\n")


def write_mean_loop(folder, freq, cases):
    # the node sees 10 pF; the loop returns T times the node's own current; the gate lies behind 100 kOhm and 2 pF
    s = 2j * np.pi * freq
    node = 1e-11 * s
    for case, gain in cases.items():
        closed = 1 / (node * (1 + gain))
        gate = closed / (1 + s * 1e5 * 2e-12)
        write_ac(folder / f"{case}_closed.txt", freq, {post.MEAN_NODE: closed, post.MEAN_GATE: gate})
        write_ac(folder / f"{case}_open.txt", freq, {post.MEAN_NODE: 1 / node})


def test_mean_loop_figures(monkeypatch, tmp_path):
    freq = np.logspace(0, 7, 1401)
    s = 2j * np.pi * freq
    write_mean_loop(tmp_path, freq, {"dark": 1000 / (1 + s / (2 * np.pi * 20)),
                                     "zero": 400 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 4e3)))})
    result = figures(monkeypatch, tmp_path, "mean_loop")
    assert result["ugf_dark_khz"] == pytest.approx(20.0, rel=1e-3)
    assert result["pm_dark_deg"] == pytest.approx(90.06, abs=0.05)
    # |T| = 1 where (f / 4k)^2 = (sqrt(5) - 1) / 2, so at 3.1446 kHz
    crossover = 4e3 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert result["ugf_zero_khz"] == pytest.approx(crossover / 1e3, rel=2e-3)
    margin = 180 - np.degrees(np.arctan(crossover / 10) + np.arctan(crossover / 4e3))
    assert result["pm_zero_deg"] == pytest.approx(margin, abs=0.1)
    assert result["mean_pm_deg"] == result["pm_zero_deg"]
    assert result["mean_ugf_khz"] == result["ugf_zero_khz"]
    assert result["tau_zero_us"] == pytest.approx(1e3 / (2 * np.pi * result["ugf_zero_khz"]), rel=1e-9)
    assert result["filter_dark_khz"] == pytest.approx(1e3 / (2 * np.pi * 0.2), rel=2e-3)
    assert result["mean_gain"] == pytest.approx(400 / abs(1 + 0.1j), rel=1e-2)


@pytest.mark.parametrize("dark", [-1000, 1e-6])
def test_mean_loop_without_regulation_gives_a_failing_gain(monkeypatch, tmp_path, dark):
    freq = np.logspace(0, 7, 141)
    write_mean_loop(tmp_path, freq, {"dark": dark / (1 + 1j * freq / 20), "zero": 100 / (1 + 1j * freq / 20)})
    result = figures(monkeypatch, tmp_path, "mean_loop")
    assert result["mean_gain"] == pytest.approx(dark / (1 + 1 / 400), rel=1e-6)
    assert "mean_pm_deg" not in result and "pm_dark_deg" not in result
    assert result["pm_zero_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(9999))), abs=0.05)


def write_startup(folder, time, cases):
    for case, diode in cases.items():
        rows = "".join(f" {t:.9e}  {value:.9e}\n" for t, value in zip(time, diode))
        (folder / f"{case}_startup.txt").write_text(" time  diode\n" + rows)


def test_mean_startup_figures(monkeypatch, tmp_path):
    time = np.linspace(0, 800e-6, 8001)
    write_startup(tmp_path, time, {"dark": 0.6e-3 * (1 - np.exp(-time / 20e-6)),
                                   "zero": 0.5e-3 * (1 - np.exp(-time / 60e-6))})
    result = figures(monkeypatch, tmp_path, "mean_startup")
    assert result["settled_dark_ma"] == pytest.approx(0.6, rel=1e-6)
    assert result["settle5_dark_us"] == pytest.approx(20 * np.log(20), abs=0.2)
    assert result["settle1_dark_us"] == pytest.approx(20 * np.log(100), abs=0.2)
    assert result["settle5_zero_us"] == pytest.approx(60 * np.log(20), abs=0.2)
    assert result["settle1_zero_us"] == pytest.approx(60 * np.log(100), abs=0.2)


def test_mean_startup_still_moving_fails(monkeypatch, tmp_path):
    time = np.linspace(0, 800e-6, 8001)
    write_startup(tmp_path, time, {"dark": 0.6e-3 * (1 - np.exp(-time / 20e-6)),
                                   "zero": 0.5e-3 * time / time[-1]})
    with pytest.raises(measure.MeasureError, match="still moving"):
        figures(monkeypatch, tmp_path, "mean_startup")
