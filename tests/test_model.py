import math

import numpy as np
import pytest

from ct import fit, model, trains
from ct.model import ModelError

VDD = 1.8


def test_printed_reads_each_name():
    log = "Circuit: x\nv(in) = 1.233122e+00\ni(vout) = -1.4213e-03\nDoing analysis\n"
    values = model.printed(log, ["v(in)", "i(vout)"])
    assert values == {"v(in)": pytest.approx(1.233122), "i(vout)": pytest.approx(-1.4213e-3)}


def test_printed_refuses_missing_repeated_or_garbled_values():
    with pytest.raises(ModelError):
        model.printed("v(in) = 1.2\n", ["v(in)", "i(vout)"])
    with pytest.raises(ModelError):
        model.printed("v(in) = 1.2\nv(in) = 1.3\n", ["v(in)"])
    with pytest.raises(ModelError):
        model.printed("v(in) = 1.2x\n", ["v(in)"])


def test_rms_spread_known_answer():
    assert model.rms_spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(1.25))
    assert model.rms_spread([5.0, 5.0, 5.0]) == 0.0
    # doubled spread, doubled figure
    assert model.rms_spread([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2 * math.sqrt(1.25))


def test_rms_spread_refuses_too_few_or_garbled_times():
    with pytest.raises(ModelError):
        model.rms_spread([1.0])
    with pytest.raises(ModelError):
        model.rms_spread([1.0, np.nan])


def test_agreement_in_both_orders():
    assert model.agreement_pct(0.26, 0.25) == pytest.approx(4.0)
    assert model.agreement_pct(0.24, 0.25) == pytest.approx(4.0)
    assert model.agreement_pct(0.25, 0.26) == pytest.approx(100 / 26)
    assert model.agreement_pct(0.5, 0.25) == pytest.approx(100.0)


def test_agreement_refuses_a_ratio_that_is_not_positive():
    with pytest.raises(ModelError):
        model.agreement_pct(0.0, 0.25)
    with pytest.raises(ModelError):
        model.agreement_pct(0.25, -0.25)


def hit_wave(levels, step=1e-9):
    return np.arange(len(levels)) * step, np.array(levels, dtype=float)


def test_first_firing_after_a_time_and_the_early_ones():
    time, hit = hit_wave([0, VDD, 0, 0, 0, VDD, VDD, 0, VDD])
    first, early = model.first_firing(time, hit, VDD, 3e-9)
    assert first == pytest.approx(4.7e-9)
    assert early == 1
    first, early = model.first_firing(time, hit, VDD, 0.0)
    assert first == pytest.approx(0.7e-9)
    assert early == 0


def test_first_firing_counts_a_high_start():
    time, hit = hit_wave([VDD, VDD, 0, 0, VDD])
    first, early = model.first_firing(time, hit, VDD, 1e-9)
    assert first == pytest.approx(3.7e-9)
    assert early == 1


def test_first_firing_refuses_a_record_without_one():
    time, hit = hit_wave([0, VDD, 0, 0, 0])
    with pytest.raises(ModelError):
        model.first_firing(time, hit, VDD, 2e-9)


def test_threshold_code_is_the_lowest_at_or_above_the_level():
    # baseline 40.5 mV under vbl at code 32, 1 p.e. is 1 mV
    code, pe = model.threshold_code(0.7, 0.6595, 1e-3, 1e-3, 32)
    assert code == 52 and pe == pytest.approx(60.5)
    code, pe = model.threshold_code(0.7, 0.6595, 2e-3, 1e-3, 32)
    assert code == 42 and pe == pytest.approx(60.5)
    code, pe = model.threshold_code(0.7, 0.6595, 1.7e-3, 1e-3, 32)
    assert code == 44 and pe == pytest.approx(60.9)
    code, pe = model.threshold_code(0.7, 0.6595, 1e-3, 0.5e-3, 32)
    assert code == 22 and pe == pytest.approx(61.0)


def test_threshold_code_refuses_an_unreachable_level():
    with pytest.raises(ModelError):
        model.threshold_code(0.7, 0.69, 1e-4, 1e-3, 32)
    with pytest.raises(ModelError):
        model.threshold_code(0.7, 0.68, -1e-3, 1e-3, 32)


def test_smooth_mip_charge_and_shape():
    current = model.smooth_mip(50e-9, duration=2e-6)
    charge = current.sum() * trains.BIN
    assert charge == pytest.approx(trains.MIP_CELLS * trains.CELL_CHARGE, rel=1e-9)
    assert np.all(current[:int(50e-9 / trains.BIN)] == 0)
    peak = trains.MIP_CELLS * trains.CELL_CHARGE / trains.MIP_DECAY
    assert current.max() == pytest.approx(peak, rel=0.01)


def test_dark_train_is_fixed_by_its_seed_and_starts_at_the_dark_level():
    first = model.dark_train("a", 7001, mip_start=150e-9)
    again = model.dark_train("b", 7001, mip_start=150e-9)
    other = model.dark_train("c", 7002)
    assert np.array_equal(first.current, again.current)
    assert not np.array_equal(first.current[:1000], other.current[:1000])
    assert first.start_current == pytest.approx(trains.DARK_RATE * trains.CELL_CHARGE, rel=0.05)


def test_model_cards_name_every_parameter():
    parameters = {name: 1.0 for name in model.ALL_PARAMETERS}
    cards = model.model_cards(parameters, VDD)
    assert "ct_dac_va i_lsb=1 i_pedestal=1\n" in cards
    assert "vdd=1.8" in cards
    for name in model.ALL_PARAMETERS:
        assert f" {name}=" in cards, name
    del parameters["tau_off"]
    with pytest.raises(KeyError):
        model.model_cards(parameters, VDD)


def test_bench_figures_units():
    p = {"v_bl": 0.7, "r_t": 2500.0}
    figures = model.bench_figures(p, {"fit_rms": 0.01}, 0.30, 0.32, 1.5e-3, 0.64, 12, 61.0,
                                  [1e-9, 3e-9, 2e-9, 2e-9], 1)
    assert figures["param_v_bl"] == 0.7 and figures["fit_rms"] == 0.01
    assert figures["pe_mv"] == pytest.approx(1.5)
    assert figures["baseline_mv"] == pytest.approx(-60.0)
    assert figures["toa_mean_ns"] == pytest.approx(2.0)
    # spread of 1, 3, 2, 2 ns about 2 ns
    assert figures["toa_rms_ps"] == pytest.approx(707.1068, rel=1e-6)
    assert figures["agree_pct"] == pytest.approx(6.25)
    assert (figures["records"], figures["early_firings"], figures["code"]) == (4, 1, 12)


def test_bench_figures_refuse_a_single_firing():
    with pytest.raises(model.ModelError):
        model.bench_figures({"v_bl": 0.7}, {}, 0.3, 0.3, 1e-3, 0.6, 1, 60.0, [1e-9], 0)


KNEE = (75e-6, 0.295, 0.094, 2.78)


def mean_inputs(g_sink=9.4e-5):
    op = {"v(in)": 1.233, "v(load)": 0.863, "i(vmean)": 1.457e-3, "i(vdled)": 0.577e-3,
          model.SHUNT: 4.0e-6, model.SENSE: 0.8e-6}
    sweep = op["v(load)"] + np.arange(-0.1, 0.45, 5e-3)
    shunt = fit.knee_current(sweep - op["v(in)"], *KNEE)
    g_total = g_sink + fit.knee_slope(op["v(load)"] - op["v(in)"], *KNEE)
    freq = np.logspace(5, 8.5, 50)
    return op, freq, fit.mean_admittance(freq, 360.0, g_total, 0.69e-12), sweep, shunt


def test_mean_parameters_known_answer():
    op, freq, admittance, sweep, shunt = mean_inputs()
    p, fits = model.mean_parameters(op, freq, admittance, sweep, shunt, 4.05e-3)
    assert p["i_standing"] == pytest.approx(0.577e-3)
    assert p["i_sink"] == pytest.approx(1.4522e-3)
    # 4.05 mS of diode over a rate of 360 A/V/s
    assert p["tau_loop"] == pytest.approx(11.25e-6, rel=1e-6)
    assert p["g_sink"] == pytest.approx(9.4e-5, rel=1e-5)
    assert p["c_out"] == pytest.approx(0.69e-12, rel=1e-6)
    assert (p["i_knee"], p["v_knee"], p["v_slope"], p["power"]) == pytest.approx(KNEE, rel=1e-5)
    assert sorted(p) == sorted(model.MEAN_NAMES)
    assert fits["mean_fit_rms"] < 1e-8 and fits["shunt_fit_rms"] < 1e-8


def test_mean_parameters_refuse_a_garbled_sweep_or_a_missing_value():
    op, freq, admittance, sweep, shunt = mean_inputs()
    shunt[12] = np.nan
    with pytest.raises(fit.FitError):
        model.mean_parameters(op, freq, admittance, sweep, shunt, 4.05e-3)
    op, freq, admittance, sweep, shunt = mean_inputs()
    log = "v(in) = 1.233\nv(load) = 0.863\ni(vmean) = 1.457e-03\ni(vdled) = 5.77e-04\n"
    with pytest.raises(ModelError):
        model.printed(log, ["v(in)", "v(load)", "i(vmean)", "i(vdled)", model.SHUNT])


def test_printed_reads_a_device_current():
    log = f"{model.SHUNT} = 4.811538e-06\n"
    assert model.printed(log, [model.SHUNT]) == {model.SHUNT: pytest.approx(4.811538e-6)}


def test_mean_card_carries_the_diode_law():
    parameters = {name: 1.0 for name in model.ALL_PARAMETERS}
    parameters.update(beta=7e-3, v_t=0.58)
    cards = model.model_cards(parameters, VDD)
    mean = cards.split(".model ct_mean_model ct_mean_va ", 1)[1].split(".model", 1)[0]
    assert "beta=0.007" in mean and "v_t=0.58" in mean and f"v_smooth={model.SMOOTH}" in mean
    for name in model.MEAN_NAMES:
        assert f"{name}=1" in mean, name
