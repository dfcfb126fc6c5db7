import numpy as np
import pytest

from ct import post, wrdata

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
