import numpy as np
import pytest

from ct import records

STARTS = [50e-9, 150e-9, 250e-9, 350e-9, 450e-9]
PARAMETERS = {"r_t": 2500.0, "i_lsb": 1e-6}
LEVEL = {"baseline_mv": -40.5, "pe_mv": 1.0}


def test_score_of_a_clean_record():
    edges = [start + 3e-9 for start in STARTS]
    detected, times, extra = records.score_train(edges, STARTS)
    assert (detected, extra) == (5, 0)
    assert times == pytest.approx([3e-9] * 5)


def test_score_counts_late_double_and_missed_firings():
    edges = [53e-9, 160e-9, 253e-9, 254e-9, 451e-9, 20e-9]
    detected, times, extra = records.score_train(edges, STARTS)
    assert detected == 3
    assert times == pytest.approx([3e-9, 3e-9, 1e-9])
    assert extra == 3


def test_score_does_not_give_one_firing_to_two_mips():
    detected, _, extra = records.score_train([52e-9], [50e-9, 51e-9])
    assert (detected, extra) == (1, 0)


def test_threshold_of_a_code_in_both_directions():
    # 2.5 mV a code against 1 mV a p.e.
    assert records.threshold_pe(PARAMETERS, LEVEL, 32) == pytest.approx(40.5)
    assert records.threshold_pe(PARAMETERS, LEVEL, 40) == pytest.approx(60.5)
    assert records.threshold_pe(PARAMETERS, LEVEL, 24) == pytest.approx(20.5)


def test_code_for_a_level_is_the_lowest_reaching_it():
    assert records.code_for(PARAMETERS, LEVEL, 60) == 40
    assert records.code_for(PARAMETERS, LEVEL, 41) == 33
    assert records.threshold_pe(PARAMETERS, LEVEL, records.code_for(PARAMETERS, LEVEL, 0)) >= 0


def test_code_for_an_unreachable_level_fails():
    with pytest.raises(records.model.ModelError):
        records.code_for(PARAMETERS, LEVEL, 500)


def test_written_train_carries_the_mips(tmp_path):
    dark = records.write_train(tmp_path, "dark", 9001, 600e-9)
    five = records.write_train(tmp_path, "five", 9001, 600e-9, STARTS, 9002)
    extra = np.trapezoid(*records.trains.read_train(five)[::-1]) - np.trapezoid(
        *records.trains.read_train(dark)[::-1])
    # the first four MIPs lie inside the record with all but a few percent of their charge
    charge = records.trains.MIP_CELLS * records.trains.CELL_CHARGE
    assert 4 * charge < extra < 5 * charge


# what the long records print, on canned firings

class CannedRecords:
    def __init__(self, folder, edges):
        self.folder = folder
        self.edges = edges

    def channels(self, name, parameters, train_file, train, settings, duration):
        return name

    def simulate_all(self, paths):
        self.paths = paths

    def firings(self, name, count):
        return [np.array(edges) for edges in self.edges[name][:count]]


@pytest.fixture
def no_trains(monkeypatch):
    monkeypatch.setattr(records, "write_train", lambda folder, name, *args: folder / f"{name}.spice")


def test_five_mip_trains_give_the_spread_in_ps(tmp_path, no_trains):
    early = [start + 3e-9 for start in STARTS]
    late = [start + 4e-9 for start in STARTS]
    bench = CannedRecords(tmp_path, {"trains1": [early, late, early, []], "trains2": [late, late, early, early]})
    levels = {dly: {"code": 40} for dly in range(4)}
    result = records.five_mip_trains(bench, PARAMETERS, levels, seeds=(1, 2))

    # code 0: five times 3 ns and five times 4 ns
    assert result[0]["toa_mean_ns"] == pytest.approx(3.5)
    assert result[0]["toa_rms_ps"] == pytest.approx(500.0)
    assert (result[0]["records"], result[0]["clean"], result[0]["detected"]) == (2, 2, 10)
    assert result[1]["toa_rms_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result[3]["detected"] == 5 and result[3]["clean"] == 1
    assert result[3]["toa_mean_ns"] == pytest.approx(3.0)


def test_false_firing_rate_is_per_second_of_record(tmp_path, no_trains):
    codes = len(records.FALSE_LEVELS)
    counts_one = [[1e-6] * 3] + [[]] * (codes - 1)
    counts_two = [[1e-6, 2e-6]] + [[5e-6]] + [[]] * (codes - 2)
    bench = CannedRecords(tmp_path, {"false1": counts_one, "false2": counts_two})
    result = records.false_firing(bench, PARAMETERS, {records.model.DEFAULT_DELAY: LEVEL}, seeds=(1, 2))

    # five firings in 2 x 25 us is 0.1 MHz, one is 0.02 MHz
    assert result[0]["firings"] == 5
    assert result[0]["rate_mhz"] == pytest.approx(0.1)
    assert result[1]["rate_mhz"] == pytest.approx(0.02)
    assert result[-1]["rate_mhz"] == 0.0
    assert [entry["code"] for entry in result] == [records.code_for(PARAMETERS, LEVEL, pe)
                                                   for pe in records.FALSE_LEVELS]


def test_scan_rate_is_per_second_of_record(tmp_path, no_trains):
    codes = len(records.SCAN_CODES)
    edges = {f"scan{seed}_{dly}": [[0.1e-6] * (dly + 1)] + [[]] * (codes - 1)
             for seed in (1, 2) for dly in range(4)}
    bench = CannedRecords(tmp_path, edges)
    levels = {dly: LEVEL for dly in range(4)}
    result = records.scan(bench, PARAMETERS, levels, seeds=(1, 2))

    # delay code 3: four firings in each of two 2 us records is 2 MHz
    assert result[3][0]["rate_mhz"] == pytest.approx(2.0)
    assert result[0][0]["rate_mhz"] == pytest.approx(0.5)
    assert result[0][1]["rate_mhz"] == 0.0


@pytest.mark.parametrize("count, duration, seeds", [(1, 0.0, 2), (1, 1e-6, 0), (-1, 1e-6, 2)])
def test_rate_refuses_an_empty_record(count, duration, seeds):
    with pytest.raises(records.model.ModelError):
        records.rate_mhz(count, duration, seeds)


def test_arrival_times_take_the_first_firing_after_each_start():
    times = records.arrival_times([20e-9, 53e-9, 60e-9, 152e-9], [50e-9, 150e-9])
    assert times == pytest.approx([3e-9, 2e-9])
    assert records.arrival_times([53e-9], [50e-9, 150e-9])[1] is None
    # a firing that serves the first MIP late still counts for it
    assert records.arrival_times([160e-9], [50e-9, 150e-9]) == pytest.approx([110e-9, 10e-9])


class CannedTwoMips(CannedRecords):
    def transistor_record(self, name, train, dly, code):
        self.code = code
        return name

    def transistor_firings(self, name):
        return np.array(self.edges[name])


def test_two_mips_give_hits_and_arrivals_of_both(tmp_path):
    bench = CannedTwoMips(tmp_path, {"twomip_transistors": [53.5e-9, 153.1e-9],
                                     "twomip_model": [[53.0e-9, 90e-9, 153.4e-9]]})
    levels = {records.model.DEFAULT_DELAY: {"code": 25}}
    result = records.two_mips(bench, PARAMETERS, levels)
    assert bench.code == 25 and result["code"] == 25
    assert result["transistors"]["hits"] == 2 and result["model"]["hits"] == 3
    assert result["transistors"]["toa_ns"] == pytest.approx([3.5, 3.1])
    assert result["model"]["toa_ns"] == pytest.approx([3.0, 3.4])


def test_two_mips_keep_a_missed_mip_as_none(tmp_path):
    bench = CannedTwoMips(tmp_path, {"twomip_transistors": [53.5e-9], "twomip_model": [[]]})
    result = records.two_mips(bench, PARAMETERS, {records.model.DEFAULT_DELAY: {"code": 25}})
    assert result["transistors"]["toa_ns"][0] == pytest.approx(3.5)
    assert result["transistors"]["toa_ns"][1] is None
    assert result["model"] == {"hits": 0, "firings_ns": [], "toa_ns": [None, None]}


def test_transistor_record_needs_the_kit(tmp_path):
    bench = records.Records(tmp_path, 1.8)
    with pytest.raises(records.model.ModelError):
        bench.transistor_record("twomip_transistors", "twomip", 2, 25)
